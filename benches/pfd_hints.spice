.nodeset v(avdd)={vdd} v(bias_rail)={vdd} v(centre)=1.850 v(div)=0
.nodeset v(div_pad)=0 v(div_source)=0 v(dn)=0 v(early)={vcore}
.nodeset v(en)=0 v(ib)=0.820 v(logic)={vcore} v(ref)=0
.nodeset v(ref_pad)=0 v(ref_source)=0 v(trim0)=0 v(trim1)=0
.nodeset v(trim2)=0 v(trim3)=0 v(trim4)=0 v(trim5)=0
.nodeset v(trim6)=0 v(trim7)={vcore} v(up)=0 v(vcore)={vcore}
.nodeset v(vctrl)=1.850 v(window)=0 v(xdiv_driver.net1)={vcore} v(xdut.both_n)=0
.nodeset v(xdut.div_late)=0 v(xdut.dn_q)=0 v(xdut.dn_qn)={vcore} v(xdut.early_q)=0
.nodeset v(xdut.early_qn)={vcore} v(xdut.en_n)={vcore} v(xdut.first)=0 v(xdut.first_late1)=0
.nodeset v(xdut.first_late2)=0 v(xdut.first_late3)=0 v(xdut.high)={vcore} v(xdut.low)=0
.nodeset v(xdut.ref_late)=0 v(xdut.reset_n)=0 v(xdut.same)={vcore} v(xdut.up_q)=0
.nodeset v(xdut.up_qn)={vcore} v(xdut.window_q)=0 v(xdut.window_qn)={vcore} v(xdut.xboth.net1)=0
.nodeset v(xdut.xboth.net2)={vcore} v(xdut.xclock.load0)=0 v(xdut.xclock.load1)=0 v(xdut.xclock.load2)=0
.nodeset v(xdut.xclock.load3)=0 v(xdut.xclock.load4)=0 v(xdut.xclock.load5)=0 v(xdut.xclock.load6)=0
.nodeset v(xdut.xclock.load7)=0 v(xdut.xclock.slope)={vcore} v(xdut.xclock.xload0.1)={vcore} v(xdut.xclock.xload1.1)={vcore}
.nodeset v(xdut.xclock.xload2.1)={vcore} v(xdut.xclock.xload3.1)={vcore} v(xdut.xclock.xload4.1)={vcore} v(xdut.xclock.xload5.1)={vcore}
.nodeset v(xdut.xclock.xload6.1)={vcore} v(xdut.xclock.xload7.1)={vcore} v(xdut.xdata.load0)=0 v(xdut.xdata.load1)=0
.nodeset v(xdut.xdata.load2)=0 v(xdut.xdata.load3)=0 v(xdut.xdata.load4)=0 v(xdut.xdata.load5)=0
.nodeset v(xdut.xdata.load6)=0 v(xdut.xdata.load7)=0 v(xdut.xdata.slope)={vcore} v(xdut.xdata.xload0.1)={vcore}
.nodeset v(xdut.xdata.xload1.1)={vcore} v(xdut.xdata.xload2.1)={vcore} v(xdut.xdata.xload3.1)={vcore} v(xdut.xdata.xload4.1)={vcore}
.nodeset v(xdut.xdata.xload5.1)={vcore} v(xdut.xdata.xload6.1)={vcore} v(xdut.xdata.xload7.1)={vcore} v(xdut.xdiv_flop.clkneg)={vcore}
.nodeset v(xdut.xdiv_flop.clkpos)=0 v(xdut.xdiv_flop.db)={vcore} v(xdut.xdiv_flop.net1)={vcore} v(xdut.xdiv_flop.net2)={vcore}
.nodeset v(xdut.xdiv_flop.net3)=0.190 v(xdut.xdiv_flop.net4)=0 v(xdut.xdiv_flop.net5)=0 v(xdut.xdiv_flop.net6)={vcore}
.nodeset v(xdut.xdiv_flop.net7)={vcore} v(xdut.xdiv_flop.net8)=0.018 v(xdut.xdiv_flop.net9)=0.064 v(xdut.xdiv_flop.net10)=1.030
.nodeset v(xdut.xdiv_flop.net11)=0.046 v(xdut.xdiv_flop.net12)=0 v(xdut.xdn_buffer.net1)={vcore} v(xdut.xearly_buffer.net1)=0
.nodeset v(xdut.xfirst.net2)={vcore} v(xdut.xfirst.net3)={vcore} v(xdut.xhigh.net1)=0.063 v(xdut.xhigh.net2)={vcore}
.nodeset v(xdut.xhigh.net3)=0 v(xdut.xlow.net1)={vcore} v(xdut.xlow.net2)=1.170 v(xdut.xlow.net3)=0
.nodeset v(xdut.xref_flop.clkneg)={vcore} v(xdut.xref_flop.clkpos)=0 v(xdut.xref_flop.db)={vcore} v(xdut.xref_flop.net1)={vcore}
.nodeset v(xdut.xref_flop.net2)={vcore} v(xdut.xref_flop.net3)=0.190 v(xdut.xref_flop.net4)=0 v(xdut.xref_flop.net5)=0
.nodeset v(xdut.xref_flop.net6)={vcore} v(xdut.xref_flop.net7)={vcore} v(xdut.xref_flop.net8)=0.018 v(xdut.xref_flop.net9)=0.064
.nodeset v(xdut.xref_flop.net10)=1.030 v(xdut.xref_flop.net11)=0.046 v(xdut.xref_flop.net12)=0 v(xdut.xreset_delay.net1)={vcore}
.nodeset v(xdut.xreset_delay.net2)=0 v(xdut.xreset_delay.net3)={vcore} v(xdut.xsame.net1)={vcore} v(xdut.xsame.net2)=0.049
.nodeset v(xdut.xsame.net3)=1.011 v(xdut.xsame.net4)={vcore} v(xdut.xsampler.clkneg)={vcore} v(xdut.xsampler.clkpos)=0
.nodeset v(xdut.xsampler.db)={vcore} v(xdut.xsampler.net1)={vcore} v(xdut.xsampler.net2)={vcore} v(xdut.xsampler.net3)=0.190
.nodeset v(xdut.xsampler.net4)=0 v(xdut.xsampler.net5)=0 v(xdut.xsampler.net6)={vcore} v(xdut.xsampler.net7)={vcore}
.nodeset v(xdut.xsampler.net8)=0 v(xdut.xsampler.net9)=0.046 v(xdut.xsampler.net10)=0 v(xdut.xsampler.net11)=0
.nodeset v(xdut.xsampler.net12)=0 v(xdut.xup_buffer.net1)={vcore} v(xdut.xwindow_buffer.net1)={vcore} v(xdut.xwindow_delay1.net1)={vcore}
.nodeset v(xdut.xwindow_delay1.net2)=0 v(xdut.xwindow_delay1.net3)={vcore} v(xdut.xwindow_delay2.net1)={vcore} v(xdut.xwindow_delay2.net2)=0
.nodeset v(xdut.xwindow_delay2.net3)={vcore} v(xdut.xwindow_delay3.net1)={vcore} v(xdut.xwindow_flop.clkneg)={vcore} v(xdut.xwindow_flop.clkpos)=0
.nodeset v(xdut.xwindow_flop.db)={vcore} v(xdut.xwindow_flop.net1)={vcore} v(xdut.xwindow_flop.net2)={vcore} v(xdut.xwindow_flop.net3)=0.190
.nodeset v(xdut.xwindow_flop.net4)=0 v(xdut.xwindow_flop.net5)=0 v(xdut.xwindow_flop.net6)={vcore} v(xdut.xwindow_flop.net7)={vcore}
.nodeset v(xdut.xwindow_flop.net8)=0.018 v(xdut.xwindow_flop.net9)=0.064 v(xdut.xwindow_flop.net10)=1.030 v(xdut.xwindow_flop.net11)=0.046
.nodeset v(xdut.xwindow_flop.net12)=0 v(xpump.dn_cascode_source)=0.897 v(xpump.dn_enabled)=0 v(xpump.dn_high)=0
.nodeset v(xpump.dn_high_n)={vdd} v(xpump.dn_sink_drain)=0 v(xpump.dn_switch)=0 v(xpump.dnref_cascode_n_source)=0.266
.nodeset v(xpump.dnref_cascode_source)=2.388 v(xpump.dnref_sink_drain)=0.238 v(xpump.dnref_source_drain)=2.432 v(xpump.en_high)={vdd}
.nodeset v(xpump.en_high_n)=0 v(xpump.en_n)=0 v(xpump.high)={vcore} v(xpump.ib_s)=0.002
.nodeset v(xpump.leg_fixed)=0.002 v(xpump.leg_scale0)=0.002 v(xpump.leg_scale1)=0.424 v(xpump.pre_bottom)=1.850
.nodeset v(xpump.pre_high)=0 v(xpump.pre_high_n)={vdd} v(xpump.pre_top)=1.850 v(xpump.ref_cascode_source)=2.389
.nodeset v(xpump.ref_source_drain)=2.433 v(xpump.scale0_on)={vcore} v(xpump.scale1_on)=0 v(xpump.up_cascode_source)=1.873
.nodeset v(xpump.up_enabled)=0 v(xpump.up_high)=0 v(xpump.up_high_n)={vdd} v(xpump.up_predrive)=0
.nodeset v(xpump.up_source_drain)={vdd} v(xpump.up_switch)={vdd} v(xpump.vbn)=0.994 v(xpump.vbnc)=1.194
.nodeset v(xpump.vbp)=1.664 v(xpump.vbpc)=1.623 v(xpump.xdecouple_vbn.1)=0.994 v(xpump.xdecouple_vbnc.1)=1.194
.nodeset v(xpump.xdecouple_vbp.1)=1.664 v(xpump.xdecouple_vbpc.1)=1.623 v(xpump.xdn_balance.1)=0.897 v(xpump.xdn_gate.net2)=0
.nodeset v(xpump.xdn_gate.net4)={vcore} v(xpump.xdn_shift.in_n)={vcore} v(xpump.xdn_shift.limit)={vdd} v(xpump.xdn_shift.limit_n)={vdd}
.nodeset v(xpump.xdnref_resistor.dt)=0 v(xpump.xen_shift.in_n)=0 v(xpump.xen_shift.limit)={vdd} v(xpump.xen_shift.limit_n)={vdd}
.nodeset v(xpump.xpre_lower.dt)=0 v(xpump.xpre_shift.in_n)={vcore} v(xpump.xpre_shift.limit)={vdd} v(xpump.xpre_shift.limit_n)={vdd}
.nodeset v(xpump.xpre_upper.dt)=0 v(xpump.xref_resistor.dt)=0 v(xpump.xscale0_gate.net2)=0 v(xpump.xscale0_gate.net4)=0
.nodeset v(xpump.xscale1_gate.net2)=0 v(xpump.xscale1_gate.net4)={vcore} v(xpump.xtie.net1)=0.063 v(xpump.xtie.net2)={vcore}
.nodeset v(xpump.xtie.net3)=0 v(xpump.xup_gate.net2)=0 v(xpump.xup_gate.net4)={vcore} v(xpump.xup_shift.in_n)={vcore}
.nodeset v(xpump.xup_shift.limit)={vdd} v(xpump.xup_shift.limit_n)={vdd} v(xref_driver.net1)={vcore}
