divider reach: a fixed ratio at the top of the frequencies that band search reads

.param fin=4.2e9
* three start-up cycles, then 20 output cycles of N = 27
.param tstop={40n + 23*27/fin}

* supplies, and ib_div as the bias block gives it at ss, -40 C and 2.375 V (its operating point into
* the divider's diode), because the bias block and the divider together found no operating point there
.param ibdiv=36.0u
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
iib avdd ib {ibdiv}

* vco_buffer output as the divider sees it: 640 ohm loads and 100 fF a side of div2, divider and wire
vsp sp 0 sin({vdd-1.1} 0.225 {fin} 0 0 0)
vsn sn 0 sin({vdd-1.1} 0.225 {fin} 0 0 180)
rsp sp inp 640
rsn sn inn 640
csp inp 0 100f
csn inn 0 100f

* p = 11, the middle of the loop's 24 to 29
vp3 p3 0 {vcore}
vp2 p2 0 0
vp1 p1 0 {vcore}
vp0 p0 0 {vcore}

xdut avdd vcore 0 inp inn ib p3 p2 p1 p0 out divider

* dtc input as the load
xload outb out vcore 0 sg13g2_inv_2
cload out 0 10f

.tran 5p {tstop} 0 {0.04/fin}

.control
set noaskquit
set num_threads=1
run

* input period and threshold
let vdiff = v(inp) - v(inn)
meas tran ta when vdiff=0 rise=20
meas tran tb when vdiff=0 rise=60
let tin = (tb - ta) / 40
meas tran vcmeas find v(vcore) at=1n
let vth = vcmeas / 2

* rising edges of out after the start-up; a divider that stops leaves the search short
let tread = 40n
let errs = 0
let found = 0
let tprev = 0
let k = 1
let more = 1
while more
  let te = -1
  meas tran te when v(out)=vth rise=$&k td=$&tread
  if te gt 0
    if found gt 0
      let cycles = (te - tprev) / tin
      if abs(cycles - 27) gt 0.25
        let errs = errs + 1
        echo "cycle $&found: counted $&cycles"
      end
    end
    let tprev = te
    let found = found + 1
  else
    let more = 0
  end
  let k = k + 1
  if k gt 40
    let more = 0
  end
end
let counted = found - 1
if counted lt 0
  let counted = 0
end
if counted lt 20
  let errs = errs + 20 - counted
end

echo "cycles_counted = $&counted"
echo "ratio_errors = $&errs"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
