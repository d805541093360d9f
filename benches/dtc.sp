dtc testbench

vsup vcore 0 {vcore}
vdut vdtc 0 {vcore}

* divider output stand-in, 64 MHz with the shortest high time the divider gives
vclk clk 0 pulse(0 {vcore} 0.2n 50p 50p 3n 15.625n)
xdrv in clk vcore 0 sg13g2_buf_2

* code bits through kit buffers
vc7 c7 0 pulse(0 0 0 50p 50p 1u 2u)
vc6 c6 0 pulse(0 0 0 50p 50p 1u 2u)
vc5 c5 0 pulse(0 0 0 50p 50p 1u 2u)
vc4 c4 0 pulse(0 0 0 50p 50p 1u 2u)
vc3 c3 0 pulse(0 0 0 50p 50p 1u 2u)
vc2 c2 0 pulse(0 0 0 50p 50p 1u 2u)
vc1 c1 0 pulse(0 0 0 50p 50p 1u 2u)
vc0 c0 0 pulse(0 0 0 50p 50p 1u 2u)
xb7 d7 c7 vcore 0 sg13g2_buf_2
xb6 d6 c6 vcore 0 sg13g2_buf_2
xb5 d5 c5 vcore 0 sg13g2_buf_2
xb4 d4 c4 vcore 0 sg13g2_buf_2
xb3 d3 c3 vcore 0 sg13g2_buf_2
xb2 d2 c2 vcore 0 sg13g2_buf_2
xb1 d1 c1 vcore 0 sg13g2_buf_2
xb0 d0 c0 vcore 0 sg13g2_buf_2

xdut vdtc 0 in d7 d6 d5 d4 d3 d2 d1 d0 out dtc

* out drives the pfd, the sampler trim delay and the logic clock, taken as 20 fF plus one sg13g2_inv_2
cload out 0 20f
xload sink out vcore 0 sg13g2_inv_2

.control
set num_threads=1
op
let vs = v(vcore)
let vh = vs / 2
set vsup = "$&vs"
set vhalf = "$&vh"
setplot const
let period = 15.625e-9
let delays = vector(256)
let tin = 0

* static sweep
* Each run starts at rest and measures the first edge. The slope node and every
* switched plate are back at rest before each edge, and the code-step runs below
* check the periodic case against these values.
* Each run ends 0.3 ns after the previous code's edge, about 75 code steps later, and a run
* without an edge is repeated to the full 3.8 ns, so the static delays are those of full runs.
let tlong = 3.8e-9
let tstop = tlong
let missing = 0
let code = 0
while code < 256
  let l7 = $vsup * (floor(code / 128) % 2)
  let l6 = $vsup * (floor(code / 64) % 2)
  let l5 = $vsup * (floor(code / 32) % 2)
  let l4 = $vsup * (floor(code / 16) % 2)
  let l3 = $vsup * (floor(code / 8) % 2)
  let l2 = $vsup * (floor(code / 4) % 2)
  let l1 = $vsup * (floor(code / 2) % 2)
  let l0 = $vsup * (code % 2)
  alter @vc7[pulse] = [ $&l7 $&l7 0 50p 50p 1u 2u ]
  alter @vc6[pulse] = [ $&l6 $&l6 0 50p 50p 1u 2u ]
  alter @vc5[pulse] = [ $&l5 $&l5 0 50p 50p 1u 2u ]
  alter @vc4[pulse] = [ $&l4 $&l4 0 50p 50p 1u 2u ]
  alter @vc3[pulse] = [ $&l3 $&l3 0 50p 50p 1u 2u ]
  alter @vc2[pulse] = [ $&l2 $&l2 0 50p 50p 1u 2u ]
  alter @vc1[pulse] = [ $&l1 $&l1 0 50p 50p 1u 2u ]
  alter @vc0[pulse] = [ $&l0 $&l0 0 50p 50p 1u 2u ]
  tran 1p $&tstop 0 10p
  let dly = -1
  meas tran dly trig v(in) val=$vhalf rise=1 targ v(out) val=$vhalf rise=1
  meas tran tedge when v(in)=$vhalf rise=1
  set dval = "$&dly"
  set tval = "$&tedge"
  set tranplot = $curplot
  setplot const
  destroy $tranplot
  if ($dval < 0) and (tstop < tlong)
    let tstop = tlong
  else
    if $dval < 0
      let missing = missing + 1
    end
    let delays[code] = $dval
    let tin = $tval
    let tstop = tin + $dval + 0.3e-9
    let code = code + 1
  end
end

* range and end-point nonlinearity
let codes = vector(256)
let d0 = delays[0]
let rng = delays[255] - d0
let lsb = rng / 255
let endline = delays - d0 - lsb * codes
let inl = vecmax(abs(endline))
let steps = delays[1,255] - delays[0,254]
let monotonic = 0
if vecmin(steps) > 0
  let monotonic = 1
end

* fundamental of the deviation over the codes of one vco period at 1736.6 MHz
let nuse = floor(576e-12 / lsb + 0.5)
if nuse > 255
  let nuse = 255
end
let x = codes[0,nuse]
let y = delays[0,nuse]
let npts = nuse + 1
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm) * (y - ym)) / mean((x - xm) ^ 2)
let dev = y - ym - gain * (x - xm)
let ca = 2 * mean(dev * cos(2 * pi * x / npts))
let sa = 2 * mean(dev * sin(2 * pi * x / npts))
let nlfund = sqrt(ca ^ 2 + sa ^ 2)

