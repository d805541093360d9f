.subckt vco_ring_bias avdd vcore vss en band3 band2 band1 band0 ib_ring vring vbase vhigh vbn vcasc vbp enb vctrl vraised ga3 ga2 ga1 gb3 gb2 gb1

* enable
xinv enb en vcore vss sg13g2_inv_1 $ smallest kit inverter, drives only static switch gates
xshn enh_n en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ overpowers the latch pmos from a vcore gate
xsh enh enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ matches xshn
xsln enh_n enh avdd avdd sg13_hv_pmos w=0.4u l=0.45u ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48u ps=1.48u $ weak latch, en at avdd level
xsl enh enh_n avdd avdd sg13_hv_pmos w=0.4u l=0.45u ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48u ps=1.48u $ matches xsln

* tail reference and its filter
xd ib_ring ib_ring vss vss sg13_hv_nmos w=28u l=0.5u ng=1 ad=9.52e-12 as=9.52e-12 pd=56.68u ps=56.68u $ 50 uA into 28 um, so a 26 um leg copies 46 uA
* the tail gates' channel charge moves with the average tail level when the ring starts or changes band,
* and with 9.6 pF on vbn that shifted it by 10 mV at start and the frequency by 20% for microseconds,
* so vbn carries ten times the capacitance; at 26 kohm the vco bench's operating points failed
xrf ib_ring vbn vss rppd w=0.5u l=500u $ about 260 kohm, with xcf a 6 kHz corner
xcf vbn vss cap_cmim w=130u l=130u m=4 $ 101 pF, the ring's start moves vbn by about 1 mV

* pmos bias
xnm pbias vbn vss vss sg13_hv_nmos w=28u l=0.5u ng=1 ad=9.52e-12 as=9.52e-12 pd=56.68u ps=56.68u $ 50 uA copy of ib_ring
xpd pbias pbias avdd avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ low overdrive so the sources below keep headroom at 2.375 V

* reference string, vring = V_be + 0.8 V
xps vtop pbias avdd avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ 50 uA into the string
xr1 vtop vhigh vss rppd w=0.5u l=13.2u $ 0.4 V at 50 uA
xr2 vhigh vbase vss rppd w=0.5u l=6.6u $ 0.2 V at 50 uA
xr3 vbase vbe vss rppd w=0.5u l=6.6u $ 0.2 V, sets the base bias above V_be
xqd vbe vbe vss vss npn13G2 Nx=1 selft=0 $ one emitter at 50 uA sits close to a ring HBT at its peak current

* vring reference from a copy of the string, because in reset the ring bases pull vbase and vtop down
* and the filtered reference would then take microseconds to recover
xpsr vtopr pbias avdd avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ 50 uA, as xps
xr4 vtopr vber vss rppd w=0.5u l=26.4u $ 0.8 V at 50 uA, the whole of xr1 to xr3
xqr vber vber vss vss npn13G2 Nx=1 selft=0 $ as xqd
xrr vtopr vref vss rppd w=0.5u l=500u $ filters the vring reference with xcr
xcr vref vss cap_cmim w=80u l=80u $ 9.6 pF, 65 kHz with xrr

* vring regulator
xot otail vbn vss vss sg13_hv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u m=2 $ 70 uA, twice the diode current at mid band
xoa pgate vref otail vss sg13_hv_nmos w=80u l=0.5u ng=1 ad=27.2e-12 as=27.2e-12 pd=160.68u ps=160.68u $ wide pair for gm, holds vring within about 50 mV from band 0 to band 15
xob avdd vring otail vss sg13_hv_nmos w=80u l=0.5u ng=1 ad=27.2e-12 as=27.2e-12 pd=160.68u ps=160.68u $ matches xoa
xop pgate pgate avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u $ mirror input, one seventieth of the pass device
xpass vring pgate avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=70 $ up to 4.9 mA with 0.7 V across it
xcv vring vss cap_cmim w=100u l=100u $ 15 pF, dominant pole and bypass for the ring current
xpoff pgate enh avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ shuts the pass device when en is low
xdown vring enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u $ holds vring at vss once the pass device is shut

* vctrl pull-down in reset
* vctrl must fall before the ring outputs do, because the pump's own discharge takes a few hundred ns
* while the tails empty vring within nanoseconds, and the active-resistor gates would see vctrl against vss
xdisp disg enh avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ inverts enh, so the pull-down gate swings to avdd
xdisn disg enh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ holds the pull-down off while en is high
xvdis vctrl disg vss vss sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u $ a few mA empty the 4 pF on vctrl in a few ns, then holds it within tens of mV against the zero node

