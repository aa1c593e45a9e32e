* whisper-tap channel: rst_n low for 2 us while running, fast mode
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=1
.include benches/channel.inc
.param reset_at=5u reset_length=2u

vstimulus stimulus 0 {vref_level+0.5}
vsegment segment 0 1

.control
set xtrtol=5
save v(vout) v(vref) v(valid) i(vref_pin) i(vstimulus)
tran 10n 7.5u
meas tran vref_mean_ua avg i(vref_pin) from=5.5u to=7u
* meas takes a vector, not an expression
let vref_current = abs(i(vref_pin))
meas tran vref_peak_ua max vref_current from=5.5u to=7u
meas tran vin_mean_ua avg i(vstimulus) from=5.5u to=7u
meas tran vout_in_reset find v(vout) at=6.9u
meas tran vref_in_reset find v(vref) at=6.9u
meas tran valid_in_reset max v(valid) from=5.1u to=7u
let vref_mean_ua = vref_mean_ua*1e6
let vref_peak_ua = vref_peak_ua*1e6
let vin_mean_ua = vin_mean_ua*1e6
let vout_offset_mv = 1000*(vout_in_reset - vref_in_reset)
print vref_mean_ua vref_peak_ua vin_mean_ua vout_offset_mv valid_in_reset
.endc
.end
