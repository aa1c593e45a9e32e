# Sampling instants moved with the clock edge's timepoints

The phase generator's input bridge (adc_bridge) sees the clk pin cross vddd/2 only at an accepted timepoint, and does not interpolate between timepoints. With the bench clock as a pulse source with 1 ns edges, the first timepoint past the threshold was the third after the breakpoint that starts the edge, or the breakpoint that ends it, depending on the step that ngspice carried into the edge. In the first 3.5 us of the tt function deck at commit 2614131, 76 of the 108 rising edges were seen 0.70 ns after the edge started, 27 at 1.00 ns and five in between, and the sampling instants (the falling crossings of the x(n) cap's early line) took two values 0.30 ns apart. The same deck in slow mode over 6 us gave the same 0.30 ns, so every channel figure up to that commit was taken with this pattern.

The clock is now a behavioural source with the same 1 ns edges, and a second source (clock_marks) sets one breakpoint 1 ps after each edge crosses vddd/2. The bridge sees every edge at that breakpoint. In the same two runs every edge and every sampling instant then sat on the tick grid to within 0.01 ps.
