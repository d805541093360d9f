cp bench: pump currents, matching, leakage and charge per pulse

.param enable=1 scale_high=0 scale_low=1 precharge=1 discharge=0

vavdd avdd 0 {vdd}
vbias_rail bias_rail 0 {vdd}
vcore vcore 0 {vcore}
vlogic logic 0 {vcore}
vhigh high 0 {vcore}
ven en 0 {enable*vcore}
vscale1 scale1 0 {scale_high*vcore}
vscale0 scale0 0 {scale_low*vcore}
vpre pre 0 {precharge*vcore}
vdis dis 0 {discharge*vcore}

* bias block outputs, on their own rail so cp_ua counts the pump alone
iib_up bias_rail ib_up 50u
iib_dn bias_rail ib_dn 50u
iib_pulse bias_rail ib_pulse 50u
iib_window bias_rail ib_window 50u

* vctrl held by sources, swept for matching
vsweep sweep 0 1.85
vup_meter sweep vctrl_up 0
vdn_meter sweep vctrl_dn 0
vpulse_meter sweep vctrl_pulse 0

* up held on, dn held on
xup_case avdd vcore 0 high 0 scale1 scale0 en 0 0 ib_up vctrl_up cp
xdn_case avdd vcore 0 0 high scale1 scale0 en 0 0 ib_dn vctrl_dn cp

* precharge and discharge into the loop filter, pump idle
xwindow_case avdd vcore 0 0 0 scale1 scale0 0 pre dis ib_window vctrl_window cp
xwindow_filter vctrl_window 0 lpf

* pulsed pump: 1 ns up at 2 ns, 1 ns dn at 12 ns, then both for 0.8 ns as at lock
vup_source up_source 0 pwl(0 0 2n 0 2.08n {vcore} 3n {vcore} 3.08n 0 30n 0 30.08n {vcore} 30.8n {vcore} 30.88n 0)
vdn_source dn_source 0 pwl(0 0 12n 0 12.08n {vcore} 13n {vcore} 13.08n 0 30n 0 30.08n {vcore} 30.8n {vcore} 30.88n 0)
rup_source up_source up_pad 100
rdn_source dn_source dn_pad 100
xup_driver up up_pad logic 0 sg13g2_buf_2
xdn_driver dn dn_pad logic 0 sg13g2_buf_2
vpulse_avdd pulse_avdd 0 {vdd}
xpulse_case pulse_avdd vcore 0 up dn scale1 scale0 en 0 0 ib_pulse vctrl_pulse cp

* at fast the shifter latches leave Newton without an operating point unless every node has a 1 Tohm shunt, which adds under 3 pA to leak_na
.options rshunt=1e12

.control
set noaskquit

* currents at the window centre
op
let iup_ua = -1e6 * i(vup_meter)
let idn_ua = 1e6 * i(vdn_meter)
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
let precharge_v = v(vctrl_window)
echo "precharge_v = $&precharge_v"

* matching and currents over the window at every scale
let top = v(avdd) - 0.25
let step = (top - 1.3) / 6
let near = v(avdd) - 0.05
set top = "$&top"
set step = "$&step"
set near = "$&near"
let core = v(high)
set core = "$&core"
foreach code 0 1 2 3
  if $code = 0
    alter vscale1 dc = 0
    alter vscale0 dc = 0
  end
  if $code = 1
    alter vscale1 dc = 0
    alter vscale0 dc = $core
  end
  if $code = 2
    alter vscale1 dc = $core
    alter vscale0 dc = 0
  end
  if $code = 3
    alter vscale1 dc = $core
    alter vscale0 dc = $core
  end
  dc vsweep 1.3 $top $step
  let up_sweep = -i(vup_meter)
  let dn_sweep = i(vdn_meter)
  let mismatch = 200 * abs(up_sweep - dn_sweep) / (up_sweep + dn_sweep)
  let mismatch_pct = vecmax(mismatch)
  echo "mismatch_pct = $&mismatch_pct"
  let point = 0
  while point < length(up_sweep)
    let up_ua = 1e6 * up_sweep[point]
    let dn_ua = 1e6 * dn_sweep[point]
    let vctrl_v = v(sweep)[point]
    echo "vctrl_v_{$&point} = $&vctrl_v"
    echo "iup_ua_scale{$code}_{$&point} = $&up_ua"
    echo "idn_ua_scale{$code}_{$&point} = $&dn_ua"
    let point = point + 1
  end

  * up current above the window, as a share of its value at the top, for the model's ceiling
  dc vsweep $top $near 0.05
  let up_ceiling = -i(vup_meter)
  let point = 1
  while point < length(up_ceiling)
    let share = up_ceiling[point] / up_ceiling[0]
    echo "up_share_scale{$code}_{$&point} = $&share"
    let point = point + 1
  end
end

* standby leakage over the window, both switches asked on
alterparam scale_high = 0
alterparam scale_low = 0
alterparam enable = 0
alterparam precharge = 0
alterparam discharge = 1
reset
op
let discharge_mv = 1e3 * v(vctrl_window)
echo "discharge_mv = $&discharge_mv"
dc vsweep 1.3 $top $step
let leak_up = abs(i(vup_meter))
let leak_dn = abs(i(vdn_meter))
let leak_na = 1e9 * vecmax((leak_up + leak_dn + abs(leak_up - leak_dn)) / 2)
echo "leak_na = $&leak_na"

* charge per pulse
alterparam scale_low = 1
alterparam enable = 1
alterparam precharge = 1
alterparam discharge = 0
reset
* a 20 ps limit in place of 5 ps moved each charge by at most 0.3 fC
tran 5p 46n 0 20p
meas tran baseline avg i(vpulse_meter) from=20n to=29n
meas tran charge_up integ i(vpulse_meter) from=1.5n to=11.5n
meas tran charge_dn integ i(vpulse_meter) from=11.5n to=21.5n
meas tran charge_lock integ i(vpulse_meter) from=29.5n to=39.5n
meas tran supply avg i(vpulse_avdd) from=30n to=45.625n
let q_up = -1e15 * (charge_up - 10n * baseline)
let q_dn = 1e15 * (charge_dn - 10n * baseline)
let q_lock = -1e15 * (charge_lock - 10n * baseline)
let charge_mismatch_fc = q_up - q_dn
let cp_ua = -1e6 * supply
echo "charge_up_fc = $&q_up"
echo "charge_dn_fc = $&q_dn"
echo "charge_mismatch_fc = $&charge_mismatch_fc"
echo "lock_charge_fc = $&q_lock"
echo "cp_ua = $&cp_ua"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
