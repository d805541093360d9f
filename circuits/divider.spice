* self-heating is off in every hbt (selft=0) because its thermal node stalls the operating
* point. At about 0.1 mW a device the rise is well under 1 K.

* cml latch, transparent while ckt is high, qp = NOR(a, b)
.subckt divider_cml_or vss ckt ckh a b ref qp qn tail
xqa qp a et vss npn13G2 Nx=1 selft=0 $ one emitter, well under peak fT current so the base load stays small
xqb qp b et vss npn13G2 Nx=1 selft=0 $ same as xqa, parallel OR input
xqr qn ref et vss npn13G2 Nx=1 selft=0 $ matches one input device so the threshold sits at ref
xqh1 qn qp eh vss npn13G2 Nx=1 selft=0 $ hold pair, minimum size keeps the output nodes fast
xqh2 qp qn eh vss npn13G2 Nx=1 selft=0 $ hold pair, minimum size keeps the output nodes fast
xqc1 et ckt tail vss npn13G2 Nx=1 selft=0 $ clock steering, one emitter for the input load
xqc2 eh ckh tail vss npn13G2 Nx=1 selft=0 $ clock steering, one emitter for the input load
.ends divider_cml_or

* cml latch, transparent while ckt is high, qp = dp
.subckt divider_cml_pass vss ckt ckh dp dn qp qn tail
xqd1 qn dp et vss npn13G2 Nx=1 selft=0 $ one emitter, well under peak fT current so the base load stays small
xqd2 qp dn et vss npn13G2 Nx=1 selft=0 $ one emitter, well under peak fT current so the base load stays small
xqh1 qn qp eh vss npn13G2 Nx=1 selft=0 $ hold pair, minimum size keeps the output nodes fast
xqh2 qp qn eh vss npn13G2 Nx=1 selft=0 $ hold pair, minimum size keeps the output nodes fast
xqc1 et ckt tail vss npn13G2 Nx=1 selft=0 $ clock steering, one emitter for the input load
xqc2 eh ckh tail vss npn13G2 Nx=1 selft=0 $ clock steering, one emitter for the input load
.ends divider_cml_pass

* hbt 2/3 cell; the tail multiplier mt sets 12.5 uA a finger, the load length lr gives a 0.3 V swing.
* the modulus latch has its own mt3 and lr3 because its output must reach the faster cell within
* half of that cell's input period
.subckt divider_cml23 avdd vss cp cn modn pn ref nb q1p q1n q2p q2n mp mn params: mt=10 lr=9.1e-6 mt3=10 lr3=9.1e-6
xl1 vss cp cn q2p q4p ref q1p q1n t1 divider_cml_or
xl2 vss cn cp q1p q1n q2p q2n t2 divider_cml_pass
xl3 vss cp cn modn q2n ref mp mn t3 divider_cml_or
xl4 vss cn cp mn pn ref q4p q4n t4 divider_cml_or

* loads
xr1p avdd q1p vss rppd w=1e-6 l={lr} $ 0.3 V swing at the tail current
xr1n avdd q1n vss rppd w=1e-6 l={lr} $ 0.3 V swing at the tail current
xr2p avdd q2p vss rppd w=1e-6 l={lr} $ 0.3 V swing at the tail current
xr2n avdd q2n vss rppd w=1e-6 l={lr} $ 0.3 V swing at the tail current
xr3p avdd mp vss rppd w=1e-6 l={lr3} $ 0.3 V swing at the modulus tail current
xr3n avdd mn vss rppd w=1e-6 l={lr3} $ 0.3 V swing at the modulus tail current
xr4p avdd q4p vss rppd w=1e-6 l={lr} $ 0.3 V swing at the tail current
xr4n avdd q4n vss rppd w=1e-6 l={lr} $ 0.3 V swing at the tail current

* tails
xmt1 t1 nb vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m={mt} $ single hv device, 0.2 V saturation fits the 0.27 V left at the crossing
xmt2 t2 nb vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m={mt} $ single hv device, 0.2 V saturation fits the 0.27 V left at the crossing
xmt3 t3 nb vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m={mt3} $ single hv device, 0.2 V saturation fits the 0.27 V left at the crossing
xmt4 t4 nb vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m={mt} $ single hv device, 0.2 V saturation fits the 0.27 V left at the crossing

