.subckt vco_buffer avdd vss inp inn dummy2p dummy2n dummy3p dummy3n vhigh ib_buf enb outp outn

* input coupling
xcp inp bp cap_cmim w=3u l=3u $ 13.5 fF, divides the tap swing to about 0.4 V at the base
xcn inn bn cap_cmim w=3u l=3u $ matches xcp
xrp bp vhigh vss rppd w=0.5u l=20u $ about 10 kohm to V_be + 0.4 V
xrn bn vhigh vss rppd w=0.5u l=20u $ matches xrp

* cml stage
xqp outn bp btail vss npn13G2 Nx=2 selft=0 $ 0.7 mA tail
xqn outp bn btail vss npn13G2 Nx=2 selft=0 $ matches xqp
xlp outp cm vss rppd w=1u l=2.2u $ about 640 ohm, 0.4 V swing
xln outn cm vss rppd w=1u l=2.2u $ matches xlp
xlc avdd cm vss rppd w=1u l=5u $ drops the common mode about 0.9 V so no HBT sees 1.4 V
xcm avdd cm cap_cmim w=25u l=25u $ 0.9 pF holds the common node against the tail ripple
xt btail ib_buf vss vss sg13_hv_nmos w=20u l=1u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u m=14 $ 14 times ib_buf
xd ib_buf ib_buf vss vss sg13_hv_nmos w=20u l=1u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u $ sinks ib_buf
xoff ib_buf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u $ turns the tail off with en low

* dummy loads for the untapped stages
xd2p dummy2p vss cap_cmim w=2.5u l=2.5u $ 9.4 fF, the tap load seen through xcp
xd2n dummy2n vss cap_cmim w=2.5u l=2.5u $ same
xd3p dummy3p vss cap_cmim w=2.5u l=2.5u $ same
xd3n dummy3n vss cap_cmim w=2.5u l=2.5u $ same

* wiring estimate
cw_bp bp vss 5f
cw_bn bn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends
