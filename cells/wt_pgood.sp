.subckt wt_pgood vddd pgood pgoodb vdd vss

* DETECTOR
xmpu sense vss vdd vdd sg13_hv_pmos w=0.5u l=200u ng=1      $ weak pull-up, 0.23 uA while vddd is up
xmns sense vddd vss vss sg13_hv_nmos w=0.5u l=7u ng=1       $ 0.23 uA at vddd 0.85 V, tt, 3.3 V
xsense sense vss cparasitic c=5f                            $ estimated wire load

* HYSTERESIS
xmnh1 sense on hyst vss sg13_hv_nmos w=0.5u l=0.5u ng=1     $ switch, closed while pgood is high
xmnh2 hyst vddd vss vss sg13_hv_nmos w=0.5u l=7u ng=1       $ copy of xmns, 80 mV of hysteresis

* BUFFER
xmb1p on sense vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1        $ long, limits crowbar current while sense is slow
xmb1n on sense vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmb2p onb on vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmb2n onb on vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
xmb3p pgood onb vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2       $ about 10 ns into 1 pF of shifter enables
xmb3n pgood onb vss vss sg13_hv_nmos w=3u l=0.5u ng=1
xmb4p pgoodb pgood vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1     $ enable of every shifter's force device, about 0.15 pF
xmb4n pgoodb pgood vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xpgood pgood vss cparasitic c=20f                           $ estimated wire load inside the cell
xpgoodb pgoodb vss cparasitic c=20f                         $ estimated wire load inside the cell

* POWER-ON STATE
* While vdd is under the pmos threshold nothing drives these nodes, and xmpu alone is far too weak
* to lift sense during a supply ramp, so each node is coupled to the rail of its vddd-absent state.
xcsense sense vdd cap_cmim w=14u l=14u                      $ 294 fF, outweighs the channel charge xmpu takes from sense
xcon on vss cap_cmim w=6u l=6u                              $ 54 fF
xconb onb vdd cap_cmim w=6u l=6u                            $ 54 fF

.ends wt_pgood
