charac lpf: admittance of the loop filter at the window centre

.param vcentre=1.85

vdrive vctrl 0 dc {vcentre} ac 1
xdut vctrl 0 lpf

.control
set filetype=binary
ac dec 10 1k 100meg
write charac_lpf.raw i(vdrive)
.endc
.end
