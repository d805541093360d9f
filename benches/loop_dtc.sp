loop dtc delay at one code
.param code_bit7=1
.param code_bit6=0
.param code_bit5=0
.param code_bit4=0
.param code_bit3=0
.param code_bit2=0
.param code_bit1=0
.param code_bit0=0
.param period=15.625n

vvcore vcore 0 {vcore}
vclock clock_source 0 pulse(0 {vcore} 2n 50p 50p 5n {period})
rclock clock_source clock_in 100
xdrive clock clock_in vcore 0 sg13g2_buf_2
vd7 d7 0 {code_bit7 * vcore}
vd6 d6 0 {code_bit6 * vcore}
vd5 d5 0 {code_bit5 * vcore}
vd4 d4 0 {code_bit4 * vcore}
vd3 d3 0 {code_bit3 * vcore}
vd2 d2 0 {code_bit2 * vcore}
vd1 d1 0 {code_bit1 * vcore}
vd0 d0 0 {code_bit0 * vcore}
xdtc vcore 0 clock d7 d6 d5 d4 d3 d2 d1 d0 out dtc
xload load out vcore 0 sg13g2_inv_2
cload out 0 20f

.options method=trap
.tran 2p {2 * period + 8n} 0 2p
.control
run
set filetype=binary
write dtc.raw v(clock) v(out)
.endc
.end
