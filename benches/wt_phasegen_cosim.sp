.subckt wt_phasegen clk mode rst_n valid
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26
+ l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46 l47 l48 l49 l50 l51
+ l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62 l63 l64 l65 l66 l67 l68 l69 l70 l71 l72 l73 l74 l75 l76
+ l77 l78 l79 l80 l81 l82 l83 l84 l85 l86 l87 l88 l89 l90 l91
+ vddd vss

* the logic runs in Icarus through d_cosim; the deck defines the model wt_phasegen_logic
ain [clk rst_n mode] [d_clk d_rst_n d_mode] wt_phasegen_in
alogic [d_clk d_rst_n d_mode]
+ [d_valid d_l91 d_l90 d_l89 d_l88 d_l87 d_l86 d_l85 d_l84 d_l83 d_l82 d_l81 d_l80 d_l79 d_l78
+ d_l77 d_l76 d_l75 d_l74 d_l73 d_l72 d_l71 d_l70 d_l69 d_l68 d_l67 d_l66 d_l65 d_l64 d_l63 d_l62
+ d_l61 d_l60 d_l59 d_l58 d_l57 d_l56 d_l55 d_l54 d_l53 d_l52 d_l51 d_l50 d_l49 d_l48 d_l47 d_l46
+ d_l45 d_l44 d_l43 d_l42 d_l41 d_l40 d_l39 d_l38 d_l37 d_l36 d_l35 d_l34 d_l33 d_l32 d_l31 d_l30
+ d_l29 d_l28 d_l27 d_l26 d_l25 d_l24 d_l23 d_l22 d_l21 d_l20 d_l19 d_l18 d_l17 d_l16 d_l15 d_l14
+ d_l13 d_l12 d_l11 d_l10 d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0]
+ wt_phasegen_logic
aout [d_valid d_l91 d_l90 d_l89 d_l88 d_l87 d_l86 d_l85 d_l84 d_l83 d_l82 d_l81 d_l80 d_l79 d_l78
+ d_l77 d_l76 d_l75 d_l74 d_l73 d_l72 d_l71 d_l70 d_l69 d_l68 d_l67 d_l66 d_l65 d_l64 d_l63 d_l62
+ d_l61 d_l60 d_l59 d_l58 d_l57 d_l56 d_l55 d_l54 d_l53 d_l52 d_l51 d_l50 d_l49 d_l48 d_l47 d_l46
+ d_l45 d_l44 d_l43 d_l42 d_l41 d_l40 d_l39 d_l38 d_l37 d_l36 d_l35 d_l34 d_l33 d_l32 d_l31 d_l30
+ d_l29 d_l28 d_l27 d_l26 d_l25 d_l24 d_l23 d_l22 d_l21 d_l20 d_l19 d_l18 d_l17 d_l16 d_l15 d_l14
+ d_l13 d_l12 d_l11 d_l10 d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0]
+ [valid l91 l90 l89 l88 l87 l86 l85 l84 l83 l82 l81 l80 l79 l78 l77 l76 l75 l74 l73 l72 l71 l70
+ l69 l68 l67 l66 l65 l64 l63 l62 l61 l60 l59 l58 l57 l56 l55 l54 l53 l52 l51 l50 l49 l48 l47 l46
+ l45 l44 l43 l42 l41 l40 l39 l38 l37 l36 l35 l34 l33 l32 l31 l30 l29 l28 l27 l26 l25 l24 l23 l22
+ l21 l20 l19 l18 l17 l16 l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0]
+ wt_phasegen_out

* input thresholds at half of vddd, outputs with the output buffers' edges
.model wt_phasegen_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model wt_phasegen_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=150p t_fall=150p
.ends wt_phasegen
