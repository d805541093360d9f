divider: ratio sequence 24 to 29 changed every output cycle, d2s duty, output delay

.param fin=1.9e9
* four start-up cycles, then each of the 20 entries of the ratio ring once (25 output edges, the
* last near 340 ns at typ), ending short of the 31 input periods that would ask for a 26th edge
.param tstop={60n + 546/fin}

* supplies, the divider on its own sources so its currents read directly
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
vdb avdd_bias 0 {vdd}
vcl vcore_logic 0 {vcore}

* 50 uA from the bias block, which sources it from avdd
iib avdd_bias ib 50u

* vco buffer output, cml at avdd - 0.3 V common mode, 0.4 V on each side, 60 ps edges
vip sp 0 pulse({vdd-0.5} {vdd-0.1} 0 60p 60p {0.5/fin-60p} {1/fin})
vin sn 0 pulse({vdd-0.1} {vdd-0.5} 0 60p 60p {0.5/fin-60p} {1/fin})
rsp sp inp 100
rsn sn inn 100

xdut avdd vcore 0 inp inn ib p3 p2 p1 p0 out divider

* dtc input as the load: an inverter plus 10 fF
xload outb out vcore_logic 0 sg13g2_inv_2
cload out 0 10f

* ratio sequence 24 25 26 27 28 29 29 24 28 26 29 25 27 24 24 29 28 27 26 25 (p = N - 16),
* one ring of flops per bit, stepped 3 ns after every rising edge of out
aout [out] [outd] adc
.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model f0 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=2.85n fall_delay=2.85n ic=0)
.model f1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=2.85n fall_delay=2.85n ic=1)
.model dac dac_bridge(out_low=0 out_high={vcore} out_undef=0 t_rise=80p t_fall=80p)

* p3 is 1 in every entry
a3_0 q3_1 outd NULL NULL q3_0 NULL f1
a3_1 q3_2 outd NULL NULL q3_1 NULL f1
a3_2 q3_3 outd NULL NULL q3_2 NULL f1
a3_3 q3_4 outd NULL NULL q3_3 NULL f1
a3_4 q3_0 outd NULL NULL q3_4 NULL f1

* p2: 0 0 0 0 1 1 1 0 1 0 1 0 0 0 0 1 1 0 0 0
a2_0 q2_1 outd NULL NULL q2_0 NULL f0
a2_1 q2_2 outd NULL NULL q2_1 NULL f0
a2_2 q2_3 outd NULL NULL q2_2 NULL f0
a2_3 q2_4 outd NULL NULL q2_3 NULL f0
a2_4 q2_5 outd NULL NULL q2_4 NULL f1
a2_5 q2_6 outd NULL NULL q2_5 NULL f1
a2_6 q2_7 outd NULL NULL q2_6 NULL f1
a2_7 q2_8 outd NULL NULL q2_7 NULL f0
a2_8 q2_9 outd NULL NULL q2_8 NULL f1
a2_9 q2_10 outd NULL NULL q2_9 NULL f0
a2_10 q2_11 outd NULL NULL q2_10 NULL f1
a2_11 q2_12 outd NULL NULL q2_11 NULL f0
a2_12 q2_13 outd NULL NULL q2_12 NULL f0
a2_13 q2_14 outd NULL NULL q2_13 NULL f0
a2_14 q2_15 outd NULL NULL q2_14 NULL f0
a2_15 q2_16 outd NULL NULL q2_15 NULL f1
a2_16 q2_17 outd NULL NULL q2_16 NULL f1
a2_17 q2_18 outd NULL NULL q2_17 NULL f0
a2_18 q2_19 outd NULL NULL q2_18 NULL f0
a2_19 q2_0 outd NULL NULL q2_19 NULL f0

