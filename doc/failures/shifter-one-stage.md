# A 10-device shifter with one output stage traded skew for delay

We tried the shifter that the cost note proposed: the latch with its pull-downs driven by both polarities of the line (so no input inverter) and one output inverter on each latch node. The logic's complementary output was stood in for by an ideal inverter in a copy of the lvlshift bench, run with ngspice at sf, -40 C, vdd 3.6 V and vddd 1.08 V, before any change to the phase generator.

Each latch node now drives a final stage of about 15 fF in place of a first stage of about 3 fF, so the node that the weak keeper pulls up rises four to five times slower, and that edge sets one output while the pulled-down node sets the other. A stronger keeper speeds the rise but fights the 1.08 V pull-down longer, so the skew only falls when the delay grows.

| keeper (w/l, um) | pull-down (um) | output stage nmos/pmos (um) | delay (ns) | skew (ns) | load spread (ns) |
| --- | --- | --- | --- | --- | --- |
| 0.5/1 | 4 | 2/5 | 1.526 | 0.882 | 0.169 |
| 0.5/0.45 | 8 | 2/5 | 0.946 | 0.440 | 0.148 |
| 1/0.45 | 8 | 2/5 | 1.475 | 0.217 | 0.144 |
| 1/0.45 | 12 | 2/5 | 0.960 | 0.275 | 0.156 |
| 1/0.45 | 12 | 1/2.5 | 0.918 | 0.274 | 0.224 |
| 2/0.45 | 12 | 2/5 | 5.807 | 0.091 | 0.123 |

The 16-device shifter gives 0.864 ns, 0.107 ns and 0.132 ns on the same bench, and the 14-device try of the lean-shifter note offset the channel with a skew of 0.27 to 0.48 ns. No size met the skew without a delay of several nanoseconds and 3.8 pC a cycle, so the channel was not run and the phase generator was left as it was.

A balanced pair of edges needs every output edge to start from a falling latch node, and a single stage cannot give that, so the first stage stays. The device count was cut instead at the input, with a p-side pull-down whose gate is on vddd and whose source is on the logic line.
