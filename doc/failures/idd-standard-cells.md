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

Each run stops at a clock edge a few cycles after the counters start, and which edge moves with the step history, so a change of save list or of one capacitor moves it. The netlist alone costs about 300 CPU s per simulated us, because each clock edge takes 40 to 80 timepoints while the clock buffers and the 74 flops' internal clock nodes switch. The cause of the non-convergence is not found.

What the idd bench does now: the channel part runs with the d_cosim phase generator over one frame after valid rises, and the standard-cell part runs in a deck of its own. The channel part gives 1.819 mA at tt in fast mode (valid at 8.60 us, 934 CPU s) and 0.496 mA in slow mode (valid at 14.60 us, 1,010 CPU s). The standard-cell part stops as above, so the bench fails and both idd rows stand in signoff/pending with the channel part as their best figure. Still to try: the stdcell netlist with the kit's extracted wire capacitance, a slower clock edge, and the flop cells one at a time.
