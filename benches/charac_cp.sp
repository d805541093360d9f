charac cp: pump charge on pulses of the loop's width against vctrl, every scale

.param width=0.8n extra=0.1n gap=3n vlow=1.41 vhigh=2.25 points=5 step=40p

vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vlogic logic 0 {vcore}
vbias_rail bias_rail 0 {vdd}

* pfd outputs and vctrl, filled in below as piecewise-linear waveforms
vup_source up_source 0 pwl(0 0 1 0)
vdn_source dn_source 0 pwl(0 0 1 0)
rup_source up_source up_pad 100
rdn_source dn_source dn_pad 100
xup_driver up up_pad logic 0 sg13g2_buf_2
xdn_driver dn dn_pad logic 0 sg13g2_buf_2
vhold hold 0 pwl(0 {vlow} 1 {vlow})

* one pump a scale, each from its own bias output
iib0 bias_rail ib0 50u
iib1 bias_rail ib1 50u
iib2 bias_rail ib2 50u
iib3 bias_rail ib3 50u
vmeter0 out0 hold 0
vmeter1 out1 hold 0
vmeter2 out2 hold 0
vmeter3 out3 hold 0
xscale0 avdd vcore 0 up dn 0 0 logic 0 0 ib0 out0 cp
xscale1 avdd vcore 0 up dn 0 logic logic 0 0 ib1 out1 cp
xscale2 avdd vcore 0 up dn logic 0 logic 0 0 ib2 out2 cp
xscale3 avdd vcore 0 up dn logic logic logic 0 0 ib3 out3 cp

* level shifters as the pulses leave them, because the latches stall the operating point
.nodeset v(xscale0.up_high)=0 v(xscale0.up_high_n)={vdd} v(xscale0.dn_high)=0 v(xscale0.dn_high_n)={vdd}
.nodeset v(xscale1.up_high)=0 v(xscale1.up_high_n)={vdd} v(xscale1.dn_high)=0 v(xscale1.dn_high_n)={vdd}
.nodeset v(xscale2.up_high)=0 v(xscale2.up_high_n)={vdd} v(xscale2.dn_high)=0 v(xscale2.dn_high_n)={vdd}
.nodeset v(xscale3.up_high)=0 v(xscale3.up_high_n)={vdd} v(xscale3.dn_high)=0 v(xscale3.dn_high_n)={vdd}
.nodeset v(xscale0.en_high)={vdd} v(xscale0.en_high_n)=0 v(xscale0.pre_high)=0 v(xscale0.pre_high_n)={vdd}
.nodeset v(xscale1.en_high)={vdd} v(xscale1.en_high_n)=0 v(xscale1.pre_high)=0 v(xscale1.pre_high_n)={vdd}
.nodeset v(xscale2.en_high)={vdd} v(xscale2.en_high_n)=0 v(xscale2.pre_high)=0 v(xscale2.pre_high_n)={vdd}
.nodeset v(xscale3.en_high)={vdd} v(xscale3.en_high_n)=0 v(xscale3.pre_high)=0 v(xscale3.pre_high_n)={vdd}

.csparam width={width}
.csparam extra={extra}
.csparam gap={gap}
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam points={points}
.csparam tstep={step}
.csparam rail={vcore}

.control
set filetype=binary

* five slots a vctrl point: the step of vctrl, up for width and width + extra, dn the same
let ramp = 50e-12
let slot = 5 * gap
let pitch = (vhigh - vlow) / (points - 1)
let hold = vector(4 * points)
let up_wave = 0 * vector(16 * points + 4)
let dn_wave = 0 * vector(16 * points + 4)
let k = 0
while k < points
  let base = k * slot
  let level = vlow + k * pitch
  let hold[4 * k] = base + ramp
  let hold[4 * k + 1] = level
  let hold[4 * k + 2] = base + slot
  let hold[4 * k + 3] = level
  let j = 0
  while j < 2
    let n = 16 * k + 8 * j + 2
    let rise = base + (1.2 + j) * gap
    let fall = rise + width + j * extra
    let up_wave[n] = rise
    let up_wave[n + 2] = rise + ramp
    let up_wave[n + 3] = rail
    let up_wave[n + 4] = fall + ramp
    let up_wave[n + 5] = rail
    let up_wave[n + 6] = fall + 2 * ramp
    let rise = base + (3.2 + j) * gap
    let fall = rise + width + j * extra
    let dn_wave[n] = rise
    let dn_wave[n + 2] = rise + ramp
    let dn_wave[n + 3] = rail
    let dn_wave[n + 4] = fall + ramp
    let dn_wave[n + 5] = rail
    let dn_wave[n + 6] = fall + 2 * ramp
    let j = j + 1
  end
  let k = k + 1
end
let hold[0] = 0
let up_wave[16 * points + 2] = points * slot + ramp
let dn_wave[16 * points + 2] = points * slot + ramp
alter @vhold[pwl] = hold
alter @vup_source[pwl] = up_wave
alter @vdn_source[pwl] = dn_wave

let stop = points * slot
tran $&tstep $&stop 0 $&tstep
write charac_cp.raw v(up) v(dn) v(hold) i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3)
.endc
.end
