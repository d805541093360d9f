bias generator, output currents and start-up

.param ramp=1u

vdd avdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcc vcore 0 {vcore}
xdut avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

* consumer diodes, each as drawn in its block
v1 ib1 d1 0
v2 ib2 d2 0
v3 ib3 d3 0
v4 ib4 d4 0
v5 ib5 d5 0
v6 ib6 d6 0
v7 ib7 d7 0
xring d1 d1 0 0 sg13_hv_nmos w=28u l=0.5u ad=9.52p as=9.52p pd=56.68u ps=56.68u
xbuf d2 d2 0 0 sg13_hv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xdiv2 d3 d3 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xloi d4 d4 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xloq d5 d5 0 0 sg13_hv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdiv d6 d6 0 0 sg13_hv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u m=4
xcp d7 d7 s7 0 sg13_hv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16
xcpsw s7 vcore 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16

* compliance copy, one output held at each end of its range
vdd2 avdd2 0 {vdd}
xcopy avdd2 0 vtest nc2 nc3 nc4 nc5 nc6 nc7 bias
vtest vtest 0 0.4

.control
set num_threads=1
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
set ifinal_low = $&imin
set ifinal_high = $&imax
set ilow = $&ilow

* top of the compliance range
let vtop = v(avdd2) - 0.6
alter vtest dc = $&vtop
op
let ihigh = -1e6 * i(vtest)
let shift = 100 * abs(abs(ihigh) - abs($ilow)) / abs($ilow)
echo "compliance_shift_pct = $&shift"

* start-up from a fast, a nominal and a slow supply ramp
* Every output must end within 10% of its operating point, and the time counts from
* the top of the ramp to the slowest output reaching 90%, zero if it was there first.
setplot const
let failures = 0
let tworst = 0
foreach ramp 10n 1u 100u
  alterparam ramp = $ramp
  reset

  * Gear integration and short steps for the ramps, because the time step collapses
  * as the core turns on at slow and fast with trap, and with longer steps.
  option method=gear
  let tstop = $ramp + 5u
  let tmax = $ramp / 200
  if tmax < 0.2n
    let tmax = 0.2n
  end
  if tmax > 0.1u
    let tmax = 0.1u
  end
  tran $&tmax $&tstop 0 $&tmax
  let ilast = vector(7)
  let ilast[0] = i(v1)[length(time) - 1]
  let ilast[1] = i(v2)[length(time) - 1]
  let ilast[2] = i(v3)[length(time) - 1]
  let ilast[3] = i(v4)[length(time) - 1]
  let ilast[4] = i(v5)[length(time) - 1]
  let ilast[5] = i(v6)[length(time) - 1]
  let ilast[6] = i(v7)[length(time) - 1]
  if 1e6 * vecmin(ilast) < 0.9 * $ifinal_low
    let failures = failures + 1
  end
  if 1e6 * vecmax(ilast) > 1.1 * $ifinal_high
    let failures = failures + 1
  end
  let level = 0.9e-6 * $ifinal_low
  let tlate = 0
  foreach branch v1 v2 v3 v4 v5 v6 v7
    meas tran t90 when i($branch)=$&level rise=last
    if t90 > tlate
      let tlate = t90
    end
  end
  let tsettle = tlate - $ramp
  if tsettle > tworst
    let tworst = tsettle
  end
end
let tworstus = 1e6 * tworst
echo "startup_failures = $&failures"
echo "startup_us = $&tworstus"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
