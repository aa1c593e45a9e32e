.subckt wt_phasegen clk mode rst_n valid
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25
+ l26 l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46 l47 l48 l49
+ l50 l51 l52 l53 l54
+ vddd vss

* the logic runs in Icarus through d_cosim; the deck defines the model wt_phasegen_logic
ain [clk rst_n mode] [d_clk d_rst_n d_mode] wt_phasegen_in
alogic [d_clk d_rst_n d_mode] [d_valid d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ d_l16 d_l17 d_l18 d_l19 d_l20 d_l21 d_l22 d_l23 d_l24 d_l25 d_l26 d_l27 d_l28 d_l29 d_l30
+ d_l31 d_l32 d_l33 d_l34 d_l35 d_l36 d_l37 d_l38 d_l39 d_l40 d_l41 d_l42 d_l43 d_l44 d_l45
+ d_l46 d_l47 d_l48 d_l49 d_l50 d_l51 d_l52 d_l53 d_l54] wt_phasegen_logic
aout [d_valid d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ d_l16 d_l17 d_l18 d_l19 d_l20 d_l21 d_l22 d_l23 d_l24 d_l25 d_l26 d_l27 d_l28 d_l29 d_l30
+ d_l31 d_l32 d_l33 d_l34 d_l35 d_l36 d_l37 d_l38 d_l39 d_l40 d_l41 d_l42 d_l43 d_l44 d_l45
+ d_l46 d_l47 d_l48 d_l49 d_l50 d_l51 d_l52 d_l53 d_l54]
+ [valid l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23
+ l24 l25 l26 l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46
+ l47 l48 l49 l50 l51 l52 l53 l54] wt_phasegen_out

* inputs switch at half of vddd; outputs have the edges of the output buffers
.model wt_phasegen_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model wt_phasegen_out dac_bridge out_low=0 out_high={vddd} out_undef=0
+ input_load=1f t_rise=150p t_fall=150p
.ends wt_phasegen
