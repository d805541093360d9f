loop ten-cycle run, every block on transistors
.param vctrl_start=1.9
.param zero_start=1.9
.param ref_delay=20n
.param period=15.625n
.param stop=190n
.param step=11.5p
.param state_only=0
.csparam state_only={state_only}

* supplies, reset, standby and the reference through their source resistances
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vreset reset_source 0 {vcore}
rreset reset_source rst_n 1k
vstandby standby_source 0 0
rstandby standby_source standby 1k
* the reference starts high and falls half a period before its first rising edge, because the
* ref_buffer leaves its operating point with its output high and would miss a first rising edge
vref ref_source 0 pulse({vcore} 0 {ref_delay - period / 2} 100p 100p {period / 2 - 100p} {period})
rref ref_source ref 50

* the whole synthesizer, the lindrel_ctrl wrapper compiled by the loop script
xtop avdd vcore 0 ref rst_n standby lock lo_ip lo_in lo_qp lo_qn lindrel
clo1 lo_ip 0 100f
clo2 lo_in 0 100f
clo3 lo_qp 0 100f
clo4 lo_qn 0 100f
xlock_load lock_load lock vcore 0 sg13g2_inv_1

* operating-point hints and code-line levels, written by the loop script
.include hints.spice
.ic v(xtop.vctrl)={vctrl_start} v(xtop.xlpf.zero)={zero_start}

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step}
.control
set filetype=binary
* a run of a few steps that keeps every vector gives each node's operating point, which the
* loop script turns into hints for the probe and the run
if state_only > 0.5
  run
  write state.raw all
else
  save v(xtop.ref_out) v(xtop.clk_dtc) v(xtop.div_out) v(xtop.vctrl) v(xtop.xlpf.zero) v(xtop.vco_p) v(xtop.vco_n)
  + v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vavdd) i(vvcore)
  run
  write transistors.raw v(xtop.ref_out) v(xtop.clk_dtc) v(xtop.div_out) v(xtop.vctrl) v(xtop.xlpf.zero)
  + v(xtop.vco_p) v(xtop.vco_n) v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vavdd) i(vvcore)
end
rusage everything
.endc
.end
