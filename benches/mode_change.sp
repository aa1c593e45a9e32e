* whisper-tap channel: change from slow to fast mode at the first frame boundary after reset
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=0
.include benches/channel.inc

* Reset is released at 1.51 us and a slow frame lasts 12 us, so the first frame boundary falls
* near 13.57 us, after slow sample 11 (13.03 us) and before valid has risen in slow mode. The
* mode pin changes ahead of it. Fast mode then waits 28 samples and reads eleven, the last at
* 23.16 us. The input steps by 1 V between the last slow sample and the first fast one, so a
* sample left from slow mode shows in the first valid reads.
* The step goes down to vref - 0.5 V. Up to vref + 0.5 V the transient stops at ss_cold with a
* timestep too small 1.05 us after the change (doc/failures/mode-change-high-input.md).
.param mode_change=13u mode_after=1 step_at=13.35u
vstimulus stimulus 0 pwl(0 {vref_level+0.5} {step_at} {vref_level+0.5} {step_at+20n} {vref_level-0.5})
vsegment segment 0 1

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 23.3u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
