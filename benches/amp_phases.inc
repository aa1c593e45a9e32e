* SWITCHES
* Gate pins g (nmos) and gb (pmos) are "vdd vss" when closed and "vss vdd" when open. Parameter n
* merges that many parallel gates between the same two nodes into one gate of as many fingers.
.subckt tg_vref4 a b g gb vdd vss n=1
xn a g b vss sg13_hv_nmos w={n*7.2u} l=0.45u ng={n*4}
xp a gb b vdd sg13_hv_pmos w={n*10.8u} l=0.4u ng={n*4}
.ends tg_vref4

.subckt tg_signal4 a b g gb vdd vss n=1
xn a g b vss sg13_hv_nmos w={n*6.4u} l=0.45u ng={n*4}
xp a gb b vdd sg13_hv_pmos w={n*16u} l=0.4u ng={n*4}
.ends tg_signal4

.subckt tg_vref2 a b g gb vdd vss n=1
xn a g b vss sg13_hv_nmos w={n*3.6u} l=0.45u ng={n*2}
xp a gb b vdd sg13_hv_pmos w={n*5.4u} l=0.4u ng={n*2}
.ends tg_vref2

.subckt tg_signal2 a b g gb vdd vss n=1
xn a g b vss sg13_hv_nmos w={n*3.2u} l=0.45u ng={n*2}
xp a gb b vdd sg13_hv_pmos w={n*8u} l=0.4u ng={n*2}
.ends tg_signal2

.subckt tg_vref11 a b g gb vdd vss n=1
xn a g b vss sg13_hv_nmos w={n*19.8u} l=0.45u ng={n*11}
xp a gb b vdd sg13_hv_pmos w={n*29.7u} l=0.4u ng={n*11}
.ends tg_vref11

.subckt tg_signal11 a b g gb vdd vss n=1
xn a g b vss sg13_hv_nmos w={n*17.6u} l=0.45u ng={n*11}
xp a gb b vdd sg13_hv_pmos w={n*44u} l=0.4u ng={n*11}
.ends tg_signal11

* ELEMENT WRITE
* E in A, writing vin into one storage cap with the feedback gate closed. In every phase the bench
* joins out (the amplifier pin) to loop, directly or through its injection sources, and ties plus
* to vref.
.subckt amp_write out loop plus vref ibias vdd vss
xamp plus vg out ibias vdd vss wt_amp

* written cap
xfeedback vg loop vdd vss vdd vss tg_vref4
xinner inner vg vdd vss vdd vss tg_vref4
xcs inner outer cap_cmim w=25.82u l=25.82u
xwrite outer vin vdd vss vdd vss tg_signal4
xread outer loop vss vdd vdd vss tg_signal4
rvin vin vref 1k   $ vin source impedance

* open gates
xinner3 vref vg vss vdd vdd vss tg_vref4 n=3
xread3 vref loop vss vdd vdd vss tg_signal4 n=3
xowrite4 vref loop vss vdd vdd vss tg_signal4 n=4
xlate9 vref loop vss vdd vdd vss tg_signal2 n=9

* wire loads
xwirevg vg vss cparasitic c=150f
xwireout loop vss cparasitic c=100f
xwireeven loop vss cparasitic c=100f
.ends amp_write

* E READ
* E in B reading one storage cap onto its output, which O's write cap and the coefficient caps of
* x(n-4), x(n-5) and x(n-6) sample. The three coefficient branches are identical and in parallel,
* so they share one set of nodes. The level resistor is noiseless because it only sets DC.
.subckt amp_read_e out loop level plus vref ibias vdd vss
xamp plus vg out ibias vdd vss wt_amp
rlevel level vg 10meg noisy=0

* read cap
xinner inner vg vdd vss vdd vss tg_vref4
xcs inner outer cap_cmim w=25.82u l=25.82u
xread outer loop vdd vss vdd vss tg_signal4
xwrite outer vref vss vdd vdd vss tg_signal4

* O write into its virtual ground at vref
xowrite owrite loop vdd vss vdd vss tg_signal4
xocs oinner owrite cap_cmim w=25.82u l=25.82u
xoinner oinner vref vdd vss vdd vss tg_vref4

* coefficient caps
xlate3 bottom loop vdd vss vdd vss tg_signal2 n=3
xcu0 top bottom cap_cmim w=18.26u l=18.26u
xcu1 top bottom cap_cmim w=18.26u l=18.26u
xcu2 top bottom cap_cmim w=18.26u l=18.26u
xearly3 top vref vdd vss vdd vss tg_vref2 n=3
xdumptop3 top vref vss vdd vdd vss tg_vref4 n=3
xdumpbottom3 bottom vref vss vdd vdd vss tg_signal2 n=3

* open gates
xinner3 vref vg vss vdd vdd vss tg_vref4 n=3
xfeedback vg loop vss vdd vdd vss tg_vref4
xread3 vref loop vss vdd vdd vss tg_signal4 n=3
xowrite3 vref loop vss vdd vdd vss tg_signal4 n=3
xlate6 vref loop vss vdd vdd vss tg_signal2 n=6

* wire loads
xwirevg vg vss cparasitic c=150f
xwireout loop vss cparasitic c=100f
xwireeven loop vss cparasitic c=100f
.ends amp_read_e

* O READ
* O in A reading one storage cap onto its output, which the x(n-7) coefficient cap samples.
.subckt amp_read_o out loop level plus vref ibias vdd vss
xamp plus vg out ibias vdd vss wt_amp
rlevel level vg 10meg noisy=0

* read cap
xinner inner vg vdd vss vdd vss tg_vref4
xcs inner outer cap_cmim w=25.82u l=25.82u
xread outer loop vdd vss vdd vss tg_signal4
xwrite outer vref vss vdd vdd vss tg_signal4

