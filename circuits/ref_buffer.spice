* clocked pull-down copied from divider_tspc_and of the last divider cell, with one
* data input held low so that q falls on every rising ck, plus the divider's output inverter
.subckt ref_buffer_tspc vcore vss ck out
xp1 vcore vss x vcore sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as in the divider latch, holds x high here
xp2 vcore vcore x vcore sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as in the divider latch
xn1 x ck s1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as in the divider latch, same load on ck
xn2 s1 vss s2 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as in the divider latch
xn3 s2 vcore vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as in the divider latch, on so that s2 is not left floating
xp4 vcore x q vcore sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as in the divider latch, off here
xn4 q ck s3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock foot, the timing path of the divider edge
xn5 s3 x vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ in series with the clock foot as in the divider
xpq vcore ck q vcore sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ returns q high while ck is low, same width as the divider pull-up
xpout out q vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ divider output inverter, same dtc input load
xnout out q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ divider output inverter

* wiring estimate
cw_q q vss 10f
cw_out out vss 10f
.ends ref_buffer_tspc

* dtc copy with its code wired to 128
.subckt ref_buffer_dtc vcore vss in out

* ramp start
xstart ebar in nd vcore vss sg13g2_nand2_1 $ drives only the ramp pair

* plate clear
* Every plate is held at vss while in is low. A switch that opens leaves its
* charge-injection step on the floating plate, and without the clear the next
* edges would depend on the code history.
xclear clear in vcore vss sg13g2_inv_4 $ 255 minimum clear gates, released before the ramp starts

* slope node
xramp top ebar vcore vcore sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 $ on resistance well below the ramp resistor
xrate slope top vss rppd w=1e-6 l=12e-6 $ rc ramp, lsb near 3 ps at fast and 5 ps at slow
xreset slope ebar vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 $ empties the full load within 1 ns after the trip

* switched loads
xc0 slope b0 cap_cmim w=1.2e-6 l=1.2e-6 m=1 $ unit near the smallest mim square
xc1 slope b1 cap_cmim w=1.2e-6 l=1.2e-6 m=2 $ copies of the unit keep the perimeter share equal
xc2 slope b2 cap_cmim w=1.2e-6 l=1.2e-6 m=4 $ binary weight
xc3 slope b3 cap_cmim w=1.2e-6 l=1.2e-6 m=8 $ binary weight
xc4 slope b4 cap_cmim w=1.2e-6 l=1.2e-6 m=16 $ binary weight
xc5 slope b5 cap_cmim w=1.2e-6 l=1.2e-6 m=32 $ binary weight
xc6 slope b6 cap_cmim w=1.2e-6 l=1.2e-6 m=64 $ binary weight
xc7 slope b7 cap_cmim w=1.2e-6 l=1.2e-6 m=128 $ binary weight
xs0 b0 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 $ about 3 ps with the unit load, a slower plate bends the transfer
xs1 b1 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2 $ scaled with its load so every bit keeps the same off share
xs2 b2 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4 $ scaled with its load
xs3 b3 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8 $ scaled with its load
xs4 b4 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16 $ scaled with its load
xs5 b5 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32 $ scaled with its load
xs6 b6 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=64 $ scaled with its load
xs7 b7 vcore vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=128 $ scaled with its load
xk0 b0 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 $ minimum width, it only has to settle the plate within the low time of in
xk1 b1 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 $ scaled with its load
xk2 b2 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 $ scaled with its load
xk3 b3 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 $ scaled with its load
xk4 b4 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 $ scaled with its load
xk5 b5 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 $ scaled with its load
xk6 b6 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 $ scaled with its load
xk7 b7 clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=128 $ scaled with its load

* threshold and latch
* The latch releases the ramp as soon as it has tripped, so the slope node is back
* at vss long before the code can change, whatever the high time of in.
xsense x slope vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1 $ wide, a slow trip on a slow ramp is what bends the transfer
xsensep x slope vcore vcore sg13_lv_pmos w=16u l=0.13u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1 $ equal width puts the trip a little below half vcore
xdone done x nd vcore vss sg13g2_nand2_1 $ set side of the latch, x on the fast input
xhold nd done in vcore vss sg13g2_nand2_2 $ reset side, in low clears done

* output
xout out nd vcore vss sg13g2_inv_2 $ 20 fF of wiring plus three clock inputs

* wiring estimate
* the plates b0 to b7 lie under their own capacitors and get no estimate
cw_in in vss 5f
cw_ebar ebar vss 5f
cw_clear clear vss 10f
cw_top top vss 5f
cw_slope slope vss 10f
cw_x x vss 5f
cw_done done vss 5f
cw_nd nd vss 5f
cw_out out vss 15f
.ends ref_buffer_dtc

.subckt ref_buffer vcore vss ref out

* ac coupling and replica bias
xcouple ref a cap_cmim w=26e-6 l=26e-6 $ 1 pF, corner near 3 MHz with the bias resistor
xbias a bias vss rppd w=0.5e-6 l=100e-6 $ 52 kOhm, far above the coupling reactance at 64 MHz
xbiasn bias bias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 $ replica of the squarer at its trip point, long channel for low current
xbiasp bias bias vcore vcore sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 $ same ratio as the squarer
xhold bias vss cap_cmim w=26e-6 l=26e-6 $ 1 pF holds the replica against the 12 uA that the sine drives through xbias

* squarer
xsqn b a vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 $ eight times the replica, a faster edge at slow keeps the squarer's vcore push under 750 ps/V
xsqp b a vcore vcore sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1 $ eight times the replica
xsharp ck b vcore vss sg13g2_inv_2 $ restores the edge and drives the latch clock

* divider last stage and dtc at mid-code
xstage vcore vss ck div ref_buffer_tspc $ same path as the divider output
xdelay vcore vss div out ref_buffer_dtc $ same path as the dtc at code 128

* wiring estimate
cw_a a vss 5f
cw_bias bias vss 5f
cw_b b vss 5f
cw_ck ck vss 10f
.ends ref_buffer
