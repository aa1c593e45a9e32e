.subckt whisper_tap vdd vss vddd vin vref vout clk mode rst_n valid

* PHASE GENERATOR
xphasegen clk mode rst_n valid
+ d_e_i1 d_e_i2 d_e_i3 d_e_i4 d_e_w1 d_e_w2 d_e_w3 d_e_w4 d_e_r1 d_e_r2 d_e_r3 d_e_r4 d_e_fb
+ d_o_i1 d_o_i2 d_o_i3 d_o_i4 d_o_fb d_c0_e d_c0_l d_c0_d d_c1_e d_c1_l d_c1_d d_c2_e d_c2_l
+ d_c2_d d_c3_e d_c3_l d_c3_d d_c4_e d_c4_l d_c4_d d_c5_e d_c5_l d_c5_d d_c6_e d_c7_e d_c8_e
+ d_c9_e d_c10_e d_c11_e d_c12_e d_c13_e d_c14_e d_c15_e d_c16_e d_c17_e d_c18_e d_ua d_ra d_ub
+ d_rb d_sr d_fast
+ vddd vss wt_phasegen
xpgood vddd pgood vdd vss wt_pgood

* LEVEL SHIFTERS
* Lines with the same waveform share a shifter, named by the first switch it drives: E write k
* with O read k and the late gate of CC 5+k, E read k with O write k-1 and three CC gates, and
* the CC gates that the rotation aligns.
xls_e_i1 d_e_i1 pgood e_i1 e_i1b vddd vdd vss wt_lvlshift
xls_e_i2 d_e_i2 pgood e_i2 e_i2b vddd vdd vss wt_lvlshift
xls_e_i3 d_e_i3 pgood e_i3 e_i3b vddd vdd vss wt_lvlshift
xls_e_i4 d_e_i4 pgood e_i4 e_i4b vddd vdd vss wt_lvlshift
xls_e_w1 d_e_w1 pgood e_w1 e_w1b vddd vdd vss wt_lvlshift
xls_e_w2 d_e_w2 pgood e_w2 e_w2b vddd vdd vss wt_lvlshift
xls_e_w3 d_e_w3 pgood e_w3 e_w3b vddd vdd vss wt_lvlshift
xls_e_w4 d_e_w4 pgood e_w4 e_w4b vddd vdd vss wt_lvlshift
xls_e_r1 d_e_r1 pgood e_r1 e_r1b vddd vdd vss wt_lvlshift
xls_e_r2 d_e_r2 pgood e_r2 e_r2b vddd vdd vss wt_lvlshift
xls_e_r3 d_e_r3 pgood e_r3 e_r3b vddd vdd vss wt_lvlshift
xls_e_r4 d_e_r4 pgood e_r4 e_r4b vddd vdd vss wt_lvlshift
xls_e_fb d_e_fb pgood e_fb e_fbb vddd vdd vss wt_lvlshift
xls_o_i1 d_o_i1 pgood o_i1 o_i1b vddd vdd vss wt_lvlshift
xls_o_i2 d_o_i2 pgood o_i2 o_i2b vddd vdd vss wt_lvlshift
xls_o_i3 d_o_i3 pgood o_i3 o_i3b vddd vdd vss wt_lvlshift
xls_o_i4 d_o_i4 pgood o_i4 o_i4b vddd vdd vss wt_lvlshift
xls_o_fb d_o_fb pgood o_fb o_fbb vddd vdd vss wt_lvlshift
xls_c0_e d_c0_e pgood c0_e c0_eb vddd vdd vss wt_lvlshift
xls_c0_l d_c0_l pgood c0_l c0_lb vddd vdd vss wt_lvlshift
xls_c0_d d_c0_d pgood c0_d c0_db vddd vdd vss wt_lvlshift
xls_c1_e d_c1_e pgood c1_e c1_eb vddd vdd vss wt_lvlshift
xls_c1_l d_c1_l pgood c1_l c1_lb vddd vdd vss wt_lvlshift
xls_c1_d d_c1_d pgood c1_d c1_db vddd vdd vss wt_lvlshift
xls_c2_e d_c2_e pgood c2_e c2_eb vddd vdd vss wt_lvlshift
xls_c2_l d_c2_l pgood c2_l c2_lb vddd vdd vss wt_lvlshift
xls_c2_d d_c2_d pgood c2_d c2_db vddd vdd vss wt_lvlshift
xls_c3_e d_c3_e pgood c3_e c3_eb vddd vdd vss wt_lvlshift
xls_c3_l d_c3_l pgood c3_l c3_lb vddd vdd vss wt_lvlshift
xls_c3_d d_c3_d pgood c3_d c3_db vddd vdd vss wt_lvlshift
xls_c4_e d_c4_e pgood c4_e c4_eb vddd vdd vss wt_lvlshift
xls_c4_l d_c4_l pgood c4_l c4_lb vddd vdd vss wt_lvlshift
xls_c4_d d_c4_d pgood c4_d c4_db vddd vdd vss wt_lvlshift
xls_c5_e d_c5_e pgood c5_e c5_eb vddd vdd vss wt_lvlshift
xls_c5_l d_c5_l pgood c5_l c5_lb vddd vdd vss wt_lvlshift
xls_c5_d d_c5_d pgood c5_d c5_db vddd vdd vss wt_lvlshift
xls_c6_e d_c6_e pgood c6_e c6_eb vddd vdd vss wt_lvlshift
xls_c7_e d_c7_e pgood c7_e c7_eb vddd vdd vss wt_lvlshift
xls_c8_e d_c8_e pgood c8_e c8_eb vddd vdd vss wt_lvlshift
xls_c9_e d_c9_e pgood c9_e c9_eb vddd vdd vss wt_lvlshift
xls_c10_e d_c10_e pgood c10_e c10_eb vddd vdd vss wt_lvlshift
xls_c11_e d_c11_e pgood c11_e c11_eb vddd vdd vss wt_lvlshift
xls_c12_e d_c12_e pgood c12_e c12_eb vddd vdd vss wt_lvlshift
xls_c13_e d_c13_e pgood c13_e c13_eb vddd vdd vss wt_lvlshift
xls_c14_e d_c14_e pgood c14_e c14_eb vddd vdd vss wt_lvlshift
xls_c15_e d_c15_e pgood c15_e c15_eb vddd vdd vss wt_lvlshift
xls_c16_e d_c16_e pgood c16_e c16_eb vddd vdd vss wt_lvlshift
xls_c17_e d_c17_e pgood c17_e c17_eb vddd vdd vss wt_lvlshift
xls_c18_e d_c18_e pgood c18_e c18_eb vddd vdd vss wt_lvlshift
xls_ua d_ua pgood ua uab vddd vdd vss wt_lvlshift
xls_ra d_ra pgood ra rab vddd vdd vss wt_lvlshift
xls_ub d_ub pgood ub ubb vddd vdd vss wt_lvlshift
xls_rb d_rb pgood rb rbb vddd vdd vss wt_lvlshift
xls_sr d_sr pgood sr srb vddd vdd vss wt_lvlshift
xls_fast d_fast pgood fast fastb vddd vdd vss wt_lvlshift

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
