ring history deck: start from rest, a band-search jump into the band, vctrl from vss, and a wake
.param band=8
.param other=9
.param vctrl=1.8
.param rest=30n
.param dwell=10n
.param jump=25n
.param precharge=25n
.param standby=5n
.param ramp=5n
.param wake=25n
.param tstep=8p
.param bit3={floor(band/8)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit0={band - 2*floor(band/2)}
.param obit3={floor(other/8)}
.param obit2={floor(other/4) - 2*floor(other/8)}
.param obit1={floor(other/2) - 2*floor(other/4)}
.param obit0={other - 2*floor(other/2)}

* event times: the jump out and back; en low with vctrl at vss, en high and the precharge ramp;
* en low and high again with vctrl held
.param t1={rest}
.param t2={t1 + dwell}
.param t3={t2 + jump}
.param t4={t3 + standby}
.param t5={t4 + 5n}
.param t6={t5 + ramp}
.param t7={t4 + precharge}
.param t8={t7 + standby}
.param t9={t8 + wake}
.csparam tstep={tstep}
.csparam stop={t9}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t6={t6}
.csparam t7={t7}
.csparam t8={t8}
.csparam t9={t9}

* supplies and bias currents
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
iring avdd ib_ring 50u
ibuf avdd ib_buf 50u

* controls
* en through a kit inverter as the logic drives it, because an ideal edge on it stopped the run
ven_n src_en 0 pwl(0 0 {t3} 0 {t3+100p} {vcore} {t4} {vcore} {t4+100p} 0 {t7} 0 {t7+100p} {vcore}
+ {t8} {vcore} {t8+100p} 0)
ren src_en in_en 1k
xdrv_en en in_en vcore 0 sg13g2_inv_1
vb3 band3 0 pwl(0 {vcore*bit3} {t1} {vcore*bit3} {t1+100p} {vcore*obit3} {t2} {vcore*obit3} {t2+100p} {vcore*bit3})
vb2 band2 0 pwl(0 {vcore*bit2} {t1} {vcore*bit2} {t1+100p} {vcore*obit2} {t2} {vcore*obit2} {t2+100p} {vcore*bit2})
vb1 band1 0 pwl(0 {vcore*bit1} {t1} {vcore*bit1} {t1+100p} {vcore*obit1} {t2} {vcore*obit1} {t2+100p} {vcore*bit1})
vb0 band0 0 pwl(0 {vcore*bit0} {t1} {vcore*bit0} {t1+100p} {vcore*obit0} {t2} {vcore*obit0} {t2+100p} {vcore*bit0})
vct vsrc 0 pwl(0 {vctrl} {t3} {vctrl} {t3+500p} 0 {t5} 0 {t6} {vctrl})
rct vsrc vctrl 1k

xdut avdd vcore 0 en vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn vco

* one div2 input plus one divider input, about 30 fF each side
cl1 outp 0 30f
cl2 outn 0 30f

* kicks stand in for noise at the start and after each en rise, because a ring at its balanced
* point would otherwise stay there in simulation
ikick 0 xdut.p1 pwl(0 20u 20p 200u 120p 200u 140p 0 {t4+1n} 0 {t4+1n+20p} 200u {t4+1n+120p} 200u
+ {t4+1n+140p} 0 {t8+1n} 0 {t8+1n+20p} 200u {t8+1n+120p} 200u {t8+1n+140p} 0)

* shunts and hints of the vco bench
.options rshunt=1e12 noopiter
.nodeset v(xdut.vbn)=0.74 v(xdut.xbias.pbias)=1.55 v(xdut.xbias.vtop)=1.60 v(xdut.vhigh)=1.18
+ v(xdut.vbase)=0.98 v(xdut.xbias.vbe)=0.77 v(xdut.xbias.vref)=1.60 v(xdut.xbias.otail)=0.78
+ v(xdut.xbias.pgate)=1.47 v(xdut.vring)=1.61 v(xdut.vcasc)=1.22 v(xdut.xbias.ftail)=1.89
+ v(xdut.xbias.f1)=0.50 v(xdut.xbias.f2)=0.48 v(xdut.xbias.fo1)=1.76 v(xdut.vbp)=1.07
+ v(xdut.xbias.vrep)=0.77 v(xdut.xbias.rtail)=0.39 v(xdut.vraised)=1.84 v(xdut.xbias.vdrain)=0.79
+ v(xdut.xbias.vtopr)=1.60 v(xdut.xbias.vber)=0.77
.control
set num_threads=1
set filetype=binary
tran $&tstep $&stop 0 $&tstep
write history.raw v(xdut.p1) v(xdut.n1) v(vctrl) v(en)
.endc
.end
