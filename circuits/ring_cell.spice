.subckt vco_ring_cell vring vss inp inn outp outn vbase vbn vcasc vbp vctrl vraised ga3 ga2 ga1 gb3 gb2 gb1 band3 band2 band1 band0

* base coupling and bias
* each base hangs on a divider from the previous output, so the loop stays inverting down to dc;
* with coupling through a capacitor alone the ring ran as a multivibrator near 45 MHz
xcp inp basep cap_cmim w=6u l=6u $ 54 fF, large against the base so most of the 0.8 V swing reaches it
xcn inn basen cap_cmim w=6u l=6u $ matches xcp
xrp inp basep vss rppd w=0.5u l=20u $ about 10.5 kohm, upper arm of the level shift
xrn inn basen vss rppd w=0.5u l=20u $ matches xrp
xrpl basep vss vss rppd w=0.5u l=211u $ about 110 kohm, 0.91 of the output CM puts the base at the former vbase level, near V_be + 0.17 V
xrnl basen vss vss rppd w=0.5u l=211u $ matches xrpl

* switching pair
* self-heating is off in every HBT of the oscillator, because with it the operating point of band 15 at
* the window centre did not converge, and no device dissipates more than about 1.2 mW
xqp outn basep tail vss npn13G2 Nx=4 selft=0 $ 4 emitters keep V_be near the replica at 0.7 to 1.2 mA
xqn outp basen tail vss npn13G2 Nx=4 selft=0 $ matches xqp

* symmetric loads and latch
xdp outp outp vring vring sg13_lv_pmos w=14u l=0.13u ng=1 ad=4.76e-12 as=4.76e-12 pd=28.68u ps=28.68u $ diode carries over half the tail at 0.8 V so the balance point stays mid swing
xdn outn outn vring vring sg13_lv_pmos w=14u l=0.13u ng=1 ad=4.76e-12 as=4.76e-12 pd=28.68u ps=28.68u $ matches xdp
xsp outp vbp vring vring sg13_lv_pmos w=30u l=0.26u ng=1 ad=10.2e-12 as=10.2e-12 pd=60.68u ps=60.68u $ wide so the replica needs little overdrive and it stays out of triode near the top
xsn outn vbp vring vring sg13_lv_pmos w=30u l=0.26u ng=1 ad=10.2e-12 as=10.2e-12 pd=60.68u ps=60.68u $ matches xsp
xlp outp outn vring vring sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u $ about half the diode, enough hysteresis for full swing without slowing the ring much
xln outn outp vring vring sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u $ matches xlp

* fine tune, low half of the window from the raised copy
xra outp vraised outn vss sg13_lv_nmos w=0.75u l=1u ng=1 ad=0.26e-12 as=0.26e-12 pd=2.18u ps=2.18u $ half as wide again, so bands 0 and 1 with no leg reach half a step either side; at 1.5 um band 0 fell into a 0.32 V mode at the window top
xrap3 outp ap3 vss rppd w=0.5u l=96u $ 50 kohm a side, a quarter of the former leg, because with the wider base devices bands 8 to 15 tuned twice their step and lost swing
xra3 ap3 ga3 an3 vss sg13_lv_nmos w=0.15u l=3u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.98u ps=0.98u $ band3 leg, four times longer with its resistors, the raised copy's steep low end kept small
xran3 an3 outn vss rppd w=0.5u l=96u $ matches xrap3
xrap2 outp ap2 vss rppd w=0.5u l=64u $ 33 kohm a side, half the former leg, so bands 4 to 7 step no more than their reach
xra2 ap2 ga2 an2 vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.98u ps=0.98u $ band2 leg, halved with its resistors
xran2 an2 outn vss rppd w=0.5u l=64u $ matches xrap2
xrap1 outp ap1 vss rppd w=0.5u l=120u $ 62 kohm a side, 0.4 of the former leg, because its centre shift opened a 41 MHz gap from band 1 to band 2
xra1 ap1 ga1 an1 vss sg13_lv_nmos w=0.15u l=3.75u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.98u ps=0.98u $ band1 leg, scaled with its resistors
xran1 an1 outn vss rppd w=0.5u l=120u $ matches xrap1

