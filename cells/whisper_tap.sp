.subckt whisper_tap vdd vss vddd vin vref vout clk mode rst_n valid

* PHASE GENERATOR
xphasegen clk mode rst_n valid
+ d_e_i1 d_e_i2 d_e_i3 d_e_i4 d_e_w1 d_e_w2 d_e_w3 d_e_w4 d_e_r1 d_e_r2 d_e_r3 d_e_r4 d_e_fb
+ d_o_i1 d_o_i2 d_o_i3 d_o_i4 d_o_fb d_c0_e d_c0_l d_c0_d d_c1_e d_c1_l d_c1_d d_c2_e d_c2_l
+ d_c2_d d_c3_e d_c3_l d_c3_d d_c4_e d_c4_l d_c4_d d_c5_e d_c5_l d_c5_d d_c6_e d_c7_e d_c8_e
+ d_c9_e d_c10_e d_c11_e d_c12_e d_c13_e d_c14_e d_c15_e d_c16_e d_c17_e d_c18_e d_ua d_ra d_ub
+ d_rb d_sr d_fast
+ vddd vss wt_phasegen
xpgood vddd pgood pgoodb vdd vss wt_pgood

* LEVEL SHIFTERS
* Lines with the same waveform share a shifter, named by the first switch it drives: E write k
* with O read k and the late gate of CC 5+k, E read k with O write k-1 and three CC gates, and
* the CC gates that the rotation aligns. Lines that are closed in reset go through
* wt_lvlshift_closed, so that until pgood rises the channel sits in its reset state and no line
* moves when it rises.
xls_e_i1 d_e_i1 pgood pgoodb e_i1 e_i1b vddd vdd vss wt_lvlshift
xls_e_i2 d_e_i2 pgood pgoodb e_i2 e_i2b vddd vdd vss wt_lvlshift
xls_e_i3 d_e_i3 pgood pgoodb e_i3 e_i3b vddd vdd vss wt_lvlshift
xls_e_i4 d_e_i4 pgood pgoodb e_i4 e_i4b vddd vdd vss wt_lvlshift
xls_e_w1 d_e_w1 pgood pgoodb e_w1 e_w1b vddd vdd vss wt_lvlshift
xls_e_w2 d_e_w2 pgood pgoodb e_w2 e_w2b vddd vdd vss wt_lvlshift
xls_e_w3 d_e_w3 pgood pgoodb e_w3 e_w3b vddd vdd vss wt_lvlshift
xls_e_w4 d_e_w4 pgood pgoodb e_w4 e_w4b vddd vdd vss wt_lvlshift
xls_e_r1 d_e_r1 pgood pgoodb e_r1 e_r1b vddd vdd vss wt_lvlshift
xls_e_r2 d_e_r2 pgood pgoodb e_r2 e_r2b vddd vdd vss wt_lvlshift
xls_e_r3 d_e_r3 pgood pgoodb e_r3 e_r3b vddd vdd vss wt_lvlshift
xls_e_r4 d_e_r4 pgood pgoodb e_r4 e_r4b vddd vdd vss wt_lvlshift
xls_e_fb d_e_fb pgood pgoodb e_fb e_fbb vddd vdd vss wt_lvlshift_closed
xls_o_i1 d_o_i1 pgood pgoodb o_i1 o_i1b vddd vdd vss wt_lvlshift
xls_o_i2 d_o_i2 pgood pgoodb o_i2 o_i2b vddd vdd vss wt_lvlshift
xls_o_i3 d_o_i3 pgood pgoodb o_i3 o_i3b vddd vdd vss wt_lvlshift
xls_o_i4 d_o_i4 pgood pgoodb o_i4 o_i4b vddd vdd vss wt_lvlshift
xls_o_fb d_o_fb pgood pgoodb o_fb o_fbb vddd vdd vss wt_lvlshift_closed
xls_c0_e d_c0_e pgood pgoodb c0_e c0_eb vddd vdd vss wt_lvlshift_closed
xls_c0_l d_c0_l pgood pgoodb c0_l c0_lb vddd vdd vss wt_lvlshift
xls_c0_d d_c0_d pgood pgoodb c0_d c0_db vddd vdd vss wt_lvlshift
xls_c1_e d_c1_e pgood pgoodb c1_e c1_eb vddd vdd vss wt_lvlshift_closed
xls_c1_l d_c1_l pgood pgoodb c1_l c1_lb vddd vdd vss wt_lvlshift
xls_c1_d d_c1_d pgood pgoodb c1_d c1_db vddd vdd vss wt_lvlshift
xls_c2_e d_c2_e pgood pgoodb c2_e c2_eb vddd vdd vss wt_lvlshift_closed
xls_c2_l d_c2_l pgood pgoodb c2_l c2_lb vddd vdd vss wt_lvlshift
xls_c2_d d_c2_d pgood pgoodb c2_d c2_db vddd vdd vss wt_lvlshift
xls_c3_e d_c3_e pgood pgoodb c3_e c3_eb vddd vdd vss wt_lvlshift_closed
xls_c3_l d_c3_l pgood pgoodb c3_l c3_lb vddd vdd vss wt_lvlshift
xls_c3_d d_c3_d pgood pgoodb c3_d c3_db vddd vdd vss wt_lvlshift
xls_c4_e d_c4_e pgood pgoodb c4_e c4_eb vddd vdd vss wt_lvlshift_closed
xls_c4_l d_c4_l pgood pgoodb c4_l c4_lb vddd vdd vss wt_lvlshift
xls_c4_d d_c4_d pgood pgoodb c4_d c4_db vddd vdd vss wt_lvlshift
xls_c5_e d_c5_e pgood pgoodb c5_e c5_eb vddd vdd vss wt_lvlshift_closed
xls_c5_l d_c5_l pgood pgoodb c5_l c5_lb vddd vdd vss wt_lvlshift
xls_c5_d d_c5_d pgood pgoodb c5_d c5_db vddd vdd vss wt_lvlshift
xls_c6_e d_c6_e pgood pgoodb c6_e c6_eb vddd vdd vss wt_lvlshift_closed
xls_c7_e d_c7_e pgood pgoodb c7_e c7_eb vddd vdd vss wt_lvlshift_closed
xls_c8_e d_c8_e pgood pgoodb c8_e c8_eb vddd vdd vss wt_lvlshift_closed
xls_c9_e d_c9_e pgood pgoodb c9_e c9_eb vddd vdd vss wt_lvlshift_closed
xls_c10_e d_c10_e pgood pgoodb c10_e c10_eb vddd vdd vss wt_lvlshift_closed
xls_c11_e d_c11_e pgood pgoodb c11_e c11_eb vddd vdd vss wt_lvlshift_closed
xls_c12_e d_c12_e pgood pgoodb c12_e c12_eb vddd vdd vss wt_lvlshift_closed
xls_c13_e d_c13_e pgood pgoodb c13_e c13_eb vddd vdd vss wt_lvlshift_closed
xls_c14_e d_c14_e pgood pgoodb c14_e c14_eb vddd vdd vss wt_lvlshift_closed
xls_c15_e d_c15_e pgood pgoodb c15_e c15_eb vddd vdd vss wt_lvlshift_closed
xls_c16_e d_c16_e pgood pgoodb c16_e c16_eb vddd vdd vss wt_lvlshift_closed
xls_c17_e d_c17_e pgood pgoodb c17_e c17_eb vddd vdd vss wt_lvlshift_closed
xls_c18_e d_c18_e pgood pgoodb c18_e c18_eb vddd vdd vss wt_lvlshift_closed
xls_ua d_ua pgood pgoodb ua uab vddd vdd vss wt_lvlshift
xls_ra d_ra pgood pgoodb ra rab vddd vdd vss wt_lvlshift_closed
xls_ub d_ub pgood pgoodb ub ubb vddd vdd vss wt_lvlshift
xls_rb d_rb pgood pgoodb rb rbb vddd vdd vss wt_lvlshift_closed
xls_sr d_sr pgood pgoodb sr srb vddd vdd vss wt_lvlshift_closed
xls_fast d_fast pgood pgoodb fast fastb vddd vdd vss wt_lvlshift

