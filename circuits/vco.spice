.subckt vco avdd vcore vss en vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn
r1 outp outn 1k
.ends
