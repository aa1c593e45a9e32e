# Channel transients stopped at ss_cold naming vref's pin network

The first CI of the tone records (a clean clone of commit fb7293c) stopped two runs at ss_cold with a timestep too small, each naming the bench's vref_network node, the 2 nF side of the 100 ohm reference resistor. tt and ff_hot ran on.

| run at ss_cold | method | stop |
| --- | --- | --- |
| rej_fast, fs/8 with fs/4 | trapezoidal | 10.12 us, 1.1 us into the first tone segment |
| thd at 3.0 V | gear | 3.74 us, in the valid wait, with the sine rising from vref |
| rej_fast, fs/8 with fs/4 (second CI, commit e048abb) | gear | 13.24 us, 4.2 us into the first tone segment |
| rej_fs2_fast, fs/2 with 7fs/8 first (second CI) | gear | 17.24 us, in the 90 degree segment |

The trapezoidal method had been taken for the fast tone records because it read within 0.54 dB of gear at tt for 0.79 of the CPU, but no record had run under it at ss_cold. The fast records went back to gear, and the next CI stopped rej_fast at ss_cold as well, later in the same segment. So the method is not the cause. The earlier records, an fs/8 tone alone and then 7fs/8 with 3fs/8 in one segment, ran at ss_cold under gear in every CI, although the second also reached vref +/- 1 V. What the new records add are the even tones (fs/4, fs/2) and the steps between tone phases. thd had never run at ss_cold before. The same node is named by the mode-change runs that stop at ss_cold (the failure note on the mode change with a high input), so the three cases may share a cause in the amplifiers at ss_cold. The cause is not traced yet. The rows that these runs serve at ss_cold stand in signoff/pending, and the fs/8 fast row, met at ss_cold before (63.47 dB with the fs/8 tone alone, CI of e19347c), is among them until the record runs there.
