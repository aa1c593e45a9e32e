# Level shifter drew 0.83 pC a cycle

Most of the charge was crowbar current in a 4 um final stage driven by a weak first stage with slow edges.

The stage sizes are now the lowest-charge choice from sizing/delay_sweep.py that meets the delay, skew and spread budgets.
