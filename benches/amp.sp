* amp: block characterisation of wt_amp (not a sign-off row)
* xa1: gain. inp at vref with a 1 V AC source; DC feedback out -> vlev -> 1 GH -> inn, and inn held
*      at AC ground by 1 F, so vout = vref + vlev at DC and the AC run gives the open-loop gain
*      A(f) = v(out)/v(inp) at that operating point, loaded by 2 pF (the vout pin load).
*      A0 is A at 1 Hz; ugbw is where |A| = 1 with the 2 pF load; pm_ol the phase margin there.
*      Its supply current runs through vsup1 (the amplifier alone; ibias comes from vdd apart).
* xa2: slew. Unity-gain follower, 2 pF load, driven through 1 kohm (as vin is) by a 1 V step with
*      1 ns edges; slew is the 20 %-80 % slope of vout, rising and falling.
* xa3: noise. Unity-gain follower; .noise gives the input-referred density at 1 and 10 MHz.
* ibias of each amplifier: a current source from vdd stands in for wt_bias, 10 uA full, 2.5 uA quarter.
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

iib1 vdd ib1 dc 10u
vsup1 vdd vdd1 dc 0
vin1 inp1 vref dc 0 ac 1
xa1 inp1 inn1 out1 ib1 vdd1 0 wt_amp
vlev1 out1 fb1 dc 0
lfb1 fb1 inn1 1g
cac1 inn1 0 1
cl1 out1 0 2p

iib2 vdd ib2 dc 10u
vstep st2 0 dc {vdd/2} pulse({vdd/2-0.5} {vdd/2+0.5} 100n 1n 1n 300n 600n)
rs2 st2 inp2 1k
xa2 inp2 out2 out2 ib2 vdd 0 wt_amp
cl2 out2 0 2p

iib3 vdd ib3 dc 10u
vn3 inp3 0 dc {vdd/2} ac 1
xa3 inp3 out3 out3 ib3 vdd 0 wt_amp
cl3 out3 0 2p

.control
foreach bias 1 2
  if $bias = 1
    alter @iib1[dc] = 10u
    alter @iib2[dc] = 10u
    alter @iib3[dc] = 10u
    set nm = full
  else
    alter @iib1[dc] = 2.5u
    alter @iib2[dc] = 2.5u
    alter @iib3[dc] = 2.5u
    set nm = quarter
  end
  echo "* $nm bias"
  alter @vlev1[dc] = 0
  op
  let idd = i(vsup1)*1e3
  let ib = v(ib1)
  echo "idd_{$nm}_ma = $&idd"
  echo "vibias_{$nm}_v = $&ib"
  foreach lev 0 1 -1
    alter @vlev1[dc] = $lev
    ac dec 20 0.1 1g
    let adb = db(v(out1)/v(inp1))
    let aph = 180/pi*cph(v(out1)/v(inp1))
    let a0 = adb[0]
    meas ac ugbw when adb=0 fall=1
    meas ac phu find aph at=ugbw
    let ugbwm = ugbw/1e6
    let pmol = 180 + phu
    echo "* vout = vref + $lev V"
    echo "a0_{$nm}_db = $&a0"
    echo "ugbw_{$nm}_mhz = $&ugbwm"
    echo "pm_ol_{$nm}_deg = $&pmol"
    destroy all
  end
  tran 0.05n 700n
  let lo = v(vref)[0] - 0.3
  let hi = v(vref)[0] + 0.3
  meas tran tr20 when v(out2)=$&lo rise=1
  meas tran tr80 when v(out2)=$&hi rise=1
  meas tran tf80 when v(out2)=$&hi fall=1
  meas tran tf20 when v(out2)=$&lo fall=1
  let srr = 0.6/(tr80 - tr20)/1e6
  let srf = 0.6/(tf20 - tf80)/1e6
  echo "slew_rise_{$nm}_vus = $&srr"
  echo "slew_fall_{$nm}_vus = $&srf"
  destroy all
  noise v(out3) vn3 dec 20 10k 100meg
  setplot noise1
  * dec 20 from 10 kHz: index 40 is 1 MHz, index 60 is 10 MHz
  let en1n = inoise_spectrum[40]*1e9
  let en10n = inoise_spectrum[60]*1e9
  let f1 = frequency[40]
  let f10 = frequency[60]
  echo "* noise read at $&f1 Hz and $&f10 Hz"
  echo "en_1mhz_{$nm}_nv = $&en1n"
  echo "en_10mhz_{$nm}_nv = $&en10n"
  destroy all
end
.endc
.end
