vco bench: band and fine-tune coverage of the ring oscillator

* supplies and bias currents
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
vam avdd avdd_dut 0
iring avdd ib_ring 50u
ibuf avdd ib_buf 50u

* controls
ven en 0 {vcore}
vb3 band3 0 {vcore}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vct vsrc 0 1.8
rct vsrc vctrl 1k

xdut avdd_dut vcore 0 en vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn vco

* one div2 input plus one divider input, about 30 fF each side
cl1 outp 0 30f
cl2 outn 0 30f

* start-up kick on one ring node; its 20 uA at the operating point unbalances the first cell,
* because Newton failed at the balanced point of some bands at fast, where the latch and the
* fine-tune resistors nearly cancel
ikick 0 xdut.p1 pwl(0 20u 20p 200u 120p 200u 140p 0)

* window floor: replica low level plus an lv nmos threshold at 10 uA x W/L
evt ts 0 xdut.xbias.vrep 0 1
ivt vcore tg 10u
xvt tg tg ts 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* the ring's operating point needs a shunt on every node to converge; noopiter goes straight to
* gmin stepping, because points whose direct Newton pass failed also failed gmin stepping at fast
.options rshunt=1e12 noopiter

* bias points near typ, because from a cold start Newton reached NaN in some bands at slow and at the crossing
.nodeset v(xdut.vbn)=0.74 v(xdut.xbias.pbias)=1.55 v(xdut.xbias.vtop)=1.60 v(xdut.vhigh)=1.18
+ v(xdut.vbase)=0.98 v(xdut.xbias.vbe)=0.77 v(xdut.xbias.vref)=1.60 v(xdut.xbias.otail)=0.78
+ v(xdut.xbias.pgate)=1.47 v(xdut.vring)=1.61 v(xdut.vcasc)=1.22 v(xdut.xbias.ftail)=1.89
+ v(xdut.xbias.f1)=0.50 v(xdut.xbias.f2)=0.48 v(xdut.xbias.fo1)=1.76 v(xdut.vbp)=1.07
+ v(xdut.xbias.vrep)=0.77 v(xdut.xbias.rtail)=0.39 v(xdut.vraised)=1.84 v(xdut.xbias.vdrain)=0.79
+ v(xdut.xbias.vtopr)=1.60 v(xdut.xbias.vber)=0.77
.control
set noaskquit
set num_threads=1

* vectors made before the first analysis stay reachable from every later plot
let npts = 5
let fband = vector(80)
let sband = vector(80)
let vpoint = vector(5)
op
let tmp = v(tg)
set vlo = "$&tmp"
let tmp = v(avdd) - 0.25
set vhi = "$&tmp"
let tmp = (v(tg) + v(avdd) - 0.25)/2
set vmid = "$&tmp"
let tmp = v(vcore)
set vcv = "$&tmp"

* five points a band across the window, kept for the figures below
let k = 0
while k < npts
  let vpoint[k] = $vlo + k*($vhi - $vlo)/(npts - 1)
  let k = k + 1
