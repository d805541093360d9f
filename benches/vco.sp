vco bench: band and fine-tune coverage of the ring oscillator, read once each band has settled

* supplies, and the bias block as in lindrel with its other outputs into diode loads
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
vam avdd avdd_dut 0
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xl1 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl2 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl3 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl4 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl5 ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* controls; vctrl is a staircase down the window, filled in for each band below
ven en 0 {vcore}
vb3 band3 0 {vcore}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vct vsrc 0 pwl(0 1.8 1 1.8)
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

* oscillator bias points near typ, because from a cold start Newton reached NaN in some bands at
* slow and at the crossing; the bias block takes only its mirror gate, 0.9 V below avdd, and its
* core's v_be, because with its other typ points or none several bands failed at fast and 85 C
.nodeset v(xbias.pg)={vdd-0.9} v(xbias.base)=0.75 v(xdut.vbn)=0.74 v(xdut.xbias.pbias)=1.55 v(xdut.xbias.vtop)=1.60 v(xdut.vhigh)=1.18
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
let hold = vector(5)
let centre8 = vector(2)
let stair = vector(20)
let readend = vector(5)
let fread = vector(6)

* staircase timing: the band settles at the window top, then vctrl steps down a point at a time
* The raised copy of vctrl follows a falling vctrl through its follower but rises only on its
* 40 uA source, about 0.2 V/ns, so the window is walked downwards, and the two lowest points, where that copy
* moves, hold longer. Each step takes 1 ns, because a sharper one kicks the ring nodes.
let settle = 32e-9
let edge = 1e-9
let readspan = 2.5e-9
let hold[3] = 6e-9
let hold[2] = 6e-9
let hold[1] = 7e-9
let hold[0] = 8e-9
let stop = settle + hold[3] + hold[2] + hold[1] + hold[0]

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

