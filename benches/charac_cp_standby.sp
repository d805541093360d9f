charac cp_standby: leakage into the filter with the pump tri-stated, and the precharge level

.param vhold=1.85

vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vlogic logic 0 {vcore}
vbias_rail bias_rail 0 {vdd}

* tri-stated pump at the filter's voltage
iib_standby bias_rail ib_standby 50u
vhold hold 0 {vhold}
vmeter standby hold 0
xstandby avdd vcore 0 0 0 0 0 0 0 0 ib_standby standby cp

* precharge into the loop filter, pump idle
iib_window bias_rail ib_window 50u
xwindow avdd vcore 0 0 0 0 0 0 logic 0 ib_window window cp
xfilter window 0 lpf

.nodeset v(xstandby.up_high)=0 v(xstandby.up_high_n)={vdd} v(xstandby.dn_high)=0 v(xstandby.dn_high_n)={vdd}
.nodeset v(xstandby.en_high)=0 v(xstandby.en_high_n)={vdd} v(xstandby.pre_high)=0 v(xstandby.pre_high_n)={vdd}
.nodeset v(xwindow.up_high)=0 v(xwindow.up_high_n)={vdd} v(xwindow.dn_high)=0 v(xwindow.dn_high_n)={vdd}
.nodeset v(xwindow.en_high)=0 v(xwindow.en_high_n)={vdd} v(xwindow.pre_high)={vdd} v(xwindow.pre_high_n)=0

.control
op
let precharge = v(window)
let leak = i(vmeter)
echo "precharge_v = $&precharge"
echo "leak_standby_a = $&leak"
.endc
.end
