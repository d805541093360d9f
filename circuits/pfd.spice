.subckt pfd_trim vcore vss in b7 b6 b5 b4 b3 b2 b1 b0 out

* slope driver
xmn slope in vss vss sg13_lv_nmos w=2.3e-6 l=0.13e-6 ng=1 ad=7.82e-13 as=7.82e-13 pd=5.28e-6 ps=5.28e-6 m=1 $ sets the falling slope so one load unit adds 1.6 ps
xmp slope in vcore vcore sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-6 ps=4.68e-6 m=1 $ only restores the node, the rising edge is not timed

* binary loads
xc0 slope n0 cap_cmim w=1.2e-6 l=1.2e-6 m=1 $ one unit, smallest mim plate
xs0 n0 b0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1 $ on resistance well below the slope time
xc1 slope n1 cap_cmim w=1.2e-6 l=1.2e-6 m=2 $ two units
xs1 n1 b1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=2 $ scaled with its load
xc2 slope n2 cap_cmim w=1.2e-6 l=1.2e-6 m=4 $ four units
xs2 n2 b2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=4 $ scaled with its load
xc3 slope n3 cap_cmim w=1.2e-6 l=1.2e-6 m=8 $ eight units
xs3 n3 b3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=8 $ scaled with its load
xc4 slope n4 cap_cmim w=1.2e-6 l=1.2e-6 m=16 $ 16 units
xs4 n4 b4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=16 $ scaled with its load
xc5 slope n5 cap_cmim w=1.2e-6 l=1.2e-6 m=32 $ 32 units
xs5 n5 b5 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=32 $ scaled with its load
xc6 slope n6 cap_cmim w=1.2e-6 l=1.2e-6 m=64 $ 64 units
xs6 n6 b6 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=64 $ scaled with its load
xc7 slope n7 cap_cmim w=1.2e-6 l=1.2e-6 m=128 $ 128 units
xs7 n7 b7 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=128 $ scaled with its load

* restoring inverter
xon out slope vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-6 ps=2.68e-6 m=1 $ small input load on the slope
xop out slope vcore vcore sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-6 ps=3.68e-6 m=1 $ drives one flip-flop clock, timed edge

* wiring estimate
cw_slope slope vss 10f
cw_out out vss 5f
.ends pfd_trim

.subckt pfd vcore vss ref div trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 up dn early

* ties
xhigh high vcore vss sg13g2_tiehi $ D input of every flip-flop
xlow low vcore vss sg13g2_tielo $ replica code bits

* phase detector
xref_flop up_q up_qn ref high reset_n vcore vss sg13g2_dfrbp_1 $ kit flip-flop
xdiv_flop dn_q dn_qn div high reset_n vcore vss sg13g2_dfrbp_1 $ kit flip-flop
xboth both_n up_q dn_q vcore vss sg13g2_nand2_1 $ reset request
xreset_delay reset_n both_n vcore vss sg13g2_buf_1 $ holds reset until the slower flip-flop has cleared, and drives both pins

* outputs
xup_buffer up up_q vcore vss sg13g2_buf_2 $ drives the pump level shifter
xdn_buffer dn dn_q vcore vss sg13g2_buf_2 $ drives the pump level shifter

* sampler clock
xclock vcore vss div trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 div_late pfd_trim $ trimmed copy of div

* sampler data
xdata vcore vss ref low low high high low high high high ref_late pfd_trim $ replica path at a fixed code

* sampler
xsampler early_q early_qn div_late ref_late high vcore vss sg13g2_dfrbp_1 $ kit flip-flop, decides at its own setup offset
xearly_buffer early early_q vcore vss sg13g2_buf_1 $ drives the synchroniser in the logic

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
.ends pfd
