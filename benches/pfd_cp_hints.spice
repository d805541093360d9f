.nodeset v(avdd)={vdd} v(bias_rail)={vdd} v(div)=0 v(div_pad)=0
.nodeset v(div_source)=0 v(dn)=0 v(early)={vcore} v(early_q)=0
.nodeset v(early_qn)={vcore} v(en)=0 v(ib)=0.820 v(logic)={vcore}
.nodeset v(ref)=0 v(ref_pad)=0 v(ref_source)=0 v(scale0)={vcore}
.nodeset v(scale1)={vcore} v(trim_low)=0 v(up)=0 v(vcore)={vcore}
.nodeset v(window)=0 v(window_q)=0 v(window_qn)={vcore} v(xdiv_driver.net1)={vcore}
.nodeset v(xearly_load.clkneg)={vcore} v(xearly_load.clkpos)=0 v(xearly_load.db)=0 v(xearly_load.net1)={vcore}
.nodeset v(xearly_load.net2)={vcore} v(xearly_load.net3)=0.190 v(xearly_load.net4)={vcore} v(xearly_load.net5)=0
.nodeset v(xearly_load.net6)=0 v(xearly_load.net7)=1.157 v(xearly_load.net8)=0 v(xearly_load.net9)=0
.nodeset v(xearly_load.net10)=0 v(xearly_load.net11)=0 v(xearly_load.net12)=0 v(xpfd.both_n)=0
.nodeset v(xpfd.div_late)=0 v(xpfd.dn_q)=0 v(xpfd.dn_qn)={vcore} v(xpfd.early_q)=0
.nodeset v(xpfd.early_qn)={vcore} v(xpfd.en_n)={vcore} v(xpfd.first)=0 v(xpfd.first_late1)=0
.nodeset v(xpfd.first_late2)=0 v(xpfd.first_late3)=0 v(xpfd.high)={vcore} v(xpfd.low)=0
.nodeset v(xpfd.ref_late)=0 v(xpfd.reset_n)=0 v(xpfd.same)={vcore} v(xpfd.up_q)=0
.nodeset v(xpfd.up_qn)={vcore} v(xpfd.window_q)=0 v(xpfd.window_qn)={vcore} v(xpfd.xboth.net1)=0
.nodeset v(xpfd.xboth.net2)={vcore} v(xpfd.xclock.load0)=0 v(xpfd.xclock.load1)=0 v(xpfd.xclock.load2)=0
.nodeset v(xpfd.xclock.load3)=0 v(xpfd.xclock.load4)=0 v(xpfd.xclock.load5)=0 v(xpfd.xclock.load6)=0
.nodeset v(xpfd.xclock.load7)=0 v(xpfd.xclock.slope)={vcore} v(xpfd.xclock.xload0.1)={vcore} v(xpfd.xclock.xload1.1)={vcore}
.nodeset v(xpfd.xclock.xload2.1)={vcore} v(xpfd.xclock.xload3.1)={vcore} v(xpfd.xclock.xload4.1)={vcore} v(xpfd.xclock.xload5.1)={vcore}
.nodeset v(xpfd.xclock.xload6.1)={vcore} v(xpfd.xclock.xload7.1)={vcore} v(xpfd.xdata.load0)=0 v(xpfd.xdata.load1)=0
.nodeset v(xpfd.xdata.load2)=0 v(xpfd.xdata.load3)=0 v(xpfd.xdata.load4)=0 v(xpfd.xdata.load5)=0
.nodeset v(xpfd.xdata.load6)=0 v(xpfd.xdata.load7)=0 v(xpfd.xdata.slope)={vcore} v(xpfd.xdata.xload0.1)={vcore}
.nodeset v(xpfd.xdata.xload1.1)={vcore} v(xpfd.xdata.xload2.1)={vcore} v(xpfd.xdata.xload3.1)={vcore} v(xpfd.xdata.xload4.1)={vcore}
.nodeset v(xpfd.xdata.xload5.1)={vcore} v(xpfd.xdata.xload6.1)={vcore} v(xpfd.xdata.xload7.1)={vcore} v(xpfd.xdiv_flop.clkneg)={vcore}
.nodeset v(xpfd.xdiv_flop.clkpos)=0 v(xpfd.xdiv_flop.db)={vcore} v(xpfd.xdiv_flop.net1)={vcore} v(xpfd.xdiv_flop.net2)={vcore}
.nodeset v(xpfd.xdiv_flop.net3)=0.190 v(xpfd.xdiv_flop.net4)=0 v(xpfd.xdiv_flop.net5)=0 v(xpfd.xdiv_flop.net6)={vcore}
.nodeset v(xpfd.xdiv_flop.net7)={vcore} v(xpfd.xdiv_flop.net8)=0.018 v(xpfd.xdiv_flop.net9)=0.064 v(xpfd.xdiv_flop.net10)=1.030
.nodeset v(xpfd.xdiv_flop.net11)=0.046 v(xpfd.xdiv_flop.net12)=0 v(xpfd.xdn_buffer.net1)={vcore} v(xpfd.xearly_buffer.net1)=0
.nodeset v(xpfd.xfirst.net2)={vcore} v(xpfd.xfirst.net3)={vcore} v(xpfd.xhigh.net1)=0.063 v(xpfd.xhigh.net2)={vcore}
.nodeset v(xpfd.xhigh.net3)=0 v(xpfd.xlow.net1)={vcore} v(xpfd.xlow.net2)=1.170 v(xpfd.xlow.net3)=0
.nodeset v(xpfd.xref_flop.clkneg)={vcore} v(xpfd.xref_flop.clkpos)=0 v(xpfd.xref_flop.db)={vcore} v(xpfd.xref_flop.net1)={vcore}
.nodeset v(xpfd.xref_flop.net2)={vcore} v(xpfd.xref_flop.net3)=0.190 v(xpfd.xref_flop.net4)=0 v(xpfd.xref_flop.net5)=0
.nodeset v(xpfd.xref_flop.net6)={vcore} v(xpfd.xref_flop.net7)={vcore} v(xpfd.xref_flop.net8)=0.018 v(xpfd.xref_flop.net9)=0.064
.nodeset v(xpfd.xref_flop.net10)=1.030 v(xpfd.xref_flop.net11)=0.046 v(xpfd.xref_flop.net12)=0 v(xpfd.xreset_delay.net1)={vcore}
.nodeset v(xpfd.xreset_delay.net2)=0 v(xpfd.xreset_delay.net3)={vcore} v(xpfd.xsame.net1)={vcore} v(xpfd.xsame.net2)=0.049
.nodeset v(xpfd.xsame.net3)=1.011 v(xpfd.xsame.net4)={vcore} v(xpfd.xsampler.clkneg)={vcore} v(xpfd.xsampler.clkpos)=0
.nodeset v(xpfd.xsampler.db)={vcore} v(xpfd.xsampler.net1)={vcore} v(xpfd.xsampler.net2)={vcore} v(xpfd.xsampler.net3)=0.190
.nodeset v(xpfd.xsampler.net4)=0 v(xpfd.xsampler.net5)=0 v(xpfd.xsampler.net6)={vcore} v(xpfd.xsampler.net7)={vcore}
.nodeset v(xpfd.xsampler.net8)=0 v(xpfd.xsampler.net9)=0.046 v(xpfd.xsampler.net10)=0 v(xpfd.xsampler.net11)=0
.nodeset v(xpfd.xsampler.net12)=0 v(xpfd.xup_buffer.net1)={vcore} v(xpfd.xwindow_buffer.net1)={vcore} v(xpfd.xwindow_delay1.net1)={vcore}
.nodeset v(xpfd.xwindow_delay1.net2)=0 v(xpfd.xwindow_delay1.net3)={vcore} v(xpfd.xwindow_delay2.net1)={vcore} v(xpfd.xwindow_delay2.net2)=0
.nodeset v(xpfd.xwindow_delay2.net3)={vcore} v(xpfd.xwindow_delay3.net1)={vcore} v(xpfd.xwindow_flop.clkneg)={vcore} v(xpfd.xwindow_flop.clkpos)=0
.nodeset v(xpfd.xwindow_flop.db)={vcore} v(xpfd.xwindow_flop.net1)={vcore} v(xpfd.xwindow_flop.net2)={vcore} v(xpfd.xwindow_flop.net3)=0.190
.nodeset v(xpfd.xwindow_flop.net4)=0 v(xpfd.xwindow_flop.net5)=0 v(xpfd.xwindow_flop.net6)={vcore} v(xpfd.xwindow_flop.net7)={vcore}
.nodeset v(xpfd.xwindow_flop.net8)=0.018 v(xpfd.xwindow_flop.net9)=0.064 v(xpfd.xwindow_flop.net10)=1.030 v(xpfd.xwindow_flop.net11)=0.046
.nodeset v(xpfd.xwindow_flop.net12)=0 v(xpump.dn_cascode_source)=1.031 v(xpump.dn_enabled)=0 v(xpump.dn_high)=0
.nodeset v(xpump.dn_high_n)={vdd} v(xpump.dn_sink_drain)=0 v(xpump.dn_switch)=0 v(xpump.dnref_cascode_n_source)=0.357
.nodeset v(xpump.dnref_cascode_source)=2.359 v(xpump.dnref_sink_drain)=0.315 v(xpump.dnref_source_drain)=2.425 v(xpump.en_high)={vdd}
.nodeset v(xpump.en_high_n)=0 v(xpump.en_n)=0 v(xpump.high)={vcore} v(xpump.ib_s)=0.002
.nodeset v(xpump.leg_fixed)=0.002 v(xpump.leg_scale0)=0.002 v(xpump.leg_scale1)=0.002 v(xpump.pre_bottom)=1.850
.nodeset v(xpump.pre_high)=0 v(xpump.pre_high_n)={vdd} v(xpump.pre_top)=1.850 v(xpump.ref_cascode_source)=2.360
.nodeset v(xpump.ref_source_drain)=2.426 v(xpump.scale0_on)={vcore} v(xpump.scale1_on)={vcore} v(xpump.up_cascode_source)=1.854
.nodeset v(xpump.up_enabled)=0 v(xpump.up_high)=0 v(xpump.up_high_n)={vdd} v(xpump.up_predrive)=0
.nodeset v(xpump.up_source_drain)={vdd} v(xpump.up_switch)={vdd} v(xpump.vbn)=1.067 v(xpump.vbnc)=1.364
.nodeset v(xpump.vbp)=1.605 v(xpump.vbpc)=1.544 v(xpump.xdecouple_vbn.1)=1.067 v(xpump.xdecouple_vbnc.1)=1.364
.nodeset v(xpump.xdecouple_vbp.1)=1.605 v(xpump.xdecouple_vbpc.1)=1.544 v(xpump.xdn_balance.1)=1.031 v(xpump.xdn_gate.net2)=0
.nodeset v(xpump.xdn_gate.net4)={vcore} v(xpump.xdn_shift.in_n)={vcore} v(xpump.xdn_shift.limit)={vdd} v(xpump.xdn_shift.limit_n)={vdd}
.nodeset v(xpump.xdnref_resistor.dt)=0 v(xpump.xen_shift.in_n)=0 v(xpump.xen_shift.limit)={vdd} v(xpump.xen_shift.limit_n)={vdd}
.nodeset v(xpump.xpre_lower.dt)=0 v(xpump.xpre_shift.in_n)={vcore} v(xpump.xpre_shift.limit)={vdd} v(xpump.xpre_shift.limit_n)={vdd}
.nodeset v(xpump.xpre_upper.dt)=0 v(xpump.xref_resistor.dt)=0 v(xpump.xscale0_gate.net2)=0 v(xpump.xscale0_gate.net4)=0
.nodeset v(xpump.xscale1_gate.net2)=0 v(xpump.xscale1_gate.net4)=0 v(xpump.xtie.net1)=0.063 v(xpump.xtie.net2)={vcore}
.nodeset v(xpump.xtie.net3)=0 v(xpump.xup_gate.net2)=0 v(xpump.xup_gate.net4)={vcore} v(xpump.xup_shift.in_n)={vcore}
.nodeset v(xpump.xup_shift.limit)={vdd} v(xpump.xup_shift.limit_n)={vdd} v(xref_driver.net1)={vcore} v(xtrim_tie.net1)={vcore}
.nodeset v(xtrim_tie.net2)=1.170 v(xtrim_tie.net3)=0 v(xwindow_load.clkneg)={vcore} v(xwindow_load.clkpos)=0
.nodeset v(xwindow_load.db)={vcore} v(xwindow_load.net1)={vcore} v(xwindow_load.net2)={vcore} v(xwindow_load.net3)=0.190
.nodeset v(xwindow_load.net4)=0 v(xwindow_load.net5)=0 v(xwindow_load.net6)={vcore} v(xwindow_load.net7)={vcore}
.nodeset v(xwindow_load.net8)=0 v(xwindow_load.net9)=0.046 v(xwindow_load.net10)=0 v(xwindow_load.net11)=0
.nodeset v(xwindow_load.net12)=0
