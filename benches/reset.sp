reset bench: lv gate voltages of the ring through start-up, the window up to the pump ceiling, a reset and its release

.param tref = 15.625n
.param tedge = 100p
.param tring = {2*tref}
.param tpre = {tring+8*tref}
.param tpump = {tpre+6*tref}
.param treset = {tpump+24*tref}
.param trelease = {treset+10*tref}
.param tstop = {trelease+6*tref}
.csparam tref = {tref}
.csparam tpre = {tpre}
.csparam tpump = {tpump}
.csparam treset = {treset}
.csparam trelease = {trelease}
.csparam tstop = {tstop}

* supplies
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}

* bias block, its unused outputs into diode loads
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xl3 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl4 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl5 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl6 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sequencer outputs, inverted sources behind kit inverters
* reset, RING, precharge, pump to the ceiling, reset from there, then RING again
vring_en_n src_ring_en 0 pwl(0 {vcore} {tring} {vcore} {tring+tedge} 0 {treset} 0 {treset+tedge} {vcore}
+ {trelease} {vcore} {trelease+tedge} 0)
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

* band 15 has the lowest ring outputs and both fine-tune legs on, scale x1.4 reaches the ceiling soonest
xvco avdd vcore 0 ring_en vctrl band band band band ib_ring ib_buf vco_p vco_n vco
xcp avdd vcore 0 up low band band pump_en vctrl_pre vctrl_dis ib_cp vctrl cp
xlpf vctrl 0 lpf

* the integrating capacitor starts at the pump ceiling, as when a reset from the top of the window is
* released at once, because from empty the pump needs about a microsecond to reach the ceiling
.ic v(xlpf.zero)={vdd-0.25}

* kick on one ring node once vring is up, because a noiseless ring can rest at its balanced point,
* as band 15 did at fast
ikick 0 xvco.p1 pwl(0 0 {tring+30n} 0 {tring+30.02n} 200u {tring+30.12n} 200u {tring+30.14n} 0
+ {trelease+30n} 0 {trelease+30.02n} 200u {trelease+30.12n} 200u {trelease+30.14n} 0)

* one div2 input plus one divider input on each side
cl1 vco_p 0 30f
cl2 vco_n 0 30f

.options rshunt=1e12
.control
set noaskquit
set num_threads=1

* a 10 ps limit put the time points on a grid that met an edge within rounding, and the tiny step
* there stopped the run at the replica HBT; after an edge the steps grow from a tenth of the limit,
* so the points lie on (k + 0.5) limits past it, and 25 ps keeps every edge 2.5 ps or more off them
tran 25p $&tstop 0 25p

* every lv device of the ring, gate against drain and against source
let worst = 0*time
let best = 0
set where = none
foreach cell 1 2 3
  if $cell = 1
    set outp = xvco.p1
    set outn = xvco.n1
  end
  if $cell = 2
    set outp = xvco.p2
    set outn = xvco.n2
  end
  if $cell = 3
    set outp = xvco.p3
    set outn = xvco.n3
  end
  set in = xvco.x$cell
  set gates = ( $outp $outp $outn $outn xvco.vbp xvco.vbp xvco.vbp xvco.vbp $outn $outn $outp $outp
  + xvco.vraised xvco.vraised xvco.ga3 xvco.ga3 xvco.ga2 xvco.ga2 xvco.ga1 xvco.ga1
  + vctrl vctrl xvco.gb3 xvco.gb3 xvco.gb2 xvco.gb2 xvco.gb1 xvco.gb1
  + band band band band band band band band )
  set ends = ( $outp xvco.vring $outn xvco.vring $outp xvco.vring $outn xvco.vring $outp xvco.vring $outn xvco.vring
  + $outp $outn {$in}.ap3 {$in}.an3 {$in}.ap2 {$in}.an2 {$in}.ap1 {$in}.an1
  + {$in}.bp {$in}.bn {$in}.bp3 {$in}.bn3 {$in}.bp2 {$in}.bn2 {$in}.bp1 {$in}.bn1
  + {$in}.mid {$in}.leg3 {$in}.mid {$in}.leg2 {$in}.mid {$in}.leg1 {$in}.mid {$in}.leg0 )
  set names = ( xdp xdp xdn xdn xsp xsp xsn xsn xlp xlp xln xln xra xra xra3 xra3 xra2 xra2 xra1 xra1
  + xrb xrb xrb3 xrb3 xrb2 xrb2 xrb1 xrb1 xs3 xs3 xs2 xs2 xs1 xs1 xs0 xs0 )
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
    let s = abs(v($gates[$k]) - v($ends[$k]))
    let worst = (worst + s + abs(worst - s))/2
    let top = vecmax(s)
    if top > best
      let best = top
      set where = "x{$cell}.{$names[$k]} gate $gates[$k] to $ends[$k]"
    end
  end
