* pgood: wt_pgood thresholds at vdd 3.0 and 3.6 V, supply current and power-up sequences

.options method=gear reltol=1e-4

* THRESHOLDS (vddd swept up and down with vdd fixed)
vsweep3p0 vddd3p0 0 0
vsweep3p6 vddd3p6 0 0
vsupply3p0 vdd3p0 0 3.0
vsupply3p6 vdd3p6 0 3.6
xpgood3p0 vddd3p0 pgood3p0 pgood3p0b vdd3p0 0 wt_pgood
xpgood3p6 vddd3p6 pgood3p6 pgood3p6b vdd3p6 0 wt_pgood
cload3p0 pgood3p0 0 1p
cload3p6 pgood3p6 0 1p

* JOINT RAMP
vjoint vddjoint 0 pwl(0 0 10u {vdd})
vjointd vdddjoint 0 pwl(0 0 10u {vddd})
xjoint vdddjoint pgoodjoint pgoodjointb vddjoint 0 wt_pgood
cloadjoint pgoodjoint 0 1p

* VDD FIRST (vddd arrives at 50 us)
vfirst vddfirst 0 pwl(0 0 10u {vdd})
vfirstd vdddfirst 0 pwl(0 0 50u 0 60u {vddd})
xfirst vdddfirst pgoodfirst pgoodfirstb vddfirst 0 wt_pgood
cloadfirst pgoodfirst 0 1p

* VDDD FIRST (vdd arrives at 20 us, vddd drops at 60 us)
vlate vddlate 0 pwl(0 0 20u 0 30u {vdd})
vlated vdddlate 0 pwl(0 0 10u {vddd} 60u {vddd} 61u 0)
xlate vdddlate pgoodlate pgoodlateb vddlate 0 wt_pgood
cloadlate pgoodlate 0 1p

.control
set num_threads=1

* THRESHOLDS
* Each sweep starts from its own operating point, so the falling sweep begins with pgood high and
* keeps the hysteresis. One instance is swept at a time, because inside its hysteresis window an
* instance has two valid solutions and may jump when another one flips. A missing edge prints as 10 V.
foreach supply 3p0 3p6
  dc vsweep$supply 0 1.4 1m
  let rise = vecmin(v(vddd$supply) + 10 * (v(pgood$supply) lt 0.5 * v(vdd$supply)))
  set rise_value = "$&rise"
  dc vsweep$supply 1.4 0 -1m
  let fall = vecmin(v(vddd$supply) + 10 * (v(pgood$supply) lt 0.5 * v(vdd$supply)))
  let hysteresis_mv = ($rise_value - fall) * 1e3
  echo "vddd_rise_vdd{$supply}_v = $rise_value"
  echo "vddd_fall_vdd{$supply}_v = $&fall"
  echo "hysteresis_vdd{$supply}_mv = $&hysteresis_mv"
end

save time v(vddjoint) v(vdddjoint) v(pgoodjoint) v(vddfirst) v(vdddfirst) v(pgoodfirst) v(pgoodlate) v(vddlate) vjoint#branch vjointd#branch vfirst#branch vfirstd#branch
tran 10n 100u 0 20n

* JOINT RAMP
let above = v(pgoodjoint) gt 0.5 * v(vddjoint)
let rise_time = vecmin(time + 1 - above)
let vddd_joint = vecmax(v(vdddjoint) * (time le rise_time))
echo "vddd_rise_joint_v = $&vddd_joint"

* VDD FIRST
let early = time lt 50u
let peak = vecmax(v(pgoodfirst) * early)
echo "pgood_peak_vdd_first_v = $&peak"
let above = v(pgoodfirst) gt 0.5 * v(vddfirst)
let rise_time = vecmin(time + 1 - above)
let vddd_first = vecmax(v(vdddfirst) * (time le rise_time))
let delay_us = (rise_time - 60u) * 1e6
let edge_start = vecmin(time + 1 - (v(pgoodfirst) gt 0.1 * v(vddfirst)))
let edge_end = vecmin(time + 1 - (v(pgoodfirst) gt 0.9 * v(vddfirst)))
let edge_ns = (edge_end - edge_start) * 1e9
echo "vddd_rise_vdd_first_v = $&vddd_first"
echo "pgood_after_vddd_ramp_us = $&delay_us"
echo "pgood_rise_time_ns = $&edge_ns"

* VDDD FIRST, THEN VDDD LOST
meas tran pgood_late avg v(pgoodlate) from=40u to=60u
meas tran vdd_late avg v(vddlate) from=40u to=60u
let pgood_late_ratio = pgood_late / vdd_late
echo "pgood_vddd_first_ratio = $&pgood_late_ratio"
let above = (v(pgoodlate) gt 0.5 * v(vddlate)) * (time gt 60u)
let fall_delay_us = (vecmax(time * above) - 60u) * 1e6
echo "pgood_fall_delay_us = $&fall_delay_us"

* SUPPLY CURRENT OF BOTH SUPPLIES
meas tran idd_off avg i(vfirst) from=30u to=50u
meas tran iddd_off avg i(vfirstd) from=30u to=50u
meas tran idd_on avg i(vjoint) from=80u to=100u
meas tran iddd_on avg i(vjointd) from=80u to=100u
let current_off_ua = -(idd_off + iddd_off) * 1e6
let current_on_ua = -(idd_on + iddd_on) * 1e6
echo "idd_vddd_off_ua = $&current_off_ua"
echo "idd_vddd_up_ua = $&current_on_ua"
.endc
.end
