loop settling run, behavioural oscillator and divider, every other block on transistors
.param vctrl_start=1.9
.param zero_start=1.9
.param ref_delay=15n
.param period=15.625n
.param stop=3u
.param max_step=200p
.param pause=1
.param cntl0=1.53
.param cntl1=1.63
.param cntl2=1.73
.param cntl3=1.83
.param cntl4=1.93
.param cntl5=2.03
.param cntl6=2.13
.param half0=8.50e8
.param half1=8.55e8
.param half2=8.60e8
.param half3=8.65e8
.param half4=8.70e8
.param half5=8.75e8
.param half6=8.80e8

* supplies, reset and the reference through its source resistance
vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vreset reset_source 0 {vcore}
rreset reset_source rst_n 1k
* the reference starts high and falls half a period before its first rising edge, because the
* ref_buffer leaves its operating point with its output high and would miss a first rising edge
vref ref_source 0 pulse({vcore} 0 {ref_delay - period / 2} 100p 100p {period / 2 - 100p} {period})
rref ref_source ref 50

* blocks on transistors
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xdtc vcore 0 div_out d7 d6 d5 d4 d3 d2 d1 d0 clk_dtc dtc
xref vcore 0 ref ref_out ref_buffer
xpfd vcore 0 ref_out clk_dtc trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pfd_en up dn early window pfd
xcp avdd vcore 0 up dn scale1 scale0 pump_en vctrl_pre vctrl_dis ib_cp vctrl cp
xlpf vctrl 0 lpf

* bias outputs of the behavioural blocks into diode loads
xl1 ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u
xl2 ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=1u
xl3 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u
xl4 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u
xl5 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u
xl6 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u

* logic and behavioural divider, compiled into settling_cosim.vvp by the loop script
aadc [ref_out clk_dtc early window rst_n] [dig_ref dig_dtc dig_early dig_window dig_rst] settling_adc
.model settling_adc adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=2p fall_delay=2p

* the 2 ns output delay stands for the placed logic and, on div_d, for the divider's latency
actrl [vco_d dig_ref dig_dtc dig_early dig_window dig_rst]
+ [dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_trim7 dig_trim6 dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0
+ dig_scale1 dig_scale0 dig_pump_en dig_pfd_en dig_vctrl_pre dig_vctrl_dis div_d] settling_ctrl
.model settling_ctrl d_cosim simulation="ivlng" sim_args=["settling_cosim.vvp"] delay=2n

* p reaches the divider inside the wrapper, and band, ring_en and lock drive nothing here,
* so the wrapper leaves them out
adac [dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_trim7 dig_trim6 dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0
+ dig_scale1 dig_scale0 dig_pump_en dig_pfd_en dig_vctrl_pre dig_vctrl_dis]
+ [drv_d7 drv_d6 drv_d5 drv_d4 drv_d3 drv_d2 drv_d1 drv_d0
+ drv_trim7 drv_trim6 drv_trim5 drv_trim4 drv_trim3 drv_trim2 drv_trim1 drv_trim0
+ drv_scale1 drv_scale0 drv_pump_en drv_pfd_en drv_vctrl_pre drv_vctrl_dis] settling_dac
.model settling_dac dac_bridge out_low=0 out_high={vcore} t_rise=30p t_fall=30p

* logic outputs, inverted in the wrapper and restored by the kit inverters, and pfd_en,
* vctrl_pre and vctrl_dis through kit buffers so that they read low at the operating point
xdrv_d7 d7 drv_d7 vcore 0 sg13g2_inv_1
xdrv_d6 d6 drv_d6 vcore 0 sg13g2_inv_1
xdrv_d5 d5 drv_d5 vcore 0 sg13g2_inv_1
xdrv_d4 d4 drv_d4 vcore 0 sg13g2_inv_1
xdrv_d3 d3 drv_d3 vcore 0 sg13g2_inv_1
xdrv_d2 d2 drv_d2 vcore 0 sg13g2_inv_1
xdrv_d1 d1 drv_d1 vcore 0 sg13g2_inv_1
xdrv_d0 d0 drv_d0 vcore 0 sg13g2_inv_1
xdrv_trim7 trim7 drv_trim7 vcore 0 sg13g2_inv_1
xdrv_trim6 trim6 drv_trim6 vcore 0 sg13g2_inv_1
xdrv_trim5 trim5 drv_trim5 vcore 0 sg13g2_inv_1
xdrv_trim4 trim4 drv_trim4 vcore 0 sg13g2_inv_1
xdrv_trim3 trim3 drv_trim3 vcore 0 sg13g2_inv_1
xdrv_trim2 trim2 drv_trim2 vcore 0 sg13g2_inv_1
xdrv_trim1 trim1 drv_trim1 vcore 0 sg13g2_inv_1
xdrv_trim0 trim0 drv_trim0 vcore 0 sg13g2_inv_1
xdrv_scale1 scale1 drv_scale1 vcore 0 sg13g2_inv_1
xdrv_scale0 scale0 drv_scale0 vcore 0 sg13g2_inv_1
xdrv_pump_en pump_en drv_pump_en vcore 0 sg13g2_inv_1
xdrv_pfd_en pfd_en drv_pfd_en vcore 0 sg13g2_buf_1
xdrv_vctrl_pre vctrl_pre drv_vctrl_pre vcore 0 sg13g2_buf_1
xdrv_vctrl_dis vctrl_dis drv_vctrl_dis vcore 0 sg13g2_buf_1

* behavioural oscillator on the tuning curve measured at this corner, run at half its
* frequency so that each of its edges is one oscillator period
aosc vctrl vco_d settling_vco
.model settling_vco d_osc
+ cntl_array=[{cntl0} {cntl1} {cntl2} {cntl3} {cntl4} {cntl5} {cntl6}]
+ freq_array=[{half0} {half1} {half2} {half3} {half4} {half5} {half6}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
adivout [div_d] [div_drive] settling_edge
.model settling_edge dac_bridge out_low=0 out_high={vcore} t_rise=20p t_fall=20p
xdivout div_out div_drive vcore 0 sg13g2_buf_2

* operating point of the bias core, written by the loop script
.include hints.spice
.ic v(vctrl)={vctrl_start} v(xlpf.zero)={zero_start}

.options method=trap rshunt=1e12
.tran 5p {stop} 0 {max_step}
.csparam pause_time={pause}
.csparam stop_time={stop}
.control
set filetype=binary
save v(ref_out) v(clk_dtc) v(vctrl) v(xlpf.zero) i(vavdd) i(vvcore)

* the run writes its state at the pause and goes on, and the ten-cycle run starts from it while
* this run simulates its window
if pause_time < stop_time
  stop when time > $&pause_time
end
run
if pause_time < stop_time
  write paused_state.raw v(ref_out) v(clk_dtc) v(vctrl) v(xlpf.zero)
  shell mv paused_state.raw paused.raw
  delete all
  resume
end

write settling.raw v(ref_out) v(clk_dtc) v(vctrl) v(xlpf.zero) i(vavdd) i(vvcore)
rusage everything
.endc
.end