* BIAS
xbias fast ib_even ib_odd ib_sum vdd vss wt_bias

* EVEN AND ODD ELEMENTS
xeven vin even vg_even
+ e_i1 e_i1b e_i2 e_i2b e_i3 e_i3b e_i4 e_i4b e_w1 e_w1b e_w2 e_w2b e_w3 e_w3b e_w4 e_w4b e_r1
+ e_r1b e_r2 e_r2b e_r3 e_r3b e_r4 e_r4b e_fb e_fbb
+ vdd vss wt_delay_bank
xamp_even vref vg_even even ib_even vdd vss wt_amp
xodd even odd vg_odd
+ o_i1 o_i1b o_i2 o_i2b o_i3 o_i3b o_i4 o_i4b e_r2 e_r2b e_r3 e_r3b e_r4 e_r4b e_r1 e_r1b e_w1
+ e_w1b e_w2 e_w2b e_w3 e_w3b e_w4 e_w4b o_fb o_fbb
+ vdd vss wt_delay_bank
xamp_odd vref vg_odd odd ib_odd vdd vss wt_amp

* SUMMER
xsum vin even odd vref vout ib_sum vdd vss
+ c0_e c0_eb c0_l c0_lb c0_d c0_db c1_e c1_eb c1_l c1_lb c1_d c1_db c2_e c2_eb c2_l c2_lb c2_d
+ c2_db c3_e c3_eb c3_l c3_lb c3_d c3_db c4_e c4_eb c4_l c4_lb c4_d c4_db c5_e c5_eb c5_l c5_lb
+ c5_d c5_db c6_e c6_eb e_w1 e_w1b e_r1 e_r1b c7_e c7_eb e_w2 e_w2b e_r2 e_r2b c8_e c8_eb e_w3
+ e_w3b e_r3 e_r3b c9_e c9_eb e_w4 e_w4b e_r4 e_r4b c10_e c10_eb c2_d c2_db c1_d c1_db c11_e
+ c11_eb c1_d c1_db c2_d c2_db c12_e c12_eb c4_d c4_db c3_d c3_db c13_e c13_eb c5_d c5_db c4_d
+ c4_db c14_e c14_eb c3_d c3_db c5_d c5_db c15_e c15_eb e_r2 e_r2b e_r1 e_r1b c16_e c16_eb e_r3
+ e_r3b e_r2 e_r2b c17_e c17_eb e_r4 e_r4b e_r3 e_r3b c18_e c18_eb e_r1 e_r1b e_r4 e_r4b c0_e
+ c0_eb c0_l c0_lb c0_d c0_db ua uab ra rab ub ubb rb rbb sr srb
+ wt_summer

* WIRE LOADS
xwire_vin vin vss cparasitic c=120f      $ estimate, pin to the bank and ten coefficient caps
xwire_even even vss cparasitic c=100f    $ estimate, E output to O and nine coefficient caps
xwire_odd odd vss cparasitic c=60f       $ estimate, O output to one coefficient cap
xwire_vref vref vss cparasitic c=150f    $ estimate, vref spine along the summer
.ends whisper_tap
