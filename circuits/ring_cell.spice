.subckt vco_ring_cell vring vss inp inn outp outn vbase vbn vcasc vbp vctrl band3 band2 band1 band0

* base coupling and bias
xcp inp basep cap_cmim w=6u l=6u $ 54 fF, large against the base so most of the 0.8 V swing reaches it
xcn inn basen cap_cmim w=6u l=6u $ matches xcp
xrp basep vbase vss rppd w=0.5u l=20u $ about 10 kohm, corner far below the ring and small drop from base current
xrn basen vbase vss rppd w=0.5u l=20u $ matches xrp

* switching pair
xqp outn basep tail vss npn13G2 Nx=4 $ 4 emitters keep V_be near the replica at 0.5 to 0.9 mA
xqn outp basen tail vss npn13G2 Nx=4 $ matches xqp

* symmetric loads and latch
xdp outp outp vring vring sg13_lv_pmos w=14u l=0.13u ng=1 ad=4.76e-12 as=4.76e-12 pd=28.68u ps=28.68u $ diode carries over half the tail at 0.8 V so the balance point stays mid swing
xdn outn outn vring vring sg13_lv_pmos w=14u l=0.13u ng=1 ad=4.76e-12 as=4.76e-12 pd=28.68u ps=28.68u $ matches xdp
xsp outp vbp vring vring sg13_lv_pmos w=30u l=0.26u ng=1 ad=10.2e-12 as=10.2e-12 pd=60.68u ps=60.68u $ wide so the replica needs little overdrive and it stays out of triode near the top
xsn outn vbp vring vring sg13_lv_pmos w=30u l=0.26u ng=1 ad=10.2e-12 as=10.2e-12 pd=60.68u ps=60.68u $ matches xsp
xlp outp outn vring vring sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u $ about half the diode, enough hysteresis for full swing without slowing the ring much
xln outn outp vring vring sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u $ matches xlp

* fine tune
xr outp vctrl outn vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ long channel keeps the fine-tune gain near 170 MHz/V at band 8

* tail, base leg plus binary band legs
xc tail vcasc mid vss sg13_hv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u m=20 $ 400 um wide cascode, low overdrive for the 0.3 V tail node
xt mid vbn vss vss sg13_hv_nmos w=26u l=0.5u ng=1 ad=8.84e-12 as=8.84e-12 pd=52.68u ps=52.68u m=11 $ 11 units of 46 uA, sets band 0
xs3 mid band3 leg3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=8 $ 2 um per unit keeps the drop near 20 mV
xt3 leg3 vbn vss vss sg13_hv_nmos w=26u l=0.5u ng=1 ad=8.84e-12 as=8.84e-12 pd=52.68u ps=52.68u m=8 $ band3 leg, 8 units
xs2 mid band2 leg2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=4 $ scaled with its leg
xt2 leg2 vbn vss vss sg13_hv_nmos w=26u l=0.5u ng=1 ad=8.84e-12 as=8.84e-12 pd=52.68u ps=52.68u m=4 $ band2 leg, 4 units
xs1 mid band1 leg1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=2 $ scaled with its leg
xt1 leg1 vbn vss vss sg13_hv_nmos w=26u l=0.5u ng=1 ad=8.84e-12 as=8.84e-12 pd=52.68u ps=52.68u m=2 $ band1 leg, 2 units
xs0 mid band0 leg0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=1 $ one unit
xt0 leg0 vbn vss vss sg13_hv_nmos w=26u l=0.5u ng=1 ad=8.84e-12 as=8.84e-12 pd=52.68u ps=52.68u m=1 $ band0 leg, 1 unit

* wiring estimate
cw_basep basep vss 5f
cw_basen basen vss 5f
cw_tail tail vss 5f
.ends
