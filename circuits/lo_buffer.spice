.subckt lo_buffer avdd vss inp inn ib outp outn

* tail mirror
xmib ib ib vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.2 V overdrive at 50 uA
xmtail tail ib vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=8 $ 0.4 mA tail
xmref vbias ib vss vss sg13_hv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 25 uA for the input bias

* input bias
xrref avdd vbias vss rppd w=1e-6 l=67e-6 $ 17.5 kohm at 25 uA, 0.44 V scaling with the swing so the on side never saturates
xrinp vbias basep vss rppd w=0.5e-6 l=38e-6 $ 20 kohm with 150 fF, high-pass corner near 50 MHz
xrinn vbias basen vss rppd w=0.5e-6 l=38e-6 $ as xrinp
xcinp inp basep cap_cmim w=10e-6 l=10e-6 $ 150 fF, large against the pair input
xcinn inn basen cap_cmim w=10e-6 l=10e-6 $ as xcinp

* output pair
xqp outn basep tail vss npn13G2 Nx=2 $ two emitters halve the base resistance driving 100 fF
xqn outp basen tail vss npn13G2 Nx=2 $ as xqp
xrp avdd outp vss rppd w=2e-6 l=10.4e-6 $ 1.38 kohm, 0.55 V swing at 0.4 mA so the fast corner keeps 0.43 V
xrn avdd outn vss rppd w=2e-6 l=10.4e-6 $ as xrp

* wiring estimate
cw_basep basep vss 5f
cw_basen basen vss 5f
cw_tail tail vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends
