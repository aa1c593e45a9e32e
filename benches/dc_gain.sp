* whisper-tap channel: DC gain between vref - 1 V and vref + 1 V, fast then slow mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc

.param change={mid + (fast ? 31 : 15)*ts}
vstimulus stimulus 0 pwl(0 {vref_level-1} {change} {vref_level-1} {change+20n} {vref_level+1})
vsegment segment 0 pwl(0 1 {change} 1 {change+1n} 2)

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 12.5u
wrdata waves_fast.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
alterparam fast=0
reset
tran 10n 29.5u
wrdata waves_slow.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
