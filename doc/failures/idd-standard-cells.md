# Standard-cell phase generator stops the transient

The idd rows need the phase generator's own vddd current, so the phase generator has to run as its Yosys netlist of the kit's standard cells at transistor level (about 2,200 sg13_lv devices). Inside the channel it stopped with a timestep too small at 1.56 us at tt, the clock edge on which the reset synchronizer releases the counters, after 1,232 CPU s for 4,539 timepoints (10.6 Newton iterations a timepoint against 3.4 in the d_cosim benches).

We ran the netlist alone, with the bench's clock through 50 ohm, a 1 ns vddd ramp and 5 fF on each line, to separate it from the channel:

| run | result |
| --- | --- |
| reset released at 1.51 us, gear | stops at 1.564 us, "trouble with node clk", 559 CPU s |
| first 0.4 us in reset, gear, with rshunt, gmin 1e-15 or without KLU | 890 timepoints, 4,850 to 4,925 iterations, 127 to 144 CPU s each |
| first 0.4 us in reset, trap | 454 timepoints, 2,675 iterations, 71 CPU s |
| reset released at 0.26 us, gear | stops at 0.469 us, node clk |
| the same with 10 fF or 50 fF on clk | stops at 0.485 us (node clk) and 0.315 us (an inverter output) |
| the same, gear, saving every node from 0.46 us | runs through to 0.47 us |
| reset released at 0.26 us, trap | runs to 0.6 us, 187 CPU s |
| idd bench's logic deck, trap, 20 fF on each line | stops at 0.407 us, an inverter output in the counter |

Each run stops at a clock edge a few cycles after the counters start, and which edge moves with the step history, so a change of save list or of one capacitor moves it.

## What the netlist is not

- The generator takes each cell's pin order from the kit's own .subckt line, and every cell of the kit ties its devices' bulk to VDD or VSS inside the cell.
- In the Yosys netlist every net has exactly one driver and at least one load, no cell pin is left open and no constant reaches a pin (the tie cells drive them).
- n61 and n62, the trouble nodes of the whole deck, are the output of a flop on the ungated clock and the inverter behind it.
- The kit's cells instantiate sg13_lv_nmos and sg13_lv_pmos, which are PSP 103 through OSDI (psp103va, quasi-static, SOA check off), the same devices as the analog cells. The kit's ngspice start-up file loads the same OSDI files as signoff and asks for nothing else.

## One flop stops as well

A deck of one sg13g2_dfrbpq_1 toggling through an sg13g2_inv_1, clocked through an sg13g2_buf_8 from the bench's 50 ohm source, reset released at 0.26 us, 2 us at tt, stops the same way. We ran it in four variants (1 ns or 2 ns clock edges, with or without 5 fF on clk) under each method, on commit d71a422 with ngspice-45:

| options | gear, variants stopped | trap, variants stopped |
| --- | --- | --- |
| default | 2 of 4 | 2 of 4 |
| reltol=1e-4 | 0 of 4 | 2 of 4 |
| rshunt=1e12 | 1 of 4 | not run |
| abstol=1e-11 vntol=5e-5 | 0 of 4 | 1 of 4 |
| reltol=1e-4 abstol=1e-11 vntol=5e-5 | 0 of 4 | not run |
| chgtol=1e-12 or trtol=20 | 0 of 4 | not run |

