ref_buffer testbench

.subckt ref_load vcore vss in
xhigh high vcore vss sg13g2_tiehi
xflop q qn in high high vcore vss sg13g2_dfrbp_1
xtrimp slope in vcore vcore sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtrimn slope in vss vss sg13_lv_nmos w=2.3u l=0.13u ad=0.782p as=0.782p pd=5.28u ps=5.28u
cslope slope vss 120f
xroot clk in vcore vss sg13g2_buf_2
cclk clk vss 50f
cwire in vss 30f
.ends ref_load

vsup vcore 0 {vcore}
vsine vsin 0 {vcore}
vsquare vsq 0 {vcore}
vhigh vsinh 0 {vcore+0.01}
vlow vsinl 0 {vcore-0.01}

* sine reference, 0.6 V peak
vref src 0 sin(0 0.6 64meg 1n)
rsrc src ref 50
xsine vsin 0 ref out ref_buffer

* the same sine into copies on a supply 10 mV high and 10 mV low
vrefh srch 0 sin(0 0.6 64meg 1n)
rsrch srch refh 50
xsineh vsinh 0 refh outh ref_buffer
vrefl srcl 0 sin(0 0.6 64meg 1n)
rsrcl srcl refl 50
xsinel vsinl 0 refl outl ref_buffer

* square reference, a kit buffer squaring a sine
vclk clk 0 sin({vcore/2} {vcore/2} 64meg 1n)
xdrv sqsrc clk vcore 0 sg13g2_buf_2
rsq sqsrc refsq 50
xsq vsq 0 refsq outsq ref_buffer

* each output drives the pfd reference input and the clock root of the logic
xload vcore 0 out ref_load
xloadh vcore 0 outh ref_load
xloadl vcore 0 outl ref_load
xloadsq vcore 0 outsq ref_load

.control
set num_threads=1
op
let vh = v(vcore) / 2
let vhh = v(vsinh) / 2
let vhl = v(vsinl) / 2
set vhalf = "$&vh"
set vhalfh = "$&vhh"
set vhalfl = "$&vhl"

* The square input centres itself on the coupling capacitor with a time constant of about 4.5
* cycles, and its delay still rises by about 3 ps a cycle after 180 ns.
tran 1p 200n 0 20p
let period = 15.625e-9
meas tran tref when v(ref)=0 rise=1 td=180n
meas tran trefsq when v(refsq)=$vhalf rise=1 td=180n
set tsin = "$&tref"
set tsq = "$&trefsq"
meas tran tout when v(out)=$vhalf rise=1 td=$tsin
meas tran tfall when v(out)=$vhalf fall=1 td=$tsin
meas tran toutsq when v(outsq)=$vhalf rise=1 td=$tsq
meas tran tfallsq when v(outsq)=$vhalf fall=1 td=$tsq
meas tran iavg avg i(vsine) from=180n to=195.625n

* delay push, squarer alone and whole path
* Each is the mean over the last four cycles, because with 20 ps steps a single cycle reads
* within 25 ps/V of it, against 10 ps/V with 10 ps steps.
let squarershift = 0
let pathshift = 0
foreach back 0 1 2 3
  let tcycle = 180e-9 - $back * period
  meas tran trefh when v(refh)=0 rise=1 td=$&tcycle
  meas tran trefl when v(refl)=0 rise=1 td=$&tcycle
  set trefh = "$&trefh"
  set trefl = "$&trefl"
  meas tran tckh when v(xsineh.ck)=$vhalfh rise=1 td=$trefh
  meas tran tckl when v(xsinel.ck)=$vhalfl rise=1 td=$trefl
  meas tran touth when v(outh)=$vhalfh rise=1 td=$trefh
  meas tran toutl when v(outl)=$vhalfl rise=1 td=$trefl
  let squarershift = squarershift + (tckh - trefh) - (tckl - trefl)
  let pathshift = pathshift + (touth - trefh) - (toutl - trefl)
end
let squarerpush = abs(squarershift) / 4 / 0.02 * 1e12
let pathpush = abs(pathshift) / 4 / 0.02 * 1e12

let delayps = (tout - tref) * 1e12
let delaysqps = (toutsq - trefsq) * 1e12
let dutysin = 100 * (tfall - tout) / period
let dutysq = 100 * (tfallsq - toutsq) / period
let duty = dutysin
if abs(dutysq - 50) > abs(dutysin - 50)
  let duty = dutysq
end
let refua = abs(iavg) * 1e6
echo "delay_ps = $&delayps"
echo "delay_square_ps = $&delaysqps"
echo "duty_pct = $&duty"
echo "duty_sine_pct = $&dutysin"
echo "duty_square_pct = $&dutysq"
echo "squarer_push_ps_per_v = $&squarerpush"
echo "path_push_ps_per_v = $&pathpush"
echo "vcore_ua = $&refua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