* wiring estimate
cw_q1p q1p vss 5f
cw_q1n q1n vss 5f
cw_q2p q2p vss 8f
cw_q2n q2n vss 8f
cw_mp mp vss 5f
cw_mn mn vss 8f
cw_q4p q4p vss 5f
cw_q4n q4n vss 5f
.ends divider_cml23

* tspc latch transparent while ck is high, q = NOR(a, b) inverted, that is a OR b
.subckt divider_tspc_nor vcore vss ck a b q
xp1 vcore a s1 vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two in series, twice the inverter width
xp2 s1 b x vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two in series, twice the inverter width
xn1 x ck s2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock foot, two in series
xn2 s2 a vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel inputs below the clock foot
xn3 s2 b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel inputs below the clock foot
xp4 vcore x q vcore sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ output pull-up, light load
xn4 q ck s3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock foot, two in series
xn5 s3 x vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series with the clock foot
.ends divider_tspc_nor

* tspc latch transparent while ck is high, q = a AND b
.subckt divider_tspc_and vcore vss ck a b q
xp1 vcore a x vcore sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel pull-up, light load
xp2 vcore b x vcore sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ parallel pull-up, light load
xn1 x ck s1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ three in series, wider than the inverter
xn2 s1 a s2 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ three in series, wider than the inverter
xn3 s2 b vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ three in series, wider than the inverter
xp4 vcore x q vcore sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ output pull-up, light load
xn4 q ck s3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock foot, two in series
xn5 s3 x vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series with the clock foot
.ends divider_tspc_and

* tspc latch transparent while ck is low, q = a
.subckt divider_tspc_pbuf vcore vss ck a q
xp1 vcore ck s1 vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ clock head, two in series
xp2 s1 a x vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two in series with the clock head
xn1 x a vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ single pull-down, light load
xp3 vcore ck s2 vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ clock head, two in series
xp4 s2 x q vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two in series with the clock head
xn2 q x vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ single pull-down, light load
.ends divider_tspc_pbuf

* tspc latch transparent while ck is low, q = a AND b
.subckt divider_tspc_pand vcore vss ck a b q
xp1 vcore ck s1 vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ clock head, two in series
xp2 s1 a x vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ parallel inputs below the clock head
xp3 s1 b x vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ parallel inputs below the clock head
xn1 x a s2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series
xn2 s2 b vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series
xp4 vcore ck s3 vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ clock head, two in series
xp5 s3 x q vcore sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two in series with the clock head
xn3 q x vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ single pull-down, light load
.ends divider_tspc_pand

* tspc 2/3 cell; o is the output clock, m the modulus output
.subckt divider_tspc23 vcore vss ck mod p o m
xl1 vcore vss ck o q4 q1b divider_tspc_nor
xl2 vcore vss ck q1b q2b divider_tspc_pbuf
xl3 vcore vss ck mod o m divider_tspc_and
xl4 vcore vss ck m p q4 divider_tspc_pand
xpo o q2b vcore vcore sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ drives the next clock tree and the own latches
xno o q2b vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the next clock tree and the own latches

* wiring estimate
cw_q1b q1b vss 3f
cw_q2b q2b vss 3f
cw_q4 q4 vss 3f
cw_o o vss 8f
.ends divider_tspc23

* vcore cmos to cml level, pulls ln down by i*r while in is high
.subckt divider_tocml avdd vcore vss in ln tail
xpi inb in vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the 20 fF hv gate so the input net sees only this inverter
xni inb in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 20 fF hv gate so the input net sees only this inverter
xpb ina inb vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the 20 fF hv gate
xnb ina inb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 20 fF hv gate
xma ln ina tail vss sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ hv for the 2.2 V drain, wide so the tail keeps 0.3 V at 1.14 V vcore
xmb avdd inb tail vss sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ dump side, matches xma
.ends divider_tocml

