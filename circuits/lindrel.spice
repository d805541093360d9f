.subckt lindrel avdd vcore vss ref rst_n standby lock lo_ip lo_in lo_qp lo_qn

* analog blocks
xbias avdd vss ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xvco avdd vcore vss ring_en vctrl band3 band2 band1 band0 ib_ring ib_buf vco_p vco_n vco
xdiv2 avdd vss vco_p vco_n ib_div2 lo_i_p lo_i_n lo_q_p lo_q_n div2
xlo_i avdd vss lo_i_p lo_i_n ib_loi lo_ip lo_in lo_buffer
xlo_q avdd vss lo_q_p lo_q_n ib_loq lo_qp lo_qn lo_buffer
xdivider avdd vcore vss vco_p vco_n ib_div p3 p2 p1 p0 div_out divider
xdtc vcore vss div_out d7 d6 d5 d4 d3 d2 d1 d0 clk_dtc dtc
xref vcore vss ref ref_out ref_buffer
xpfd vcore vss ref_out clk_dtc trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pfd_en up dn early window pfd
xcp avdd vcore vss up dn scale1 scale0 pump_en vctrl_pre vctrl_dis ib_cp vctrl cp
xlpf vctrl vss lpf

* lindrel_ctrl, compiled by the bench into lindrel_ctrl_cosim.vvp in the run folder
aadc [ref_out clk_dtc early window rst_n standby] [dig_ref dig_dtc dig_early dig_window dig_rst
+ dig_standby] lindrel_adc
.model lindrel_adc adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=2p fall_delay=2p

* the 2 ns output delay stands in for the clock-to-output and wiring of the placed logic;
* osc_en and div_en have no analog input yet, so they stay inside the wrapper
actrl [dig_ref dig_dtc dig_early dig_window dig_rst dig_standby]
+ [dig_p3 dig_p2 dig_p1 dig_p0 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_trim7 dig_trim6 dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0 dig_band3
+ dig_band2 dig_band1 dig_band0 dig_scale1 dig_scale0 dig_ring_en dig_pump_en dig_pfd_en
+ dig_vctrl_pre dig_vctrl_dis dig_lock] lindrel_ctrl_cosim
.model lindrel_ctrl_cosim d_cosim simulation="ivlng" sim_args=["lindrel_ctrl_cosim.vvp"] delay=2n
adac [dig_p3 dig_p2 dig_p1 dig_p0 dig_d7 dig_d6 dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0
+ dig_trim7 dig_trim6 dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0 dig_band3
+ dig_band2 dig_band1 dig_band0 dig_scale1 dig_scale0 dig_ring_en dig_pump_en dig_pfd_en
+ dig_vctrl_pre dig_vctrl_dis dig_lock]
+ [drv_p3 drv_p2 drv_p1 drv_p0 drv_d7 drv_d6 drv_d5 drv_d4 drv_d3 drv_d2 drv_d1 drv_d0
+ drv_trim7 drv_trim6 drv_trim5 drv_trim4 drv_trim3 drv_trim2 drv_trim1 drv_trim0 drv_band3
+ drv_band2 drv_band1 drv_band0 drv_scale1 drv_scale0 drv_ring_en drv_pump_en drv_pfd_en
+ drv_vctrl_pre drv_vctrl_dis drv_lock] lindrel_dac
.model lindrel_dac dac_bridge out_low=0 out_high={vcore} t_rise=30p t_fall=30p

* logic outputs, inverted in the wrapper and restored by the kit inverters, and pfd_en,
* vctrl_pre and vctrl_dis through kit buffers so that they read low at the operating point
xdrv_p3 p3 drv_p3 vcore vss sg13g2_inv_1
xdrv_p2 p2 drv_p2 vcore vss sg13g2_inv_1
xdrv_p1 p1 drv_p1 vcore vss sg13g2_inv_1
xdrv_p0 p0 drv_p0 vcore vss sg13g2_inv_1
xdrv_d7 d7 drv_d7 vcore vss sg13g2_inv_1
xdrv_d6 d6 drv_d6 vcore vss sg13g2_inv_1
xdrv_d5 d5 drv_d5 vcore vss sg13g2_inv_1
xdrv_d4 d4 drv_d4 vcore vss sg13g2_inv_1
xdrv_d3 d3 drv_d3 vcore vss sg13g2_inv_1
xdrv_d2 d2 drv_d2 vcore vss sg13g2_inv_1
xdrv_d1 d1 drv_d1 vcore vss sg13g2_inv_1
xdrv_d0 d0 drv_d0 vcore vss sg13g2_inv_1
xdrv_trim7 trim7 drv_trim7 vcore vss sg13g2_inv_1
xdrv_trim6 trim6 drv_trim6 vcore vss sg13g2_inv_1
xdrv_trim5 trim5 drv_trim5 vcore vss sg13g2_inv_1
xdrv_trim4 trim4 drv_trim4 vcore vss sg13g2_inv_1
xdrv_trim3 trim3 drv_trim3 vcore vss sg13g2_inv_1
xdrv_trim2 trim2 drv_trim2 vcore vss sg13g2_inv_1
xdrv_trim1 trim1 drv_trim1 vcore vss sg13g2_inv_1
xdrv_trim0 trim0 drv_trim0 vcore vss sg13g2_inv_1
xdrv_band3 band3 drv_band3 vcore vss sg13g2_inv_1
xdrv_band2 band2 drv_band2 vcore vss sg13g2_inv_1
xdrv_band1 band1 drv_band1 vcore vss sg13g2_inv_1
xdrv_band0 band0 drv_band0 vcore vss sg13g2_inv_1
xdrv_scale1 scale1 drv_scale1 vcore vss sg13g2_inv_1
xdrv_scale0 scale0 drv_scale0 vcore vss sg13g2_inv_1
xdrv_ring_en ring_en drv_ring_en vcore vss sg13g2_inv_1
xdrv_pump_en pump_en drv_pump_en vcore vss sg13g2_inv_1
xdrv_pfd_en pfd_en drv_pfd_en vcore vss sg13g2_buf_1
xdrv_vctrl_pre vctrl_pre drv_vctrl_pre vcore vss sg13g2_buf_1
xdrv_vctrl_dis vctrl_dis drv_vctrl_dis vcore vss sg13g2_buf_1
xdrv_lock lock drv_lock vcore vss sg13g2_inv_1
.ends lindrel
