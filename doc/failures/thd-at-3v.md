# THD misses -60 dBc at 3.0 V

The thd bench (2.0 Vpp at fs/64, fast mode, vdd 3.0 V) gave -59.1 dBc at tt on the first landed channel (HD3 -61.3 dBc, HD2 -65.0 dBc, output 0.53 to 2.48 V) and -59.27 dBc with the 16-device shifter. The third harmonic dominates, which points at the output swing: at 3.0 V the output comes within 0.5 V of either rail, where the output stage leaves saturation and the loop gain of the element and summer amplifiers drops.

Not fixed yet. The row stands in signoff/pending with this figure. The fix belongs with the corner work, where the output stage is sized at 125 C and 3.0 V for A0 of at least 66 dB at 0.5 V from either rail. It has to be checked against the thd bench at every corner, not at tt alone.
