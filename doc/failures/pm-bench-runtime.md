# Phase-margin bench took 400 s a corner

wt_amp's operating point converges only by gmin stepping, about 1,000 iterations for each amplifier copy, and every AC run and level measurement paid it again.

Parallel open gates and identical branches are merged into multi-finger devices, and the levels are read from the AC run's kept operating point. A corner takes 80 to 100 s.
