loop operating point of one block on ideal stimuli
.param block=1
.param vctrl_start=1.9
.param band_bit3=1
.param band_bit2=0
.param band_bit1=0
.param band_bit0=0
.param p_bit3=1
.param p_bit2=0
.param p_bit1=1
.param p_bit0=1

vavdd avdd 0 {vdd}
vvcore vcore 0 {vcore}
vcml cml 0 {vdd - 0.3}
vtune vctrl 0 {vctrl_start}
vband3 band3 0 {band_bit3 * vcore}
vband2 band2 0 {band_bit2 * vcore}
vband1 band1 0 {band_bit1 * vcore}
vband0 band0 0 {band_bit0 * vcore}
vp3 p3 0 {p_bit3 * vcore}
vp2 p2 0 {p_bit2 * vcore}
vp1 p1 0 {p_bit1 * vcore}
vp0 p0 0 {p_bit0 * vcore}

* 1: bias core, 2: oscillator, 3: divider
.if (block == 1)
xbias avdd 0 l1 l2 l3 l4 l5 l6 l7 bias
vl1 l1 0 0.8
vl2 l2 0 0.8
vl3 l3 0 0.8
vl4 l4 0 0.8
vl5 l5 0 0.8
vl6 l6 0 0.8
vl7 l7 0 0.8
.elseif (block == 2)
iring avdd ib_ring 50u
ibuf avdd ib_buf 50u
xvco avdd vcore 0 vcore vctrl band3 band2 band1 band0 ib_ring ib_buf vco_p vco_n vco
cvp vco_p 0 30f
cvn vco_n 0 30f
.else
idiv avdd ib_div 50u
xdivider avdd vcore 0 cml cml ib_div p3 p2 p1 p0 div_out divider
cload div_out 0 20f
.endif

.options rshunt=1e12
.control
op
set filetype=binary
write op.raw all
.endc
.end
