# idd bench stops at the first line edge after reset

The idd bench runs the phase generator as its Yosys netlist of the kit's standard cells at transistor level, about 2,200 sg13_lv devices next to the channel's 1,266. At tt it stops with a timestep too small at 1.56 us, the clock edge on which the reset synchronizer releases the counters and the first lines move. Up to that point it took 1,232 CPU s for 4,539 timepoints, 10.6 Newton iterations a timepoint against 3.4 in the d_cosim benches.

Not fixed yet. The cause of the non-convergence at that edge is not found, and at this rate the bench's 22 us would take hours, so idd runs outside CI and both idd rows stand in signoff/pending with no figure.
