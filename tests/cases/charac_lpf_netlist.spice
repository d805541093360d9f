.subckt cp avdd vcore vss up dn scale1 scale0 en pre dis ib vctrl
xpre_upper pre_top vctrl vss rppd w=1e-6 l=18.5e-6
.ends cp
.subckt lpf vctrl vss
xr1 vctrl zero vss rppd w=2e-6 l=64.8e-6
xc1 zero vss cap_cmim w=50e-6 l=50e-6 m=20
xc2 vctrl vss cap_cmim w=36.5e-6 l=36.5e-6 m=2
cw_vctrl vctrl vss 20f
cw_zero zero vss 20f
.ends lpf
