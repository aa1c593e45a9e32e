* whisper-tap channel: converter-like input, vref + 0.4 V with a 100 mVpp triangle at fs/8
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc

bstimulus stimulus 0 v = vref_level + 0.4 + 0.05*2/pi*asin(sin(2*pi*time/(8*ts)))
vsegment segment 0 1

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 12.5u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
