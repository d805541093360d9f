vbn settling after power-up, ring held in reset

.param ramp=1u

vdd avdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcc vcore 0 dc {vcore} pwl(0 0 {ramp} {vcore})
ven en 0 0
vct vctrl 0 0
xbias avdd 0 ib_ring ib_buf ib_div2 ib_loi ib_loq ib_div ib_cp bias
xvco avdd vcore 0 en vctrl 0 0 0 0 ib_ring ib_buf outp outn vco
cop outp 0 150f
con outn 0 150f

* the other outputs only need somewhere to go
rdiv2 ib_div2 avdd 10k
rloi ib_loi avdd 10k
rloq ib_loq avdd 10k
rdiv ib_div avdd 10k
rcp ib_cp avdd 10k

.control
set num_threads=1

* gear and a 0.1 us step limit, because with trap the step collapses in the ramp
option method=gear
tran 5n 400u 0 0.1u
meas tran vbn_settled_v find v(xvco.vbn) at=400u
let level1 = 0.99 * vbn_settled_v
let level05 = 0.995 * vbn_settled_v
meas tran t1 when v(xvco.vbn)=$&level1 cross=last
meas tran t05 when v(xvco.vbn)=$&level05 cross=last
let settle_1pct_us = 1e6 * (t1 - 1u)
let settle_05pct_us = 1e6 * (t05 - 1u)
echo "vbn_settle_1pct_us = $&settle_1pct_us"
echo "vbn_settle_05pct_us = $&settle_05pct_us"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
