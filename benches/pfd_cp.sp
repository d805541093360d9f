pfd_cp bench: static phase offset of the pfd and pump at the loop's operating point

.param skew=0 scale_high=1 scale_low=1 lock_v={0.74*vdd}

vavdd avdd 0 {vdd}
vbias_rail bias_rail 0 {vdd}
vcore vcore 0 {vcore}
vlogic logic 0 {vcore}
vscale1 scale1 0 {scale_high*vcore}
vscale0 scale0 0 {scale_low*vcore}

* pump on from the operating point, pfd released before the first edge as the logic does
ven en 0 pwl(0 0 0.5n 0 0.6n {vcore})

* reference from the ref_buffer output stage, dtc edge from the dtc output inverter
vref_source ref_source 0 pulse(0 {vcore} 2n 80p 80p 7.5n 15.625n)
vdiv_source div_source 0 pulse(0 {vcore} {2n+skew} 80p 80p 7.5n 15.625n)
rref_source ref_source ref_pad 100
rdiv_source div_source div_pad 100
xref_driver ref ref_pad logic 0 sg13g2_buf_2
xdiv_driver div div_pad logic 0 sg13g2_buf_2
xtrim_tie trim_low logic 0 sg13g2_tielo

xpfd logic 0 ref div logic trim_low trim_low trim_low trim_low trim_low trim_low trim_low en up dn early window pfd
xpump avdd logic 0 up dn scale1 scale0 logic 0 0 ib vctrl_pump cp
iib bias_rail ib 50u

* loop filter, started at the lock voltage
vpump_meter vctrl_pump vctrl 0
xfilter vctrl 0 lpf
.ic v(vctrl)={lock_v} v(xfilter.zero)={lock_v}

* synchroniser inputs in the logic
xearly_load early_q early_qn 0 early logic logic 0 sg13g2_dfrbp_1
xwindow_load window_q window_qn 0 window logic logic 0 sg13g2_dfrbp_1

* every node of the typ operating point as a hint except the filter and vctrl_pump, whose hint
* against the .ic on vctrl left every search without a point; unhinted, each of the six runs took
* about 1930 iterations at typ
.include benches/pfd_cp_hints.spice

.control
set num_threads=1
set noaskquit

* net pump charge of the third comparison at two skews, then one secant step, at the lowest and highest scale
foreach code 0 3
  if $code = 0
    alterparam scale_high = 0
    alterparam scale_low = 0
  else
    alterparam scale_high = 1
    alterparam scale_low = 1
  end
  set skew_0 = 0
  set skew_1 = 100e-12
  foreach trial 0 1 2
    if $trial = 0
      set skew_now = "$skew_0"
    end
    if $trial = 1
      set skew_now = "$skew_1"
    end
    if $trial = 2
      let slope = ($charge_1 - $charge_0) / ($skew_1 - $skew_0)
      let next = $skew_1 - $charge_1 / slope
      set skew_2 = "$&next"
      set skew_now = "$skew_2"
    end
    alterparam skew = $skew_now
    reset
    tran 5p 47n 0 20p
    meas tran charge integ i(vpump_meter) from=31.25n to=46.875n
    set charge_{$trial} = "$&charge"
  end
  let slope = ($charge_2 - $charge_1) / ($skew_2 - $skew_1)
  let static_skew_ps = 1e12 * ($skew_2 - $charge_2 / slope)
  let static_offset_ps = abs(static_skew_ps)
  let pump_gain_ua = 1e6 * ($charge_1 - $charge_0) / ($skew_1 - $skew_0)
  echo "scale code $code: charge at zero skew $charge_0 C"
  echo "static_skew_ps = $&static_skew_ps"
  echo "static_offset_ps = $&static_offset_ps"
  echo "pump_gain_ua = $&pump_gain_ua"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
