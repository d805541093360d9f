lindrel_ctrl through d_cosim, driving kit cells

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vcore=1.2
vcore vcore 0 {vcore}

* clocks, reset, standby and a sampler pattern
vref clk_ref 0 pulse(0 {vcore} 3n 50p 50p 7.7625n 15.625n)
vdtc clk_dtc 0 pulse(0 {vcore} 1n 50p 50p 7.7625n 15.625n)
vearly early 0 pulse(0 {vcore} 9n 50p 50p 31.2n 62.5n)
vwindow window 0 {vcore}
vrst rst_n 0 {vcore}
vstandby standby 0 0

aadc [clk_ref clk_dtc early window rst_n standby] [d_ref d_dtc d_early d_window d_rst d_standby] adc
.model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=2p fall_delay=2p

* 2 ns output delay places p and the code inside the divider and dtc windows
actrl [d_ref d_dtc d_early d_window d_rst d_standby]
+ [d_p3 d_p2 d_p1 d_p0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+ d_t1 d_t0 d_b3 d_b2 d_b1 d_b0 d_s1 d_s0 d_ring_en d_pump_en d_pfd_en d_vctrl_pre
+ d_vctrl_dis d_lock] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["lindrel_ctrl_cosim.vvp"] delay=2n

adac [d_p3 d_p2 d_p1 d_p0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+ d_t1 d_t0 d_b3 d_b2 d_b1 d_b0 d_s1 d_s0 d_ring_en d_pump_en d_pfd_en d_vctrl_pre
+ d_vctrl_dis d_lock]
+ [a_p3 a_p2 a_p1 a_p0 a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2
+ a_t1 a_t0 a_b3 a_b2 a_b1 a_b0 a_s1 a_s0 a_ring_en a_pump_en a_pfd_en a_vctrl_pre
+ a_vctrl_dis a_lock] dac
.model dac dac_bridge out_low=0 out_high={vcore} t_rise=30p t_fall=30p

* output drivers, restoring the wrapper's complements, and buffers for the three enables
xp3 p3 a_p3 vcore 0 sg13g2_inv_1
xp2 p2 a_p2 vcore 0 sg13g2_inv_1
xp1 p1 a_p1 vcore 0 sg13g2_inv_1
xp0 p0 a_p0 vcore 0 sg13g2_inv_1
xc7 c7 a_c7 vcore 0 sg13g2_inv_1
xc6 c6 a_c6 vcore 0 sg13g2_inv_1
xc5 c5 a_c5 vcore 0 sg13g2_inv_1
xc4 c4 a_c4 vcore 0 sg13g2_inv_1
xc3 c3 a_c3 vcore 0 sg13g2_inv_1
xc2 c2 a_c2 vcore 0 sg13g2_inv_1
xc1 c1 a_c1 vcore 0 sg13g2_inv_1
xc0 c0 a_c0 vcore 0 sg13g2_inv_1
xt7 t7 a_t7 vcore 0 sg13g2_inv_1
xt6 t6 a_t6 vcore 0 sg13g2_inv_1
xt5 t5 a_t5 vcore 0 sg13g2_inv_1
xt4 t4 a_t4 vcore 0 sg13g2_inv_1
xt3 t3 a_t3 vcore 0 sg13g2_inv_1
xt2 t2 a_t2 vcore 0 sg13g2_inv_1
xt1 t1 a_t1 vcore 0 sg13g2_inv_1
xt0 t0 a_t0 vcore 0 sg13g2_inv_1
xb3 b3 a_b3 vcore 0 sg13g2_inv_1
xb2 b2 a_b2 vcore 0 sg13g2_inv_1
xb1 b1 a_b1 vcore 0 sg13g2_inv_1
xb0 b0 a_b0 vcore 0 sg13g2_inv_1
xs1 s1 a_s1 vcore 0 sg13g2_inv_1
xs0 s0 a_s0 vcore 0 sg13g2_inv_1
xring_en ring_en a_ring_en vcore 0 sg13g2_inv_1
xpump_en pump_en a_pump_en vcore 0 sg13g2_inv_1
xpfd_en pfd_en a_pfd_en vcore 0 sg13g2_buf_1
xvctrl_pre vctrl_pre a_vctrl_pre vcore 0 sg13g2_buf_1
xvctrl_dis vctrl_dis a_vctrl_dis vcore 0 sg13g2_buf_1
xlock lock a_lock vcore 0 sg13g2_inv_1

.control
tran 10p 3u 0 100p
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.dat v(clk_dtc) v(p3) v(p2) v(p1) v(p0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2)
+ v(t1) v(t0) v(b3) v(b2) v(b1) v(b0) v(s1) v(s0) v(ring_en) v(pump_en) v(pfd_en) v(vctrl_pre) v(vctrl_dis) v(lock)
.endc

.end
