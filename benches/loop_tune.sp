loop oscillator and bias alone at one band and a fixed vctrl
.param vctrl_start=1.9
.param band_bit3=1
.param band_bit2=0
.param band_bit1=0
.param band_bit0=0
.param step=11.5p
.param stop=30n

vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vband3 band3 0 {band_bit3 * vcore}
vband2 band2 0 {band_bit2 * vcore}
vband1 band1 0 {band_bit1 * vcore}
vband0 band0 0 {band_bit0 * vcore}
venable enable 0 {vcore}
vtune tune 0 {vctrl_start}
rtune tune vctrl 1k

xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xvco avdd vcore 0 enable vctrl band3 band2 band1 band0 ib_ring ib_buf vco_p vco_n vco

* div2 and divider inputs, and the unused bias outputs into diode loads
cvp vco_p 0 60f
cvn vco_n 0 60f
xl1 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u
xl2 ib_loi ib_loi 0 0 sg13_hv_nmos w=4u l=1u
xl3 ib_loq ib_loq 0 0 sg13_hv_nmos w=4u l=1u
xl4 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u
xl5 ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u

* operating points of the bias core and the oscillator, written by the loop script
.include hints.spice

.options method=trap rshunt=1e12
.tran {step} {stop} 0 {step}
.control
run
set filetype=binary
write tune.raw v(vco_p) v(vco_n)
.endc
.end
