* wt_summer charge transfer: eight CCs dumped into a reset Cf in one B phase

.include cells/wt_summer.sp

.param tick=31.25n
.param dump={700n + tick}
.param hold={dump + 3*tick}

* SUPPLIES, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vrefsource vrefsource 0 {vdd/2}
rref vrefsource vref 100
cref vref 0 2n
ibiasp vdd ibiasp 10u
ibiasn vdd ibiasn 10u

* TAP LEVELS
* A source steps to its next level 50 ns after the early edge of the CC that
* sampled the last one. The second summer sees the levels mirrored about vref.
vvinp vinsourcep 0 pwl(0 {vdd/2 + 0.7} 200n {vdd/2 + 0.7} 201n {vdd/2 + 0.9} 350n {vdd/2 + 0.9} 351n {vdd/2 + 0.6} 500n {vdd/2 + 0.6} 501n {vdd/2 + 1.0})
rvinp vinsourcep vinp 1k
vvinn vinsourcen 0 pwl(0 {vdd/2 - 0.7} 200n {vdd/2 - 0.7} 201n {vdd/2 - 0.9} 350n {vdd/2 - 0.9} 351n {vdd/2 - 0.6} 500n {vdd/2 - 0.6} 501n {vdd/2 - 1.0})
rvinn vinsourcen vinn 1k
vep esourcep 0 pwl(0 {vdd/2 + 0.5} 200n {vdd/2 + 0.5} 201n {vdd/2 + 1.0} 350n {vdd/2 + 1.0} 351n {vdd/2 + 0.8})
rep esourcep ep 100
ven esourcen 0 pwl(0 {vdd/2 - 0.5} 200n {vdd/2 - 0.5} 201n {vdd/2 - 1.0} 350n {vdd/2 - 1.0} 351n {vdd/2 - 0.8})
ren esourcen en 100
vop osourcep 0 pwl(0 {vdd/2 + 0.9})
rop osourcep op 100
von osourcen 0 pwl(0 {vdd/2 - 0.9})
ron osourcen on 100

