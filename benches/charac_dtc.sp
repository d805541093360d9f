charac dtc: rising delay from in to out at every code, and its vcore pushing at code 128

.param delta=25m edge=200p step=20p

* the dtc rail moves alone, so the pushing holds no driver delay
vdtc vdtc 0 {vcore}
vlogic logic 0 {vcore}

* divider output stand-in, one rising edge from rest
vclock clock_source 0 pwl(0 0 {edge} 0 {edge+50p} {vcore})
rclock clock_source clock_pad 100
xdrive in clock_pad logic 0 sg13g2_buf_2

* code bits, static for each edge
vd7 c7 0 0
vd6 c6 0 0
vd5 c5 0 0
vd4 c4 0 0
vd3 c3 0 0
vd2 c2 0 0
vd1 c1 0 0
vd0 c0 0 0
rd7 c7 d7 1k
rd6 c6 d6 1k
rd5 c5 d5 1k
rd4 c4 d4 1k
rd3 c3 d3 1k
rd2 c2 d2 1k
rd1 c1 d1 1k
rd0 c0 d0 1k

xdut vdtc 0 in d7 d6 d5 d4 d3 d2 d1 d0 out dtc

* pfd input, sampler trim delay and logic clock
cload out 0 20f
xload sink out logic 0 sg13g2_inv_2

.csparam rail={vcore}
.csparam half={vcore/2}
.csparam delta={delta}
.csparam edge={edge}
.csparam tstep={step}

.control
set filetype=binary

* both ends first, to size every other run, each kept as its own record
let stop = edge + 4e-9
let ends = vector(2)
foreach code 0 255
  let value = $code
  alter vd7 dc = rail * floor(value / 128)
  alter vd6 dc = rail * (floor(value / 64) % 2)
  alter vd5 dc = rail * (floor(value / 32) % 2)
  alter vd4 dc = rail * (floor(value / 16) % 2)
  alter vd3 dc = rail * (floor(value / 8) % 2)
  alter vd2 dc = rail * (floor(value / 4) % 2)
  alter vd1 dc = rail * (floor(value / 2) % 2)
  alter vd0 dc = rail * (value % 2)
  tran $&tstep $&stop 0 $&tstep
  meas tran finish when v(out)=$&half rise=1
  set finish = "$&finish"
  write charac_dtc_code{$code}.raw v(in) v(out)
  set run = $curplot
  setplot const
  destroy $run
  let ends[floor(value / 255)] = $finish
end

let code = 1
while code < 255
  let stop = ends[0] + (ends[1] - ends[0]) * code / 255 + 0.15e-9
  alter vd7 dc = rail * floor(code / 128)
  alter vd6 dc = rail * (floor(code / 64) % 2)
  alter vd5 dc = rail * (floor(code / 32) % 2)
  alter vd4 dc = rail * (floor(code / 16) % 2)
  alter vd3 dc = rail * (floor(code / 8) % 2)
  alter vd2 dc = rail * (floor(code / 4) % 2)
  alter vd1 dc = rail * (floor(code / 2) % 2)
  alter vd0 dc = rail * (code % 2)
  tran $&tstep $&stop 0 $&tstep
  set name = "$&code"
  write charac_dtc_code{$name}.raw v(in) v(out)
  set run = $curplot
  setplot const
  destroy $run
  let code = code + 1
end

* pushing at code 128
alter vd7 dc = rail
alter vd6 dc = 0
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
let stop = ends[0] + (ends[1] - ends[0]) * 0.6 + 0.15e-9
foreach side low high
  if $side = low
    alter vdtc dc = rail - delta
  else
    alter vdtc dc = rail + delta
  end
  tran $&tstep $&stop 0 $&tstep
  write charac_dtc_push_{$side}.raw v(in) v(out)
  set run = $curplot
  setplot const
  destroy $run
end
.endc
.end