* p1: 0 0 1 1 0 0 0 0 0 1 0 0 1 0 0 0 0 1 1 0
a1_0 q1_1 outd NULL NULL q1_0 NULL f0
a1_1 q1_2 outd NULL NULL q1_1 NULL f0
a1_2 q1_3 outd NULL NULL q1_2 NULL f1
a1_3 q1_4 outd NULL NULL q1_3 NULL f1
a1_4 q1_5 outd NULL NULL q1_4 NULL f0
a1_5 q1_6 outd NULL NULL q1_5 NULL f0
a1_6 q1_7 outd NULL NULL q1_6 NULL f0
a1_7 q1_8 outd NULL NULL q1_7 NULL f0
a1_8 q1_9 outd NULL NULL q1_8 NULL f0
a1_9 q1_10 outd NULL NULL q1_9 NULL f1
a1_10 q1_11 outd NULL NULL q1_10 NULL f0
a1_11 q1_12 outd NULL NULL q1_11 NULL f0
a1_12 q1_13 outd NULL NULL q1_12 NULL f1
a1_13 q1_14 outd NULL NULL q1_13 NULL f0
a1_14 q1_15 outd NULL NULL q1_14 NULL f0
a1_15 q1_16 outd NULL NULL q1_15 NULL f0
a1_16 q1_17 outd NULL NULL q1_16 NULL f0
a1_17 q1_18 outd NULL NULL q1_17 NULL f1
a1_18 q1_19 outd NULL NULL q1_18 NULL f1
a1_19 q1_0 outd NULL NULL q1_19 NULL f0

* p0: 0 1 0 1 0 1 1 0 0 0 1 1 1 0 0 1 0 1 0 1
a0_0 q0_1 outd NULL NULL q0_0 NULL f0
a0_1 q0_2 outd NULL NULL q0_1 NULL f1
a0_2 q0_3 outd NULL NULL q0_2 NULL f0
a0_3 q0_4 outd NULL NULL q0_3 NULL f1
a0_4 q0_5 outd NULL NULL q0_4 NULL f0
a0_5 q0_6 outd NULL NULL q0_5 NULL f1
a0_6 q0_7 outd NULL NULL q0_6 NULL f1
a0_7 q0_8 outd NULL NULL q0_7 NULL f0
a0_8 q0_9 outd NULL NULL q0_8 NULL f0
a0_9 q0_10 outd NULL NULL q0_9 NULL f0
a0_10 q0_11 outd NULL NULL q0_10 NULL f1
a0_11 q0_12 outd NULL NULL q0_11 NULL f1
a0_12 q0_13 outd NULL NULL q0_12 NULL f1
a0_13 q0_14 outd NULL NULL q0_13 NULL f0
a0_14 q0_15 outd NULL NULL q0_14 NULL f0
a0_15 q0_16 outd NULL NULL q0_15 NULL f1
a0_16 q0_17 outd NULL NULL q0_16 NULL f0
a0_17 q0_18 outd NULL NULL q0_17 NULL f1
a0_18 q0_19 outd NULL NULL q0_18 NULL f0
a0_19 q0_0 outd NULL NULL q0_19 NULL f1

* register outputs through kit buffers on vcore
ad3 [q3_0] [pa3] dac
ad2 [q2_0] [pa2] dac
ad1 [q1_0] [pa1] dac
ad0 [q0_0] [pa0] dac
xb3 p3 pa3 vcore_logic 0 sg13g2_buf_1
xb2 p2 pa2 vcore_logic 0 sg13g2_buf_1
xb1 p1 pa1 vcore_logic 0 sg13g2_buf_1
xb0 p0 pa0 vcore_logic 0 sg13g2_buf_1

* step held to 0.04 of an input cycle: 0.02 took 22% more points for the same counts, and 0.06
* checked four cycles fewer
.tran 5p {tstop} 0 {0.04/fin}

.control
set noaskquit
set num_threads=1
run

* input period and thresholds
let vdiff = v(inp) - v(inn)
meas tran ta when vdiff=0 rise=20
meas tran tb when vdiff=0 rise=40
let tin = (tb - ta) / 20
meas tran vcmeas find v(vcore) at=1n
let vth = vcmeas / 2