* cml to vcore cmos, dc coupled so the delay has no memory of the duty cycle
.subckt divider_tocmos avdd vcore vss inp inn nb out
xqfp avdd inp fp vss npn13G2 Nx=1 selft=0 $ one vbe down, v_ce about 1 V
xqfn avdd inn fn vss npn13G2 Nx=1 selft=0 $ one vbe down, v_ce about 1 V
xqdp fp fp gp vss npn13G2 Nx=1 selft=0 $ second vbe puts the gates near 0.6 V with a 1 kohm source
xqdn fn fn gn vss npn13G2 Nx=1 selft=0 $ second vbe puts the gates near 0.6 V with a 1 kohm source
xmsp gp nb vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 $ 25 uA keeps the shift fast into 10 fF
xmsn gn nb vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 $ 25 uA keeps the shift fast into 10 fF
xm1 da gp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pseudo differential, threshold at gp = gn whatever the common mode
xm2 x gn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xm1
xp1 da da vcore vcore sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror diode, twice the nmos for the mobility ratio
xp2 x da vcore vcore sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xp1
xpi xb x vcore vcore sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ squares up x, light load
xni xb x vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ squares up x, light load
xpo out xb vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives a flop clock and wire
xno out xb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives a flop clock and wire

* wiring estimate
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_x x vss 3f
.ends divider_tocmos

.subckt divider avdd vcore vss inp inn ib p3 p2 p1 p0 out

* bias
xmb ib ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=4 $ 50 uA diode, 12.5 uA a finger for every mirror
xrref avdd ref vss rppd w=1e-6 l=22.7e-6 $ mid swing reference, 25 uA gives 0.15 V
xqref ref ref clkb vss npn13G2 Nx=1 selft=0 $ one vbe below ref for the clock pairs of cell 1
xmref clkb ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 $ 25 uA for the reference branch
xcref ref avdd cap_cmim w=10e-6 l=10e-6 $ holds ref against the kicks of eight or-gate bases
xcclk clkb vss cap_cmim w=10e-6 l=10e-6 $ holds the clock bias against the coupled input

* input coupling
xcip inp ck1p cap_cmim w=10e-6 l=10e-6 $ 150 fF against about 15 fF of base and wire
xcin inn ck1n cap_cmim w=10e-6 l=10e-6 $ 150 fF against about 15 fF of base and wire
xrbp clkb ck1p vss rppd w=0.5e-6 l=38e-6 $ 20 kohm, 50 MHz corner with the coupling cap
xrbn clkb ck1n vss rppd w=0.5e-6 l=38e-6 $ 20 kohm, 50 MHz corner with the coupling cap

* cell 1, fastest, reads p0
xc1 avdd vss ck1p ck1n mod1n p0n ref ib c1q1p c1q1n o1p o1n m0p m0n divider_cml23 mt=10 lr=9.1e-6 mt3=10 lr3=9.1e-6

* followers into cell 2 clock
xqfp avdd o1p ck2p vss npn13G2 Nx=1 selft=0 $ one vbe shift, v_ce stays near 1 V
xqfn avdd o1n ck2n vss npn13G2 Nx=1 selft=0 $ one vbe shift, v_ce stays near 1 V
xmfp ck2p ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=3 $ 37.5 uA, follower fast enough for 1.15 GHz
xmfn ck2n ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=3 $ 37.5 uA, follower fast enough for 1.15 GHz

* cell 2, reads p1
xc2 avdd vss ck2p ck2n mod2n p1n ref ib c2q1p c2q1n o2p o2n mod1p mod1n divider_cml23 mt=5 lr=18.2e-6 mt3=10 lr3=9.1e-6

