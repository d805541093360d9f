.subckt bias avdd vss ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp

* delta-vbe core
* self-heating is off in every hbt, because with it the operating points of the bias block and the
* oscillator together failed at xq1 in seven bands at fast and 85 C; none dissipates over 0.1 mW
xq1 base base vss vss npn13G2 Nx=2 selft=0 $ unit side, 25 uA an emitter
xq2a c2 base e2 vss npn13G2 Nx=8 selft=0 $ with xq2b, eight times xq1 for a 54 mV delta-vbe
xq2b c2 base e2 vss npn13G2 Nx=8 selft=0 $ second half of the 8x side
xr e2 vss vss rppd w=2e-6 l=8.2e-6 $ 54 mV over about 1.1 kohm sets 50 uA at typ
xqd pg pg c2 vss npn13G2 Nx=2 selft=0 $ drops one vbe, holding xq2 between 0.5 and 1.1 V collector to emitter over the corners

* core mirror
xm3 x3 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 0.2 V overdrive at 50 uA, same as every output
xm3c pg pc x3 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode matches drain voltage of xm3 to the outputs
xm4 x4 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ copy of xm3 into the unit side
xm4c base pc x4 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode as xm3c

* cascode gate
xmpc pc pc avdd avdd sg13_hv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ an eighth of the width at half the current doubles the overdrive, leaving about 0.2 V across each mirror device
xrx pc cx vss rppd w=0.5e-6 l=30e-6 $ 0.4 V drop keeps xqx below 1.4 V at fast and out of saturation at slow
xqx cx base vss vss npn13G2 Nx=1 selft=0 $ half of xq1, 25 uA

* start-up
xmpd start avdd vss vss sg13_hv_nmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-down, a few uA
xmsense xs pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ a quarter of the core current, well above the pull-down
xmsensec start pc xs avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ off while pc is high, so a core with its cascodes shut still reads as stopped
xmstart base start avdd avdd sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ injects tens of uA into the core while start is low

* v_be over r for the ring
* the ring keeps its full-swing mode and band 0 below 1520 MHz only from about 48 to 62 uA, and the
* rppd corners alone spread ib_ring over 1.2:1, so ib_ring is 30% ptat and 70% v_be over rppd, which
* holds it within 2% from -40 to 85 C; the other outputs stay ptat
xmvs xvs pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 $ 25 uA from the core into the stack
xmvsc vh pc xvs avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 $ cascode
xmvn vh vh vbe vss sg13_hv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=4 $ diode, lifts vh one v_gs above v_be
xqvd vbe vbe vss vss npn13G2 Nx=1 selft=0 $ v_be of one emitter at 25 uA
xmvf vd vh vb vss sg13_hv_nmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u m=5 $ follower near xmvn's current density, so xrv sees v_be
xrv vb vss vss rppd w=0.5e-6 l=39e-6 $ about 20 kohm, 38 uA at typ
xmvd xvd vd avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ mirror input at the core's current density, so pc serves its cascode
xmvdc vd pc xvd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode

* outputs
xmo1 xo1 pg avdd avdd sg13_hv_pmos w=6.25u l=1u ad=2.125p as=2.125p pd=13.18u ps=13.18u m=2 $ ptat 30% of ib_ring
xmo1c ib_ring pc xo1 avdd sg13_hv_pmos w=6.25u l=1u ad=2.125p as=2.125p pd=13.18u ps=13.18u m=2 $ cascode for compliance to avdd - 0.6 V
xmo1v xv1 vd avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ v_be/r 70%, 1:1 with xmvd
xmo1vc ib_ring pc xv1 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode
xmo2 xo2 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo2c ib_buf pc xo2 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode
xmo3 xo3 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo3c ib_div2 pc xo3 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode
xmo4 xo4 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo4c ib_loi pc xo4 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode
xmo5 xo5 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo5c ib_loq pc xo5 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode
xmo6 xo6 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo6c ib_div pc xo6 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode
xmo7 xo7 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo7c ib_cp pc xo7 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode

* wiring estimate
cw_pg pg vss 20f
cw_pc pc vss 20f
cw_base base vss 10f
cw_start start vss 5f
cw_vh vh vss 5f
cw_vd vd vss 10f
cw_vb vb vss 5f
.ends