end
set fguess = 1e9
set tailmin = 10
set vcemax = 0
set stressmax = 0
set settlemax = 0
set failed = 0

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bb = $band
  let bit3 = floor(bb/8)
  let bit2 = floor((bb-8*bit3)/4)
  let bit1 = floor((bb-8*bit3-4*bit2)/2)
  let bit0 = bb-8*bit3-4*bit2-2*bit1
  let x3 = $vcv*bit3
  let x2 = $vcv*bit2
  let x1 = $vcv*bit1
  let x0 = $vcv*bit0
  set x3 = "$&x3"
  set x2 = "$&x2"
  set x1 = "$&x1"
  set x0 = "$&x0"

  * each point starts from the netlist's own state, because an operating point searched from the
  * last transient's end failed at fast and slow; the reset restores the sources too
  foreach side 0 1 2 3 4
    reset
    alter vb3 dc = $x3
    alter vb2 dc = $x2
    alter vb1 dc = $x1
    alter vb0 dc = $x0
    let tmp = vpoint[$side]
    set vnow = "$&tmp"
    alter vct dc = $vnow
    let tmp = 1/(50*1.3*$fguess)
    set tstep = "$&tmp"

    * the step stays under a fiftieth of the period, rerun when the guess was low
    set again = 1
    while $again > 0
      tran $tstep 10n 0 $tstep
      let d = v(outp)-v(outn)
      meas tran t1 when d=0 rise=1 td=5n
      meas tran t2 when d=0 rise=5 td=5n
      meas tran tailavg avg v(xdut.x1.tail) from=5n to=10n
      meas tran swing pp v(xdut.p1) from=7n to=10n
      meas tran lowest min v(xdut.p1) from=7n to=10n
      let vce = v(xdut.p2) - v(xdut.x1.tail)
      meas tran vcepk max vce from=7n to=10n
      let raised = v(xdut.vraised) - v(xdut.p1)
      meas tran raisedpk max raised from=7n to=10n
      meas tran vbplow min v(xdut.vbp) from=7n to=10n
      meas tran vringpk max v(xdut.vring) from=7n to=10n
      meas tran t3 when d=0 rise=1 td=8n
      meas tran t4 when d=0 rise=2 td=8n
      let f = 4/(t2-t1)
      set again = 0
      if $tstep > 1/(50*f)
        let tmp = 1/(55*f)
        set tstep = "$&tmp"
        set again = 1
      end
    end

    * a transient that stopped at its operating point leaves no time points
    if length(time) < 10
      echo "band $band point $side found no operating point"
      set failed = 1
    end

    * a start from a fallback operating point leaves the 65 kHz filters off their dc value
    let drift = abs(v(xdut.xbias.vref)[0] - v(xdut.xbias.vtopr)[0])
    if abs(v(xdut.vbn)[0] - v(ib_ring)[0]) > drift
      let drift = abs(v(xdut.vbn)[0] - v(ib_ring)[0])
    end
    if drift > 1e-4
      echo "band $band point $side starts from an unsettled bias, $&drift V off"
      set failed = 1
    end

    * last whole cycle against the measured four
    let settle = abs(1/(t4-t3) - f)/f*100
    if settle > $settlemax
      set settlemax = "$&settle"
    end

    let fm = f/1e6
    let idx = 5*$band + $side
    let fband[idx] = fm
    let sband[idx] = swing
    set fguess = "$&f"
    echo "f_v{$side}_b{$band}_mhz = $&fm"
    if $side = 4
      let tmp = fband[5*$band]*1e6
      set fguess = "$&tmp"
    end

    * lv gates of a cell: active resistors, loads and latch
    let stress = $vnow - lowest
    if raisedpk > stress
      let stress = raisedpk
    end
    if vringpk - lowest > stress
      let stress = vringpk - lowest
    end
    if vringpk - vbplow > stress
      let stress = vringpk - vbplow
    end
    if stress > $stressmax
      set stressmax = "$&stress"
    end
    if tailavg < $tailmin
      set tailmin = "$&tailavg"
    end
    if vcepk > $vcemax
      set vcemax = "$&vcepk"
    end
  end
end

* fine-tune gain, vring and supply current at band 8, window centre
reset
alter vb3 dc = $vcv
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
let tmp = $vmid - 0.025
alter vct dc = $&tmp
tran 6p 12n 0 6p
let d = v(outp)-v(outn)
meas tran t1 when d=0 rise=1 td=5n
meas tran t2 when d=0 rise=5 td=5n
let tmp = 4/(t2-t1)
set fdown = "$&tmp"
let tmp = $vmid + 0.025
reset
alter vb3 dc = $vcv
alter vct dc = $&tmp
tran 6p 12n 0 6p
let d = v(outp)-v(outn)
meas tran t1 when d=0 rise=1 td=5n
meas tran t2 when d=0 rise=5 td=5n
meas tran vringavg avg v(xdut.vring) from=5n to=12n
meas tran iavdd avg i(vam) from=5n to=12n
let fup = 4/(t2-t1)

* least swing, and the full-swing span of every band
let swingfull = 0.6
let swing_min_v = vecmin(sband)
let flow = vector(16)
let fhigh = vector(16)
let fcentre = vector(16)
let b = 0
while b < 16
  let flow[b] = 1e6
  let fhigh[b] = -1e6
  let k = 0
  while k < npts
    if sband[5*b + k] >= swingfull
      if fband[5*b + k] < flow[b]
        let flow[b] = fband[5*b + k]
      end
      if fband[5*b + k] > fhigh[b]
        let fhigh[b] = fband[5*b + k]
      end
    end
    let k = k + 1
  end
  let fcentre[b] = fband[5*b + 2]
  let b = b + 1
