# Shifter pull-down had no margin at sf, -40 C

With 1.08 V of gate drive at sf, -40 C, a 2 um latch pull-down took 2.2 ns to flip the latch and a 1 um one never flipped.

The pull-down is 4 um (0.33 ns there), and the sizing rule requires the next smaller size to meet the budget as well.
