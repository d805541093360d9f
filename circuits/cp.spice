.subckt cp_shifter avdd vcore vss in out out_n

xinvert in_n in vcore vss sg13g2_inv_1 $ complementary drive for the latch
xpull_n out_n in vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ng=1 ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6 m=1 $ overpowers the latch pmos with only vcore on its gate
xpull out in_n vss vss sg13_hv_nmos w=6e-6 l=0.45e-6 ng=1 ad=2.04e-12 as=2.04e-12 pd=12.68e-6 ps=12.68e-6 m=1 $ overpowers the latch pmos with only vcore on its gate
xlatch_n out_n out limit_n avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ wide, so the end of a pulse does not wait on a slow pull-up of out_n
xlatch out out_n limit avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ wide, so the start of a pulse does not wait on a slow pull-up of out
xlimit_n limit_n in avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ starved by the 1.2 V input while out_n is pulled down, fully on when out_n has to rise
xlimit limit in_n avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ starved by the 1.2 V input while out is pulled down, fully on when out has to rise

* wiring estimate
cw_in_n in_n vss 5f
cw_out out vss 5f
cw_out_n out_n vss 5f
cw_limit limit vss 2f
cw_limit_n limit_n vss 2f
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
xup_drive1_p up_predrive up_high_n avdd avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ sized against the next inverter
xup_drive1_n up_predrive up_high_n vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ sized against the next inverter
xup_drive2_p up_switch up_predrive avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ drives 14 um of switch gate
xup_drive2_n up_switch up_predrive vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ drives 14 um of switch gate
xdn_drive_p dn_switch dn_high_n avdd avdd sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ drives 7 um of switch gate
xdn_drive_n dn_switch dn_high_n vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ drives 7 um of switch gate

* reference current and scale
xib_diode ib ib ib_s vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=16 $ 16 fingers, not 15, because the legs sit 0.8 V higher and gain 7 % by channel length modulation
xib_match ib_s high vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=16 $ copies the drop of the leg switches
xleg_fixed vbpc ib leg_fixed vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=3 $ three fingers give the x0.7 base
xleg_fixed_sw leg_fixed en vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=3 $ one switch finger per mirror finger
xleg_scale0 vbpc ib leg_scale0 vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ one finger adds x0.233
xleg_scale0_sw leg_scale0 scale0_on vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ one switch finger per mirror finger
xleg_scale1 vbpc ib leg_scale1 vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=2 $ two fingers add x0.467
xleg_scale1_sw leg_scale1 scale1_on vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=2 $ one switch finger per mirror finger

* up reference
xref_switch ref_cascode_source vss ref_source_drain avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ one unit of the up switch, copies its drop
xref_source ref_source_drain vbp avdd avdd sg13_hv_pmos w=32e-6 l=1e-6 ng=1 ad=10.88e-12 as=10.88e-12 pd=64.68e-6 ps=64.68e-6 m=1 $ one unit of the up source
xref_cascode vbp vbpc ref_cascode_source avdd sg13_hv_pmos w=20e-6 l=0.45e-6 ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68e-6 ps=40.68e-6 m=1 $ one unit of the up cascode
xref_resistor vbp vbpc vss rppd w=1e-6 l=11.5e-6 $ 3 kohm, the output cascode copies the small source drop it sets

* dn reference
xdnref_switch dnref_cascode_source vss dnref_source_drain avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ same stack as the up reference
xdnref_source dnref_source_drain vbp avdd avdd sg13_hv_pmos w=32e-6 l=1e-6 ng=1 ad=10.88e-12 as=10.88e-12 pd=64.68e-6 ps=64.68e-6 m=1 $ same stack as the up reference
xdnref_cascode vbnc vbpc dnref_cascode_source avdd sg13_hv_pmos w=20e-6 l=0.45e-6 ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68e-6 ps=40.68e-6 m=1 $ drain straight on vbnc, because a lift to the window centre left this cascode in triode at slow and x1.4
xdnref_resistor vbnc vbn vss rppd w=1e-6 l=57.0e-6 $ 15 kohm keeps the sink about 0.2 V out of triode
xdnref_cascode_n vbn vbnc dnref_cascode_n_source vss sg13_hv_nmos w=4e-6 l=0.9e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=1 $ one unit of the dn cascode
xdnref_sink dnref_sink_drain vbn vss vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=1 $ one unit of the dn sink
xdnref_switch_n dnref_cascode_n_source avdd dnref_sink_drain vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ one unit of the dn switch, copies its drop

* up output
xup_switch up_cascode_source up_switch up_source_drain avdd sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=7 $ placed under the cascode so the source drain barely moves when it opens
xup_source up_source_drain vbp avdd avdd sg13_hv_pmos w=32e-6 l=1e-6 ng=1 ad=10.88e-12 as=10.88e-12 pd=64.68e-6 ps=64.68e-6 m=7 $ seven reference units
xup_cascode vctrl vbpc up_cascode_source avdd sg13_hv_pmos w=20e-6 l=0.45e-6 ng=1 ad=6.8e-12 as=6.8e-12 pd=40.68e-6 ps=40.68e-6 m=7 $ seven reference units

* dn output
xdn_cascode vctrl vbnc dn_cascode_source vss sg13_hv_nmos w=4e-6 l=0.9e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 m=7 $ seven reference units
xdn_sink dn_sink_drain vbn vss vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 m=7 $ seven reference units
xdn_switch dn_cascode_source dn_switch dn_sink_drain vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=7 $ placed under the cascode so the sink drain barely moves when it opens
xdn_balance dn_cascode_source vss cap_cmim w=13e-6 l=13e-6 m=1 $ 250 fF: after the switches open both cascodes keep draining their source nodes into vctrl, and the up node holds about 150 fF more, so this evens the two tails

* bias decoupling
xdecouple_vbp vbp avdd cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ 2 pF holds the source gate against the switching kick
xdecouple_vbpc vbpc avdd cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ 2 pF holds the cascode gate against the switching kick
xdecouple_vbn vbn vss cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ 2 pF holds the sink gate against the switching kick
xdecouple_vbnc vbnc vss cap_cmim w=36.5e-6 l=36.5e-6 m=1 $ 2 pF holds the cascode gate against the switching kick

* standby clamps
xclamp_p vbp en_high avdd avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ only holds the gate node at avdd
xclamp_n vbn en_n vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 m=1 $ only holds the gate node at vss

* precharge divider
xpre_top pre_top pre_high_n avdd avdd sg13_hv_pmos w=12e-6 l=0.45e-6 ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68e-6 ps=24.68e-6 m=1 $ on resistance small against the divider
xpre_upper pre_top vctrl vss rppd w=1e-6 l=18.5e-6 $ upper leg of the 0.74 avdd divider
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
cw_up_predrive up_predrive vss 5f
cw_up_source_drain up_source_drain vss 5f
cw_up_cascode_source up_cascode_source vss 5f
cw_dn_cascode_source dn_cascode_source vss 5f
cw_dn_sink_drain dn_sink_drain vss 5f
.ends cp
