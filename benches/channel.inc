* CHANNEL FIXTURE
* The deck sets fast (1 or 0), includes a view of the phase generator, and adds the stimulus
* source and the segment marker.
.include cells/wt_summer.sp
.include cells/whisper_tap.sp
* The shunt conductance keeps the floating plates between open switches solvable; at 1e12 ohm it
* discharges a 1 pF plate with a 1 s time constant.
.options method=gear klu rshunt=1e12

.param vref_level={vdd/2}
.param tick=31.25n
.param ts={fast ? 8*tick : 32*tick}
* Reset is released once vref has charged and wt_pgood has enabled the shifters, which takes up to
* 1.3 us at ss_cold; lines that start switching while the shifters come out of their forced state
* stop the transient with a timestep too small.
.param release={48*tick + 10n}
* The first line edge follows three clock edges later (reset synchronizer and output bank), and
* sample 0 is taken T - 2 ticks after it. Stimuli change at mid + k ts, halfway between the
* sampling edges of samples k and k + 1.
.param first_edge={51*tick}
.param mid={first_edge + (fast ? 2 : 14)*tick + ts/2}

* SUPPLIES
* The channel powers up from zero in 100 ns: a DC operating point of 92 shifter latches and the
* floating plates does not converge, while this ramp starts from a trivial one.
.param ramp=100n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* CLOCK, MODE AND RESET
vclock clock_source 0 pulse(0 {vddd} 0 1n 1n {tick/2-1n} {tick})
rclock clock_source clk 50
vmode mode 0 {fast*vddd}
vreset rst_n 0 pwl(0 0 {release} 0 {release+1n} {vddd})

* REFERENCE, 100 ohm with 2 nF at the pin
vref_source vref_source 0 pwl(0 0 {ramp} {vref_level})
rref vref_source vref 100
cref vref 0 2n

* INPUT THROUGH 1 KOHM, OUTPUT LOAD
rin stimulus vin 1k
xdut vdd 0 vddd vin vref vout clk mode rst_n valid whisper_tap
cload vout 0 2p