* code step on every edge
* The code toggles between two values 2 ns after each out rising edge, so every
* edge must show the static delay of the code that was set before it.
let stepok = 1
let worst = 0
foreach pair 0 1 2
  let ca0 = 0
  let cb0 = 255
  if $pair = 1
    let ca0 = 127
    let cb0 = 128
  end
  if $pair = 2
    let ca0 = 255
    let cb0 = 0
  end
  let da = delays[ca0]
  let db = delays[cb0]
  let tswitch = tin + da + 2e-9
  let width = period + db - da - 50e-12
  let hold = 2 * period
  let a7 = $vsup * (floor(ca0 / 128) % 2)
  let b7 = $vsup * (floor(cb0 / 128) % 2)
  let a6 = $vsup * (floor(ca0 / 64) % 2)
  let b6 = $vsup * (floor(cb0 / 64) % 2)
  let a5 = $vsup * (floor(ca0 / 32) % 2)
  let b5 = $vsup * (floor(cb0 / 32) % 2)
  let a4 = $vsup * (floor(ca0 / 16) % 2)
  let b4 = $vsup * (floor(cb0 / 16) % 2)
  let a3 = $vsup * (floor(ca0 / 8) % 2)
  let b3 = $vsup * (floor(cb0 / 8) % 2)
  let a2 = $vsup * (floor(ca0 / 4) % 2)
  let b2 = $vsup * (floor(cb0 / 4) % 2)
  let a1 = $vsup * (floor(ca0 / 2) % 2)
  let b1 = $vsup * (floor(cb0 / 2) % 2)
  let a0 = $vsup * (floor(ca0 / 1) % 2)
  let b0 = $vsup * (floor(cb0 / 1) % 2)
  alter @vc7[pulse] = [ $&a7 $&b7 $&tswitch 50p 50p $&width $&hold ]
  alter @vc6[pulse] = [ $&a6 $&b6 $&tswitch 50p 50p $&width $&hold ]
  alter @vc5[pulse] = [ $&a5 $&b5 $&tswitch 50p 50p $&width $&hold ]
  alter @vc4[pulse] = [ $&a4 $&b4 $&tswitch 50p 50p $&width $&hold ]
  alter @vc3[pulse] = [ $&a3 $&b3 $&tswitch 50p 50p $&width $&hold ]
  alter @vc2[pulse] = [ $&a2 $&b2 $&tswitch 50p 50p $&width $&hold ]
  alter @vc1[pulse] = [ $&a1 $&b1 $&tswitch 50p 50p $&width $&hold ]
  alter @vc0[pulse] = [ $&a0 $&b0 $&tswitch 50p 50p $&width $&hold ]
  let tstop = tin + 3 * period + db + 0.5e-9
  tran 1p $&tstop 0 10p
  meas tran dstep1 trig v(in) val=$vhalf rise=1 targ v(out) val=$vhalf rise=1
  meas tran dstep2 trig v(in) val=$vhalf rise=2 targ v(out) val=$vhalf rise=2
  meas tran dstep3 trig v(in) val=$vhalf rise=3 targ v(out) val=$vhalf rise=3
  meas tran dstep4 trig v(in) val=$vhalf rise=4 targ v(out) val=$vhalf rise=4
  let errs = vector(4)
  let errs[0] = abs(dstep1 - da)
  let errs[1] = abs(dstep2 - db)
  let errs[2] = abs(dstep3 - da)
  let errs[3] = abs(dstep4 - db)
  let werr = vecmax(errs)
  set werr = "$&werr"
  set tranplot = $curplot
  setplot const
  destroy $tranplot
  if $werr > worst
    let worst = $werr
  end
end
if worst > 1e-12
  let stepok = 0
end

* supply current at 64 MHz, code 128
alter @vc7[pulse] = [ $vsup $vsup 0 50p 50p 1u 2u ]
alter @vc6[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vc5[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vc4[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vc3[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vc2[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vc1[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vc0[pulse] = [ 0 0 0 50p 50p 1u 2u ]
let tfrom = tin + period - 1e-9
let tto = tfrom + period
let tend = tto + 0.1e-9
tran 1p $&tend 0 10p
meas tran iavg avg i(vdut) from=$&tfrom to=$&tto
let dtcua = abs(iavg) * 1e6
set ival = "$&dtcua"
set tranplot = $curplot
setplot const
destroy $tranplot

let rangeps = rng * 1e12
if missing > 0
  echo "Error: $&missing codes gave no edge within 3.8 ns"
  let rangeps = 0
end
let lsbps = lsb * 1e12
let delay0ps = d0 * 1e12
let inlps = inl * 1e12
let nlfundps = nlfund * 1e12
let worstps = worst * 1e12
echo range_ps = $&rangeps
echo lsb_ps = $&lsbps
echo delay0_ps = $&delay0ps
echo inl_ps = $&inlps
echo codes_in_use = $&nuse
echo nl_fund_ps = $&nlfundps
echo monotonic = $&monotonic
echo code_step_err_ps = $&worstps
echo code_step_ok = $&stepok
echo dtc_ua = $ival
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
