ref_buffer testbench

vsup vcore 0 {vcore}
vsine vsin 0 {vcore}
vsquare vsq 0 {vcore}

* sine reference, 0.6 V peak
vref src 0 sin(0 0.6 64meg 1n)
rsrc src ref 50
xsine vsin 0 ref out ref_buffer

* square reference, a kit buffer squaring a sine
vclk clk 0 sin({vcore/2} {vcore/2} 64meg 1n)
xdrv sqsrc clk vcore 0 sg13g2_buf_2
rsq sqsrc refsq 50
xsq vsq 0 refsq outsq ref_buffer

* out drives the pfd reference input, taken as 20 fF plus one sg13g2_inv_2
cload out 0 20f
xload sink out vcore 0 sg13g2_inv_2
cloadsq outsq 0 20f
xloadsq sinksq outsq vcore 0 sg13g2_inv_2

.control
set num_threads=1
op
let vh = v(vcore) / 2
set vhalf = "$&vh"

* the square input needs about five coupling time constants to centre itself
tran 1p 380n 0 10p
let period = 15.625e-9
meas tran tref when v(ref)=0 rise=1 td=330n
meas tran trefsq when v(refsq)=$vhalf rise=1 td=330n
set tsin = "$&tref"
set tsq = "$&trefsq"
meas tran tout when v(out)=$vhalf rise=1 td=$tsin
meas tran tfall when v(out)=$vhalf fall=1 td=$tsin
meas tran toutsq when v(outsq)=$vhalf rise=1 td=$tsq
meas tran tfallsq when v(outsq)=$vhalf fall=1 td=$tsq
meas tran iavg avg i(vsine) from=330n to=345.625n
meas tran iavgsq avg i(vsquare) from=330n to=345.625n

let delayps = (tout - tref) * 1e12
let dutypct = 100 * (tfall - tout) / period
let refua = abs(iavg) * 1e6
let delaysqps = (toutsq - trefsq) * 1e12
let dutysqpct = 100 * (tfallsq - toutsq) / period
let refsqua = abs(iavgsq) * 1e6
echo delay_ps = $&delayps
echo duty_pct = $&dutypct
echo ref_ua = $&refua
echo delay_sq_ps = $&delaysqps
echo duty_sq_pct = $&dutysqpct
echo ref_sq_ua = $&refsqua
.endc
.end
