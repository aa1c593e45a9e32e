* whisper-tap channel: supply current over one frame with the standard-cell phase generator
.include build/stdcell/wt_phasegen.sp
.param fast=1
.include benches/channel.inc

vstimulus stimulus 0 {vref_level+0.3}
vsegment segment 0 1

.control
set xtrtol=5
save i(vdd) i(vddd)
tran 10n 5.5u
meas tran vdd_amps avg i(vdd) from=2u to=5u
meas tran vddd_amps avg i(vddd) from=2u to=5u
let idd_fast_vdd_ma = -1000*vdd_amps
let idd_fast_vddd_ma = -1000*vddd_amps
let idd_fast_ma = idd_fast_vdd_ma + idd_fast_vddd_ma
print idd_fast_vdd_ma idd_fast_vddd_ma idd_fast_ma
rusage time tranpoints traniter
alterparam fast=0
reset
tran 10n 15.5u
meas tran vdd_amps avg i(vdd) from=2.6u to=14.6u
meas tran vddd_amps avg i(vddd) from=2.6u to=14.6u
let idd_slow_vdd_ma = -1000*vdd_amps
let idd_slow_vddd_ma = -1000*vddd_amps
let idd_slow_ma = idd_slow_vdd_ma + idd_slow_vddd_ma
print idd_slow_vdd_ma idd_slow_vddd_ma idd_slow_ma
rusage time tranpoints traniter
.endc
.end
