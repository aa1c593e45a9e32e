* whisper-tap channel: slow-mode power-up, two DC levels, a slow-to-fast change and two DC levels in fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=0
.include benches/channel.inc

* EVENTS
* rst_n is released at the end of the 10 us ramp, so slow samples fall at 10.53 us + k us and
* valid rises with the read of samples 5 to 12. The input steps down by 1 V between samples 4 and
* 5, so a sample taken while the bias starts up and left in a tap shows in the first valid reads.
* After eleven reads it steps up for the second slow level. The mode pin changes 0.57 us before
* the frame boundary that follows slow sample 35, and the input steps down by 1 V between that
* sample and the first fast one, as a sample left from slow mode would show. Fast mode waits 28
* samples, reads eleven, and then takes its second level.
* The change steps from vref + 0.5 V to vref - 0.5 V, the one step that has run through it at
* ss_cold. Steps at the change to vref + 0.5 V and to vref - 1 V stop the transient there with a
* timestep too small (doc/failures/mode-change-high-input.md).
.param ramp=10u release=10.01u
.param at_powerup=15.03u at_slow_second=33.03u mode_change=45.5u mode_after=1
.param at_change=45.85u at_fast_second=55.535u
vstimulus stimulus 0 pwl(0 {vref_level+0.5} {at_powerup} {vref_level+0.5} {at_powerup+20n} {vref_level-0.5}
+ {at_slow_second} {vref_level-0.5} {at_slow_second+20n} {vref_level+0.5}
+ {at_change} {vref_level+0.5} {at_change+20n} {vref_level-0.5}
+ {at_fast_second} {vref_level-0.5} {at_fast_second+20n} {vref_level+0.5})
* Sample 35 is marked 0 and not read: the step at the change comes before its read.
vsegment segment 0 pwl(0 0 {at_powerup} 0 {at_powerup+1n} 1 {at_slow_second} 1 {at_slow_second+1n} 2
+ 45.03u 2 {45.03u+1n} 0 {at_change} 0 {at_change+1n} 3 {at_fast_second} 3 {at_fast_second+1n} 4)

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 58.3u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
