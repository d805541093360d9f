reset bench: lv gate voltages of the ring through start-up, the window up to the pump ceiling and a reset

.param tref = 15.625n
.param tedge = 100p
.param tring = {2*tref}
.param tpre = {5*tref}
.param tpump = {15*tref}
.param treset = {40*tref}
.param tstop = {110*tref}

* supplies
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}

* bias block, its unused outputs into diode loads
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xl3 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl4 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl5 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl6 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* the sequence the logic drives, inverted sources behind kit inverters
vring_en_n src_ring_en 0 pwl(0 {vcore} {tring} {vcore} {tring+tedge} 0 {treset} 0 {treset+tedge} {vcore})
vdis_n src_dis 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vcore} {treset} {vcore} {treset+tedge} 0)
vpre_n src_pre 0 pwl(0 {vcore} {tpre} {vcore} {tpre+tedge} 0 {tpump} 0 {tpump+tedge} {vcore})
vpump_n src_pump 0 pwl(0 {vcore} {tpump} {vcore} {tpump+tedge} 0 {treset} 0 {treset+tedge} {vcore})
vup_n src_up 0 pwl(0 {vcore} {tpump} {vcore} {tpump+tedge} 0 {treset} 0 {treset+tedge} {vcore})
vband_n src_band 0 0
vlow_n src_low 0 {vcore}
rring_en src_ring_en in_ring_en 1k
rdis src_dis in_dis 1k
rpre src_pre in_pre 1k
rpump src_pump in_pump 1k
rup src_up in_up 1k
rband src_band in_band 1k
rlow src_low in_low 1k
xdrv_ring_en ring_en in_ring_en vcore 0 sg13g2_inv_1
xdrv_dis vctrl_dis in_dis vcore 0 sg13g2_inv_1
xdrv_pre vctrl_pre in_pre vcore 0 sg13g2_inv_1
xdrv_pump pump_en in_pump vcore 0 sg13g2_inv_1
xdrv_up up in_up vcore 0 sg13g2_inv_1
xdrv_band band in_band vcore 0 sg13g2_inv_1
xdrv_low low in_low vcore 0 sg13g2_inv_1

* band 15 has the lowest ring outputs, scale x1.4 reaches the ceiling soonest
xvco avdd vcore 0 ring_en vctrl band band band band ib_ring ib_buf vco_p vco_n vco
xcp avdd vcore 0 up low band band pump_en vctrl_pre vctrl_dis ib_cp vctrl cp
xlpf vctrl 0 lpf

* one div2 input plus one divider input on each side
cl1 vco_p 0 30f
cl2 vco_n 0 30f

.options rshunt=1e12
.control
set noaskquit
tran 10p 1718.75n 0 10p

* every lv gate of the ring, both ends of its channel
let worst = 0*time
let cell = 1
foreach cell 1 2 3
  if $cell = 1
    let op = v(xvco.p1)
    let on = v(xvco.n1)
    let mid = v(xvco.x1.mid)
  end
  if $cell = 2
    let op = v(xvco.p2)
    let on = v(xvco.n2)
    let mid = v(xvco.x2.mid)
  end
  if $cell = 3
    let op = v(xvco.p3)
    let on = v(xvco.n3)
    let mid = v(xvco.x3.mid)
  end
  foreach side 1 2
    if $side = 1
      let out = op
      let other = on
    else
      let out = on
      let other = op
    end
    let s = abs(v(vctrl) - out)
    let worst = (worst + s + abs(worst - s))/2
    let s = abs(v(xvco.vraised) - out)
    let worst = (worst + s + abs(worst - s))/2
    let s = abs(v(xvco.vring) - out)
    let worst = (worst + s + abs(worst - s))/2
    let s = abs(v(xvco.vbp) - out)
    let worst = (worst + s + abs(worst - s))/2
    let s = abs(other - out)
    let worst = (worst + s + abs(worst - s))/2
    let s = abs(other - v(xvco.vring))
    let worst = (worst + s + abs(worst - s))/2
  end
  let s = abs(v(band) - mid)
  let worst = (worst + s + abs(worst - s))/2
end
let s = abs(v(xvco.vbp) - v(xvco.vring))
let worst = (worst + s + abs(worst - s))/2
let s = abs(v(vctrl) - v(xvco.vraised))
let worst = (worst + s + abs(worst - s))/2
let s = abs(v(vctrl) - v(xvco.xbias.vdrain))
let worst = (worst + s + abs(worst - s))/2
let s = abs(v(xvco.vring) - v(xvco.vraised))
let worst = (worst + s + abs(worst - s))/2
let s = abs(v(xvco.vring) - v(xvco.xbias.vdrain))
let worst = (worst + s + abs(worst - s))/2
let s = abs(v(xvco.vring) - v(xvco.xbias.vrep))
let worst = (worst + s + abs(worst - s))/2
let s = abs(v(xvco.vbp) - v(xvco.xbias.vrep))
let worst = (worst + s + abs(worst - s))/2

meas tran vgs_max_v max worst from=0 to=1718.75n
meas tran vgs_startup_max_v max worst from=0 to=234.375n
meas tran vgs_window_max_v max worst from=234.375n to=625n
meas tran vgs_reset_max_v max worst from=625n to=1718.75n
meas tran vctrl_top_v max v(vctrl) from=234.375n to=625n
meas tran vring_up_v avg v(xvco.vring) from=78.125n to=234.375n
meas tran vring_end_v find v(xvco.vring) at=1718.75n
meas tran vctrl_end_v find v(vctrl) at=1718.75n
meas tran swing_v pp v(xvco.p1) from=78.125n to=234.375n
meas tran iavdd avg i(vdd) from=1600n to=1718.75n
let avdd_reset_ma = -iavdd*1e3
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_startup_max_v = $&vgs_startup_max_v"
echo "vgs_window_max_v = $&vgs_window_max_v"
echo "vgs_reset_max_v = $&vgs_reset_max_v"
echo "vctrl_top_v = $&vctrl_top_v"
echo "vring_up_v = $&vring_up_v"
echo "vring_end_v = $&vring_end_v"
echo "vctrl_end_v = $&vctrl_end_v"
echo "swing_v = $&swing_v"
echo "avdd_reset_ma = $&avdd_reset_ma"
.endc
.end
