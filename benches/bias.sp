bias generator, output currents and start-up

vdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

* consumer diodes
v1 ib1 d1 0
v2 ib2 d2 0
v3 ib3 d3 0
v4 ib4 d4 0
v5 ib5 d5 0
v6 ib6 d6 0
v7 ib7 d7 0
xl1 d1 d1 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl2 d2 d2 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl3 d3 d3 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl4 d4 d4 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl5 d5 d5 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl6 d6 d6 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl7 d7 d7 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* compliance copy, one output held at each end of its range
vdd2 avdd2 0 {vdd}
xcopy avdd2 0 vtest nc2 nc3 nc4 nc5 nc6 nc7 bias
vtest vtest 0 0.4

.control
op
let iout = vector(7)
let iout[0] = i(v1)
let iout[1] = i(v2)
let iout[2] = i(v3)
let iout[3] = i(v4)
let iout[4] = i(v5)
let iout[5] = i(v6)
let iout[6] = i(v7)
let imin = 1e6 * vecmin(iout)
let imax = 1e6 * vecmax(iout)
let itotal = -1e6 * i(vdd)
let icore = itotal - 1e6 * (i(v1) + i(v2) + i(v3) + i(v4) + i(v5) + i(v6) + i(v7))
let ilow = -1e6 * i(vtest)
echo "iout_min_ua = $&imin"
echo "iout_max_ua = $&imax"
echo "ibias_total_ua = $&itotal"
echo "icore_ua = $&icore"
set final = $&imin
set ilow = $&ilow

* top of the compliance range
let vtop = v(avdd2) - 0.6
alter vtest dc = $&vtop
op
let ihigh = -1e6 * i(vtest)
let shift = 100 * abs(abs(ihigh) - abs($ilow)) / abs($ilow)
echo "compliance_shift_pct = $&shift"

* start-up from the supply ramp
tran 2n 6u
let ilast = vector(7)
let ilast[0] = i(v1)[length(time) - 1]
let ilast[1] = i(v2)[length(time) - 1]
let ilast[2] = i(v3)[length(time) - 1]
let ilast[3] = i(v4)[length(time) - 1]
let ilast[4] = i(v5)[length(time) - 1]
let ilast[5] = i(v6)[length(time) - 1]
let ilast[6] = i(v7)[length(time) - 1]
let ok = 1e6 * vecmin(ilast) ge 0.9 * $final
echo "startup_ok = $&ok"
let level = 0.9e-6 * $final
meas tran t90 when i(v7)=$&level rise=1
let t90us = 1e6 * t90
echo "startup_us = $&t90us"
.endc

.end
