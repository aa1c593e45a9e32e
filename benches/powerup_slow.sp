* whisper-tap channel: slow-mode power-up with rst_n released at the end of a 10 us ramp
.model wt_phasegen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wt_phasegen.vvp"]
.include benches/wt_phasegen_cosim.sp
.param fast=0
.include benches/channel.inc

* Samples fall at 10.53 us + k us and valid rises with the read of samples 5 to 12 at 23.53 us.
* The input steps by 1 V between samples 4 and 5, so a sample taken while the bias starts up and
* left in a tap shows in the first valid reads.
.param ramp=10u release=10.01u step_at=15.03u
vstimulus stimulus 0 pwl(0 {vref_level-0.5} {step_at} {vref_level-0.5} {step_at+20n} {vref_level+0.5})
vsegment segment 0 1

.control
set xtrtol=5
save v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
tran 10n 33.7u
wrdata waves.txt v(stimulus) v(vref) v(vout) v(valid) v(xdut.d_c0_e) v(segment)
rusage time tranpoints traniter
.endc
.end
