* whisper-tap channel: rejection at fs/8 with vref through 10 kohm and 10 pF, outside its bound
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1 tone_cycles=2
.include benches/channel.inc
.include benches/rejection.inc
.param ref_resistance=10k ref_capacitance=10p

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 16.5u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
.endc
.end
