* whisper-tap channel: rejection of 1.0 Vpp tones at fs/2 and 7fs/8 together, then at 3fs/8 and 3fs/4 together, three tone phases each, and the sampling-edge skew, fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc
.param tone_a=12 tone_b=21 phases=3 reads=24 tone_c=9 tone_d=18
.include benches/tone_record.inc

.control
set xtrtol=5
* Sampling edges at the switch gates, nmos lines then pmos lines. E samples vin when its inner
* (virtual-ground side) line opens in phase A, and the vin coefficient caps (0 to 9) when their
* early lines open in the same phase. O and the caps on E and O sample held outputs, so their
* edges move no sampling instant.
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment) v(vdd) v(xdut.e_i1) v(xdut.e_i2) v(xdut.e_i3) v(xdut.e_i4) v(xdut.c0_e) v(xdut.c1_e) v(xdut.c2_e) v(xdut.c3_e) v(xdut.c4_e) v(xdut.c5_e) v(xdut.c6_e) v(xdut.c7_e) v(xdut.c8_e) v(xdut.c9_e) v(xdut.e_i1b) v(xdut.e_i2b) v(xdut.e_i3b) v(xdut.e_i4b) v(xdut.c0_eb) v(xdut.c1_eb) v(xdut.c2_eb) v(xdut.c3_eb) v(xdut.c4_eb) v(xdut.c5_eb) v(xdut.c6_eb) v(xdut.c7_eb) v(xdut.c8_eb) v(xdut.c9_eb)
tran 10n 57.3u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
wrdata edges.txt v(vdd) v(xdut.e_i1) v(xdut.e_i2) v(xdut.e_i3) v(xdut.e_i4) v(xdut.c0_e) v(xdut.c1_e) v(xdut.c2_e) v(xdut.c3_e) v(xdut.c4_e) v(xdut.c5_e) v(xdut.c6_e) v(xdut.c7_e) v(xdut.c8_e) v(xdut.c9_e) v(xdut.e_i1b) v(xdut.e_i2b) v(xdut.e_i3b) v(xdut.e_i4b) v(xdut.c0_eb) v(xdut.c1_eb) v(xdut.c2_eb) v(xdut.c3_eb) v(xdut.c4_eb) v(xdut.c5_eb) v(xdut.c6_eb) v(xdut.c7_eb) v(xdut.c8_eb) v(xdut.c9_eb)
rusage time tranpoints traniter
.endc
.end
