ring growth deck: the broken ring closed through an ideal limiter whose level steps up
.param band=8
.param vctrl=1.8
.param segment=1.6n
.param tstep=3.5p
.param level1=0.04
.param level2=0.08
.param level3=0.16
.param level4=0.24
.param level5=0.32
.param level6=0.40
.param level7=0.48
.param level8=0.60
.param level9=0.72
.csparam stop={9*segment}
.csparam tstep={tstep}
.param bit3={floor(band/8)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit0={band - 2*floor(band/2)}

* supplies and bias currents
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
iring avdd ib_ring 50u
ibuf avdd ib_buf 50u

* controls
ven en 0 {vcore}
vb3 band3 0 {vcore*bit3}
vb2 band2 0 {vcore*bit2}
vb1 band1 0 {vcore*bit1}
vb0 band0 0 {vcore*bit0}
vct vctrl 0 {vctrl}

xdut avdd vcore 0 en vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn ring_drive_p ring_drive_n
+ ring_return_p ring_return_n cell_p cell_n sweep_p sweep_n vco_open
cl1 outp 0 30f
cl2 outn 0 30f

* limiter: its high gain squares the drive, whose fundamental then lies in phase with the
* returned one, so the loop runs at the zero-phase frequency of each level
vlevel level 0 pwl(0 {level1} {segment} {level1} {segment+10p} {level2} {2*segment} {level2}
+ {2*segment+10p} {level3} {3*segment} {level3} {3*segment+10p} {level4} {4*segment} {level4}
+ {4*segment+10p} {level5} {5*segment} {level5} {5*segment+10p} {level6} {6*segment} {level6}
+ {6*segment+10p} {level7} {7*segment} {level7} {7*segment+10p} {level8} {8*segment} {level8}
+ {8*segment+10p} {level9})
vkick kick 0 pwl(0 0 10p 20m 60p 20m 70p 0)
bdrive drive 0 v = v(level)*tanh(10*(v(ring_return_p) - v(ring_return_n) + v(kick))/v(level))
edp ring_drive_p drive_cm drive 0 0.5
edn ring_drive_n drive_cm drive 0 -0.5

* drive level, as in the small-signal deck
bcm return_cm 0 v = 0.5*(v(ring_return_p) + v(ring_return_n))
rcm return_cm cm_filtered 1e9
ccm cm_filtered 0 1
ecm drive_cm 0 cm_filtered 0 1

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
write growth.raw v(drive) v(ring_return_p) v(ring_return_n) v(level)
.endc
.end
