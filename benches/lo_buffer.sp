lo buffer, i and q into 100 fF each side

.param fin=1.736e9
.param period={1/fin}
.param edge=60p

vloi avdd_loi 0 {vdd}
vloq avdd_loq 0 {vdd}
vdiv avdd_div 0 {vdd}
vbias avdd_bias 0 {vdd}

* reference currents from the bias block
xbias avdd_bias 0 nc_ring nc_buf ib_div2 ib_loi ib_loq nc_div nc_cp bias

* cml clock, 0.4 V per side at avdd - 0.3 V through 100 ohm
vinp clkp 0 pulse({vdd-0.5} {vdd-0.1} 0 {edge} {edge} {period/2-edge} {period})
vinn clkn 0 pulse({vdd-0.1} {vdd-0.5} 0 {edge} {edge} {period/2-edge} {period})
rinp clkp inp 100
rinn clkn inn 100

* 868 MHz quadrature drive
xdiv avdd_div 0 inp inn ib_div2 ip in qp qn div2

xdut avdd_loi 0 ip in ib_loi outp outn lo_buffer
xdutq avdd_loq 0 qp qn ib_loq outqp outqn lo_buffer

* lo port load
cloip outp 0 100f
cloin outn 0 100f
cloqp outqp 0 100f
cloqn outqn 0 100f

.control
tran 2p 45n 0 4p
let di = v(outp) - v(outn)
let dq = v(outqp) - v(outqn)
meas tran ta when di=0 rise=1 td=30n
meas tran tb when di=0 rise=11 td=30n
meas tran tf when di=0 fall=1 td=$&ta
let tout = (tb - ta) / 10
let duty = 100 * (tf - ta) / tout
meas tran swing max di from=ta to=tb
meas tran swingq max dq from=ta to=tb
meas tran iavg avg i(vloi) from=ta to=tb
let ima = -1e3 * iavg
meas tran tq when dq=0 rise=1 td=$&ta
let qerr = abs(360 * (tq - ta) / tout - 90)
echo "swing_v = $&swing"
echo "swing_q_v = $&swingq"
echo "duty_pct = $&duty"
echo "lo_quad_error_deg = $&qerr"
echo "avdd_ma = $&ima"
.endc

.end