set fguess = 1.7e9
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

  * staircase and reading windows of this band
  let stair[0] = 0
  let stair[1] = vpoint[4]
  let stair[2] = settle
  let stair[3] = vpoint[4]
  let readend[4] = settle
  let now = settle
  let k = 3
  while k >= 0
    let j = 4*(4 - k)
    let stair[j] = now + edge
    let stair[j + 1] = vpoint[k]
    let now = now + hold[k]
    let stair[j + 2] = now
    let stair[j + 3] = vpoint[k]
    let readend[k] = now
    let k = k - 1
  end

  * each band starts from the netlist's own state, because an operating point searched from the
  * last transient's end failed at fast and slow; the reset restores the sources too
  reset
  alter vb3 dc = $x3
  alter vb2 dc = $x2
  alter vb1 dc = $x1
  alter vb0 dc = $x0
  alter @vct[pwl] = stair
  let tmp = 1/(50*$fguess)
  set tstep = "$&tmp"

  * the step stays under a fiftieth of the shortest period, rerun when the guess was low
  set again = 1
  while $again > 0
    tran $tstep $&stop 0 $tstep

    * a transient that stopped at its operating point leaves no time points
    if length(time) < 10
      echo "band $band found no operating point"
      set failed = 1
      set again = 0
      break
    end

    * rising zero crossings of the differential output, interpolated between time points
    let d = v(outp) - v(outn)
    let n = length(d)
    let m = n - 2
    let m1 = n - 1
    let da = d[0,$&m]
    let db = d[1,$&m1]
    let ta = time[0,$&m]
    let tb = time[1,$&m1]
    let rising = (da lt 0) and (db ge 0)
    let tcross = ta - da*(tb - ta)/(db - da + 1e-30)

    * frequency over each point's window, from its first to its last whole cycle
    let k = 0
    while k < 6
      if k < 5
        let wend = readend[k]
      else
        let wend = readend[4] - readspan
      end
      let wbegin = wend - readspan
      let inside = rising * (ta ge wbegin) * (tb le wend)
      let count = floor(mean(inside)*length(inside) + 0.5)
      let fread[k] = 0
      if count >= 2
        let first = vecmin(tcross*inside + (1 - inside))
        let last = vecmax(tcross*inside)
        let fread[k] = (count - 1)/(last - first)
      end
      let k = k + 1
    end
    let ftop = vecmax(fread)
    set again = 0
    if ftop > 0
      if $tstep > 1/(50*ftop)
        let tmp = 1/(52*ftop)
        set tstep = "$&tmp"
        set again = 1
      end
    end
  end
  if $failed > 0
    break
  end

  * a start from a fallback operating point leaves the 65 kHz filters off their dc value
  let drift = abs(v(xdut.xbias.vref)[0] - v(xdut.xbias.vtopr)[0])
  if abs(v(xdut.vbn)[0] - v(ib_ring)[0]) > drift
    let drift = abs(v(xdut.vbn)[0] - v(ib_ring)[0])
  end
  if drift > 1e-4
    echo "band $band starts from an unsettled bias, $&drift V off"
    set failed = 1
  end

  * settledness: the window top over the last two reading spans of its settle
  let settle_pct = 100
  if fread[4] > 0
    if fread[5] > 0
      let settle_pct = abs(fread[4] - fread[5])/fread[4]*100
    end
  end
  if settle_pct > $settlemax
    set settlemax = "$&settle_pct"
  end
  echo "band $band: the window top moved by $&settle_pct% over the last reading span of its settle"

  foreach side 4 3 2 1 0
    let wend = readend[$side]
    let wbegin = wend - readspan
    set wend = "$&wend"
    set wbegin = "$&wbegin"
    meas tran tailavg avg v(xdut.x1.tail) from=$wbegin to=$wend
    meas tran swing pp v(xdut.p1) from=$wbegin to=$wend
    meas tran lowest min v(xdut.p1) from=$wbegin to=$wend
    let vce = v(xdut.p2) - v(xdut.x1.tail)
    meas tran vcepk max vce from=$wbegin to=$wend
    let raised = v(xdut.vraised) - v(xdut.p1)
    meas tran raisedpk max raised from=$wbegin to=$wend
    meas tran vbplow min v(xdut.vbp) from=$wbegin to=$wend
    meas tran vringpk max v(xdut.vring) from=$wbegin to=$wend
    meas tran vnow avg v(vctrl) from=$wbegin to=$wend
    if $band = 8
      if $side = 2
        meas tran vringavg avg v(xdut.vring) from=$wbegin to=$wend
        meas tran iavdd avg i(vam) from=$wbegin to=$wend
        let centre8[0] = vringavg
        let centre8[1] = iavdd
      end
    end

    * a ring without two rising edges in the window counts as stopped, at 0 MHz and no swing
    let fm = fread[$side]/1e6
    let idx = 5*$band + $side
    let fband[idx] = fm
    let sband[idx] = swing
    if fm = 0
      echo "band $band point $side: fewer than two rising edges, counted as a stopped ring"
      let sband[idx] = 0
    end
    echo "f_v{$side}_b{$band}_mhz = $&fm"

    * lv gates of a cell: active resistors, loads and latch
    let stress = vnow - lowest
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

  * the next band runs faster, so its step starts from this band's top with a margin
  if ftop > 0
    let tmp = ftop*1.08
    set fguess = "$&tmp"
  end
  destroy all
end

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
let vring_v = centre8[0]
let tail_headroom_v = $tailmin
let vce_max_v = $vcemax
let lv_gate_max_v = $stressmax
let window_v = $vhi - $vlo
let kvco_mhz_per_v = (fband[43] - fband[41])/(vpoint[3] - vpoint[1])
let avdd_ma = centre8[1]*1e3
let vctrl_low_v = $vlo
let vctrl_centre_v = $vmid
let vctrl_high_v = $vhi
let settle_max_pct = $settlemax

* a point without a settled operating point voids every figure
if $failed > 0
  echo "vco bench: figures withheld, see the bands above"
  shell sh $ROOT/benches/cpu_time.sh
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
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
