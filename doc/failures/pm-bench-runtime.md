# Phase-margin bench took 400 s a corner

wt_amp's operating point converges only by gmin stepping, about 1,000 iterations for each amplifier copy, and every AC run and level measurement paid it again.

Parallel open gates and identical branches are merged into multi-finger devices, and the levels are read from the AC run's kept operating point. A corner takes 80 to 100 s.

Built from the real cells, with a voltage and a current copy of every case in one deck, the bench took 1,107 to 1,444 CPU s a corner in CI (841 s at tt on a developer's machine). Each of the six decks solved 18 copies by gmin stepping, although the copies of one state share one DC circuit. The bench now holds one copy a state with an injection pair at every amplifier, solves each state and bias once in an op-only seed, and starts every AC run from the seed's nodesets, which takes about 16 Newton steps. Started 1 V away from its solution, Newton stopped short of it at the default reltol and moved the vref + 1 V margins by up to 0.028 degrees at ss_cold, so the AC runs solve to reltol 1e-4. The bench took 90.2 s at tt on the same machine (841.0 and 1,151.5 s for two runs of the old one), and every printed figure came out the same.
