pfd bench: reset width, sampler offset, trim delay, enable and lock window

.param skew=0 en_rise=8n first=2n

vcore vcore 0 {vcore}
vlogic logic 0 {vcore}

* enable, low through the first pair of edges
ven en 0 pwl(0 0 {en_rise} 0 {en_rise+0.1n} {vcore})

* stimulus
* pulse widths stay off the half period, because ngspice stalled on that breakpoint
vref_source ref_source 0 pulse(0 {vcore} {first} 80p 80p 7.5n 15.625n)
vdiv_source div_source 0 pulse(0 {vcore} {first+skew} 80p 80p 7.5n 15.625n)
rref_source ref_source ref_pad 100
rdiv_source div_source div_pad 100
xref_driver ref ref_pad logic 0 sg13g2_buf_1
xdiv_driver div div_pad logic 0 sg13g2_buf_1

* trim code, 128 for two edges, then 0, then 255
vtrim7 trim7 0 pwl(0 {vcore} 25n {vcore} 25.1n 0 40n 0 40.1n {vcore})
vtrim6 trim6 0 pwl(0 0 40n 0 40.1n {vcore})
vtrim5 trim5 0 pwl(0 0 40n 0 40.1n {vcore})
vtrim4 trim4 0 pwl(0 0 40n 0 40.1n {vcore})
vtrim3 trim3 0 pwl(0 0 40n 0 40.1n {vcore})
vtrim2 trim2 0 pwl(0 0 40n 0 40.1n {vcore})
vtrim1 trim1 0 pwl(0 0 40n 0 40.1n {vcore})
vtrim0 trim0 0 pwl(0 0 40n 0 40.1n {vcore})

xdut vcore 0 ref div trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en up dn early window pfd

* pump at scale 1 with vctrl held at the window centre
vavdd avdd 0 {vdd}
vbias_rail bias_rail 0 {vdd}
iib bias_rail ib 50u
vcentre centre 0 {0.74*vdd}
vpump_meter centre vctrl 0
xpump avdd logic 0 up dn 0 logic logic 0 0 ib vctrl cp

* every node of the typ operating point as a hint, because without one each of the 23 runs took
* about 1660 iterations at typ (Newton and both gmin searches fail before source stepping); the
* hinted runs read the same point at every corner within 3 mV on the idle pump's cascode sources
.include benches/pfd_hints.spice

.control
set noaskquit
set num_threads=1

* pulses, current and trim delay
tran 5p 52n
let half = v(logic)[0] / 2
meas tran up_width trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran dn_width trig v(dn) val=$&half rise=1 targ v(dn) val=$&half fall=1
meas tran up_held max v(up) from=0 to=8n
meas tran dn_held max v(dn) from=0 to=8n
meas tran window_settle trig v(ref) val=$&half rise=2 targ v(window) val=$&half rise=1
meas tran pfd_current avg i(vcore) from=9n to=24.625n
meas tran delay_mid trig v(div) val=$&half rise=2 targ v(xdut.div_late) val=$&half rise=2
meas tran delay_min trig v(div) val=$&half rise=3 targ v(xdut.div_late) val=$&half rise=3
meas tran delay_max trig v(div) val=$&half rise=4 targ v(xdut.div_late) val=$&half rise=4
let min_pulse_ps = 1e12 * (up_width + dn_width - abs(up_width - dn_width)) / 2
let trim_span_ps = 1e12 * (delay_max - delay_min)
let trim_step_ps = trim_span_ps / 255
let pfd_ua = -1e6 * pfd_current
let mid_ps = 1e12 * delay_mid
echo "min_pulse_ps = $&min_pulse_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_span_ps = $&trim_span_ps"
echo "pfd_ua = $&pfd_ua"
echo "trim_delay_mid_ps = $&mid_ps"
let held_v = (up_held + dn_held + abs(up_held - dn_held)) / 2
let window_settle_ps = 1e12 * window_settle
echo "held_v = $&held_v"
echo "window_settle_ps = $&window_settle_ps"

* pump charge near zero phase error, to show there is no dead zone
meas tran charge_zero integ i(vpump_meter) from=17n to=32n
set charge_zero = "$&charge_zero"
* the two skewed runs time no edge, so they take the pfd_cp bench's 20 ps step
alterparam skew = 50p
reset
tran 5p 32n 0 20p
meas tran charge_late integ i(vpump_meter) from=17n to=32n
set charge_late = "$&charge_late"
alterparam skew = -50p
reset
tran 5p 32n 0 20p
meas tran charge_early integ i(vpump_meter) from=17n to=32n
let zero_charge_fc = -1e15 * $charge_zero
let pump_gain_ua = 1e6 * (charge_early - $charge_late) / 100p
echo "zero_charge_fc = $&zero_charge_fc"
echo "pump_gain_ua = $&pump_gain_ua"

* sampler decision point at code 128, by bisection on the skew
* The bracket of +-125 ps gives the 0.98 ps grid of a +-500 ps search in two runs fewer, and an
* offset outside it reads about 125 ps, past the row's limit. The deck rests at its operating
* point until the first edge, so these runs place that edge at 0.5 ns.
alterparam first = 0.5n
set low = -125e-12
set high = 125e-12
repeat 8
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alterparam skew = $trial
  reset
  tran 5p 2.5n
  let decision = v(early)[length(v(early)) - 1]
  if decision > 0.6
    set low = "$trial"
  else
    set high = "$trial"
  end
end
let offset_ps = 1e12 * ($low + $high) / 2
let offset_abs_ps = abs(offset_ps)
echo "offset_ps = $&offset_ps"
echo "offset_abs_ps = $&offset_abs_ps"

* lock window edge on either side, by bisection on the skew with en up before the first edge
* The bracket of 225 to 825 ps gives the 9.4 ps grid of a search from 0 to 1.2 ns in one run fewer
* a side, and an edge outside it reads beyond the row's 300 to 800 ps.
alterparam first = 2n
alterparam en_rise = 0.5n
foreach sign 1 -1
  set low = 225e-12
  set high = 825e-12
  repeat 6
    let magnitude = ($low + $high) / 2
    let trial = $sign * magnitude
    set magnitude = "$&magnitude"
    set trial = "$&trial"
    alterparam skew = $trial
    reset
    tran 10p 5n
    let inside = v(window)[length(v(window)) - 1]
    if inside > 0.6
      set low = "$magnitude"
    else
      set high = "$magnitude"
    end
  end
  let window_ps = 1e12 * ($low + $high) / 2
  echo "window_ps = $&window_ps"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
