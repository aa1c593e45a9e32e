# No operating point for the channel

The DC operating point of the whole channel did not converge. Storage and coefficient caps between open switches leave plates with no DC path, which KLU turned into NaN, and the 92 shifter latches gave gmin stepping no direction. ngspice's fallback, a transient operating point, then stopped with a timestep too small.

The channel benches add rshunt = 1e12 ohm (a 1 s time constant on a 1 pF plate) and power the channel up from zero in 100 ns, so the transient starts from a trivial operating point. Reset is released after vref has charged and wt_pgood has enabled the shifters.
