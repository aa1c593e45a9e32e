* whisper-tap channel: slow to fast mode change with a DC input, first valid outputs
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=0
.include benches/channel.inc
.param mode_change=12u mode_after=1

vstimulus stimulus 0 {vref_level+0.5}
vsegment segment 0 1

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 22.5u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
.endc
.end