end

* overlap of neighbours, full-swing points only
let overlap_mhz = 1e6
let b = 0
while b < 15
  let gap = fhigh[b] - flow[b + 1]
  if gap < overlap_mhz
    let overlap_mhz = gap
  end
  let b = b + 1
end

* reach either side of the centre against half the step to the neighbours
let reach_margin_mhz = 1e6
let b = 0
while b < 16
  if b = 0
    let step = fcentre[1] - fcentre[0]
  else
    if b = 15
      let step = fcentre[15] - fcentre[14]
    else
      let step = (fcentre[b + 1] - fcentre[b - 1])/2
    end
  end
  let up = fhigh[b] - fcentre[b]
  let down = fcentre[b] - flow[b]
  let margin = up - step/2
  if down - step/2 < margin
    let margin = down - step/2
  end
  if margin < reach_margin_mhz
    let reach_margin_mhz = margin
  end
  let b = b + 1
end

* gain spread over the segments a channel can lock in: inside the channels' 1558 to 1856 MHz and
* within half a step of the band's centre, where band search leaves it
let gainmin = 1e12
let gainmax = -1e12
let dv = ($vhi - $vlo)/(npts - 1)
let b = 0
while b < 16
  if b = 0
    let step = fcentre[1] - fcentre[0]
  else
    if b = 15
      let step = fcentre[15] - fcentre[14]
    else
      let step = (fcentre[b + 1] - fcentre[b - 1])/2
    end
  end
  let k = 0
  while k < npts - 1
    let fa = fband[5*b + k]
    let fb = fband[5*b + k + 1]
    let inside = 1
    if fb < fcentre[b] - step/2
      let inside = 0
    end
    if fa > fcentre[b] + step/2
      let inside = 0
    end
    if fb < 1558
      let inside = 0
    end
    if fa > 1856
      let inside = 0
    end
    if inside > 0
      let gain = (fb - fa)/dv
      if gain < gainmin
        let gainmin = gain
      end
      if gain > gainmax
        let gainmax = gain
      end
    end
    let k = k + 1
  end
  let b = b + 1
end
* no segment inside the channels, or a falling one, reads as a huge spread
let kvco_spread = 1e6
if gainmin > 0
  if gainmax > 0
    let kvco_spread = gainmax/gainmin
  end
end
let kvco_min_mhz_per_v = gainmin
let kvco_max_mhz_per_v = gainmax

* the ends of the range from full-swing points, as the overlap
let fmin_mhz = flow[0]
let fmax_mhz = fhigh[15]
let vring_v = vringavg
let tail_headroom_v = $tailmin
let vce_max_v = $vcemax
let lv_gate_max_v = $stressmax
let window_v = $vhi - $vlo
let kvco_mhz_per_v = (fup - $fdown)/1e6/0.05
let avdd_ma = iavdd*1e3
let vctrl_low_v = $vlo
let vctrl_centre_v = $vmid
let vctrl_high_v = $vhi
let settle_max_pct = $settlemax

* a point without a settled operating point voids every figure
if $failed > 0
  echo "vco bench: figures withheld, see the points above"
  quit 1
end
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_mhz = $&overlap_mhz"
echo "swing_min_v = $&swing_min_v"
echo "reach_margin_mhz = $&reach_margin_mhz"
echo "kvco_spread = $&kvco_spread"
echo "kvco_min_mhz_per_v = $&kvco_min_mhz_per_v"
echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "lv_gate_max_v = $&lv_gate_max_v"
echo "vring_v = $&vring_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "vce_max_v = $&vce_max_v"
echo "window_v = $&window_v"
echo "avdd_ma = $&avdd_ma"
echo "vctrl_low_v = $&vctrl_low_v"
echo "vctrl_centre_v = $&vctrl_centre_v"
echo "vctrl_high_v = $&vctrl_high_v"
echo "settle_max_pct = $&settle_max_pct"
.endc
.end
