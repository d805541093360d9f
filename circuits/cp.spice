.subckt cp_shifter avdd vcore vss in out out_n

xinvert in_n in vcore vss sg13g2_inv_1 $ complementary drive for the latch
xpull_n out_n in vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6 m=1 $ overpowers the latch pmos with only vcore on its gate
xpull out in_n vss vss sg13_hv_nmos w=3e-6 l=0.45e-6 ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-6 ps=6.68e-6 m=1 $ overpowers the latch pmos with only vcore on its gate
xlatch_n out_n out avdd avdd sg13_hv_pmos w=0.6e-6 l=0.45e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1 $ weak so a 1.2 V input can flip it
xlatch out out_n avdd avdd sg13_hv_pmos w=0.6e-6 l=0.45e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1 $ weak so a 1.2 V input can flip it

* wiring estimate
cw_in_n in_n vss 5f
cw_out out vss 5f
cw_out_n out_n vss 5f
.ends cp_shifter

.subckt cp avdd vcore vss up dn scale1 scale0 en pre dis ib vctrl

* control gating
xup_gate up_enabled up en vcore vss sg13g2_and2_1 $ no pulse reaches the pump in standby
xdn_gate dn_enabled dn en vcore vss sg13g2_and2_1 $ no pulse reaches the pump in standby
xscale0_gate scale0_on scale0 en vcore vss sg13g2_and2_1 $ bias leg off in standby
xscale1_gate scale1_on scale1 en vcore vss sg13g2_and2_1 $ bias leg off in standby
xen_invert en_n en vcore vss sg13g2_inv_1 $ drives the bias clamps
xtie high vcore vss sg13g2_tiehi $ gate of the matching switch in the diode

* level shifters
xup_shift avdd vcore vss up_enabled up_high up_high_n cp_shifter
xdn_shift avdd vcore vss dn_enabled dn_high dn_high_n cp_shifter
xen_shift avdd vcore vss en en_high en_high_n cp_shifter
xpre_shift avdd vcore vss pre pre_high pre_high_n cp_shifter

* switch drivers
xup_drive1_p up_mid up_high_n avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ sized against the next inverter
xup_drive1_n up_mid up_high_n vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ sized against the next inverter
xup_drive2_p up_switch up_mid avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ drives 14 um of switch gate
xup_drive2_n up_switch up_mid vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ drives 14 um of switch gate
xdn_drive_p dn_switch dn_high_n avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ drives 7 um of switch gate
xdn_drive_n dn_switch dn_high_n vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ drives 7 um of switch gate

* reference current and scale
xib_diode ib ib ib_s vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=15 $ 50 uA in 15 fingers, long for matching
xib_match ib_s high vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=15 $ copies the drop of the leg switches
xleg_fixed vbpc ib leg_fixed vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=3 $ three fingers give the x0.7 base
xleg_fixed_sw leg_fixed en vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=3 $ one switch finger per mirror finger
xleg_scale0 vbpc ib leg_scale0 vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ one finger adds x0.233
xleg_scale0_sw leg_scale0 scale0_on vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ one switch finger per mirror finger
xleg_scale1 vbpc ib leg_scale1 vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=2 $ two fingers add x0.467
xleg_scale1_sw leg_scale1 scale1_on vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=2 $ one switch finger per mirror finger

* up reference, self-biased cascode
xref_switch ref_top vss avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ one unit of the up switch, copies its drop
xref_source ref_mid vbp ref_top avdd sg13_hv_pmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ one unit of the up source
xref_cascode vbp vbpc ref_mid avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ one unit of the up cascode
xref_resistor vbp vbpc vss rppd w=1e-6 l=38.0e-6 $ 10 kohm keeps the source about 0.15 V out of triode

* dn reference
xdnref_switch dnref_top vss avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ same stack as the up reference
xdnref_source dnref_mid vbp dnref_top avdd sg13_hv_pmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ same stack as the up reference
xdnref_cascode vbnc vbpc dnref_mid avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ same stack as the up reference
xdnref_resistor vbnc vbn vss rppd w=1e-6 l=38.0e-6 $ 10 kohm keeps the sink about 0.15 V out of triode
xdnref_cascode_n vbn vbnc dnref_low vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ one unit of the dn cascode
xdnref_sink dnref_low vbn dnref_bottom vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ one unit of the dn sink
xdnref_switch_n dnref_bottom avdd vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ one unit of the dn switch, copies its drop

* up output
xup_switch up_top up_switch avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=7 $ source switch, 20 mV drop at full current
xup_source up_mid_node vbp up_top avdd sg13_hv_pmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=7 $ seven reference units
xup_cascode vctrl vbpc up_mid_node avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=7 $ seven reference units

* dn output
xdn_cascode vctrl vbnc dn_mid_node vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=7 $ seven reference units
xdn_sink dn_mid_node vbn dn_bottom vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=7 $ seven reference units
xdn_switch dn_bottom dn_switch vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=7 $ source switch, small drop at full current

* standby clamps
xclamp_p vbp en_high avdd avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ only holds the gate node at avdd
xclamp_n vbn en_n vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ only holds the gate node at vss

* precharge divider
xpre_top pre_top pre_high_n avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ on resistance small against the divider
xpre_upper pre_top vctrl vss rppd w=1e-6 l=20e-6 $ upper leg of the 0.74 avdd divider
xpre_lower vctrl pre_bottom vss rppd w=1e-6 l=57e-6 $ lower leg of the 0.74 avdd divider
xpre_bottom pre_bottom pre_high vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ on resistance small against the divider

* discharge
xdischarge vctrl dis vss vss sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ empties 79 pF in about a microsecond from a vcore gate

* wiring estimate
cw_vctrl vctrl vss 20f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_ib ib vss 10f
cw_up_switch up_switch vss 10f
cw_dn_switch dn_switch vss 10f
cw_up_mid up_mid vss 5f
cw_up_top up_top vss 5f
cw_up_mid_node up_mid_node vss 5f
cw_dn_mid_node dn_mid_node vss 5f
cw_dn_bottom dn_bottom vss 5f
.ends cp
