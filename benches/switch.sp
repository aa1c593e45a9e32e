* Transmission gate on-resistance over vref +/- 1 V and sampling-path time constants

* SUPPLIES AND GATE LINES
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vline line 0 {vdd}
vlineb lineb 0 0

* SIGNAL LEVEL, VREF - 1 V TO VREF + 1 V
vsweep sweep 0 0
bsignal a 0 v = {vdd/2} - 1 + 2*v(sweep)

* SIGNAL GATES, BOTH ENDS AT THE LEVEL
vtestouter bouter a 0.01
xoutern a line bouter 0 sg13_hv_nmos w=6.4u l=0.45u ng=4
xouterp a lineb bouter vdd sg13_hv_pmos w=16u l=0.4u ng=4
vtestlate blate a 0.01
xlaten a line blate 0 sg13_hv_nmos w=3.2u l=0.45u ng=2
xlatep a lineb blate vdd sg13_hv_pmos w=8u l=0.4u ng=2
vtestuseout buseout a 0.01
xuseoutn a line buseout 0 sg13_hv_nmos w=17.6u l=0.45u ng=11
xuseoutp a lineb buseout vdd sg13_hv_pmos w=44u l=0.4u ng=11

* VREF GATES AT VREF, SMALL SIGNAL
vsmallinner sinner vref 0.01
xsinnern vref line sinner 0 sg13_hv_nmos w=7.2u l=0.45u ng=4
xsinnerp vref lineb sinner vdd sg13_hv_pmos w=10.8u l=0.4u ng=4
vsmallearly searly vref 0.01
xsearlyn vref line searly 0 sg13_hv_nmos w=3.6u l=0.45u ng=2
xsearlyp vref lineb searly vdd sg13_hv_pmos w=5.4u l=0.4u ng=2
vsmallusex susex vref 0.01
xsusexn vref line susex 0 sg13_hv_nmos w=19.8u l=0.45u ng=11
xsusexp vref lineb susex vdd sg13_hv_pmos w=29.7u l=0.4u ng=11

* VREF GATES, ONE END AT VREF AND THE OTHER AT THE LEVEL
vlargeinner linner a 0
xlinnern linner line vref 0 sg13_hv_nmos w=7.2u l=0.45u ng=4
xlinnerp linner lineb vref vdd sg13_hv_pmos w=10.8u l=0.4u ng=4
vlargeearly learly a 0
xlearlyn learly line vref 0 sg13_hv_nmos w=3.6u l=0.45u ng=2
xlearlyp learly lineb vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2
vlargeusex lusex a 0
xlusexn lusex line vref 0 sg13_hv_nmos w=19.8u l=0.45u ng=11
xlusexp lusex lineb vref vdd sg13_hv_pmos w=29.7u l=0.4u ng=11

.control
set num_threads=1
dc vsweep 0 1 0.01

* SIGNAL GATES
let router = 0.01/abs(i(vtestouter))
let rlate = 0.01/abs(i(vtestlate))
let ruseout = 0.01/abs(i(vtestuseout))
let ron_outer = vecmax(router)/1e3
let ron_late = vecmax(rlate)/1e3
let ron_use_out = vecmax(ruseout)/1e3
echo "ron_outer_kohm = $&ron_outer"
echo "ron_late_kohm = $&ron_late"
echo "ron_use_out_kohm = $&ron_use_out"

* VREF GATES
* These gates always have one end on a node held at vref, so their limit
* applies at vref. The large-signal value with up to 1 V across is printed too.
let rinner = 0.01/abs(i(vsmallinner))
let rearly = 0.01/abs(i(vsmallearly))
let rusex = 0.01/abs(i(vsmallusex))
let ron_inner = rinner[0]/1e3
let ron_early = rearly[0]/1e3
let ron_use_x = rusex[0]/1e3
echo "ron_inner_kohm = $&ron_inner"
echo "ron_early_kohm = $&ron_early"
echo "ron_use_x_kohm = $&ron_use_x"
let across = abs(v(a) - v(vref)) + 1e-3
let far = across gt 0.05
let large_inner = vecmax(far*across/(abs(i(vlargeinner)) + 1e-15))/1e3
let large_early = vecmax(far*across/(abs(i(vlargeearly)) + 1e-15))/1e3
let large_use_x = vecmax(far*across/(abs(i(vlargeusex)) + 1e-15))/1e3
echo "ron_inner_large_kohm = $&large_inner"
echo "ron_early_large_kohm = $&large_early"
echo "ron_use_x_large_kohm = $&large_use_x"

* SAMPLING LAG
* The element write lags by (Router + Rinner) Cs and a vin CC by (Rlate + Rearly) Cu.
* The feedback gate is left out because the amplifier senses vg itself, so the
* loop holds vg at vref through it. The outer and late gates see the level, the
* inner and early gates sit at vref.
let tau_write = (router + rinner[0])*1.0e-12*1e9
let tau_cc = (rlate + rearly[0])*0.5e-12*1e9
let difference = tau_write - tau_cc
let worst = vecmax(abs(difference))
let tau_write_vref = tau_write[50]
let tau_cc_vref = tau_cc[50]
echo "tau_write_ns = $&tau_write_vref"
echo "tau_cc_ns = $&tau_cc_vref"
echo "tau_diff_ns = $&worst"
.endc
.end