* GATE LINES
* vdd or 0 with 1 ns edges through 500 ohm, standing for a shifter output.
voff off 0 0
voffb offb 0 {vdd}
* CC 0
vce0 ce0source 0 pwl(0 {vdd} {600n} {vdd} {600n+1n} 0)
rce0 ce0source ce0 500
vce0b ce0bsource 0 pwl(0 0 {600n} 0 {600n+1n} {vdd})
rce0b ce0bsource ce0b 500
vcl0 cl0source 0 pwl(0 {vdd} {600n + tick} {vdd} {600n + tick+1n} 0)
rcl0 cl0source cl0 500
vcl0b cl0bsource 0 pwl(0 0 {600n + tick} 0 {600n + tick+1n} {vdd})
rcl0b cl0bsource cl0b 500
vcd0 cd0source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd0 cd0source cd0 500
vcd0b cd0bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd0b cd0bsource cd0b 500
* CC 1
vce1 ce1source 0 pwl(0 {vdd} {450n} {vdd} {450n+1n} 0)
rce1 ce1source ce1 500
vce1b ce1bsource 0 pwl(0 0 {450n} 0 {450n+1n} {vdd})
rce1b ce1bsource ce1b 500
vcl1 cl1source 0 pwl(0 {vdd} {450n + tick} {vdd} {450n + tick+1n} 0)
rcl1 cl1source cl1 500
vcl1b cl1bsource 0 pwl(0 0 {450n + tick} 0 {450n + tick+1n} {vdd})
rcl1b cl1bsource cl1b 500
vcd1 cd1source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd1 cd1source cd1 500
vcd1b cd1bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd1b cd1bsource cd1b 500
* CC 3
vce3 ce3source 0 pwl(0 {vdd} {300n} {vdd} {300n+1n} 0)
rce3 ce3source ce3 500
vce3b ce3bsource 0 pwl(0 0 {300n} 0 {300n+1n} {vdd})
rce3b ce3bsource ce3b 500
vcl3 cl3source 0 pwl(0 {vdd} {300n + tick} {vdd} {300n + tick+1n} 0)
rcl3 cl3source cl3 500
vcl3b cl3bsource 0 pwl(0 0 {300n + tick} 0 {300n + tick+1n} {vdd})
rcl3b cl3bsource cl3b 500
vcd3 cd3source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd3 cd3source cd3 500
vcd3b cd3bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd3b cd3bsource cd3b 500
* CC 6
vce6 ce6source 0 pwl(0 {vdd} {150n} {vdd} {150n+1n} 0)
rce6 ce6source ce6 500
vce6b ce6bsource 0 pwl(0 0 {150n} 0 {150n+1n} {vdd})
rce6b ce6bsource ce6b 500
vcl6 cl6source 0 pwl(0 {vdd} {150n + tick} {vdd} {150n + tick+1n} 0)
rcl6 cl6source cl6 500
vcl6b cl6bsource 0 pwl(0 0 {150n + tick} 0 {150n + tick+1n} {vdd})
rcl6b cl6bsource cl6b 500
vcd6 cd6source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd6 cd6source cd6 500
vcd6b cd6bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd6b cd6bsource cd6b 500
* CC 10
vce10 ce10source 0 pwl(0 {vdd} {450n} {vdd} {450n+1n} 0)
rce10 ce10source ce10 500
vce10b ce10bsource 0 pwl(0 0 {450n} 0 {450n+1n} {vdd})
rce10b ce10bsource ce10b 500
vcl10 cl10source 0 pwl(0 {vdd} {450n + tick} {vdd} {450n + tick+1n} 0)
rcl10 cl10source cl10 500
vcl10b cl10bsource 0 pwl(0 0 {450n + tick} 0 {450n + tick+1n} {vdd})
rcl10b cl10bsource cl10b 500
vcd10 cd10source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd10 cd10source cd10 500
vcd10b cd10bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd10b cd10bsource cd10b 500
* CC 12
vce12 ce12source 0 pwl(0 {vdd} {300n} {vdd} {300n+1n} 0)
rce12 ce12source ce12 500
vce12b ce12bsource 0 pwl(0 0 {300n} 0 {300n+1n} {vdd})
rce12b ce12bsource ce12b 500
vcl12 cl12source 0 pwl(0 {vdd} {300n + tick} {vdd} {300n + tick+1n} 0)
rcl12 cl12source cl12 500
vcl12b cl12bsource 0 pwl(0 0 {300n + tick} 0 {300n + tick+1n} {vdd})
rcl12b cl12bsource cl12b 500
vcd12 cd12source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd12 cd12source cd12 500
vcd12b cd12bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd12b cd12bsource cd12b 500
* CC 15
vce15 ce15source 0 pwl(0 {vdd} {150n} {vdd} {150n+1n} 0)
rce15 ce15source ce15 500
vce15b ce15bsource 0 pwl(0 0 {150n} 0 {150n+1n} {vdd})
rce15b ce15bsource ce15b 500
vcl15 cl15source 0 pwl(0 {vdd} {150n + tick} {vdd} {150n + tick+1n} 0)
rcl15 cl15source cl15 500
vcl15b cl15bsource 0 pwl(0 0 {150n + tick} 0 {150n + tick+1n} {vdd})
rcl15b cl15bsource cl15b 500
vcd15 cd15source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd15 cd15source cd15 500
vcd15b cd15bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd15b cd15bsource cd15b 500
* CC 19
vce19 ce19source 0 pwl(0 {vdd} {600n} {vdd} {600n+1n} 0)
rce19 ce19source ce19 500
vce19b ce19bsource 0 pwl(0 0 {600n} 0 {600n+1n} {vdd})
rce19b ce19bsource ce19b 500
vcl19 cl19source 0 pwl(0 {vdd} {600n + tick} {vdd} {600n + tick+1n} 0)
rcl19 cl19source cl19 500
vcl19b cl19bsource 0 pwl(0 0 {600n + tick} 0 {600n + tick+1n} {vdd})
rcl19b cl19bsource cl19b 500
vcd19 cd19source 0 pwl(0 0 {dump} 0 {dump+1n} {vdd} {hold} {vdd} {hold+1n} 0)
rcd19 cd19source cd19 500
vcd19b cd19bsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0 {hold} 0 {hold+1n} {vdd})
rcd19b cd19bsource cd19b 500
* Cf a leaves reset with the summer reset gate and is used from the dump on.
* Cf b stays in reset.
vra rasource 0 pwl(0 {vdd} {700n} {vdd} {700n+1n} 0)
rra rasource ra 500
vrab rabsource 0 pwl(0 0 {700n} 0 {700n+1n} {vdd})
rrab rabsource rab 500
vsr srsource 0 pwl(0 {vdd} {700n} {vdd} {700n+1n} 0)
rsr srsource sr 500
vsrb srbsource 0 pwl(0 0 {700n} 0 {700n+1n} {vdd})
rsrb srbsource srb 500
vua uasource 0 pwl(0 0 {dump} 0 {dump+1n} {vdd})
rua uasource ua 500
vuab uabsource 0 pwl(0 {vdd} {dump} {vdd} {dump+1n} 0)
ruab uabsource uab 500

