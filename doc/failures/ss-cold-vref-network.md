# Channel transients stopped at ss_cold naming vref's pin network

The first CI of the tone records (a clean clone of commit fb7293c) stopped two runs at ss_cold with a timestep too small, each naming the bench's vref_network node, the 2 nF side of the 100 ohm reference resistor. tt and ff_hot ran on.

| run at ss_cold | method | stop |
| --- | --- | --- |
| rej_fast, fs/8 with fs/4 | trapezoidal | 10.12 us, 1.1 us into the first tone segment |
| thd at 3.0 V | gear | 3.74 us, in the valid wait, with the sine rising from vref |

The trapezoidal method had been taken for the fast tone records because it read within 0.54 dB of gear at tt for 0.79 of the CPU, but no record had run under it at ss_cold. The fast records went back to gear, under which the earlier fs/8 record ran at ss_cold in every CI. thd had never run at ss_cold before. The same node is named by the mode-change runs that stop at ss_cold (the failure note on the mode change with a high input), so the three cases may share a cause in the amplifiers at ss_cold. The cause is not traced yet, and thd at ss_cold stands in signoff/pending with its tt figure.
