.subckt wt_amp inp inn out ibias vdd vss

* BIAS
xmb ibias ibias vss vss sg13_hv_nmos w=2.5u l=2u ng=1       $ ibias diode, gm/ID 4.93 at 10 uA, L=2
xmnt ntail ibias vss vss sg13_hv_nmos w=27.5u l=2u ng=5     $ NMOS pair tail, 11 x ibias
xmnpb vbp ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1      $ 5 uA into the PMOS bias diode
xmpb vbp vbp vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1          $ PMOS bias diode, gm/ID 5.27 at 5 uA
xmpt ptail vbp vdd vdd sg13_hv_pmos w=55u l=1u ng=5         $ PMOS pair tail, 22 x mpb

* INPUT PAIRS
xm1 b2 inp ptail vdd sg13_hv_pmos w=129u l=0.7u ng=8        $ PMOS input, gm/ID 11.69
xm2 b1 inn ptail vdd sg13_hv_pmos w=129u l=0.7u ng=8        $ PMOS input, gm/ID 11.69
xm3 t2 inp ntail vss sg13_hv_nmos w=88u l=1.5u ng=8         $ NMOS input, gm/ID 11.61
xm4 t1 inn ntail vss sg13_hv_nmos w=88u l=1.5u ng=8         $ NMOS input, gm/ID 11.61

* SUMMING STAGE
xm5 t1 c1 vdd vdd sg13_hv_pmos w=75u l=1.3u ng=6            $ top mirror in, gm/ID 4.6
xm6 t2 c1 vdd vdd sg13_hv_pmos w=75u l=1.3u ng=6            $ top mirror out
xm7 c1 vbpc t1 vdd sg13_hv_pmos w=90u l=0.5u ng=8           $ PMOS cascode, gm/ID 9.35
xm8 a vbpc t2 vdd sg13_hv_pmos w=90u l=0.5u ng=8            $ PMOS cascode
xm9 b1 d1 vss vss sg13_hv_nmos w=55u l=2u ng=4              $ bottom mirror in, gm/ID 5.7
xm10 b2 d1 vss vss sg13_hv_nmos w=55u l=2u ng=4             $ bottom mirror out
xm11 d1 vbnc b1 vss sg13_hv_nmos w=22u l=0.5u ng=2          $ NMOS cascode, gm/ID 9.66
xm12 b vbnc b2 vss sg13_hv_nmos w=22u l=0.5u ng=2           $ NMOS cascode
xmfp d1 vbpf c1 vdd sg13_hv_pmos w=62u l=0.5u ng=6          $ FCS PMOS, IFCS/2 at gm/ID 10.55
xmfn c1 vbnf d1 vss sg13_hv_nmos w=20u l=0.5u ng=2          $ FCS NMOS, IFCS/2 at gm/ID 12.15

* CLASS-AB CONTROL
xmabp b vbpab a vdd sg13_hv_pmos w=62u l=0.5u ng=6          $ class-AB PMOS = mfp
xmabn a vbnab b vss sg13_hv_nmos w=20u l=0.5u ng=2          $ class-AB NMOS = mfn

* OUTPUT STAGE
xmop out a vdd vdd sg13_hv_pmos w=133u l=0.5u ng=12         $ output PMOS, gm/ID 10.1 at IQ
xmon out b vss vss sg13_hv_nmos w=30u l=0.5u ng=3           $ output NMOS, gm/ID 10.2 at IQ

* TRANSLINEAR REFERENCES
xmpab vbnab vbp vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1       $ 5 uA into the class-AB NMOS stack
xmna2 vbnab vbnab na1 vss sg13_hv_nmos w=2u l=0.5u ng=1     $ replica of mabn density
xmna1 na1 na1 vss vss sg13_hv_nmos w=1.25u l=0.5u ng=1      $ replica of mon density: sets IQ
xmnab vbpab ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1    $ 5 uA from the class-AB PMOS stack
xmpa2 vbpab vbpab pa1 vdd sg13_hv_pmos w=6.2u l=0.5u ng=1   $ replica of mabp density
xmpa1 pa1 pa1 vdd vdd sg13_hv_pmos w=5.54u l=0.5u ng=1      $ replica of mop density: sets IQ
xmpfs vbnf vbp vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1        $ 5 uA into the FCS NMOS stack
xmnf2 vbnf vbnf nf1 vss sg13_hv_nmos w=2u l=0.5u ng=1       $ replica of mfn density
xmnf1 nf1 nf1 vss vss sg13_hv_nmos w=1.77u l=2u ng=1        $ replica of m9 density: sets IFCS
xmnfs vbpf ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1     $ 5 uA from the FCS PMOS stack
xmpf2 vbpf vbpf pf1 vdd sg13_hv_pmos w=6.2u l=0.5u ng=1     $ replica of mfp density
xmpf1 pf1 pf1 vdd vdd sg13_hv_pmos w=2.42u l=1.3u ng=1      $ replica of m5 density: sets IFCS

* CASCODE BIASES
xmnbc vbpc ibias vss vss sg13_hv_nmos w=1.25u l=2u ng=1     $ 5 uA from the PMOS cascode bias
xmpbc vbpc vbpc vdd vdd sg13_hv_pmos w=0.73u l=1u ng=1      $ Vsg = Vsg(m8) 0.78 + body 0.14 + 0.4 V top-mirror headroom
xmpnc vbnc vbp vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1        $ 5 uA into the NMOS cascode bias
xmnnc vbnc vbnc vss vss sg13_hv_nmos w=0.55u l=3u ng=1      $ Vgs = Vgs(m12) 0.80 + body 0.08 + 0.45 V bottom-mirror headroom

* MILLER COMPENSATION
* Rz is a triode MOS gated from the FCS stack, so it tracks 1/gm of the output devices
* over bias and corner and keeps the zero in the left half-plane.
xmzp mp vbpf a vdd sg13_hv_pmos w=12u l=0.5u ng=2           $ Rz about 1.8 kohm at tt, set on the pm bench
xmzn mn vbnf b vss sg13_hv_nmos w=6u l=0.5u ng=1            $ Rz about 2.5 kohm at tt, set on the pm bench
xccp out mp cap_cmim w=34.5u l=34.5u                        $ Cc/2, 3.58 pF in all for GBW 57 MHz
xccn out mn cap_cmim w=34.5u l=34.5u                        $ Cc/2, 3.58 pF in all for GBW 57 MHz
.ends wt_amp
