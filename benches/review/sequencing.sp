* whisper-tap channel: supply sequencing, every switch open until wt_pgood rises
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc

* order 0 ramps vdd first, 1 vddd first, 2 both together, each over 10 us
.param order=0
.param ramp=10u vdd_start={order == 1 ? 12u : 1n}
.param vddd_from=0 vddd_start={order == 0 ? 12u : 1n} vddd_ramp=10u
.param release=30.01u
vstimulus stimulus 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vref_level+0.5})
vsegment segment 0 1

.control
set xtrtol=5
save v(xdut.pgood) i(vstimulus) i(vref_pin) v(xdut.c0_e) v(xdut.c0_eb) v(xdut.e_fb) v(xdut.sr)
tran 10n 30u
meas tran pgood_rise_us when v(xdut.pgood)=1.5 rise=1
meas tran vin_peak_open_ua max abs(i(vstimulus)) from=0 to=pgood_rise_us
meas tran vref_peak_open_ua max abs(i(vref_pin)) from=0 to=pgood_rise_us
meas tran line_peak_open_v max v(xdut.c0_e) from=0 to=pgood_rise_us
meas tran vin_mean_reset_ua avg i(vstimulus) from=28u to=30u
meas tran vref_mean_reset_ua avg i(vref_pin) from=28u to=30u
let pgood_rise_us = pgood_rise_us*1e6
let vin_peak_open_ua = vin_peak_open_ua*1e6
let vref_peak_open_ua = vref_peak_open_ua*1e6
let vin_mean_reset_ua = vin_mean_reset_ua*1e6
let vref_mean_reset_ua = vref_mean_reset_ua*1e6
print pgood_rise_us vin_peak_open_ua vref_peak_open_ua line_peak_open_v vin_mean_reset_ua vref_mean_reset_ua
.endc
.end