* SUMMER, RAISED LEVELS
xsummerp vinp ep op vref voutp ibiasp vdd 0
+ ce0 ce0b cl0 cl0b cd0 cd0b ce1 ce1b cl1 cl1b cd1 cd1b
+ off offb off offb off offb ce3 ce3b cl3 cl3b cd3 cd3b
+ off offb off offb off offb off offb off offb off offb
+ ce6 ce6b cl6 cl6b cd6 cd6b off offb off offb off offb
+ off offb off offb off offb off offb off offb off offb
+ ce10 ce10b cl10 cl10b cd10 cd10b off offb off offb off offb
+ ce12 ce12b cl12 cl12b cd12 cd12b off offb off offb off offb
+ off offb off offb off offb ce15 ce15b cl15 cl15b cd15 cd15b
+ off offb off offb off offb off offb off offb off offb
+ off offb off offb off offb ce19 ce19b cl19 cl19b cd19 cd19b
+ ua uab ra rab off offb offb off sr srb
+ wt_summer
cloadp voutp 0 2p

* SUMMER, LOWERED LEVELS
xsummern vinn en on vref voutn ibiasn vdd 0
+ ce0 ce0b cl0 cl0b cd0 cd0b ce1 ce1b cl1 cl1b cd1 cd1b
+ off offb off offb off offb ce3 ce3b cl3 cl3b cd3 cd3b
+ off offb off offb off offb off offb off offb off offb
+ ce6 ce6b cl6 cl6b cd6 cd6b off offb off offb off offb
+ off offb off offb off offb off offb off offb off offb
+ ce10 ce10b cl10 cl10b cd10 cd10b off offb off offb off offb
+ ce12 ce12b cl12 cl12b cd12 cd12b off offb off offb off offb
+ off offb off offb off offb ce15 ce15b cl15 cl15b cd15 cd15b
+ off offb off offb off offb off offb off offb off offb
+ off offb off offb off offb ce19 ce19b cl19 cl19b cd19 cd19b
+ ua uab ra rab off offb offb off sr srb
+ wt_summer
cloadn voutn 0 2p

* The shunt conductance gives the plates between open switches a DC path. Without it the
* operating point failed every stepping method and fell back to a transient one.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save voutp voutn vref
tran 1n 960n

* END OF B AND HOLD
meas tran yp_dump find v(voutp) at=820n
meas tran yn_dump find v(voutn) at=820n
meas tran yp find v(voutp) at=950n
meas tran yn find v(voutn) at=950n
meas tran vr find v(vref) at=950n
let expected = 6.4/8
let gain_dump = (yp_dump - yn_dump)/(2*expected)
let gain = (yp - yn)/(2*expected)
let gain_error_dump = (gain_dump - 1)*100
let gain_error = (gain - 1)*100
let offset = ((yp + yn)/2 - vr)*1e3
let error_p = (yp - vr - expected)*1e3
let error_n = (yn - vr + expected)*1e3
echo "gain_error_pct = $&gain_error"
echo "gain_error_dump_pct = $&gain_error_dump"
echo "offset_mv = $&offset"
echo "error_raised_mv = $&error_p"
echo "error_lowered_mv = $&error_n"
.endc
.end