* cascode bias
* vcasc is held by a stiff diode and its own capacitor, because the cells' tails couple into it through
* the cascode gates, and with 50 uA and no capacitor it closed a common-mode ring loop near 0.7 GHz
xcs vcasc pbias avdd avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u m=4 $ 200 uA, four times the diode's former current for a 4 ns settle
xcd vcasc vcasc vss vss sg13_hv_nmos w=12u l=1u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68u ps=24.68u $ four times the former 3 um diode at four times the current, same gate voltage
xcvc vcasc vss cap_cmim w=58u l=58u $ 5 pF, at 2 pF the loop near 0.7 GHz grew

* folded-cascode load bias amplifier
xft ftail pbias avdd avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ 50 uA tail
xf1 f1 vrepa ftail avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ pmos pair because the inputs sit at V_be
xf2 f2 vbe ftail avdd sg13_hv_pmos w=40u l=1u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ matches xf1
xf3 f1 vbn vss vss sg13_hv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u $ 35 uA fold, above half the tail
xf4 f2 vbn vss vss sg13_hv_nmos w=20u l=0.5u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u $ matches xf3
xf5 fo1 vcasc f1 vss sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u $ cascode shares the tail cascode bias
xf6 vbpo vcasc f2 vss sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u $ matches xf5
xf7 fo1 fo1 avdd avdd sg13_hv_pmos w=20u l=1u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u $ mirror load
xf8 vbpo fo1 avdd avdd sg13_hv_pmos w=20u l=1u ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68u ps=40.68u $ matches xf7
xcb vbp vss cap_cmim w=20u l=20u $ 0.6 pF, dominant pole of the replica loop; at 2.4 pF vbp settled over 54 ns after a band step
xbps vbpo run vbp vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u $ about 1 kohm at 1.6 V of gate drive, a zero far above the loop's crossing

* replica loop held through standby and the restart of vring
* while vring is down or climbing back the replica reads far below V_be and the amplifier would drive
* vbp to vss, which then took about 50 ns to settle after a wake, so en low sets a hold that opens the
* amplifier's output, leaves vbp on its capacitor and shorts the amplifier's inputs to keep it balanced;
* the hold clears only once the replica output comes back within about 45 mV of V_be
xrsw vrep run vrepa vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ passes the replica output to a gate only
xrsh vbe hold vrepa vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ matches xrsw
xhp hold enh avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ sets the hold within a nanosecond while en is low
xhr hold enh hr vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ clears the hold only while en is high, so the two never fight
xhc hr cmp vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ matches xhr
* the hold is kept on its node's charge after en rises, because a latch gave a second dc solution,
* with the amplifier open and vbp floating, in which the operating points settled
xhk hold vbn vss vss sg13_hv_nmos w=0.3u l=5u ng=1 ad=0.1e-12 as=0.1e-12 pd=1.28u ps=1.28u $ about 50 nA, lets go of a hold that nothing clears within a few hundred ns and gives one dc state
xhip run hold avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ smallest inverter driving switch gates only
xhin run hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ matches xhip
xct ctail pbias avdd avdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u $ 5 uA, one tenth of pbias
xc1 c1 vrep ctail avdd sg13_hv_pmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ small gate on the replica output
xc2 cmp vbe ctail avdd sg13_hv_pmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=4 $ four times xc1 in weak inversion, so cmp rises about 45 mV below V_be
xc3 c1 c1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ mirror input at a few uA
xc4 cmp c1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ matches xc3

