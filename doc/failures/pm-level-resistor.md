# Output level of the capacitive phases set by switch leakage

The phase-margin bench set the DC output level of the capacitive-feedback phases with 1 Gohm across the feedback path. An open feedback switch leaks about 1 nA, which moved vout to 1.67 V instead of 0.65 V, and the quarter-bias operating point at vref - 1 V did not converge.

The resistor is 10 Mohm, open at the loop's crossover, and the bench prints the level it reached.
