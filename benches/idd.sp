* whisper-tap channel: supply current over one frame in each mode, standard-cell phase generator
.include build/stdcell/wt_phasegen.sp
.param fast=1
.include benches/channel.inc

* The mode pin falls at 5.1 us and slow mode starts at the next frame boundary, 7.59 us.
.param mode_change=5.1u
vstimulus stimulus 0 {vref_level+0.3}
vsegment segment 0 1

.control
save i(vdd) i(vddd)
tran 10n 22u
meas tran vdd_fast avg i(vdd) from=2u to=5u
meas tran vddd_fast avg i(vddd) from=2u to=5u
meas tran vdd_slow avg i(vdd) from=9.6u to=21.6u
meas tran vddd_slow avg i(vddd) from=9.6u to=21.6u
let idd_fast_vdd_ma = -1000*vdd_fast
let idd_fast_vddd_ma = -1000*vddd_fast
let idd_fast_ma = idd_fast_vdd_ma + idd_fast_vddd_ma
let idd_slow_vdd_ma = -1000*vdd_slow
let idd_slow_vddd_ma = -1000*vddd_slow
let idd_slow_ma = idd_slow_vdd_ma + idd_slow_vddd_ma
print idd_fast_vdd_ma idd_fast_vddd_ma idd_fast_ma
print idd_slow_vdd_ma idd_slow_vddd_ma idd_slow_ma
rusage time tranpoints traniter
.endc
.end