* replica half-cell at one tenth of a cell
xrq vrep vhigh rtail vss npn13G2 Nx=1 selft=0 $ on-side transistor, base at the peak base level
xrd vrep vrep vring vring sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476e-12 as=0.476e-12 pd=3.48u ps=3.48u $ one tenth of xdp
xrs vrep vbp vring vring sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u $ one tenth of xsp
xrc rtail vcasc rmid vss sg13_hv_nmos w=40u l=0.5u ng=1 ad=13.6e-12 as=13.6e-12 pd=80.68u ps=80.68u $ one tenth of the cell cascode
xrt rmid vbn vss vss sg13_hv_nmos w=2.6u l=0.5u ng=1 ad=0.884e-12 as=0.884e-12 pd=5.88u ps=5.88u m=17 $ one tenth of the base leg
xrs3 rmid band3 rleg3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u m=8 $ small switch, 4.6 uA a unit
xrt3 rleg3 vbn vss vss sg13_hv_nmos w=1.9u l=0.5u ng=1 ad=0.646e-12 as=0.646e-12 pd=4.4u ps=4.4u m=8 $ band3 leg
xrs2 rmid band2 rleg2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u m=4 $ scaled with its leg
xrt2 rleg2 vbn vss vss sg13_hv_nmos w=1.9u l=0.5u ng=1 ad=0.646e-12 as=0.646e-12 pd=4.4u ps=4.4u m=4 $ band2 leg
xrs1 rmid band1 rleg1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u m=2 $ scaled with its leg
xrt1 rleg1 vbn vss vss sg13_hv_nmos w=1.9u l=0.5u ng=1 ad=0.646e-12 as=0.646e-12 pd=4.4u ps=4.4u m=2 $ band1 leg
xrs0 rmid band0 rleg0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u m=1 $ one unit
xrt0 rleg0 vbn vss vss sg13_hv_nmos w=1.9u l=0.5u ng=1 ad=0.646e-12 as=0.646e-12 pd=4.4u ps=4.4u m=1 $ band0 leg

* raised copy of vctrl, clamped near vring + 0.45 V
* vraised rises only on the source current, because the follower turns off as vctrl climbs back
* from vss after a precharge or a wake; at 2.5 uA it took over 100 ns and the ring read 9% off in band 15
xvs vraised pbias avdd avdd sg13_hv_pmos w=2u l=1u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=16 $ about 40 uA, slews the raised node at 0.2 V/ns
xvf vdrain vctrl vraised vraised sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=16 $ own well, scaled with xvs so weak inversion keeps the lift near 0.45 V
xvc vdrain vring vraised vraised sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=16 $ takes the current once vctrl passes vring, so the raised node never runs more than 0.5 V above vring; scaled with xvf
xvk vss vss vdrain vdrain sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u m=16 $ scaled with xvs, holds the follower drains near 0.8 V, so their gate-drain stays under 1.65 V at the pump ceiling
xcv2 vraised vss cap_cmim w=12u l=12u $ 0.2 pF, with the follower's gm a pole near 0.5 GHz, far above the loop

* fine-tune legs follow the three upper band bits
* the band2 leg is dropped in bands 12 to 15, because with both upper legs the ring there lost its swing at fast
xinv2 band2n band2 vcore vss sg13g2_inv_1 $ smallest kit inverter, static
xnor2 leg2on band2n band3 vcore vss sg13g2_nor2_1 $ band2 and not band3
xleg3 avdd vcore vss band3 vctrl vraised vbase ga3 gb3 vco_tune_switch
xleg2 avdd vcore vss leg2on vctrl vraised vbase ga2 gb2 vco_tune_switch
xleg1 avdd vcore vss band1 vctrl vraised vbase ga1 gb1 vco_tune_switch

* wiring estimate
cw_vraised vraised vss 10f
cw_vbn vbn vss 10f
cw_vbp vbp vss 20f
cw_vbpo vbpo vss 5f
cw_vcasc vcasc vss 10f
cw_vbase vbase vss 20f
cw_vhigh vhigh vss 10f
cw_pgate pgate vss 10f
cw_disg disg vss 5f
cw_vrep vrep vss 5f
.ends

.subckt vco_tune_switch avdd vcore vss bit vctrl vraised vbase ga gb

* bit at avdd level
xinv bitn bit vcore vss sg13g2_inv_1 $ smallest kit inverter, static
xpull_n highn bit vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ overpowers the latch pmos from a vcore gate
xpull high bitn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u $ matches xpull_n
xlatch_n highn high avdd avdd sg13_hv_pmos w=0.4u l=0.45u ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48u ps=1.48u $ weak latch
xlatch high highn avdd avdd sg13_hv_pmos w=0.4u l=0.45u ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48u ps=1.48u $ matches xlatch_n

* leg gates pass the control or rest at vbase
xpassa ga highn vraised vraised sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ own well, so it passes vraised with no body effect and draws no dc current
xresta ga high vbase ga sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ an off leg rests near vbase, below its turn-on and far from every lv limit
xpassb gb highn vctrl vctrl sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ as xpassa
xrestb gb high vbase gb sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u $ as xresta

* wiring estimate
cw_ga ga vss 10f
cw_gb gb vss 10f
cw_high high vss 5f
cw_highn highn vss 5f
.ends