* fine tune, high half of the window from vctrl, degenerated so the gain flattens at the top
xrbp outp bp vss rppd w=0.5u l=5.65u $ 2.9 kohm a side, scaled with xrb
xrb bp vctrl bn vss sg13_lv_nmos w=0.595u l=1u ng=1 ad=0.2e-12 as=0.2e-12 pd=2.38u ps=2.38u $ turns on near 1.8 V at typ; 1.7 times its former width, grown more than xra so the gain stays within 1.6:1 across the window
xrbn bn outn vss rppd w=0.5u l=5.65u $ matches xrbp
xrbp3 outp bp3 vss rppd w=0.5u l=43.6u $ 23 kohm a side, 0.55 of the former leg, more than the raised-copy leg so the top of bands 8 to 15 keeps its gain
xrb3 bp3 gb3 bn3 vss sg13_lv_nmos w=0.15u l=0.98u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.98u ps=0.98u $ band3 leg, scaled with its resistors
xrbn3 bn3 outn vss rppd w=0.5u l=43.6u $ matches xrbp3
xrbp2 outp bp2 vss rppd w=0.5u l=40u $ 21 kohm a side, 0.8 of the former leg, as xrbp3
xrb2 bp2 gb2 bn2 vss sg13_lv_nmos w=0.15u l=0.9u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.98u ps=0.98u $ band2 leg, scaled with its resistors
xrbn2 bn2 outn vss rppd w=0.5u l=40u $ matches xrbp2
xrbp1 outp bp1 vss rppd w=0.5u l=68.6u $ 36 kohm a side, 0.7 of the former leg, as xrbp3
xrb1 bp1 gb1 bn1 vss sg13_lv_nmos w=0.15u l=1.53u ng=1 ad=0.05e-12 as=0.05e-12 pd=0.98u ps=0.98u $ band1 leg, scaled with its resistors
xrbn1 bn1 outn vss rppd w=0.5u l=68.6u $ matches xrbp1

* tail, base leg plus binary band legs
xc tail vcasc mid vss sg13_hv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u m=20 $ 400 um wide cascode, low overdrive for the 0.3 V tail node
xt mid vbn vss vss sg13_hv_nmos w=26u l=0.5u ng=1 ad=8.84e-12 as=8.84e-12 pd=52.68u ps=52.68u m=17 $ 17 units of 46 uA, two more than before vbn was stiffened, because the ring no longer runs on the 10 mV that its start put on vbn
xs3 mid band3 leg3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=8 $ 2 um per unit keeps the drop near 20 mV
xt3 leg3 vbn vss vss sg13_hv_nmos w=19u l=0.5u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68u ps=38.68u m=8 $ band3 leg, 8 steps
xs2 mid band2 leg2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=4 $ scaled with its leg
xt2 leg2 vbn vss vss sg13_hv_nmos w=19u l=0.5u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68u ps=38.68u m=4 $ band2 leg, 4 steps
xs1 mid band1 leg1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=2 $ scaled with its leg
xt1 leg1 vbn vss vss sg13_hv_nmos w=19u l=0.5u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68u ps=38.68u m=2 $ band1 leg, 2 steps
xs0 mid band0 leg0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=1 $ one switch a step
xt0 leg0 vbn vss vss sg13_hv_nmos w=19u l=0.5u ng=1 ad=6.46e-12 as=6.46e-12 pd=38.68u ps=38.68u m=1 $ band0 leg, one step of 34 uA, 9% above its former size with the base leg

* wiring estimate
cw_basep basep vss 5f
cw_basen basen vss 5f
cw_tail tail vss 5f
.ends
