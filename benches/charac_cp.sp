charac cp: net pump charge a reference cycle against skew, pfd into pump and filter, one scale and vctrl point

.param vstart=1.85 scale_high=1 scale_low=1 first=-240p step=80p cycles=5 period=15.625n

vavdd avdd 0 {vdd}
vbias_rail bias_rail 0 {vdd}
vvcore vcore 0 {vcore}
vlogic logic 0 {vcore}
vscale1 scale1 0 {scale_high*vcore}
vscale0 scale0 0 {scale_low*vcore}

* pump on from the operating point, pfd released before the first edge as the logic does
ven en 0 pwl(0 0 0.5n 0 0.6n {vcore})

* the dtc period is one step longer than the reference, so the skew grows by a step every cycle
vref_source ref_source 0 pulse(0 {vcore} 3n 80p 80p {period/2} {period})
vdiv_source div_source 0 pulse(0 {vcore} {3n+first} 80p 80p {period/2} {period+step})
rref_source ref_source ref_pad 100
rdiv_source div_source div_pad 100
xref_driver ref ref_pad logic 0 sg13g2_buf_2
xdiv_driver div div_pad logic 0 sg13g2_buf_2
xtrim_tie trim_low logic 0 sg13g2_tielo

xpfd logic 0 ref div logic trim_low trim_low trim_low trim_low trim_low trim_low trim_low en up dn early window pfd
xpump avdd logic 0 up dn scale1 scale0 logic 0 0 ib pump cp
iib bias_rail ib 50u

* loop filter, started at the vctrl point
vmeter pump vctrl 0
xfilter vctrl 0 lpf
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

* synchroniser inputs in the logic
xearly_load early_q early_qn 0 early logic logic 0 sg13g2_dfrbp_1
xwindow_load window_q window_qn 0 window logic logic 0 sg13g2_dfrbp_1

* gmin stepping never converges on this deck and costs half the operating point before source
* stepping finds the same solution, so it is skipped
.options gminsteps=0

.csparam cycles={cycles}
.csparam period={period}

.control
set filetype=binary
set noaskquit

* the last charge window closes 3 ns before the next reference edge, so the run ends 0.2 ns after it
let stop = cycles * period + 0.2n
tran 5p $&stop 0 40p
write charac_cp.raw i(vmeter) v(vctrl)
.endc
.end
