charac pfd: reset width at zero phase error, sampler decision point and trim step

.param period=6n bracket=400p near=400p fine=9 coarse=6 step=20p

vvcore vcore 0 {vcore}
vlogic logic 0 {vcore}

* reference buffer and dtc outputs
vref_source ref_source 0 pulse(0 {vcore} 2n 80p 80p {period/2-0.2n} {period})
vdiv_source div_source 0 pulse(0 {vcore} 2n 80p 80p {period/2-0.2n} {period})
rref_source ref_source ref_pad 100
rdiv_source div_source div_pad 100
xref_driver ref ref_pad logic 0 sg13g2_buf_2
xdiv_driver div div_pad logic 0 sg13g2_buf_2

* trim code, static for each decision
vt7 t7 0 {vcore}
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt7 t7 trim7 1k
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* released from reset, as pfd_en after pump_en
ven en_level 0 {vcore}
ren en_level en 1k

xdut vcore 0 ref div trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 en up dn early window pfd

* the synchroniser inputs in the logic
xsync early_sink early logic 0 sg13g2_inv_1
xwindow_sync window_sink window logic 0 sg13g2_inv_1

* the pump's input gates
xup_load up_sink up logic logic 0 sg13g2_and2_1
xdn_load dn_sink dn logic logic 0 sg13g2_and2_1

.csparam rail={vcore}
.csparam half={vcore/2}
.csparam period={period}
.csparam bracket={bracket}
.csparam near={near}
.csparam fine={fine}
.csparam coarse={coarse}
.csparam tstep={step}

.control
set filetype=binary

* pulse widths at zero skew, second reference edge
let stop = 2e-9 + period + 3e-9
let fine_step = tstep / 4
tran $&fine_step $&stop 0 $&fine_step
write charac_pfd_reset.raw v(ref) v(div) v(up) v(dn)
set run = $curplot
setplot const
destroy $run

* decision skew at trim codes 128, 0 and 255, by bisection
let first = 0.3e-9 + bracket
let width = period / 2 - 0.2e-9
let centre = 0
foreach code 128 0 255
  let value = $code
  alter vt7 dc = rail * floor(value / 128)
  alter vt6 dc = rail * (floor(value / 64) % 2)
  alter vt5 dc = rail * (floor(value / 32) % 2)
  alter vt4 dc = rail * (floor(value / 16) % 2)
  alter vt3 dc = rail * (floor(value / 8) % 2)
  alter vt2 dc = rail * (floor(value / 4) % 2)
  alter vt1 dc = rail * (floor(value / 2) % 2)
  alter vt0 dc = rail * (value % 2)
  * a larger code delays the sampler clock, so code 0 decides above code 128 and code 255 below
  let rounds = coarse
  let low = centre
  let high = centre + near
  if value = 255
    let low = centre - near
    let high = centre
  end
  if value = 128
    let rounds = fine
    let low = 0 - bracket
    let high = bracket
  end

  * at code 128 the two ends of the bracket must read differently, and give the sense
  if value = 128
    foreach end low high
      if $end = low
        let trial = low
      else
        let trial = high
      end
      let start = first + trial
      let stop = start + 2.5e-9
      alter @vref_source[pulse] = [ 0 $&rail $&first 80p 80p $&width $&period ]
      alter @vdiv_source[pulse] = [ 0 $&rail $&start 80p 80p $&width $&period ]
      tran $&tstep $&stop 0 $&tstep
      let last = v(early)[length(v(early)) - 1]
      set early_{$end} = 0
      if last > half
        set early_{$end} = 1
      end
      set run = $curplot
      setplot const
      destroy $run
    end
    echo "early_at_low = $early_low"
    echo "early_at_high = $early_high"
  end

  let round = 0
  while round < rounds
    let trial = (low + high) / 2
    let start = first + trial
    let stop = start + 2.5e-9
    alter @vdiv_source[pulse] = [ 0 $&rail $&start 80p 80p $&width $&period ]
    tran $&tstep $&stop 0 $&tstep
    let last = v(early)[length(v(early)) - 1]
    set decision = 0
    if last > half
      set decision = 1
    end
    set run = $curplot
    setplot const
    destroy $run
    if $decision = $early_low
      let low = trial
    else
      let high = trial
    end
    let round = round + 1
  end
  let skew = (low + high) / 2
  if value = 128
    let centre = skew
  end
  echo "decision_skew_c{$code} = $&skew"
end
.endc
.end
