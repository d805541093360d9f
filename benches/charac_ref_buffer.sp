charac ref_buffer: rising delay from the ref pin to its output, and its vcore pushing

.param period=15.625n delta=25m step=10p

vbuffer vbuffer 0 {vcore}
vlogic logic 0 {vcore}

* 64 MHz cmos reference through 50 ohm; it rests at mid-level so the coupling capacitor starts centred
vref ref_source 0 pwl(0 {vcore/2} 1n {vcore/2} 1.1n 0 {1n+period/2} 0 {1.1n+period/2} {vcore}
+ {1n+period} {vcore} {1.1n+period} 0) r=1.1n
rref ref_source ref 50

xdut vbuffer 0 ref ref_out ref_buffer

* pfd reference input and sampler data trim
cload ref_out 0 20f
xload sink ref_out logic 0 sg13g2_inv_2

.csparam rail={vcore}
.csparam delta={delta}
.csparam period={period}
.csparam tstep={step}

.control
set filetype=binary
let stop = 1.1e-9 + period / 2 + 4e-9
foreach side nominal low high
  if $side = low
    alter vbuffer dc = rail - delta
  end
  if $side = high
    alter vbuffer dc = rail + delta
  end
  tran $&tstep $&stop 0 $&tstep
  write charac_ref_buffer_{$side}.raw v(ref) v(ref_out)
  set run = $curplot
  setplot const
  destroy $run
end
.endc
.end
