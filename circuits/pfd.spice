.subckt pfd_trim vcore vss in bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 out

* slope driver
xslope_n slope in vss vss sg13_lv_nmos w=2.3e-6 l=0.13e-6 ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-6 ps=5.28e-6 m=1 $ sets the falling slope so one load unit adds 1.6 ps
xslope_p slope in vcore vcore sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 m=1 $ only restores the node, the rising edge is not timed

* binary loads
xload0 slope load0 cap_cmim w=1.2e-6 l=1.2e-6 m=1 $ one unit, smallest mim plate
xswitch0 load0 bit0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1 $ on resistance well below the slope time
xload1 slope load1 cap_cmim w=1.2e-6 l=1.2e-6 m=2 $ two units
xswitch1 load1 bit1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=2 $ scaled with its load
xload2 slope load2 cap_cmim w=1.2e-6 l=1.2e-6 m=4 $ four units
xswitch2 load2 bit2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=4 $ scaled with its load
xload3 slope load3 cap_cmim w=1.2e-6 l=1.2e-6 m=8 $ eight units
xswitch3 load3 bit3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=8 $ scaled with its load
xload4 slope load4 cap_cmim w=1.2e-6 l=1.2e-6 m=16 $ 16 units
xswitch4 load4 bit4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=16 $ scaled with its load
xload5 slope load5 cap_cmim w=1.2e-6 l=1.2e-6 m=32 $ 32 units
xswitch5 load5 bit5 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=32 $ scaled with its load
xload6 slope load6 cap_cmim w=1.2e-6 l=1.2e-6 m=64 $ 64 units
xswitch6 load6 bit6 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=64 $ scaled with its load
xload7 slope load7 cap_cmim w=1.2e-6 l=1.2e-6 m=128 $ 128 units
xswitch7 load7 bit7 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=128 $ scaled with its load

* restoring inverter
xrestore_n out slope vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=1 $ small input load on the slope
xrestore_p out slope vcore vcore sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-6 ps=3.68e-6 m=1 $ drives one flip-flop clock, timed edge

* wiring estimate
cw_slope slope vss 10f
cw_out out vss 5f
.ends pfd_trim

.subckt pfd vcore vss ref div trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en up dn early window

* ties
xhigh high vcore vss sg13g2_tiehi $ D input of every flip-flop
xlow low vcore vss sg13g2_tielo $ replica code bits

* phase detector
xref_flop up_q up_qn ref high reset_n vcore vss sg13g2_dfrbp_1 $ kit flip-flop
xdiv_flop dn_q dn_qn div high reset_n vcore vss sg13g2_dfrbp_1 $ kit flip-flop
xen_invert en_n en vcore vss sg13g2_inv_1 $ only drives the reset request
xboth both_n up_q dn_q en_n vcore vss sg13g2_a21oi_1 $ reset request, also held while en is low
xreset_delay reset_n both_n vcore vss sg13g2_dlygate4sd3_1 $ stretches the overlap to about 0.85 ns at typ so the pump current settles in both pulses

* outputs
xup_buffer up up_q vcore vss sg13g2_buf_2 $ drives the pump level shifter
xdn_buffer dn dn_q vcore vss sg13g2_buf_2 $ drives the pump level shifter

* lock window
xfirst first up_q dn_q vcore vss sg13g2_or2_1 $ rises on the earlier of the two edges
xwindow_delay1 first_late1 first vcore vss sg13g2_dlygate4sd3_1 $ bulk of the 0.5 ns window
xwindow_delay2 first_late2 first_late1 vcore vss sg13g2_dlygate4sd2_1 $ second part of the 0.5 ns window
xwindow_delay3 first_late3 first_late2 vcore vss sg13g2_buf_1 $ brings the window to about 0.53 ns at typ
xsame same up_q dn_q vcore vss sg13g2_xnor2_1 $ high once both edges have arrived, or after the reset
xwindow_flop window_q window_qn first_late3 same en vcore vss sg13g2_dfrbp_1 $ kit flip-flop, holds the result until the next comparison
xwindow_buffer window window_q vcore vss sg13g2_buf_1 $ drives the synchroniser in the logic

* sampler clock
xclock vcore vss div trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 div_late pfd_trim $ trimmed copy of div

* sampler data
xdata vcore vss ref low low high high low high high high ref_late pfd_trim $ code 55, not 128, so the flip-flop setup time is taken out and trim code 128 decides at zero skew

* sampler
xsampler early_q early_qn div_late ref_late high vcore vss sg13g2_dfrbp_1 $ kit flip-flop, decides at its own setup offset
xearly_buffer early early_qn vcore vss sg13g2_buf_1 $ from Q_N, so early is 1 when the DTC edge came before the reference

* wiring estimate
cw_up_q up_q vss 5f
cw_dn_q dn_q vss 5f
cw_both_n both_n vss 5f
cw_reset_n reset_n vss 10f
cw_ref ref vss 10f
cw_div div vss 10f
cw_up up vss 10f
cw_dn dn vss 10f
cw_ref_late ref_late vss 5f
cw_div_late div_late vss 5f
cw_early early vss 10f
cw_en_n en_n vss 5f
cw_first first vss 5f
cw_first_late1 first_late1 vss 5f
cw_first_late2 first_late2 vss 5f
cw_first_late3 first_late3 vss 5f
cw_same same vss 5f
cw_window_q window_q vss 5f
cw_window window vss 10f
.ends pfd
