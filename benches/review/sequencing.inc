* SEQUENCING FIXTURE
* The deck sets order: 0 ramps vdd first, 1 vddd first, 2 both together, each over 10 us.
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc

.param order=0
.param ramp=10u vdd_start={order == 1 ? 12u : 1n}
.param vddd_from=0 vddd_start={order == 0 ? 12u : 1n} vddd_ramp=10u
.param release=30.01u
vstimulus stimulus 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vref_level+0.5})
vsegment segment 0 1

.control
set xtrtol=5
save v(xdut.pgood) v(input) v(vin) i(vref_pin) v(xdut.e_w1) v(xdut.c0_e)
tran 10n 30u

* Lines that are open in reset must stay open, and neither pin may carry more than
* leakage until rst_n releases; e_w1 stands for the open lines, c0_e for the closed ones.
let vin_current = abs((v(input) - v(vin))/1k)
let vref_current = abs(i(vref_pin))
meas tran pgood_rise_us when v(xdut.pgood)=1.5 rise=1
meas tran vin_peak_ua max vin_current from=0 to=30u
meas tran vref_peak_ua max vref_current from=0 to=30u
meas tran vin_peak_after_pgood_ua max vin_current from=pgood_rise_us to=30u
meas tran vref_peak_after_pgood_ua max vref_current from=pgood_rise_us to=30u
meas tran open_line_peak_v max v(xdut.e_w1) from=0 to=30u
meas tran closed_line_final_v find v(xdut.c0_e) at=29.9u
let pgood_rise_us = pgood_rise_us*1e6
let vin_peak_ua = vin_peak_ua*1e6
let vref_peak_ua = vref_peak_ua*1e6
let vin_peak_after_pgood_ua = vin_peak_after_pgood_ua*1e6
let vref_peak_after_pgood_ua = vref_peak_after_pgood_ua*1e6
print pgood_rise_us vin_peak_ua vref_peak_ua vin_peak_after_pgood_ua vref_peak_after_pgood_ua
print open_line_peak_v closed_line_final_v
rusage time tranpoints traniter
.endc
