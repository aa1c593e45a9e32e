.subckt wt_lvlshift_closed in en enb out outb vddd vdd vss

* LATCH
* The p side pull-down has its gate on vddd and its source on the logic line, as in wt_lvlshift.
* While disabled, q is forced low, so out is high and the switch it drives is closed. en and enb
* come from wt_pgood, shared by every shifter.
xpullq q in vss vss sg13_hv_nmos w=4u l=0.45u ng=2             $ as in wt_lvlshift
xpullp p vddd stack vss sg13_hv_nmos w=4u l=0.45u ng=2         $ as the q side
xgate stack en in vss sg13_hv_nmos w=8u l=0.45u ng=2           $ as xline in wt_lvlshift, cuts the line off the latch while disabled
xforce q enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1            $ full vdd gate, beats the keeper during a supply ramp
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
