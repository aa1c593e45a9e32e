* bias: wt_bias start-up into three wt_amp loads, 10 us supply ramp, fast and slow mode

.options method=gear reltol=1e-4
.param ramp=10u

* SUPPLIES
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* MODE LINE AS IN THE CHANNEL
* The phase generator's fast line reaches wt_bias through a wt_lvlshift that wt_pgood enables on the
* vddd ramp, so a fast-mode bias starts at quarter current and steps to full when pgood rises.
xpgood vddd pgood pgoodb vdd 0 wt_pgood
vfastline fastline_source 0 pwl(0 0 {ramp} {vddd})
rfastline fastline_source fastline 1k
xlsfast fastline pgood pgoodb modefast modefastb vddd vdd 0 wt_lvlshift
vslowline slowline_source 0 0
rslowline slowline_source slowline 1k
xlsslow slowline pgood pgoodb modeslow modeslowb vddd vdd 0 wt_lvlshift
xwiremodefast modefast 0 cparasitic c=50f
xwiremodeslow modeslow 0 cparasitic c=50f

* FAST MODE
vsupplyfast vdd vddfast 0
xbiasfast modefast if1 if2 if3 vddfast 0 wt_bias

vreffast vreffast_source 0 pwl(0 0 {ramp} {vdd/2})
rreffast vreffast_source vreffast 100
creffast vreffast 0 2n

vifast1 if1 ibf1 0
vifast2 if2 ibf2 0
vifast3 if3 ibf3 0
xwiref1 ibf1 0 cparasitic c=150f
xwiref2 ibf2 0 cparasitic c=150f
xwiref3 ibf3 0 cparasitic c=150f
vafast1 vdd vddaf1 0
vafast2 vdd vddaf2 0
vafast3 vdd vddaf3 0
xaf1 vreffast of1 of1 ibf1 vddaf1 0 wt_amp
xaf2 vreffast of2 of2 ibf2 vddaf2 0 wt_amp
xaf3 vreffast of3 of3 ibf3 vddaf3 0 wt_amp
clf1 of1 0 1p
clf2 of2 0 1p
clf3 of3 0 1p

* SLOW MODE
vsupplyslow vdd vddslow 0
xbiasslow modeslow is1 is2 is3 vddslow 0 wt_bias

vrefslow vrefslow_source 0 pwl(0 0 {ramp} {vdd/2})
rrefslow vrefslow_source vrefslow 100
crefslow vrefslow 0 2n

vislow1 is1 ibs1 0
vislow2 is2 ibs2 0
vislow3 is3 ibs3 0
xwires1 ibs1 0 cparasitic c=150f
xwires2 ibs2 0 cparasitic c=150f
xwires3 ibs3 0 cparasitic c=150f
vaslow1 vdd vddas1 0
vaslow2 vdd vddas2 0
vaslow3 vdd vddas3 0
xas1 vrefslow os1 os1 ibs1 vddas1 0 wt_amp
xas2 vrefslow os2 os2 ibs2 vddas2 0 wt_amp
xas3 vrefslow os3 os3 ibs3 vddas3 0 wt_amp
cls1 os1 0 1p
cls2 os2 0 1p
cls3 os3 0 1p

.control
set num_threads=1
save v(xbiasfast.kick) v(xbiasslow.kick) v(modefast) v(pgood) vsupplyfast#branch vsupplyslow#branch vifast1#branch vifast2#branch vifast3#branch vislow1#branch vislow2#branch vislow3#branch vafast1#branch vafast2#branch vafast3#branch vaslow1#branch vaslow2#branch vaslow3#branch
tran 5n 40u 0 10n

* LAST ENTRY INTO THE 2% BAND
* The final value is the mean of the last microsecond. A dead reference settles at once onto its
* leakage, so an amplifier whose final bias is under 0.5 uA is reported as never settled (30 us).
let ramp_end = 10u
let window = 30u
foreach mode fast slow
  foreach amp 1 2 3
    meas tran bias_final avg i(vi$mode$amp) from=39u to=40u
    let final_$mode$amp = bias_final
    let alive = abs(bias_final) ge 0.5u
    foreach probe vi va
      meas tran final avg i($probe$mode$amp) from=39u to=40u
      let current = i($probe$mode$amp)
      let outside = abs(current - final) gt 0.02 * abs(final)
      let last_exit = vecmax(time * outside)
      let settle = last_exit - ramp_end
      if settle lt 0
        let settle = 0
      end
      if alive eq 0
        let settle = window
      end
      let settle_us = settle * 1e6
      let entry_us = last_exit * 1e6
      echo "settle_{$mode}_us = $&settle_us"
      echo "band_entry_{$mode}_us = $&entry_us"
    end
    let bias_ua = abs(bias_final) * 1e6
    echo "ibias_{$mode}_ua = $&bias_ua"
  end
  meas tran supply_final avg i(vsupply$mode) from=39u to=40u
  let total_ua = supply_final * 1e6
  echo "bias_total_{$mode}_ua = $&total_ua"
end

* SETTING AND START-UP CHECKS
* Fast mode must give four times the slow current within 10%, and the start-up device must be off
* (its gate under 0.1 V) once the bias runs; otherwise neither mode counts as settled.
meas tran kick_final_fast avg v(xbiasfast.kick) from=39u to=40u
meas tran kick_final_slow avg v(xbiasslow.kick) from=39u to=40u
echo "startup_kick_fast_v = $&kick_final_fast"
echo "startup_kick_slow_v = $&kick_final_slow"
let worst_ratio = 4
foreach amp 1 2 3
  let ratio_$amp = final_fast$amp / final_slow$amp
  if abs(ratio_$amp - 4) gt abs(worst_ratio - 4)
    let worst_ratio = ratio_$amp
  end
end
echo "mode_ratio = $&worst_ratio"
let setting_ok = abs(worst_ratio - 4) le 0.4
let startup_off = (kick_final_fast lt 0.1) and (kick_final_slow lt 0.1)
let checks_ok = setting_ok and startup_off
echo "setting_checks_pass = $&checks_ok"
let window_us = window * 1e6
if checks_ok eq 0
  echo "settle_fast_us = $&window_us"
  echo "settle_slow_us = $&window_us"
end
.endc
.end
