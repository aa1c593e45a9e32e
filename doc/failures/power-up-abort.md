# Channel runs stopped during power-up

The rejection benches stopped at tt with a timestep too small near 0.4 us, before reset was released, and the function bench did the same at ss_cold and idd at tt once the solver tolerances were loosened. Three things met in that window.

- While wt_pgood was low, every shifter held its switch open, so all three amplifiers ran open-loop. The summer's amplifier slewed vout towards the rail, and E and O followed their floating inputs.
- The benches drove vin to its level from time zero, ahead of vdd, so the channel was fed through the transmission gates' junctions while vdd was still below a threshold.
- vdd rose in 100 ns as a two-point ramp. The time step grew to 10 ns along it, and the 55 shifter latches and the wt_pgood hysteresis then resolved within one step.

We fixed each at its cause.

- The E and O feedback lines and the summer's reset line go through wt_lvlshift_closed, whose disabled state is closed. Until pgood rises, each amplifier is a unity-gain follower of vref, which is also its reset state, and no switch that joins two driven nodes is closed.
- The channel fixture brings the input up with the supplies, as a converter's output does.
- The supply ramps have a vertex every 5 ns, and each vertex is a breakpoint that keeps the step short while the latches resolve.
