.subckt bias avdd vss ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp

* delta-vbe core
xq1 base base vss vss npn13G2 Nx=2 $ unit side, 25 uA an emitter
xq2a c2 base e2 vss npn13G2 Nx=8 $ with xq2b, eight times xq1 for a 54 mV delta-vbe
xq2b c2 base e2 vss npn13G2 Nx=8 $ second half of the 8x side
xr e2 vss vss rppd w=2e-6 l=8.2e-6 $ 54 mV over about 1.1 kohm sets 50 uA at typ
xqd pg pg c2 vss npn13G2 Nx=2 $ drops one vbe, holding xq2 between 0.5 and 1.1 V collector to emitter over the corners

* core mirror
xm3 x3 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 0.2 V overdrive at 50 uA, same as every output
xm3c pg pc x3 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode matches drain voltage of xm3 to the outputs
xm4 x4 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ copy of xm3 into the unit side
xm4c base pc x4 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode as xm3c

* cascode gate
xmpc pc pc avdd avdd sg13_hv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ an eighth of the width at half the current doubles the overdrive, leaving about 0.2 V across each mirror device
xrx pc cx vss rppd w=0.5e-6 l=30e-6 $ 0.4 V drop keeps xqx below 1.4 V at fast and out of saturation at slow
xqx cx base vss vss npn13G2 Nx=1 $ half of xq1, 25 uA

* start-up
xmpd start avdd vss vss sg13_hv_nmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-down, a few uA
xmsense xs pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ a quarter of the core current, well above the pull-down
xmsensec start pc xs avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ off while pc is high, so a core with its cascodes shut still reads as stopped
xmstart base start avdd avdd sg13_hv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ injects tens of uA into the core while start is low

* outputs
xmo1 xo1 pg avdd avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ 1:1 with xm3
xmo1c ib_ring pc xo1 avdd sg13_hv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=4 $ cascode for compliance to avdd - 0.6 V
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
.ends
