* whisper-tap channel: DC gain between vref - 1 V and vref + 1 V, in fast mode, then in slow mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc

* The mode pin falls during fast sample 44, so slow mode starts at the frame boundary after fast
* sample 47; slow sample m is taken 14 ticks plus m us after that boundary.
.param boundary={first_edge + 48*ts}
.param slow_mid={boundary + 14*tick + 0.5u}
.param to_high={mid + 31*ts}
.param mode_change={mid + 44*ts}
.param to_low={mid + 47*ts}
.param to_high_slow={slow_mid + 15u}
vstimulus stimulus 0 pwl(0 {vref_level-1} {to_high} {vref_level-1} {to_high+20n} {vref_level+1}
+ {to_low} {vref_level+1} {to_low+20n} {vref_level-1} {to_high_slow} {vref_level-1}
+ {to_high_slow+20n} {vref_level+1})
vsegment segment 0 pwl(0 1 {to_high} 1 {to_high+1n} 2 {to_low} 2 {to_low+1n} 3
+ {to_high_slow} 3 {to_high_slow+1n} 4)

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 41.5u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
