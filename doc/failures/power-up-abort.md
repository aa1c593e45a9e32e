# Channel runs stopped during power-up

The rejection benches stopped at tt with a timestep too small near 0.4 us, before reset was released. Later, with the trapezoidal method, the function bench stopped at 35 ns at ss_cold and idd at 26 ns at tt, and a mismatch sample of rej_fs8_fast stopped at 0.32 us at tt with the gear method. Four things met in that window.

- While wt_pgood was low, every shifter held its switch open, so all three amplifiers ran open-loop. The summer's amplifier slewed vout towards the rail, and E and O followed their floating inputs.
- The benches drove vin to its level from time zero, ahead of vdd, so the channel was fed through the transmission gates' junctions while vdd was still below a threshold.
- vdd rose in 100 ns as a two-point ramp. The time step grew to 10 ns along it, and the 55 shifter latches and the wt_pgood hysteresis then resolved within one step.
- When pgood rose, the 24 lines that are closed in reset (the CC early lines, both Cf reset lines, the element feedback lines and the summer reset line) all closed at once onto floating plates, and that charge reached vref in one step.

We fixed each at its cause.

- Every line that is closed in reset goes through wt_lvlshift_closed, whose disabled state is closed. Until pgood rises the channel sits in its reset state: each amplifier is a unity-gain follower of vref, the CC top plates and both Cf are held at vref, and no switch that joins two driven nodes is closed. With reset still asserted, no line moves when pgood rises.
- The channel fixture brings the input up with the supplies, as a converter's output does.
- The supply ramps have a vertex every 5 ns, and each vertex is a breakpoint that keeps the step short while the latches resolve.
