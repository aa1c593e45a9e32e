# A 14-device shifter offset the channel by 7 mV

To cut simulation time, a leaner wt_lvlshift was tried: one output inverter on each latch node in place of two stages, and the enable device reused as the foot of the pull-down. It met its own delay and skew budgets, but the TG gate edges of out and outb crossed 0.27 to 0.48 ns apart (0.11 to 0.22 ns before), and the load spread grew to 0.5 ns. In the channel at tt the output offset went from -0.4 mV to +6.7 mV, THD from -59.1 to -53.4 dBc, and a pattern of 0.2 mV at fs/4 and fs/2 appeared with the simulator's time step loosened.

The two-stage shifter is kept. Its low-threshold first stage evens out the slow keeper edge before the large final stage, so both halves of a transmission gate switch within about 0.2 ns.
