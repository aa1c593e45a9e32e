* whisper-tap channel: rejection of a 1.0 Vpp tone at fs/8, fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1 tone_cycles=2
.include benches/channel.inc
.include benches/rejection.inc

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 14.8u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