Every stop names a node of the clock path as the trouble node (clk, the buffer's inner node, or the RC node of a smoothed clock). The gear variant with 2 ns edges and 5 fF stops as well with no reset edge, with no supply ramp, without KLU, with an sg13g2_buf_2, and with the clock smoothed to 50 ps ahead of the 50 ohm. It runs through with an sg13g2_buf_1, buf_4 or buf_16, and with the clock smoothed to 100 ps and buffered by an ideal source. Under trap with 1 ns edges, 50 fF on clk, a 500 ohm source or 0.2 ns edges run through, while a 5 ohm source or no capacitor on clk stop. With 1 ns edges and 5 fF, gear with reltol=1e-4 stops once trtol=20 or maxord=1 is added. So no single element of the bench causes it, and the pass or fail of one short run is weak evidence.

The iteration limit is not the lever: ngspice-45 raises every transient Newton limit below 100 to 100, so itl4 from 4 to 100 gives the same run (353 timepoints, 6,314 iterations, stop at 297.961 ns). The stops are Newton failures of 100 iterations each, repeated down to a step of 1.25e-20 s, most likely a node that Newton moves back and forth across a kink or step in a device's charge or current, which no step size resolves. The one-flop deck spends 7.5 iterations a timepoint at reltol=1e-3 against 4.1 at 1e-4, and an inverter chain under the same clock spends 4.0, so the extra iterations come from the flop and its clock buffer.

Loosening the truncation-error test is no fix for a current figure. The flop's average vddd current from 0.5 to 2 us (gear, 1 ns edges, 5 fF) is 3.473 uA at reltol=1e-5, 3.505 uA at 1e-4 and 3.558 uA at the default, but 3.697 uA with trtol=20, 3.728 uA with chgtol=1e-12 and 5.161 uA with reltol=1e-4 and chgtol=1e-12. A 20 ps step limit gives 3.471 to 3.500 uA at 100,000 timepoints.

## The idd logic deck

The logic deck as benches/idd.py writes it, fast mode, tt, run outside signoff in build/ with signoff's tt header. Runs marked with the same batch ran side by side.

| options | batch | result | CPU s | timepoints | iterations |
| --- | --- | --- | --- | --- | --- |
| trap (the bench as it stands) | 1 | stops at 0.4068 us, node n62 | 155.8 | 518 | 9,756 |
| gear reltol=1e-4 | 1 | stops at 1.1875 us (a clock edge's start), node clk | 1,209.7 | 8,511 | 73,932 |
| gear | alone | stops at 0.5003 us, node n61 | 262.5 | 1,252 | 18,546 |
| gear abstol=1e-11 vntol=5e-5 | 2 | stops at 0.8129 us, node n62 | 468.6 | 2,268 | 24,855 |
| gear reltol=1e-4 abstol=1e-11 vntol=5e-5 | 2 | stops at 0.5941 us, node n62 | 444.2 | 3,762 | 20,191 |

Per simulated us, including the 0.26 us in reset, the trap deck cost 383 CPU s and 1,273 timepoints, and gear with reltol=1e-4 cost 1,019 CPU s and 7,167 timepoints, 2.66 times as much CPU in the same batch. The slow-mode deck with gear and reltol=1e-4 passed 1 us and had not reached 2 us when it was stopped after about 18 CPU minutes.

At 1,000 CPU s a us the bench's logic windows (3.9 us fast, 14.4 us slow) would take about 4,000 and 14,400 CPU s on top of the channel parts' 1,944, which is past the bench's 240 minutes. A shorter slow window would need the per-sample spread of the logic current, which no run has reached yet.

## Where it stands

The idd bench runs its channel part with the d_cosim phase generator over one frame after valid rises, and the standard-cell part in a deck of its own. The channel part gives 1.819 mA at tt in fast mode (valid at 8.60 us, 934 CPU s) and 0.496 mA in slow mode (valid at 14.60 us, 1,010 CPU s). The standard-cell part stops as above, so the bench fails.

The cause of the non-convergence is not found. It shows up with one flop and its clock buffer under ngspice-45 and PSP 103, so it is not in the generated netlist or in one of the bench's sources, and no option set tried runs every case. The bench is unchanged, so both idd rows stay in signoff/pending with the channel part as their best figure. Still to try:

- find the device and bias at which Newton oscillates, with a debug build of ngspice or by saving every node and device charge in the last steps of the one-flop deck
- a power estimate from the kit's Liberty internal power and the d_cosim switching activity, to bound the logic's share meanwhile
