* pm: wt_amp loop gain in every phase, Tian's double injection
.include benches/amp_phases.inc
.options keepopinfo

vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* VOLTAGE INJECTION
* Copy v takes 1 V in series with the amplifier output, copy i takes 1 A into it. Both copies
* share one operating point, so one AC run gives both halves of Tian's formula.
xv1 outv1 loopv1 vref vref biasv1 vdd 0 amp_write
xv2 outv2 loopv2 levelv2 vref vref biasv2 vdd 0 amp_read_e
xv3 outv3 loopv3 levelv3 vref vref biasv3 vdd 0 amp_read_o
xv4 outv4 loopv4 levelv4 vref vref biasv4 vdd 0 amp_sum_b
xv5 outv5 loopv5 levelv5 vref vref biasv5 vdd 0 amp_sum_hold
xv6 outv6 loopv6 vref vref biasv6 vdd 0 amp_sum_reset
vinjv1 loopv1 outv1 dc 0 ac 1
vinjv2 loopv2 outv2 dc 0 ac 1
vinjv3 loopv3 outv3 dc 0 ac 1
vinjv4 loopv4 outv4 dc 0 ac 1
vinjv5 loopv5 outv5 dc 0 ac 1
vinjv6 loopv6 outv6 dc 0 ac 1

* CURRENT INJECTION
xi1 outi1 loopi1 vref vref biasi1 vdd 0 amp_write
xi2 outi2 loopi2 leveli2 vref vref biasi2 vdd 0 amp_read_e
xi3 outi3 loopi3 leveli3 vref vref biasi3 vdd 0 amp_read_o
xi4 outi4 loopi4 leveli4 vref vref biasi4 vdd 0 amp_sum_b
xi5 outi5 loopi5 leveli5 vref vref biasi5 vdd 0 amp_sum_hold
xi6 outi6 loopi6 vref vref biasi6 vdd 0 amp_sum_reset
vinji1 loopi1 outi1 dc 0
vinji2 loopi2 outi2 dc 0
vinji3 loopi3 outi3 dc 0
vinji4 loopi4 outi4 dc 0
vinji5 loopi5 outi5 dc 0
vinji6 loopi6 outi6 dc 0
iinji1 0 outi1 dc 0 ac 1
iinji2 0 outi2 dc 0 ac 1
iinji3 0 outi3 dc 0 ac 1
iinji4 0 outi4 dc 0 ac 1
iinji5 0 outi5 dc 0 ac 1
iinji6 0 outi6 dc 0 ac 1

* BIAS
* Ideal sources stand in for wt_bias.
ibiasv1 vdd biasv1 dc 10u
ibiasv2 vdd biasv2 dc 10u
ibiasv3 vdd biasv3 dc 10u
ibiasv4 vdd biasv4 dc 10u
ibiasv5 vdd biasv5 dc 10u
ibiasv6 vdd biasv6 dc 10u
ibiasi1 vdd biasi1 dc 10u
ibiasi2 vdd biasi2 dc 10u
ibiasi3 vdd biasi3 dc 10u
ibiasi4 vdd biasi4 dc 10u
ibiasi5 vdd biasi5 dc 10u
ibiasi6 vdd biasi6 dc 10u

* OUTPUT LEVEL
* The capacitive phases sit at vout = vref + level. The source is in series with the 10 Mohm
* level resistor, which is open at crossover yet low enough that the nanoampere leak of the open
* gates moves the level by about 20 mV at most.
vlevelv2 loopv2 levelv2 dc 0
vlevelv3 loopv3 levelv3 dc 0
vlevelv4 loopv4 levelv4 dc 0
vlevelv5 loopv5 levelv5 dc 0
vleveli2 loopi2 leveli2 dc 0
vleveli3 loopi3 leveli3 dc 0
vleveli4 loopi4 leveli4 dc 0
vleveli5 loopi5 leveli5 dc 0

.control
set num_threads=1
set phases = ( write read_e read_o sum_b sum_hold sum_reset )
set biasnames = ( full quarter )
set currents = ( 10e-6 2.5e-6 )

foreach bias 1 2
  set name = $biasnames[$bias]
  foreach level 0 1 -1
    foreach copy v1 v2 v3 v4 v5 v6 i1 i2 i3 i4 i5 i6
      alter @ibias$copy[dc] = $currents[$bias]
    end
    foreach copy v2 v3 v4 v5 i2 i3 i4 i5
      alter @vlevel$copy[dc] = $level
    end

    * unity-gain phases only at vref
    if $level = 0
      set run = ( 1 2 3 4 5 6 )
    else
      set run = ( 2 3 4 5 )
    end

    ac dec 20 10k 3g

    * operating point kept by the AC run
    setplot op1
    foreach phase $run
      let vout = v(loopv$phase) - v(vref)
      echo "* $phases[$phase], $name bias, vout - vref"
      echo "vout_level_v = $&vout"
    end
    setplot ac1

    foreach phase $run
      let tv = -v(outv$phase)/v(loopv$phase)
      let iy = -i(vinji$phase)
      let ti = (1 - iy)/iy
      let loopgain = (tv*ti - 1)/(tv + ti + 2)
      let gain_db = db(loopgain)
      let phase_deg = 180/pi*cph(loopgain)
      meas ac crossover_hz when gain_db=0 fall=1
      meas ac crossover_phase_deg find phase_deg at=crossover_hz
      meas ac f180_hz when phase_deg=-180 fall=1
      meas ac f180_gain_db find gain_db at=f180_hz
      let margin = 180 + crossover_phase_deg
      let fc_mhz = crossover_hz/1e6
      let gm_db = -f180_gain_db
      echo "* $phases[$phase], $name bias, vout = vref + $level V"
      echo "pm_{$name}_deg = $&margin"
      echo "fc_{$name}_mhz = $&fc_mhz"
      echo "gm_{$name}_db = $&gm_db"
      unlet crossover_hz crossover_phase_deg f180_hz f180_gain_db
    end
    destroy all
  end
end
.endc
.end
