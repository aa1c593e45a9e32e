* whisper-tap channel: slow-mode power-up over 10 us with rst_n released at the end of the ramp
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=0
.include benches/channel.inc
.param ramp=10u release=10.01u

vstimulus stimulus 0 pwl(0 0 1n 0 10u {vref_level+0.5})
vsegment segment 0 1

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 27u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
.endc
.end
