* amp_offset: input offset of wt_amp in a unity-gain follower (inp at vref), full and quarter bias.
* Run once without mismatch (systematic part) and with kit.run(..., seed=N) for the random part.
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib1 vdd ib1 dc 10u
xa1 vref out1 out1 ib1 vdd 0 wt_amp
cl1 out1 0 2p
.control
op
let vos = (v(out1) - v(vref))*1e3
echo "vos_full_mv = $&vos"
alter @iib1[dc] = 2.5u
op
let vos = (v(out1) - v(vref))*1e3
echo "vos_quarter_mv = $&vos"
.endc
.end
