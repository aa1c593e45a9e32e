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
* vdd ramps up from zero in 100 ns after vddd: a DC operating point of the shifter latches and the
* floating plates does not converge, while this ramp starts from a trivial one. Sequencing runs
* override the ramps. The ramp has a vertex every 5 ns, because each vertex is a breakpoint that
* keeps the time step short while the shifter latches resolve. Over a plain two-point ramp the
* step grows to 10 ns there and the transient stops with a timestep too small.
.param ramp=100n vdd_start=1n vddd_from={vddd} vddd_start=1n vddd_ramp=1n
vdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+0.05*ramp} {0.05*vdd} {vdd_start+0.1*ramp} {0.1*vdd}
+ {vdd_start+0.15*ramp} {0.15*vdd} {vdd_start+0.2*ramp} {0.2*vdd} {vdd_start+0.25*ramp} {0.25*vdd}
+ {vdd_start+0.3*ramp} {0.3*vdd} {vdd_start+0.35*ramp} {0.35*vdd} {vdd_start+0.4*ramp} {0.4*vdd}
+ {vdd_start+0.45*ramp} {0.45*vdd} {vdd_start+0.5*ramp} {0.5*vdd} {vdd_start+0.55*ramp} {0.55*vdd}
+ {vdd_start+0.6*ramp} {0.6*vdd} {vdd_start+0.65*ramp} {0.65*vdd} {vdd_start+0.7*ramp} {0.7*vdd}
+ {vdd_start+0.75*ramp} {0.75*vdd} {vdd_start+0.8*ramp} {0.8*vdd} {vdd_start+0.85*ramp} {0.85*vdd}
+ {vdd_start+0.9*ramp} {0.9*vdd} {vdd_start+0.95*ramp} {0.95*vdd} {vdd_start+1*ramp} {1*vdd})
vddd vddd 0 pwl(0 {vddd_from} {vddd_start} {vddd_from} {vddd_start+vddd_ramp} {vddd})

* CLOCK, MODE AND RESET
* The clock starts once the supplies are up, on the same tick grid, with 1 ns edges.
* The phase generator's bridge sees an edge at the first timepoint past vddd/2, so the clock is a
* behavioural source, whose corners set no breakpoints, and clock_marks puts one breakpoint on each
* edge, mark_lead after it crosses vddd/2. That holds every edge, and the sampling instants, to the
* tick grid. A pulse source's two breakpoints an edge left the step history to pick the timepoint
* after the crossing, which moved the sampling instants by 0.3 ns and cost ten timepoints an edge.
.param edge=1n mark_lead=1p
bclock clock_source 0 v = time < 4*tick ? 0 : vddd*max(0, min(1, min(
+ (time + mark_lead - tick*floor((time + mark_lead)/tick))/edge,
+ (tick/2 + edge - (time + mark_lead - tick*floor((time + mark_lead)/tick)))/edge)))
vclock_marks clock_marks 0 pwl(0 0 {tick/2} 1 {tick} 0) r=0 td={4*tick + edge/2}
rclock clock_source clk 50
* A deck that changes mode sets mode_change and mode_after after this file.
.param mode_change=1 mode_after={1-fast}
vmode mode 0 pwl(0 {fast*vddd} {mode_change} {fast*vddd} {mode_change+1n} {mode_after*vddd})
* A reset run asserts rst_n again at reset_at for reset_length.
.param reset_at=1 reset_length=2u
vreset rst_n 0 pwl(0 0 {release} 0 {release+1n} {vddd} {reset_at} {vddd} {reset_at+1n} 0
+ {reset_at+reset_length} 0 {reset_at+reset_length+1n} {vddd})

* REFERENCE, 100 ohm with 2 nF at the pin
.param ref_resistance=100 ref_capacitance=2n
vref_source vref_source 0 pwl(0 0 {vdd_start} 0 {vdd_start+0.05*ramp} {0.05*vref_level}
+ {vdd_start+0.1*ramp} {0.1*vref_level} {vdd_start+0.15*ramp} {0.15*vref_level}
+ {vdd_start+0.2*ramp} {0.2*vref_level} {vdd_start+0.25*ramp} {0.25*vref_level}
+ {vdd_start+0.3*ramp} {0.3*vref_level} {vdd_start+0.35*ramp} {0.35*vref_level}
+ {vdd_start+0.4*ramp} {0.4*vref_level} {vdd_start+0.45*ramp} {0.45*vref_level}
+ {vdd_start+0.5*ramp} {0.5*vref_level} {vdd_start+0.55*ramp} {0.55*vref_level}
+ {vdd_start+0.6*ramp} {0.6*vref_level} {vdd_start+0.65*ramp} {0.65*vref_level}
+ {vdd_start+0.7*ramp} {0.7*vref_level} {vdd_start+0.75*ramp} {0.75*vref_level}
+ {vdd_start+0.8*ramp} {0.8*vref_level} {vdd_start+0.85*ramp} {0.85*vref_level}
+ {vdd_start+0.9*ramp} {0.9*vref_level} {vdd_start+0.95*ramp} {0.95*vref_level} {vdd_start+1*ramp}
+ {1*vref_level})
rref vref_source vref_network {ref_resistance}
cref vref_network 0 {ref_capacitance}
vref_pin vref_network vref 0

* INPUT THROUGH 1 KOHM, OUTPUT LOAD
* The input comes up with the supplies, as a converter's output does. Driven ahead of vdd, vin
* feeds the unpowered channel through the transmission gates' junctions.
binput input 0 v = v(stimulus)*min(1, time/(vdd_start + ramp))
rin input vin 1k
xdut vdd 0 vddd vin vref vout clk mode rst_n valid whisper_tap
cload vout 0 2p
