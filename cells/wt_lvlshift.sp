.subckt wt_lvlshift in en enb out outb vddd vdd vss

* INPUT INVERTER
* The q side pull-down takes the logic output itself, so one inverter gives both polarities.
xinputn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ small, about 2 fF on the input
xinputp inb in vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ pmos twice nmos

* LATCH
* en and enb come from wt_pgood, shared by every shifter.
xpullq q in stack vss sg13_hv_nmos w=4u l=0.45u ng=2           $ 1.08 V gate beats the keeper at sf -40 C, next size down is on the cliff
xgate stack en vss vss sg13_hv_nmos w=4u l=0.45u ng=2          $ as the pull-down, so the stack costs little
xpullp p inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2            $ as the q side
xforce p enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1            $ full vdd gate, beats the keeper during a supply ramp
xkeepq q p vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1               $ weak and long, so a 1.08 V pull-down wins
xkeepp p q vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1               $ as the q side

* OUTPUT BUFFERS
xfirstpn pa p vss vss sg13_hv_nmos w=1u l=0.45u ng=1           $ low threshold, trips early on the slow keeper rise
xfirstpp pa p vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1          $ weak pmos sets the low threshold
xfinalpn out pa vss vss sg13_hv_nmos w=2u l=0.45u ng=2         $ 0.18 ns spread from a CC early gate to a Cf use pair, least charge
xfinalpp out pa vdd vdd sg13_hv_pmos w=5u l=0.4u ng=2          $ pmos 2.5x nmos
xfirstqn qa q vss vss sg13_hv_nmos w=1u l=0.45u ng=1           $ as the p side
xfirstqp qa q vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1          $ as the p side
xfinalqn outb qa vss vss sg13_hv_nmos w=2u l=0.45u ng=2        $ as the p side
xfinalqp outb qa vdd vdd sg13_hv_pmos w=5u l=0.4u ng=2         $ as the p side
.ends
