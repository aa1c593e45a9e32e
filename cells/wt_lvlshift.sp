.subckt wt_lvlshift in en enb out outb vddd vdd vss

* LATCH
* The p side pull-down has its gate on vddd and its source on the logic line, so it conducts only
* while the line is low and no input inverter is needed. Its source goes through an enable device
* as well, because while disabled the force device holds p low and a high line would feed it. en
* and enb come from wt_pgood, shared by every shifter.
xpullq q in stack vss sg13_hv_nmos w=4u l=0.45u ng=2           $ 1.08 V gate beats the keeper at sf -40 C, next size down is on the cliff
xgate stack en vss vss sg13_hv_nmos w=4u l=0.45u ng=2          $ as the pull-down, so the stack costs little
xpullp p vddd source vss sg13_hv_nmos w=4u l=0.45u ng=2        $ as the q side, same 1.08 V drive
xline source en in vss sg13_hv_nmos w=8u l=0.45u ng=2          $ 1.04 ns delay at sf -40 C, 1.11 ns at 4 um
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
