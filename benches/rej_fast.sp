* whisper-tap channel: rejection of 1.0 Vpp tones at fs/8 and fs/4 together, three tone phases, fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc
.param tone_a=3 tone_b=6 phases=3 reads=24 tone_c=0 tone_d=0
.include benches/tone_record.inc

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 33.3u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
