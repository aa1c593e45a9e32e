* wt_lvlshift delay, skew, load spread, static current and disabled states

* SUPPLIES
vdds vdds 0 {vdd}
vddl vddl 0 {vdd}
vddds vddds 0 {vddd}
vdddl vdddl 0 {vddd}
vddo vddo 0 {vdd}
vdddo vdddo 0 {vddd}
vddr vddr 0 pwl(0 0 10u {vdd})
vref vref 0 {vdd/2}
vhigh high 0 {vdd}
vlow low 0 0
vhalf half 0 {vdd/2}
vhalfd halfd 0 {vddd/2}

* PHASE GENERATOR BRIDGE
vsrc src 0 pwl(0 0 20n 0 20.1n {vddd} 60n {vddd} 60.1n 0 100n 0 100.1n {vddd} 140n {vddd} 140.1n 0)
rsrc src in 300

* SMALLEST LOAD, ONE CC EARLY GATE
xsmall in high low outs outbs vddds vdds 0 wt_lvlshift
xsmalln vref outs vref 0 sg13_hv_nmos w=3.6u l=0.45u ng=2
xsmallp vref outbs vref vdds sg13_hv_pmos w=5.4u l=0.4u ng=2
xwireouts outs 0 cparasitic c=10f
xwireoutbs outbs 0 cparasitic c=10f

* LARGEST LOAD, A CF USE PAIR
xlarge in high low outl outbl vdddl vddl 0 wt_lvlshift
xlarge1n vref outl vref 0 sg13_hv_nmos w=19.8u l=0.45u ng=11
xlarge1p vref outbl vref vddl sg13_hv_pmos w=29.7u l=0.4u ng=11
xlarge2n vref outl vref 0 sg13_hv_nmos w=17.6u l=0.45u ng=11
xlarge2p vref outbl vref vddl sg13_hv_pmos w=44u l=0.4u ng=11
xwireoutl outl 0 cparasitic c=30f
xwireoutbl outbl 0 cparasitic c=30f

* DISABLED WITH THE INPUT TOGGLING
xoff in low high outo outbo vdddo vddo 0 wt_lvlshift
xwireouto outo 0 cparasitic c=30f
xwireoutbo outbo 0 cparasitic c=30f

* DISABLED DURING A VDD RAMP, WITHOUT VDDD AND WITH VDDD AND THE INPUT HIGH
xramp0 low low high outr0 outbr0 low vddr 0 wt_lvlshift
xwireoutr0 outr0 0 cparasitic c=30f
xwireoutbr0 outbr0 0 cparasitic c=30f
xramp1 vdddo low high outr1 outbr1 vdddo vddr 0 wt_lvlshift
xwireoutr1 outr1 0 cparasitic c=30f
xwireoutbr1 outbr1 0 cparasitic c=30f

.options method=gear reltol=1e-4
.control
set num_threads=1
save in half halfd high outs outbs outl outbl outo outbo i(vdds) i(vddl) i(vddds) i(vdddl)
tran 2p 200n 0 20p

* EDGES
meas tran tin_rise when v(in)=v(halfd) rise=1 from=15n
meas tran tin_fall when v(in)=v(halfd) fall=1 from=55n
let result = 0
foreach load s l
  * one name a load, so that a failed measurement leaves no value from the other load
  meas tran tout_rise_$load when v(out$load)=v(half) rise=1 from=15n
  meas tran toutb_fall_$load when v(outb$load)=v(half) fall=1 from=15n
  meas tran tout_fall_$load when v(out$load)=v(half) fall=1 from=55n
  meas tran toutb_rise_$load when v(outb$load)=v(half) rise=1 from=55n
  let rise_$load = (tout_rise_$load - tin_rise)*1e9
  let fallb_$load = (toutb_fall_$load - tin_rise)*1e9
  let fall_$load = (tout_fall_$load - tin_fall)*1e9
  let riseb_$load = (toutb_rise_$load - tin_fall)*1e9
end
echo "delay_out_rise_small_ns = $&rise_s"
echo "delay_outb_fall_small_ns = $&fallb_s"
echo "delay_out_fall_small_ns = $&fall_s"
echo "delay_outb_rise_small_ns = $&riseb_s"
echo "delay_out_rise_large_ns = $&rise_l"
echo "delay_outb_fall_large_ns = $&fallb_l"
echo "delay_out_fall_large_ns = $&fall_l"
echo "delay_outb_rise_large_ns = $&riseb_l"

* SUMMARY
let delays = vector(8)
let delays[0] = rise_s
let delays[1] = fallb_s
let delays[2] = fall_s
let delays[3] = riseb_s
let delays[4] = rise_l
let delays[5] = fallb_l
let delays[6] = fall_l
let delays[7] = riseb_l
let delay_max = vecmax(delays)
let skews = vector(4)
let skews[0] = abs(rise_s - fallb_s)
let skews[1] = abs(fall_s - riseb_s)
let skews[2] = abs(rise_l - fallb_l)
let skews[3] = abs(fall_l - riseb_l)
let skew_max = vecmax(skews)
let spreads = vector(4)
let spreads[0] = abs(rise_l - rise_s)
let spreads[1] = abs(fallb_l - fallb_s)
let spreads[2] = abs(fall_l - fall_s)
let spreads[3] = abs(riseb_l - riseb_s)
let spread_max = vecmax(spreads)
echo "delay_max_ns = $&delay_max"
echo "skew_max_ns = $&skew_max"
echo "spread_ns = $&spread_max"

* CHARGE PER CYCLE
meas tran qs integ i(vdds) from=95n to=175n
meas tran ql integ i(vddl) from=95n to=175n
let q_small = -qs*1e12
let q_large = -ql*1e12
echo "charge_cycle_small_pc = $&q_small"
echo "charge_cycle_large_pc = $&q_large"

* STATIC CURRENT
meas tran idd_high avg i(vdds) from=125n to=139n
meas tran idd_low avg i(vdds) from=170n to=200n
meas tran iddd_high avg i(vddds) from=125n to=139n
meas tran iddd_low avg i(vddds) from=170n to=200n
let idd_static = max(abs(idd_high), abs(idd_low))*1e9
let iddd_static = max(abs(iddd_high), abs(iddd_low))*1e9
echo "idd_static_na = $&idd_static"
echo "iddd_static_na = $&iddd_static"

* DISABLED
meas tran off_out_max max v(outo)
meas tran off_outb_min min v(outbo)
let off_outb_drop = vecmax(v(high)) - off_outb_min
echo "disabled_out_max_v = $&off_out_max"
echo "disabled_outb_drop_v = $&off_outb_drop"

* SUPPLY RAMP
save outr0 outbr0 outr1 outbr1 vddr
tran 1n 12u 0 5n
let drop0 = v(vddr) - v(outbr0)
let drop1 = v(vddr) - v(outbr1)
meas tran ramp0_out max v(outr0)
meas tran ramp1_out max v(outr1)
meas tran ramp0_settle when drop0=0.2 fall=last
meas tran ramp1_settle when drop1=0.2 fall=last
meas tran ramp0_vdd find v(vddr) at=ramp0_settle
meas tran ramp1_vdd find v(vddr) at=ramp1_settle
let ramp_out = max(ramp0_out, ramp1_out)
let ramp_vdd = max(ramp0_vdd, ramp1_vdd)
echo "ramp_out_max_v = $&ramp_out"
echo "ramp_outb_follows_vdd_v = $&ramp_vdd"
.endc
.end
