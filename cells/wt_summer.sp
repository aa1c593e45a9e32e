.subckt wt_summer vin e o vref vout ibias vdd vss
+ ce0 ce0b cl0 cl0b cd0 cd0b ce1 ce1b cl1 cl1b cd1 cd1b
+ ce2 ce2b cl2 cl2b cd2 cd2b ce3 ce3b cl3 cl3b cd3 cd3b
+ ce4 ce4b cl4 cl4b cd4 cd4b ce5 ce5b cl5 cl5b cd5 cd5b
+ ce6 ce6b cl6 cl6b cd6 cd6b ce7 ce7b cl7 cl7b cd7 cd7b
+ ce8 ce8b cl8 cl8b cd8 cd8b ce9 ce9b cl9 cl9b cd9 cd9b
+ ce10 ce10b cl10 cl10b cd10 cd10b ce11 ce11b cl11 cl11b cd11 cd11b
+ ce12 ce12b cl12 cl12b cd12 cd12b ce13 ce13b cl13 cl13b cd13 cd13b
+ ce14 ce14b cl14 cl14b cd14 cd14b ce15 ce15b cl15 cl15b cd15 cd15b
+ ce16 ce16b cl16 cl16b cd16 cd16b ce17 ce17b cl17 cl17b cd17 cd17b
+ ce18 ce18b cl18 cl18b cd18 cd18b ce19 ce19b cl19 cl19b cd19 cd19b
+ ua uab ra rab ub ubb rb rbb sr srb

* AMPLIFIER
xamp vref x vout ibias vdd vss wt_amp

* COEFFICIENT BRANCHES

* x(n) from vin
xcu0 t0 b0 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly0n t0 ce0 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly0p t0 ce0b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate0n b0 cl0 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate0p b0 cl0b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop0n t0 cd0 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop0p t0 cd0b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom0n b0 cd0 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom0p b0 cd0b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate

* x(n-1) from vin
xcu1 t1 b1 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly1n t1 ce1 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly1p t1 ce1b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate1n b1 cl1 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate1p b1 cl1b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop1n t1 cd1 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop1p t1 cd1b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom1n b1 cd1 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom1p b1 cd1b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate
xcu2 t2 b2 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly2n t2 ce2 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly2p t2 ce2b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate2n b2 cl2 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate2p b2 cl2b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop2n t2 cd2 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop2p t2 cd2b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom2n b2 cd2 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom2p b2 cd2b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate

* x(n-2) from vin
xcu3 t3 b3 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly3n t3 ce3 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly3p t3 ce3b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate3n b3 cl3 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate3p b3 cl3b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop3n t3 cd3 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop3p t3 cd3b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom3n b3 cd3 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom3p b3 cd3b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate
xcu4 t4 b4 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly4n t4 ce4 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly4p t4 ce4b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate4n b4 cl4 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate4p b4 cl4b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop4n t4 cd4 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop4p t4 cd4b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom4n b4 cd4 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom4p b4 cd4b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate
xcu5 t5 b5 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly5n t5 ce5 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly5p t5 ce5b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate5n b5 cl5 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate5p b5 cl5b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop5n t5 cd5 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop5p t5 cd5b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom5n b5 cd5 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom5p b5 cd5b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate

* x(n-3) from vin
xcu6 t6 b6 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly6n t6 ce6 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly6p t6 ce6b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate6n b6 cl6 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate6p b6 cl6b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop6n t6 cd6 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop6p t6 cd6b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom6n b6 cd6 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom6p b6 cd6b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate
xcu7 t7 b7 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly7n t7 ce7 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly7p t7 ce7b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate7n b7 cl7 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate7p b7 cl7b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop7n t7 cd7 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop7p t7 cd7b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom7n b7 cd7 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom7p b7 cd7b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate
xcu8 t8 b8 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly8n t8 ce8 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly8p t8 ce8b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate8n b8 cl8 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate8p b8 cl8b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop8n t8 cd8 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop8p t8 cd8b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom8n b8 cd8 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom8p b8 cd8b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate
xcu9 t9 b9 cap_cmim w=18.26u l=18.26u                              $ Cu 0.5 pF, tap weight Cu/Cf
xearly9n t9 ce9 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2          $ 2 vref fingers, half the element inner gate so the lags match
xearly9p t9 ce9b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2          $ pmos 1.5x nmos, least charge left on the top plate
xlate9n b9 cl9 vin vss sg13_hv_nmos w=3.2u l=0.45u ng=2            $ 2 signal fingers, half the element write gate so the lags match
xlate9p b9 cl9b vin vdd sg13_hv_pmos w=8u l=0.4u ng=2              $ pmos 2.5x nmos, flat R_on over the swing
xdumptop9n t9 cd9 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4           $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop9p t9 cd9b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4          $ pmos 1.5x nmos, least charge on x
xdumpbottom9n b9 cd9 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2     $ as the late gate, outside the loop
xdumpbottom9p b9 cd9b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2       $ as the late gate

* x(n-4) from E
xcu10 t10 b10 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly10n t10 ce10 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly10p t10 ce10b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate10n b10 cl10 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate10p b10 cl10b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop10n t10 cd10 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop10p t10 cd10b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom10n b10 cd10 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom10p b10 cd10b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate
xcu11 t11 b11 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly11n t11 ce11 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly11p t11 ce11b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate11n b11 cl11 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate11p b11 cl11b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop11n t11 cd11 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop11p t11 cd11b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom11n b11 cd11 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom11p b11 cd11b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate

* x(n-5) from E
xcu12 t12 b12 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly12n t12 ce12 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly12p t12 ce12b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate12n b12 cl12 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate12p b12 cl12b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop12n t12 cd12 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop12p t12 cd12b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom12n b12 cd12 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom12p b12 cd12b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate
xcu13 t13 b13 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly13n t13 ce13 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly13p t13 ce13b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate13n b13 cl13 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate13p b13 cl13b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop13n t13 cd13 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop13p t13 cd13b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom13n b13 cd13 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom13p b13 cd13b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate
xcu14 t14 b14 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly14n t14 ce14 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly14p t14 ce14b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate14n b14 cl14 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate14p b14 cl14b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop14n t14 cd14 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop14p t14 cd14b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom14n b14 cd14 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom14p b14 cd14b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate

* x(n-6) from E
xcu15 t15 b15 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly15n t15 ce15 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly15p t15 ce15b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate15n b15 cl15 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate15p b15 cl15b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop15n t15 cd15 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop15p t15 cd15b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom15n b15 cd15 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom15p b15 cd15b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate
xcu16 t16 b16 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly16n t16 ce16 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly16p t16 ce16b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate16n b16 cl16 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate16p b16 cl16b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop16n t16 cd16 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop16p t16 cd16b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom16n b16 cd16 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom16p b16 cd16b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate
xcu17 t17 b17 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly17n t17 ce17 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly17p t17 ce17b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate17n b17 cl17 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate17p b17 cl17b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop17n t17 cd17 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop17p t17 cd17b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom17n b17 cd17 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom17p b17 cd17b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate
xcu18 t18 b18 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly18n t18 ce18 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly18p t18 ce18b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate18n b18 cl18 e vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate18p b18 cl18b e vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop18n t18 cd18 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop18p t18 cd18b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom18n b18 cd18 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom18p b18 cd18b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate

