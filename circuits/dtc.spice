* unit arrays of the binary loads, one cap_cmim a unit, because the kit draws one mismatch
* value for an instance and its m copies together
.subckt dtc_units1 plus minus
xunit plus minus cap_cmim w=1.2e-6 l=1.2e-6 $ unit near the smallest mim square
.ends dtc_units1

.subckt dtc_units2 plus minus
xa plus minus dtc_units1
xb plus minus dtc_units1
.ends dtc_units2

.subckt dtc_units4 plus minus
xa plus minus dtc_units2
xb plus minus dtc_units2
.ends dtc_units4

.subckt dtc_units8 plus minus
xa plus minus dtc_units4
xb plus minus dtc_units4
.ends dtc_units8

.subckt dtc_units16 plus minus
xa plus minus dtc_units8
xb plus minus dtc_units8
.ends dtc_units16

.subckt dtc_units32 plus minus
xa plus minus dtc_units16
xb plus minus dtc_units16
.ends dtc_units32

.subckt dtc_units64 plus minus
xa plus minus dtc_units32
xb plus minus dtc_units32
.ends dtc_units64

.subckt dtc_units128 plus minus
xa plus minus dtc_units64
xb plus minus dtc_units64
.ends dtc_units128

.subckt dtc vcore vss in d7 d6 d5 d4 d3 d2 d1 d0 out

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
xc0 slope b0 dtc_units1 $ one unit
xc1 slope b1 dtc_units2 $ copies of the unit keep the perimeter share equal
xc2 slope b2 dtc_units4 $ binary weight
xc3 slope b3 dtc_units8 $ binary weight
xc4 slope b4 dtc_units16 $ binary weight
xc5 slope b5 dtc_units32 $ binary weight
xc6 slope b6 dtc_units64 $ binary weight
xc7 slope b7 dtc_units128 $ binary weight
xs0 b0 d0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 $ about 3 ps with the unit load, a slower plate bends the transfer
xs1 b1 d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2 $ scaled with its load so every bit keeps the same off share
xs2 b2 d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4 $ scaled with its load
xs3 b3 d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8 $ scaled with its load
xs4 b4 d4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16 $ scaled with its load
xs5 b5 d5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32 $ scaled with its load
xs6 b6 d6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=64 $ scaled with its load
xs7 b7 d7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=128 $ scaled with its load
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
.ends dtc
