.subckt vco avdd vcore vss en vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn
xbias avdd vcore vss en band3 band2 band1 band0 ib_ring vring vbase vhigh vbn vcasc vbp enb vctrl vraised ga3 ga2 ga1 gb3 gb2 gb1 vco_ring_bias
x1 vring vss p1 n1 p2 n2 vbase vbn vcasc vbp vctrl vraised ga3 ga2 ga1 gb3 gb2 gb1 band3 band2 band1 band0 vco_ring_cell
x2 vring vss p2 n2 p3 n3 vbase vbn vcasc vbp vctrl vraised ga3 ga2 ga1 gb3 gb2 gb1 band3 band2 band1 band0 vco_ring_cell

* the crossed outputs give the ring its inversion
x3 vring vss p3 n3 n1 p1 vbase vbn vcasc vbp vctrl vraised ga3 ga2 ga1 gb3 gb2 gb1 band3 band2 band1 band0 vco_ring_cell
xbuf avdd vss p1 n1 p2 n2 p3 n3 vhigh ib_buf enb outp outn vco_buffer

* wiring estimate
cw_p1 p1 vss 15f
cw_n1 n1 vss 15f
cw_p2 p2 vss 15f
cw_n2 n2 vss 15f
cw_p3 p3 vss 15f
cw_n3 n3 vss 15f
cw_vring vring vss 20f
cw_vctrl vctrl vss 10f
.ends
