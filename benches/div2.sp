divide-by-2, quadrature outputs into two lo buffers

.param fin=1.736e9
.param period={1/fin}
.param edge=60p

vdiv avdd_div 0 {vdd}
vlo avdd_lo 0 {vdd}
vbias avdd_bias 0 {vdd}
vclk avdd_clk 0 {vdd}

* reference currents from the bias block
xbias avdd_bias 0 nc_ring nc_buf ib_div2 ib_loi ib_loq nc_div nc_cp bias

* cml clock, 0.4 V per side at avdd - 0.3 V through 100 ohm
vinp clkp 0 pulse({vdd-0.5} {vdd-0.1} 0 {edge} {edge} {period/2-edge} {period})
vinn clkn 0 pulse({vdd-0.1} {vdd-0.5} 0 {edge} {edge} {period/2-edge} {period})
rinp clkp inp 100
rinn clkn inn 100

xdut avdd_div 0 inp inn ib_div2 ip in qp qn div2

* next stage
xloi avdd_lo 0 ip in ib_loi loip loin lo_buffer
xloq avdd_lo 0 qp qn ib_loq loqp loqn lo_buffer
cloip loip 0 100f
cloin loin 0 100f
cloqp loqp 0 100f
cloqn loqn 0 100f

.control
set fin_list = ( 1.736e9 2.3e9 )
set suffix_list = ( "" "_hi" )
let run = 0
foreach fin $fin_list
  alterparam fin = $fin
  reset
  tran 2p 45n 0 4p
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  meas tran ta when di=0 rise=1 td=30n
  meas tran tb when di=0 rise=11 td=30n
  let tout = (tb - ta) / 10
  let fout = 1e-6 / tout
  meas tran swing max di from=ta to=tb
  meas tran iavg avg i(vdiv) from=ta to=tb
  let ima = -1e3 * iavg
  let qsum = 0
  let k = 1
  while k < 11
    meas tran ti when di=0 rise=$&k td=30n
    meas tran tq when dq=0 rise=1 td=$&ti
    let phase = 360 * (tq - ti) / tout
    let qsum = qsum + abs(phase - 90)
    let k = k + 1
  end
  let qerr = qsum / 10
  if run = 0
    echo "fout_mhz = $&fout"
    echo "quad_error_deg = $&qerr"
    echo "swing_v = $&swing"
    echo "avdd_ma = $&ima"
  else
    echo "fout_hi_mhz = $&fout"
    echo "quad_error_hi_deg = $&qerr"
    echo "swing_hi_v = $&swing"
  end
  let run = run + 1
end
.endc

.end
