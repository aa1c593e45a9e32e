# Full bias dropped 17 % with mode below vdd

At ss_hot, a mode input 0.6 V below vdd partly turned on the slow-mode pull-up and the mode inverter in wt_bias, and the full-bias current dropped by 17 %. It was found by a sizing check that held mode at 3.0 V while vdd swept to 3.6 V.

mode comes from a level shifter that drives rail to rail, and the check now ties mode to vdd. The cell relies on a full-swing mode input.
