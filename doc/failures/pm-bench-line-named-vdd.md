# Summer loop gain cut to a quarter by gate lines named vdd

The first phase benches built from the real cells tied each closed switch line straight to the node vdd. The summer's instance line carries 138 nodes, and from the sixteenth coefficient branch on ngspice read the node vdd as the parameter vdd and made a new floating node of it (`{vdd}` in `listing e`). The Cf use and reset gates and the reset gate then hung on that node, x followed vout at 0.26 instead of 1 at 1 MHz, and the summer's reset-state phase margin read 104 degrees instead of 66.

The lines now hang on nodes of their own (line_on, line_off), each held by a DC source inside the bench's channel subcircuit.
