.subckt wt_delay_bank in out vg i1 i1b i2 i2b i3 i3b i4 i4b w1 w1b w2 w2b w3 w3b w4 w4b
+ r1 r1b r2 r2b r3 r3b r4 r4b fb fbb vdd vss

* STORAGE CAPS
xcs1 inner1 outer1 cap_cmim w=25.82u l=25.82u                $ 1.0 pF, kT/C of the write and read
xcs2 inner2 outer2 cap_cmim w=25.82u l=25.82u                $ 1.0 pF, kT/C of the write and read
xcs3 inner3 outer3 cap_cmim w=25.82u l=25.82u                $ 1.0 pF, kT/C of the write and read
xcs4 inner4 outer4 cap_cmim w=25.82u l=25.82u                $ 1.0 pF, kT/C of the write and read

* INNER GATES
xinner1n inner1 i1 vg vss sg13_hv_nmos w=7.2u l=0.45u ng=4   $ 4 vref fingers, 0.76 kohm worst at vref
xinner1p inner1 i1b vg vdd sg13_hv_pmos w=10.8u l=0.4u ng=4  $ pmos 1.5x nmos, least charge left on opening
xinner2n inner2 i2 vg vss sg13_hv_nmos w=7.2u l=0.45u ng=4   $ 4 vref fingers, 0.76 kohm worst at vref
xinner2p inner2 i2b vg vdd sg13_hv_pmos w=10.8u l=0.4u ng=4  $ pmos 1.5x nmos, least charge left on opening
xinner3n inner3 i3 vg vss sg13_hv_nmos w=7.2u l=0.45u ng=4   $ 4 vref fingers, 0.76 kohm worst at vref
xinner3p inner3 i3b vg vdd sg13_hv_pmos w=10.8u l=0.4u ng=4  $ pmos 1.5x nmos, least charge left on opening
xinner4n inner4 i4 vg vss sg13_hv_nmos w=7.2u l=0.45u ng=4   $ 4 vref fingers, 0.76 kohm worst at vref
xinner4p inner4 i4b vg vdd sg13_hv_pmos w=10.8u l=0.4u ng=4  $ pmos 1.5x nmos, least charge left on opening

* WRITE GATES
xwrite1n outer1 w1 in vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ 4 signal fingers, 0.78 kohm worst over vref +/- 1 V
xwrite1p outer1 w1b in vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ pmos 2.5x nmos, flat R_on over the swing
xwrite2n outer2 w2 in vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ 4 signal fingers, 0.78 kohm worst over vref +/- 1 V
xwrite2p outer2 w2b in vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ pmos 2.5x nmos, flat R_on over the swing
xwrite3n outer3 w3 in vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ 4 signal fingers, 0.78 kohm worst over vref +/- 1 V
xwrite3p outer3 w3b in vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ pmos 2.5x nmos, flat R_on over the swing
xwrite4n outer4 w4 in vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ 4 signal fingers, 0.78 kohm worst over vref +/- 1 V
xwrite4p outer4 w4b in vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ pmos 2.5x nmos, flat R_on over the swing

* READ GATES
xread1n outer1 r1 out vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ as the write gate, inside the read loop
xread1p outer1 r1b out vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ as the write gate
xread2n outer2 r2 out vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ as the write gate, inside the read loop
xread2p outer2 r2b out vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ as the write gate
xread3n outer3 r3 out vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ as the write gate, inside the read loop
xread3p outer3 r3b out vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ as the write gate
xread4n outer4 r4 out vss sg13_hv_nmos w=6.4u l=0.45u ng=4   $ as the write gate, inside the read loop
xread4p outer4 r4b out vdd sg13_hv_pmos w=16u l=0.4u ng=4    $ as the write gate

* FEEDBACK GATE
xfeedbackn vg fb out vss sg13_hv_nmos w=7.2u l=0.45u ng=4    $ as the inner gate, conducts only at vref
xfeedbackp vg fbb out vdd sg13_hv_pmos w=10.8u l=0.4u ng=4   $ as the inner gate

* WIRE LOADS
xwirevg vg vss cparasitic c=150f                             $ estimated wire load
xwireout out vss cparasitic c=100f                           $ estimated wire load, out to the summer and O
.ends
