.subckt lpf vctrl vss

* zero
xr1 vctrl zero vss rppd w=2e-6 l=64.8e-6 $ 8.5 kohm sets the zero, 2 um wide for matching and current noise
xc1 zero vss cap_cmim w=50e-6 l=50e-6 m=20 $ 20 units of 3.76 pF give the 75 pF integrating capacitor

* ripple pole
xc2 vctrl vss cap_cmim w=36.5e-6 l=36.5e-6 m=2 $ two units of 2.0 pF give the 4 pF ripple capacitor

* wiring estimate
cw_vctrl vctrl vss 20f
cw_zero zero vss 20f
.ends lpf
