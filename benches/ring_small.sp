ring small-signal deck: latch of one cell, and the ring broken at the first cell's inputs
.param band=8
.param vctrl=1.8
.param latch=0
.csparam latch={latch}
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

* differential drive at the break, a test current into one side of the latch cell, and the
* source across the sweep cell
vdp ring_drive_p drive_cm dc 0 ac 0.5
vdn ring_drive_n drive_cm dc 0 ac 0.5 180

* drive level
* the first cell's bases hang on a dc divider from its inputs, so the drive sits at the returned
* outputs' common level, which the 1 F filter passes at dc alone and a buffer holds against the divider
bcm return_cm 0 v = 0.5*(v(ring_return_p) + v(ring_return_n))
rcm return_cm cm_filtered 1e9
ccm cm_filtered 0 1
ecm drive_cm 0 cm_filtered 0 1
icp 0 cell_p dc 0 ac 1
vsweep sweep_p sweep_n dc 0

* window floor as in the vco bench: replica low level plus an lv nmos threshold at 10 uA x W/L
evt ts 0 xdut.xbias.vrep 0 1
ivt vcore tg 10u
xvt tg tg ts 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* shunts and hints of the vco bench, which found the balanced point at every corner with them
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

* latch: balance, the cell's impedances at 1 MHz and the sweep, with vctrl on vss
if latch > 0
  op
  let floor_v = v(tg)
  let top_v = v(avdd) - 0.25
  let cell_offset_v = v(cell_p) - v(cell_n)
  echo floor_v = $&floor_v
  echo top_v = $&top_v
  echo cell_offset_v = $&cell_offset_v
  ac lin 1 1e6 1e6
  write small_cell.raw v(cell_p) v(cell_n)
  dc vsweep -0.6 0.6 0.02
  write small_sweep.raw i(vsweep)
else
  ac dec 50 1e6 40e9
  write small_dm.raw v(ring_drive_p) v(ring_drive_n) v(ring_return_p) v(ring_return_n)

  * common mode: both sides in phase
  alter @vdn[acphase] = 0
  ac dec 50 1e6 40e9
  write small_cm.raw v(ring_drive_p) v(ring_drive_n) v(ring_return_p) v(ring_return_n)
end
.endc
.end