* level shifters for p0, p1 and the modulus line from cell 3
xs0 avdd vcore vss p0 p0n ts0 divider_tocml
xrs0 avdd p0n vss rppd w=1e-6 l=45.5e-6 $ 12 kohm, 0.3 V at 25 uA
xms0 ts0 ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 $ 25 uA, p is quasi-static
xs1 avdd vcore vss p1 p1n ts1 divider_tocml
xrs1 avdd p1n vss rppd w=1e-6 l=45.5e-6 $ 12 kohm, 0.3 V at 25 uA
xms1 ts1 ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=2 $ 25 uA, p is quasi-static
xsm avdd vcore vss m3 mod2n tsm divider_tocml
xrsm avdd mod2n vss rppd w=1e-6 l=7.6e-6 $ 2 kohm, 0.3 V at 150 uA, low so the returning modulus settles in about 100 ps
xmsm tsm ib vss vss sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=12 $ 150 uA into 2 kohm, the modulus path has no slack at the slow corner

* differential to single, 50 % duty
* it takes the first latch of cell 2, which leads o2 by exactly one input period, because the
* modulus returning from cell 3 through the cmos path would otherwise miss the sampling edge of cell 2
xcdp c2q1p gp cap_cmim w=8e-6 l=8e-6 $ 96 fF against the 5 fF gate
xcdn c2q1n gn cap_cmim w=8e-6 l=8e-6 $ 96 fF against the 5 fF gate
xrdp vbp gp vss rppd w=0.5e-6 l=96e-6 $ 50 kohm bias feed, corner 33 MHz
xrdn vbp gn vss rppd w=0.5e-6 l=96e-6 $ 50 kohm bias feed, corner 33 MHz
xmpr vbp vbp vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ replica of half a leg sets the gate bias
xmnr vbp vbp vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ ratio to xmpr is kp/kn, so the replica sits at mid rail
xmp1 da gp vcore vcore sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the replica, 30 uA a leg
xmn1 da da vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ w/l = (kp/kn) times xmp1, the 50 % duty condition
xmp2 dx gn vcore vcore sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xmp1
xmn2 dx da vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xmn1, mirrors the first leg
xmpi dy dx vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ replica ratio puts the threshold at the quiescent dx
xmni dy dx vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ replica ratio puts the threshold at the quiescent dx
xmpo ck3 dy vcore vcore sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ drives the clock of cell 3, about 20 fF
xmno ck3 dy vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the clock of cell 3, about 20 fF

* cells 3 and 4; the chain reads p3 on the rising edge of ck4, about 1.7 ns (typ)
* before out rises, and p2..p0 late in the cycle, so a change made 2 to 4 ns after an out
* edge sets the length of the cycle that edge has begun
xc3 vcore vss ck3 m4 p2 ck4 m3 divider_tspc23
xc4 vcore vss ck4 vcore p3 o4 m4 divider_tspc23

* output retiming
* the m4 edge moves with the ratio history by tens of ps (mostly the coupled d2s), so its
* complement is resampled on the rising edge of o2, which stays within 2 ps of the input grid.
* early settles about 1.5 input periods ahead of that edge at typ.
xtr avdd vcore vss o2p o2n ib ckr divider_tocmos $ 50 uA of avdd, delay fixed by dc coupling
xpe early m4 vcore vcore sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ flop input only
xne early m4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ flop input only
xff outq outb ckr early vcore vcore vss sg13g2_dfrbp_1 $ smallest kit flop, it drives only the output inverter
xpout out outb vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 fF of dtc input and wire in about 40 ps
xnout out outb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 25 fF of dtc input and wire in about 40 ps

* wiring estimate
cw_ck1p ck1p vss 10f
cw_ck1n ck1n vss 10f
cw_ck2p ck2p vss 10f
cw_ck2n ck2n vss 10f
cw_o1p o1p vss 5f
cw_o1n o1n vss 5f
cw_o2p o2p vss 5f
cw_o2n o2n vss 5f
cw_c2q1p c2q1p vss 10f
cw_c2q1n c2q1n vss 10f
cw_mod1n mod1n vss 10f
cw_mod2n mod2n vss 15f
cw_p0n p0n vss 10f
cw_p1n p1n vss 10f
cw_ref ref vss 10f
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_dx dx vss 3f
cw_ck3 ck3 vss 10f
cw_ck4 ck4 vss 10f
cw_m3 m3 vss 15f
cw_m4 m4 vss 10f
cw_out out vss 10f
cw_ckr ckr vss 10f
cw_early early vss 5f
cw_outb outb vss 5f
.ends divider
