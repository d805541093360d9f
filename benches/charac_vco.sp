charac vco: tuning curves of every band in one run, and supply pushing at the centre of band 8

.param points=5 first_settle=32n settle=21n hold=3.5n low_hold=6.5n low_levels=1 edge=0.5n step=15p
.param first_band=0 last_band=15 push_band=8 push_settle=16n delta=25m

* supplies
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
venable enable 0 {vcore}

* band bits and vctrl, filled in as piecewise-linear staircases below
vb3 b3 0 pwl(0 0 1 0)
vb2 b2 0 pwl(0 0 1 0)
vb1 b1 0 pwl(0 0 1 0)
vb0 b0 0 pwl(0 0 1 0)
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
vtune tune 0 pwl(0 1.8 1 1.8)
rtune tune vctrl 1k

* bias block feeds the ring, its other outputs into diode loads
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xl1 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u
xl2 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u
xl3 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u
xl4 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u
xl5 ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u

xvco avdd vcore 0 enable vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn vco

* div2 and divider inputs
cload_p outp 0 60f
cload_n outn 0 60f

* start-up kicks on one ring node
ikick 0 xvco.p1 pwl(0 0 1 0)

* window floor: replica low level plus an lv nmos threshold at 10 uA x W/L
vfloor floor 0 0
ifloor vcore gate 10u
xfloor gate gate floor 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

.csparam points={points}
.csparam first_settle={first_settle}
.csparam settle={settle}
.csparam hold={hold}
.csparam low_hold={low_hold}
.csparam low_levels={low_levels}
.csparam edge={edge}
.csparam tstep={step}
.csparam first_band={first_band}
.csparam last_band={last_band}
.csparam push_band={push_band}
.csparam push_settle={push_settle}
.csparam delta={delta}
.csparam rail={vcore}
.csparam supply={vdd}

* KLU read every level within 3e-7 and the avdd pushing within 1e-7 of the default solver, with 9%
* less CPU at typ
.options rshunt=1e12 klu

* bias points at typ, because the bias core's operating point failed in a mismatch sample without
* them; the ring and its band-dependent nodes take no hint
.nodeset v(ib_ring)=0.75 v(ib_buf)=0.84 v(xbias.base)=0.75 v(xbias.c2)=0.81 v(xbias.cx)=0.89
+ v(xbias.e2)=0.06 v(xbias.pc)=1.28 v(xbias.pg)=1.57 v(xbias.start)=2.47 v(xbias.x3)=2.30
+ v(xbias.x4)=2.30 v(xbias.xs)=2.48 v(xbias.vh)=1.55 v(xbias.vbe)=0.75 v(xbias.vb)=0.75
+ v(xbias.vd)=1.62 v(xvco.vbase)=0.98 v(xvco.vbn)=0.75 v(xvco.vcasc)=1.23
+ v(xvco.vhigh)=1.19 v(xvco.vring)=1.59 v(xvco.xbias.f1)=0.50 v(xvco.xbias.f2)=0.48
+ v(xvco.xbias.fo1)=1.76 v(xvco.xbias.ftail)=1.89 v(xvco.xbias.otail)=0.77
+ v(xvco.xbias.pbias)=1.54 v(xvco.xbias.pgate)=1.40 v(xvco.xbias.vbe)=0.77
+ v(xvco.xbias.vber)=0.78 v(xvco.xbias.vref)=1.61 v(xvco.xbias.vrep)=0.77
+ v(xvco.xbias.vtop)=1.61 v(xvco.xbias.vtopr)=1.61
.control
set filetype=binary

* fine-tune window, from the replica's low level up to the pump ceiling
op
let floor_level = v(xvco.xbias.vrep)
alter vfloor dc = $&floor_level
op
let gate_level = v(gate)
set window_low = "$&gate_level"
setplot const
let vlow = $window_low
let vhigh = supply - 0.25
echo "window_low_v = $&vlow"
echo "window_high_v = $&vhigh"