end

* replica, raised control and kit logic inside the vco
set gates = ( xvco.xbias.vrep xvco.xbias.vrep xvco.vbp xvco.vbp
+ band band band band band band band band
+ vctrl vctrl xvco.vring xvco.vring xvco.enb
+ ring_en ring_en band band band band band xvco.xbias.band2n xvco.xbias.band2n band )
set ends = ( xvco.xbias.vrep xvco.vring xvco.xbias.vrep xvco.vring
+ xvco.xbias.rmid xvco.xbias.rleg3 xvco.xbias.rmid xvco.xbias.rleg2 xvco.xbias.rmid xvco.xbias.rleg1 xvco.xbias.rmid xvco.xbias.rleg0
+ xvco.xbias.vdrain xvco.vraised xvco.xbias.vdrain xvco.vraised ib_buf
+ xvco.enb vcore xvco.xbias.xleg3.bitn xvco.xbias.xleg2.bitn xvco.xbias.xleg1.bitn xvco.xbias.band2n vcore
+ xvco.xbias.leg2on vcore xvco.xbias.leg2on )
set names = ( xbias.xrd xbias.xrd xbias.xrs xbias.xrs xbias.xrs3 xbias.xrs3 xbias.xrs2 xbias.xrs2
+ xbias.xrs1 xbias.xrs1 xbias.xrs0 xbias.xrs0 xbias.xvf xbias.xvf xbias.xvc xbias.xvc xbuf.xoff
+ xbias.xinv xbias.xinv xbias.xleg3.xinv xbias.xleg2.xinv xbias.xleg1.xinv xbias.xinv2 xbias.xinv2
+ xbias.xnor2 xbias.xnor2 xbias.xnor2 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let s = abs(v($gates[$k]) - v($ends[$k]))
  let worst = (worst + s + abs(worst - s))/2
  let top = vecmax(s)
  if top > best
    let best = top
    set where = "$names[$k] gate $gates[$k] to $ends[$k]"
  end
end

* gates whose nmos source is vss
set gates = ( xvco.enb ring_en band xvco.xbias.band2n )
set names = ( xbuf.xoff xbias.xinv band_inverters xbias.xnor2 )
foreach k 1 2 3 4
  let s = abs(v($gates[$k]))
  let worst = (worst + s + abs(worst - s))/2
  let top = vecmax(s)
  if top > best
    let best = top
    set where = "$names[$k] gate $gates[$k] to vss"
  end
end

* figures by phase
let tview = tpre - 5*tref
let tcurrent = trelease - 2*tref
meas tran vgs_max_v max worst from=0 to=$&tstop
meas tran vgs_startup_max_v max worst from=0 to=$&tpre
meas tran vgs_precharge_max_v max worst from=$&tpre to=$&tpump
meas tran vgs_window_max_v max worst from=$&tpump to=$&treset
meas tran vgs_reset_max_v max worst from=$&treset to=$&trelease
meas tran vgs_release_max_v max worst from=$&trelease to=$&tstop
meas tran vctrl_top_v max v(vctrl) from=$&tpump to=$&treset
meas tran vring_up_v avg v(xvco.vring) from=$&tview to=$&tpre
meas tran vring_reset_v find v(xvco.vring) at=$&trelease
meas tran vctrl_reset_v find v(vctrl) at=$&trelease
meas tran swing_v pp v(xvco.p1) from=$&tview to=$&tpre
meas tran iavdd avg i(vdd) from=$&tcurrent to=$&trelease
let avdd_reset_ma = -iavdd*1e3
echo "largest: $where"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_startup_max_v = $&vgs_startup_max_v"
echo "vgs_precharge_max_v = $&vgs_precharge_max_v"
echo "vgs_window_max_v = $&vgs_window_max_v"
echo "vgs_reset_max_v = $&vgs_reset_max_v"
echo "vgs_release_max_v = $&vgs_release_max_v"
echo "vctrl_top_v = $&vctrl_top_v"
echo "vring_up_v = $&vring_up_v"
echo "vring_reset_v = $&vring_reset_v"
echo "vctrl_reset_v = $&vctrl_reset_v"
echo "swing_v = $&swing_v"
echo "avdd_reset_ma = $&avdd_reset_ma"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
