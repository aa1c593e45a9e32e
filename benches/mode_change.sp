* whisper-tap channel: slow-mode power-up with rst_n released at the end of a 10 us ramp, then a change to fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=0
.include benches/channel.inc

* The run starts about 60 ns after release and a slow frame lasts 12 us, so the second frame
* boundary falls near 34.07 us, after the eleventh slow valid read. The mode pin changes half a
* microsecond ahead of it, and fast mode then has 28 samples of wait and eleven reads.
.param ramp=10u release=10.01u mode_change=33.5u mode_after=1
* The input steps by 1 V at release and at the mode change, so a sample left from before either
* event shows in the first valid reads.
vstimulus stimulus 0 pwl(0 {vref_level-0.5} {release} {vref_level-0.5} {release+20n} {vref_level+0.5}
+ {mode_change} {vref_level+0.5} {mode_change+20n} {vref_level-0.5})
vsegment segment 0 1

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 44.5u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
