vco bench
vdd avdd 0 {vdd}
xq1 avdd b 0 0 npn13G2 Nx=1
vb b 0 0.8
.control
op
print all
.endc
.end
