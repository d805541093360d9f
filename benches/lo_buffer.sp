lo buffers, i and q into 100 fF each side

.param fin=1.9e9
.param period={1/fin}
.param edge=40p

vloi avdd_loi 0 {vdd}
vloq avdd_loq 0 {vdd}
vdiv avdd_div 0 {vdd}
vbias avdd_bias 0 {vdd}

* reference currents from the bias block
xbias avdd_bias 0 nc_ring nc_buf ib_div2 ib_loi ib_loq nc_div nc_cp bias

* vco_buffer output
* Its 0.7 mA tail is steered into two 640 ohm rppd loads from a common node about
* 1 V below avdd, so the source is that swing behind the same rppd.
vsrcp srcp 0 pulse({vdd-1.45} {vdd-1.0} 0 {edge} {edge} {period/2-edge} {period})
vsrcn srcn 0 pulse({vdd-1.0} {vdd-1.45} 0 {edge} {edge} {period/2-edge} {period})
xrsrcp srcp inp 0 rppd w=1e-6 l=2.2e-6
xrsrcn srcn inn 0 rppd w=1e-6 l=2.2e-6
cbufp inp 0 10f
cbufn inn 0 10f

* divider input on the same nets, 150 fF coupled into about 25 fF of base and wire
xcdivp inp 0 cap_cmim w=4e-6 l=4e-6
xcdivn inn 0 cap_cmim w=4e-6 l=4e-6

xdiv avdd_div 0 inp inn ib_div2 ip in qp qn div2

xdut avdd_loi 0 ip in ib_loi outp outn lo_buffer
xdutq avdd_loq 0 qp qn ib_loq outqp outqn lo_buffer

* lo port load
cloip outp 0 100f
cloin outn 0 100f
cloqp outqp 0 100f
cloqn outqn 0 100f

.control
set num_threads=1
let qworst = 0
let sworst = 10
let imax = 0
foreach fin 1.52e9 1.7366e9 1.9e9
  alterparam fin = $fin
  reset
  * 8 ps steps read the quadrature within 0.011 degree of 4 ps steps and each peak up to 1.4 mV low
  tran 1p 48n 0 8p
  let di = v(outp) - v(outn)
  let dq = v(outqp) - v(outqn)

  * output period over ten cycles
  meas tran ta when di=0 rise=1 td=30n
  meas tran tb when di=0 rise=11 td=30n
  let tout = (tb - ta) / 10

  * q a quarter period after i on both edges, and the least peak of each cycle
  let k = 1
  while k < 11
    meas tran ti when di=0 rise=$&k td=30n
    meas tran tq when dq=0 rise=1 td=$&ti
    meas tran tif when di=0 fall=$&k td=30n
    meas tran tqf when dq=0 fall=1 td=$&tif
    let qr = abs(360 * (tq - ti) / tout - 90)
    let qf = abs(360 * (tqf - tif) / tout - 90)
    if qr > qworst
      let qworst = qr
    end
    if qf > qworst
      let qworst = qf
    end
    let tend = ti + tout
    meas tran ihigh max di from=$&ti to=$&tend
    meas tran ilow min di from=$&ti to=$&tend
    meas tran qhigh max dq from=$&ti to=$&tend
    meas tran qlow min dq from=$&ti to=$&tend
    let peaks = vector(4)
    let peaks[0] = ihigh
    let peaks[1] = -ilow
    let peaks[2] = qhigh
    let peaks[3] = -qlow
    if vecmin(peaks) < sworst
      let sworst = vecmin(peaks)
    end
    let k = k + 1
  end

  meas tran iavg avg i(vloi) from=ta to=tb
  if -1e3 * iavg > imax
    let imax = -1e3 * iavg
  end
end
echo "quad_error_deg = $&qworst"
echo "swing_v = $&sworst"
echo "avdd_ma = $&imax"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
