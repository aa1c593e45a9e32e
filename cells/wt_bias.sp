.subckt wt_bias mode ib1 ib2 ib3 vdd vss

* BETA MULTIPLIER
xmp1 pgate pgate vdd vdd sg13_hv_pmos w=7u l=2u ng=1        $ mirror unit, 2.5 uA at gm/ID 8
xmp2 ngate pgate vdd vdd sg13_hv_pmos w=7u l=2u ng=1        $ mirror unit
xmn1 ngate ngate vss vss sg13_hv_nmos w=12u l=2u ng=2       $ gm/ID 15 at 2.5 uA
xmn2 ndrain ngate nres vss sg13_hv_nmos w=48u l=2u ng=8     $ K = 4, same fingers as xmn1
xmn3 pgate ncasc ndrain vss sg13_hv_nmos w=12u l=1u ng=2    $ cascode, holds xmn2 drain near 0.8 V over vdd
xr1 nres vss vss rppd w=1u l=91.5u b=0                      $ 23.8 kohm, trimmed for 10 uA outputs at tt
xpgate pgate vdd cparasitic c=30f                           $ estimated wire load, gate line
xngate ngate vss cparasitic c=10f                           $ estimated wire load

* CASCODE BIAS
xmp3 ncasc pgate vdd vdd sg13_hv_pmos w=7u l=4u ng=1        $ half a unit, 1.2 uA
xmn4 ncasc ncasc nstack vss sg13_hv_nmos w=2u l=2u ng=1     $ two vgs, about 1.7 V
xmn5 nstack nstack vss vss sg13_hv_nmos w=2u l=2u ng=1

* START-UP
* xms2 draws its 0.4 uA for good, because xms3 must hold kick low against it while the core runs.
xms1 pgate kick vss vss sg13_hv_nmos w=1u l=1u ng=1         $ start-up device, pulls pgate down while the core is off
xms2 kick vss vdd vdd sg13_hv_pmos w=0.5u l=120u ng=1       $ weak pull-up, 0.4 uA
xms3 kick ngate vss vss sg13_hv_nmos w=24u l=2u ng=4        $ twice xmn1, kick below 5 mV once running

* MODE SELECT
xmi1 modeb mode vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1       $ minimum inverter
xmi2 modeb mode vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xmsw pswitch modeb pgate vdd sg13_hv_pmos w=2u l=0.5u ng=1  $ passes pgate in fast mode
xmpu pswitch mode vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1     $ parks the switched fingers off in slow mode
xpswitch pswitch vdd cparasitic c=20f                       $ estimated wire load

* OUTPUTS
xmo1a ib1 pgate vdd vdd sg13_hv_pmos w=7u l=2u ng=1         $ one unit, always on
xmo1b ib1 pswitch vdd vdd sg13_hv_pmos w=21u l=2u ng=3      $ three units, fast mode only
xmo2a ib2 pgate vdd vdd sg13_hv_pmos w=7u l=2u ng=1         $ one unit, always on
xmo2b ib2 pswitch vdd vdd sg13_hv_pmos w=21u l=2u ng=3      $ three units, fast mode only
xmo3a ib3 pgate vdd vdd sg13_hv_pmos w=7u l=2u ng=1         $ one unit, always on
xmo3b ib3 pswitch vdd vdd sg13_hv_pmos w=21u l=2u ng=3      $ three units, fast mode only

.ends wt_bias