* x(n-7) from O
xcu19 t19 b19 cap_cmim w=18.26u l=18.26u                           $ Cu 0.5 pF, tap weight Cu/Cf
xearly19n t19 ce19 vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2       $ 2 vref fingers, half the element inner gate so the lags match
xearly19p t19 ce19b vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2       $ pmos 1.5x nmos, least charge left on the top plate
xlate19n b19 cl19 o vss sg13_hv_nmos w=3.2u l=0.45u ng=2           $ 2 signal fingers, half the element write gate so the lags match
xlate19p b19 cl19b o vdd sg13_hv_pmos w=8u l=0.4u ng=2             $ pmos 2.5x nmos, flat R_on over the swing
xdumptop19n t19 cd19 x vss sg13_hv_nmos w=7.2u l=0.45u ng=4        $ 4 vref fingers, 0.76 kohm worst at vref
xdumptop19p t19 cd19b x vdd sg13_hv_pmos w=10.8u l=0.4u ng=4       $ pmos 1.5x nmos, least charge on x
xdumpbottom19n b19 cd19 vref vss sg13_hv_nmos w=3.2u l=0.45u ng=2  $ as the late gate, outside the loop
xdumpbottom19p b19 cd19b vref vdd sg13_hv_pmos w=8u l=0.4u ng=2    $ as the late gate

* FEEDBACK CAPS
xcfa0 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa1 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa2 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa3 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa4 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa5 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa6 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfa7 fa1 fa2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb0 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb1 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb2 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb3 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb4 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb5 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb6 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1
xcfb7 fb1 fb2 cap_cmim w=18.26u l=18.26u                           $ unit of Cf, 8 Cu for a gain of 1

* FEEDBACK CAP GATES
xusea1n fa1 ua x vss sg13_hv_nmos w=19.8u l=0.45u ng=11            $ 11 vref fingers: Cf pair pole over 3x the amplifier bandwidth
xusea1p fa1 uab x vdd sg13_hv_pmos w=29.7u l=0.4u ng=11            $ pmos 1.5x nmos, least charge on x
xusea2n fa2 ua vout vss sg13_hv_nmos w=17.6u l=0.45u ng=11         $ 11 signal fingers for the same pole, vout swings
xusea2p fa2 uab vout vdd sg13_hv_pmos w=44u l=0.4u ng=11           $ pmos 2.5x nmos, flat R_on over the swing
xreseta1n fa1 ra vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2         $ as the early gate, 4 pF reset in 13 ns worst
xreseta1p fa1 rab vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2         $ as the early gate
xreseta2n fa2 ra vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2         $ as the early gate
xreseta2p fa2 rab vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2         $ as the early gate
xuseb1n fb1 ub x vss sg13_hv_nmos w=19.8u l=0.45u ng=11            $ 11 vref fingers: Cf pair pole over 3x the amplifier bandwidth
xuseb1p fb1 ubb x vdd sg13_hv_pmos w=29.7u l=0.4u ng=11            $ pmos 1.5x nmos, least charge on x
xuseb2n fb2 ub vout vss sg13_hv_nmos w=17.6u l=0.45u ng=11         $ 11 signal fingers for the same pole, vout swings
xuseb2p fb2 ubb vout vdd sg13_hv_pmos w=44u l=0.4u ng=11           $ pmos 2.5x nmos, flat R_on over the swing
xresetb1n fb1 rb vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2         $ as the early gate, 4 pF reset in 13 ns worst
xresetb1p fb1 rbb vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2         $ as the early gate
xresetb2n fb2 rb vref vss sg13_hv_nmos w=3.6u l=0.45u ng=2         $ as the early gate
xresetb2p fb2 rbb vref vdd sg13_hv_pmos w=5.4u l=0.4u ng=2         $ as the early gate

* RESET GATE
xresetn x sr vout vss sg13_hv_nmos w=7.2u l=0.45u ng=4             $ as the dump top gate, conducts only at vref
xresetp x srb vout vdd sg13_hv_pmos w=10.8u l=0.4u ng=4            $ as the dump top gate

* WIRE LOADS
xwirex x vss cparasitic c=300f                                     $ estimated wire load, summing node across the array
xwirevout vout vss cparasitic c=50f                                $ estimated wire load
.ends
