# Output noise misses at ff_hot once integrated to the sweep's end

The noise bench integrated each phase's .noise from 1 kHz to ten times that phase's closed-loop bandwidth. Integrated to the end of the sweep (10 GHz) instead, with the kT/C terms taken from the corner's own cap_cmim values, the estimate moves from 155/132/189 to 179.05/153.04/216.23 uVrms at tt, ss_cold and ff_hot (`signoff sim signoff/whisper_tap.toml noise --corner C --samples 0`, this tree). ff_hot now misses the specification's 200 uVrms.

The bench prints the share of each phase's noise power above ten times its bandwidth. At ff_hot it is 35% (element write), 38% and 49% (E and O read), 44% (summer in B) and 4.5% (summer hold). A single-pole loop leaves about 6% there, so the write, read and B phases carry a high-frequency floor. The likely source is the switch and wiring resistance in series with the phase's capacitors, whose thermal noise reaches vout through the capacitive divider far above the loop's bandwidth, and which the kT/C terms may already count.

Not fixed yet. The noise row stands in signoff/pending with 216.23 uVrms at ff_hot. The next step is to find which devices set the floor (the .noise contributions above 100 MHz) and then either size the output stage and the switches for it or show that the floor is the switches' kT/C counted twice.

With every phase built from the real cells and fed from wt_bias, which gives 14.46 uA at ff_hot, the estimate is 179.01, 151.46 and 218.41 uVrms at tt, ss_cold and ff_hot (`signoff sim signoff/whisper_tap.toml noise --corner C`, branch pm-real-cells). The two largest terms at ff_hot are the summer's hold (144.56 uVrms) and B phase (128.16 uVrms). The higher bias widens every loop at ff_hot (E's write from 84 to 106 MHz), and the share above ten bandwidths stays at 31 to 48% outside hold, so the floor is still the cause.