* staircases
* Each band starts at the window top, where it settles, and then steps down the window, because
* the raised copy of vctrl falls through its follower but rises only on its 40 uA source. The
* jump back to the top at the next band lies inside that band's settle, and the lowest level, where
* the raised copy moves most, holds longer. A kick starts each band, because a ring that stopped
* in the previous band does not restart by itself. The first band settles longer, because it
* starts from a ring at rest.
let bands = last_band - first_band + 1
let ramp = 50e-12
let span = settle + (points - 1 - low_levels) * hold + low_levels * low_hold
let lead = first_settle - settle
let pitch = (vhigh - vlow) / (points - 1)
let tune = vector(4 * bands * points)
let kick = vector(8 * bands)
let bit3 = vector(4 * bands)
let bit2 = vector(4 * bands)
let bit1 = vector(4 * bands)
let bit0 = vector(4 * bands)
let b = 0
while b < bands
  let band = first_band + b
  let base = lead + b * span
  let begin = base
  if b = 0
    let begin = 0
  end
  let now = base
  let k = points - 1
  while k >= 0
    let n = b * points + points - 1 - k
    let tune[4 * n] = now + edge
    let tune[4 * n + 1] = vlow + k * pitch
    if k = points - 1
      let now = now + settle
    else
      if k < low_levels
        let now = now + low_hold
      else
        let now = now + hold
      end
    end
    let tune[4 * n + 2] = now
    let tune[4 * n + 3] = vlow + k * pitch
    let k = k - 1
  end
  let kick[8 * b] = begin + ramp
  let kick[8 * b + 1] = 0
  let kick[8 * b + 2] = begin + 2 * ramp
  let kick[8 * b + 3] = 200e-6
  let kick[8 * b + 4] = begin + 4 * ramp
  let kick[8 * b + 5] = 200e-6
  let kick[8 * b + 6] = begin + 5 * ramp
  let kick[8 * b + 7] = 0
  let finish = base + span
  let bit3[4 * b] = base + ramp
  let bit3[4 * b + 1] = rail * floor(band / 8)
  let bit3[4 * b + 2] = finish
  let bit3[4 * b + 3] = rail * floor(band / 8)
  let bit2[4 * b] = base + ramp
  let bit2[4 * b + 1] = rail * (floor(band / 4) % 2)
  let bit2[4 * b + 2] = finish
  let bit2[4 * b + 3] = rail * (floor(band / 4) % 2)
  let bit1[4 * b] = base + ramp
  let bit1[4 * b + 1] = rail * (floor(band / 2) % 2)
  let bit1[4 * b + 2] = finish
  let bit1[4 * b + 3] = rail * (floor(band / 2) % 2)
  let bit0[4 * b] = base + ramp
  let bit0[4 * b + 1] = rail * (band % 2)
  let bit0[4 * b + 2] = finish
  let bit0[4 * b + 3] = rail * (band % 2)
  let b = b + 1
end
let tune[0] = 0
let kick[0] = 0
let bit3[0] = 0
let bit2[0] = 0
let bit1[0] = 0
let bit0[0] = 0
alter @vtune[pwl] = tune
alter @ikick[pwl] = kick
alter @vb3[pwl] = bit3
alter @vb2[pwl] = bit2
alter @vb1[pwl] = bit1
alter @vb0[pwl] = bit0

let stop = lead + bands * span
tran $&tstep $&stop 0 $&tstep
write charac_vco.raw v(outp) v(outn) v(xvco.p1) v(vctrl)
set run = $curplot
setplot const
destroy $run

* pushing at the window centre, every run from its own operating point over the same time
let centre = (vlow + vhigh) / 2
let level3 = rail * floor(push_band / 8)
let level2 = rail * (floor(push_band / 4) % 2)
let level1 = rail * (floor(push_band / 2) % 2)
let level0 = rail * (push_band % 2)
alter @vtune[pwl] = [ 0 $&centre 1 $&centre ]
alter @vb3[pwl] = [ 0 $&level3 1 $&level3 ]
alter @vb2[pwl] = [ 0 $&level2 1 $&level2 ]
alter @vb1[pwl] = [ 0 $&level1 1 $&level1 ]
alter @vb0[pwl] = [ 0 $&level0 1 $&level0 ]
alter @ikick[pwl] = [ 0 0 50p 200u 150p 200u 200p 0 ]
* runs 0 to 3: avdd low, avdd high, vcore low, vcore high
foreach run 0 1 2 3
  let case = $run
  let avdd_level = supply + delta * ((case eq 1) - (case eq 0))
  let vcore_level = rail + delta * ((case eq 3) - (case eq 2))
  alter vavdd dc = $&avdd_level
  alter vvcore dc = $&vcore_level
  alter venable dc = $&vcore_level
  tran $&tstep $&push_settle 0 $&tstep
  write charac_vco_push{$run}.raw v(outp) v(outn)
  set plot_name = $curplot
  setplot const
  destroy $plot_name
end
.endc
.end