* rising edges of out
let tmax = time[length(time) - 1]
let edges = vector(64)
let nedge = 0
let tlast = 0
while (tlast + 31 * tin lt tmax) and (nedge lt 60)
  let k = nedge + 1
  meas tran te when v(out)=vth rise=$&k
  let edges[nedge] = te
  let tlast = te
  let nedge = nedge + 1
end

* every cycle against the ratio set 4.5 ns after its first edge; the first four cycles are start-up
let errs = 0
let checked = 0
let devmax = 0
let devsq = 0
let devcount = 0
let j = 4
while j lt nedge - 1
  let tp = edges[j] + 4.5e-9
  meas tran v0 find v(p0) at=$&tp
  meas tran v1 find v(p1) at=$&tp
  meas tran v2 find v(p2) at=$&tp
  meas tran v3 find v(p3) at=$&tp
  let nset = 16 + 8*(v3 gt vth) + 4*(v2 gt vth) + 2*(v1 gt vth) + (v0 gt vth)
  let cycles = (edges[j+1] - edges[j]) / tin
  let dev = abs(cycles - nset) * tin * 1e12
  if dev lt 0.25 * tin * 1e12
    let devsq = devsq + dev * dev
    let devcount = devcount + 1
    if dev gt devmax
      let devmax = dev
    end
  end
  if abs(cycles - nset) gt 0.25
    let errs = errs + 1
    echo "cycle $&j: set $&nset, counted $&cycles"
  end
  let checked = checked + 1
  let j = j + 1
end
if checked lt 20
  let errs = 999
end
if devcount lt 1
  let devcount = 1
end
let devrms = sqrt(devsq / devcount)

* d2s duty over the 4-period cycles of cell 2
let dsum = 0
let dcount = 0
let tstart = edges[4]
let tend = edges[nedge-2]
let tr = tstart
let guard = 0
while (tr lt tend) and (guard lt 400)
  let guard = guard + 1
  meas tran r1 when v(xdut.ck3)=vth rise=1 td=$&tr
  meas tran f1 when v(xdut.ck3)=vth fall=1 td=$&r1
  meas tran r2 when v(xdut.ck3)=vth rise=1 td=$&f1
  let per = (r2 - r1) / tin
  if abs(per - 4) lt 0.5
    let dsum = dsum + (f1 - r1) / (r2 - r1)
    let dcount = dcount + 1
  end
  let tr = r2 - 1e-12
end
let duty = 100 * dsum / dcount

* delay from the input edge that starts the last checked output edge, walked back stage by stage
let tout = edges[nedge-1]
let d2 = v(xdut.o2p) - v(xdut.o2n)
let d1 = v(xdut.o1p) - v(xdut.o1n)
let tw = tout - 0.6e-9
meas tran t3 when v(xdut.ckr)=vth rise=1 td=$&tw
let tw = t3 - 0.8e-9
meas tran t2 when d2=0 rise=1 td=$&tw
let tw = t2 - tin
meas tran t1 when d1=0 cross=1 td=$&tw
let tw = t1 - 0.5 * tin
meas tran t0 when vdiff=0 cross=1 td=$&tw
let delay = (tout - t0) * 1e12

* supply currents over the checked cycles
meas tran ia avg i(vdd) from=$&tstart to=$&tend
meas tran ic avg i(vcc) from=$&tstart to=$&tend
let iavdd = -ia * 1e6
let ivcore = -ic * 1e6

echo "cycles_checked = $&checked"
echo "ratio_errors = $&errs"
echo "interval_dev_ps = $&devmax"
echo "interval_rms_ps = $&devrms"
echo "duty_pct = $&duty"
echo "out_delay_ps = $&delay"
echo "iavdd_ua = $&iavdd"
echo "ivcore_ua = $&ivcore"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
