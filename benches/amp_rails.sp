* amp_rails: wt_amp open-loop gain with the output 0.5 V from either rail at vdd = 3.0 V
* (run at ss_hot, and at ff_hot with this deck's own vdd = 3.0 V below; the design point is
* 125 C, 3.0 V, ff and ss: A0 >= 66 dB at vout = 0.5 V and 2.5 V).
* inp at vref with a 1 V AC source; DC feedback out -> vlev -> 1 GH -> inn, inn held at AC ground
* by 1 F, so vout = vref + vlev at DC and the AC run reads the open-loop gain at 1 Hz, 2 pF load.
* ibias: a current source from vdd stands in for wt_bias, 10 uA full, 2.5 uA quarter.
.param vdd=3.0
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
iib1 vdd ib1 dc 10u
vin1 inp1 vref dc 0 ac 1
xa1 inp1 inn1 out1 ib1 vdd 0 wt_amp
vlev1 out1 fb1 dc 0
lfb1 fb1 inn1 1g
cac1 inn1 0 1
cl1 out1 0 2p
.control
foreach bias 1 2
  if $bias = 1
    alter @iib1[dc] = 10u
    set nm = full
  else
    alter @iib1[dc] = 2.5u
    set nm = quarter
  end
  foreach lev 1.0 0 -1.0
    alter @vlev1[dc] = $lev
    ac dec 10 1 10
    let adb = db(v(out1)/v(inp1))
    let a0 = adb[0]
    echo "* $nm bias, vout = vref + $lev V"
    if $lev = 0
      echo "a0_mid_{$nm}_db = $&a0"
    else
      echo "a0_rail_{$nm}_db = $&a0"
    end
    destroy all
  end
end
.endc
.end
