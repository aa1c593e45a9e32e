# d_cosim stalled on the phase generator's vector ports

With a 93-bit output vector, ngspice's Icarus shim (simulation "ivlng") hung at time zero. A 33-bit vector hung as well, and a 96-bit vector passed only its low 32 bits.

The d_cosim wrapper (benches/wt_phasegen_cosim.sv) gives every line a scalar port, and the ports reach ngspice in declaration order.
