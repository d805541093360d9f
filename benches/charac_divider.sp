charac divider: latency from the vco edge to div_out, and its vcore pushing

.param fin=1.7366e9 high=1.57 low=1.10 delta=25m step=14p stop=82n

* The rails ramp up from zero and the run starts with uic, because the divider's operating point
* fails at slow whenever its surroundings change. The divider rail then steps up and down, one
* segment at least one output cycle long. The nominal segment lasts two output cycles, because at
* slow the first cycle after the ramp has not settled.
vavdd avdd 0 pwl(0 0 1n {vdd})
vlogic logic 0 pwl(0 0 1n {vcore})
vbias_rail bias_rail 0 pwl(0 0 1n {vdd})
vdiv vdiv 0 pwl(0 0 1n {vcore} 48n {vcore} 48.1n {vcore+delta} 65n {vcore+delta} 65.1n {vcore-delta})

* 50 uA from the bias block
iib bias_rail ib 50u

* vco_buffer output through its load resistance
vip sp 0 sin({(high+low)/2} {(high-low)/2} {fin} 0 0 0)
vin sn 0 sin({(high+low)/2} {(high-low)/2} {fin} 0 0 180)
rsp sp inp 640
rsn sn inn 640

* ratio 24
vp3 c3 0 pwl(0 0 1n {vcore})
vp2 c2 0 0
vp1 c1 0 0
vp0 c0 0 0
xp3 p3 c3 logic 0 sg13g2_buf_2
xp2 p2 c2 logic 0 sg13g2_buf_2
xp1 p1 c1 logic 0 sg13g2_buf_2
xp0 p0 c0 logic 0 sg13g2_buf_2

xdut avdd vdiv 0 inp inn ib p3 p2 p1 p0 out divider

* the dtc it drives, at code 0
xdtc logic 0 out 0 0 0 0 0 0 0 0 dtc_out dtc
cdtc dtc_out 0 20f

.csparam stop={stop}
.csparam tstep={step}

.options rshunt=1e12
.control
set filetype=binary
tran $&tstep $&stop 0 $&tstep uic
write charac_divider.raw v(inp) v(inn) v(out) v(vdiv) v(xdut.ckr) v(xdut.o2p) v(xdut.o2n) v(xdut.o1p) v(xdut.o1n)
.endc
.end