* coefficient cap
xlate bottom loop vdd vss vdd vss tg_signal2
xcu top bottom cap_cmim w=18.26u l=18.26u
xearly top vref vdd vss vdd vss tg_vref2
xdumptop top vref vss vdd vdd vss tg_vref4
xdumpbottom bottom vref vss vdd vdd vss tg_signal2

* open gates
xinner3 vref vg vss vdd vdd vss tg_vref4 n=3
xfeedback vg loop vss vdd vdd vss tg_vref4
xread3 vref loop vss vdd vdd vss tg_signal4 n=3

* wire loads
xwirevg vg vss cparasitic c=150f
xwireout loop vss cparasitic c=100f
xwireodd loop vss cparasitic c=60f
.ends amp_read_o

* SUMMER IN B
* Cf A in use while the eight coefficient caps of y(n) dump into x, Cf B in reset. The eight
* dumping branches share one set of nodes, as in the E read.
.subckt amp_sum_b out loop level plus vref ibias vdd vss
xamp plus x out ibias vdd vss wt_amp
rlevel level x 10meg noisy=0

* Cf A
xusex cfx x vdd vss vdd vss tg_vref11
xusevout cfout loop vdd vss vdd vss tg_signal11
xcf0 cfx cfout cap_cmim w=18.26u l=18.26u
xcf1 cfx cfout cap_cmim w=18.26u l=18.26u
xcf2 cfx cfout cap_cmim w=18.26u l=18.26u
xcf3 cfx cfout cap_cmim w=18.26u l=18.26u
xcf4 cfx cfout cap_cmim w=18.26u l=18.26u
xcf5 cfx cfout cap_cmim w=18.26u l=18.26u
xcf6 cfx cfout cap_cmim w=18.26u l=18.26u
xcf7 cfx cfout cap_cmim w=18.26u l=18.26u
xresetx cfx vref vss vdd vdd vss tg_vref2
xresetvout cfout vref vss vdd vdd vss tg_vref2

* dumping coefficient caps
xdumptop8 top x vdd vss vdd vss tg_vref4 n=8
xcu0 top bottom cap_cmim w=18.26u l=18.26u
xcu1 top bottom cap_cmim w=18.26u l=18.26u
xcu2 top bottom cap_cmim w=18.26u l=18.26u
xcu3 top bottom cap_cmim w=18.26u l=18.26u
xcu4 top bottom cap_cmim w=18.26u l=18.26u
xcu5 top bottom cap_cmim w=18.26u l=18.26u
xcu6 top bottom cap_cmim w=18.26u l=18.26u
xcu7 top bottom cap_cmim w=18.26u l=18.26u
xdumpbottom8 bottom vref vdd vss vdd vss tg_signal2 n=8
xearly8 top vref vss vdd vdd vss tg_vref2 n=8
xlate8 bottom vref vss vdd vdd vss tg_signal2 n=8

* open gates
xdumptop12 vref x vss vdd vdd vss tg_vref4 n=12
xusebx vref x vss vdd vdd vss tg_vref11
xusebvout vref loop vss vdd vdd vss tg_signal11
xreset x loop vss vdd vdd vss tg_vref4

* wire loads and pin load
xwirex x vss cparasitic c=300f
xwirevout loop vss cparasitic c=50f
cload loop vss 2p
.ends amp_sum_b

* SUMMER IN HOLD
* Cf A alone in the loop, holding y(n) for the ADC.
.subckt amp_sum_hold out loop level plus vref ibias vdd vss
xamp plus x out ibias vdd vss wt_amp
rlevel level x 10meg noisy=0

* Cf A
xusex cfx x vdd vss vdd vss tg_vref11
xusevout cfout loop vdd vss vdd vss tg_signal11
xcf0 cfx cfout cap_cmim w=18.26u l=18.26u
xcf1 cfx cfout cap_cmim w=18.26u l=18.26u
xcf2 cfx cfout cap_cmim w=18.26u l=18.26u
xcf3 cfx cfout cap_cmim w=18.26u l=18.26u
xcf4 cfx cfout cap_cmim w=18.26u l=18.26u
xcf5 cfx cfout cap_cmim w=18.26u l=18.26u
xcf6 cfx cfout cap_cmim w=18.26u l=18.26u
xcf7 cfx cfout cap_cmim w=18.26u l=18.26u
xresetx cfx vref vss vdd vdd vss tg_vref2
xresetvout cfout vref vss vdd vdd vss tg_vref2

* open gates
xdumptop20 vref x vss vdd vdd vss tg_vref4 n=20
xusebx vref x vss vdd vdd vss tg_vref11
xusebvout vref loop vss vdd vdd vss tg_signal11
xreset x loop vss vdd vdd vss tg_vref4

* wire loads and pin load
xwirex x vss cparasitic c=300f
xwirevout loop vss cparasitic c=50f
cload loop vss 2p
.ends amp_sum_hold

* SUMMER IN RESET
* x joined to vout by the reset gate, both Cf in reset and every coefficient cap off x.
.subckt amp_sum_reset out loop plus vref ibias vdd vss
xamp plus x out ibias vdd vss wt_amp
xreset x loop vdd vss vdd vss tg_vref4

* open gates
xusex vref x vss vdd vdd vss tg_vref11 n=2
xusevout vref loop vss vdd vdd vss tg_signal11 n=2
xdumptop20 vref x vss vdd vdd vss tg_vref4 n=20

* wire loads and pin load
xwirex x vss cparasitic c=300f
xwirevout loop vss cparasitic c=50f
cload loop vss 2p
.ends amp_sum_reset
