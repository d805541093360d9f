.subckt div2_latch avdd vss ckp ckn dp dn qp qn tail
xqckp track ckp tail vss npn13G2 Nx=1 $ one emitter at 0.4 mA keeps the clock input load small
xqckn hold ckn tail vss npn13G2 Nx=1 $ as xqckp
xqdp qn dp track vss npn13G2 Nx=1 $ one emitter for the smallest load on the other latch
xqdn qp dn track vss npn13G2 Nx=1 $ as xqdp
xqlp qn qp hold vss npn13G2 Nx=1 $ regeneration needs no more than the track pair
xqln qp qn hold vss npn13G2 Nx=1 $ as xqlp
xrp avdd qp vss rppd w=2e-6 l=6.5e-6 $ about 0.9 kohm, 0.37 V swing at 0.4 mA
xrn avdd qn vss rppd w=2e-6 l=6.5e-6 $ as xrp

* wiring estimate
cw_track track vss 5f
cw_hold hold vss 5f
.ends

.subckt div2 avdd vss inp inn ib ip in qp qn

* tail mirror
xmib ib ib vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.2 V overdrive at 50 uA leaves the tails room at the slow and cold crossing
xmtm tailm ib vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=8 $ 0.4 mA master tail
xmts tails ib vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=8 $ 0.4 mA slave tail

* clock bias
xqref avdd avdd vref vss npn13G2 Nx=1 $ tracks the vbe of the upper pairs
xrref vref vck vss rppd w=1e-6 l=19e-6 $ 0.25 V at 50 uA so the clock high level stays near the clock pair collectors
xmref vck ib vss vss sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 50 uA copy of ib

* clock coupling
xcinp inp ckp cap_cmim w=11.5e-6 l=11.5e-6 $ 200 fF, large against the clock pair input
xcinn inn ckn cap_cmim w=11.5e-6 l=11.5e-6 $ as xcinp
xrckp vck ckp vss rppd w=0.5e-6 l=38e-6 $ 20 kohm with 200 fF puts the high-pass corner near 40 MHz
xrckn vck ckn vss rppd w=0.5e-6 l=38e-6 $ as xrckp

* master drives i, slave drives q
xmaster avdd vss ckp ckn qn qp ip in tailm div2_latch
xslave avdd vss ckn ckp ip in qp qn tails div2_latch

* wiring estimate
cw_ip ip vss 10f
cw_in in vss 10f
cw_qp qp vss 10f
cw_qn qn vss 10f
cw_ckp ckp vss 10f
cw_ckn ckn vss 10f
cw_vck vck vss 5f
.ends
