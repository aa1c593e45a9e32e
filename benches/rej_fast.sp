* whisper-tap channel: rejection of a 1.0 Vpp tone at fs/8, then of tones at 7fs/8 and 3fs/8 in one segment, and the sampling-edge skew, fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc

* TONES
* The input sits at vref - 0.5 V through the valid wait, then carries the fs/8 tone for 24 samples
* and the two harmonic tones for 24 more, each 1.0 Vpp centred on vref. In the 16-sample record,
* 7fs/8 makes 14 cycles and aliases onto bin 2 (fs/8), and 3fs/8 makes 6 cycles in bin 6.
* A segment's last read comes half a sample after the input has moved on, and the step kicks vref,
* so the last fs/8 sample is marked 0 and not read. The fs/8 reads are then those of rej_fs8_fast.
.param settle=29
.param t_tone={mid + (settle - 1)*ts} t_guard={t_tone + 23*ts} t_harmonics={t_tone + 24*ts}
.param f_tone={2/(16*ts)} f_seventh={14/(16*ts)} f_third={6/(16*ts)}
bstimulus stimulus 0 v = time < t_tone ? vref_level - 0.5 :
+ (time < t_harmonics ? vref_level + 0.5*sin(2*pi*f_tone*(time - t_tone) + pi/6) :
+ vref_level + 0.5*sin(2*pi*f_seventh*(time - t_harmonics) + pi/6) + 0.5*sin(2*pi*f_third*(time - t_harmonics) + pi/6))
vsegment segment 0 pwl(0 1 {t_tone} 1 {t_tone+1n} 3 {t_guard} 3 {t_guard+1n} 0 {t_harmonics} 0
+ {t_harmonics+1n} 4)

.control
set xtrtol=5
* Sampling edges at the switch gates, nmos lines then pmos lines. E samples vin when its inner
* (virtual-ground side) line opens in phase A, and the vin coefficient caps (0 to 9) when their
* early lines open in the same phase. O and the caps on E and O sample held outputs, so their
* edges move no sampling instant.
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment) v(vdd) v(xdut.e_i1) v(xdut.e_i2) v(xdut.e_i3) v(xdut.e_i4) v(xdut.c0_e) v(xdut.c1_e) v(xdut.c2_e) v(xdut.c3_e) v(xdut.c4_e) v(xdut.c5_e) v(xdut.c6_e) v(xdut.c7_e) v(xdut.c8_e) v(xdut.c9_e) v(xdut.e_i1b) v(xdut.e_i2b) v(xdut.e_i3b) v(xdut.e_i4b) v(xdut.c0_eb) v(xdut.c1_eb) v(xdut.c2_eb) v(xdut.c3_eb) v(xdut.c4_eb) v(xdut.c5_eb) v(xdut.c6_eb) v(xdut.c7_eb) v(xdut.c8_eb) v(xdut.c9_eb)
tran 10n 20.8u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
wrdata edges.txt v(vdd) v(xdut.e_i1) v(xdut.e_i2) v(xdut.e_i3) v(xdut.e_i4) v(xdut.c0_e) v(xdut.c1_e) v(xdut.c2_e) v(xdut.c3_e) v(xdut.c4_e) v(xdut.c5_e) v(xdut.c6_e) v(xdut.c7_e) v(xdut.c8_e) v(xdut.c9_e) v(xdut.e_i1b) v(xdut.e_i2b) v(xdut.e_i3b) v(xdut.e_i4b) v(xdut.c0_eb) v(xdut.c1_eb) v(xdut.c2_eb) v(xdut.c3_eb) v(xdut.c4_eb) v(xdut.c5_eb) v(xdut.c6_eb) v(xdut.c7_eb) v(xdut.c8_eb) v(xdut.c9_eb)
rusage time tranpoints traniter
.endc
.end
