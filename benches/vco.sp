vco bench: band and fine-tune coverage of the ring oscillator

* supplies and bias currents
vdd avdd 0 {vdd}
vcc vcore 0 {vcore}
vam avdd avdd_dut 0
iring avdd ib_ring 50u
ibuf avdd ib_buf 50u

* controls
ven en 0 {vcore}
vb3 band3 0 {vcore}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vct vsrc 0 1.8
rct vsrc vctrl 1k

xdut avdd_dut vcore 0 en vctrl band3 band2 band1 band0 ib_ring ib_buf outp outn vco

* one div2 input plus one divider input, about 30 fF each side
cl1 outp 0 30f
cl2 outn 0 30f

* start-up kick on one ring node
ikick 0 xdut.p1 pulse(0 200u 0 20p 20p 100p 1)

* window floor: replica low level plus an lv nmos threshold at 10 uA x W/L
evt ts 0 xdut.xbias.vrep 0 1
ivt vcore tg 10u
xvt tg tg ts 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u

* the ring's operating point needs a shunt on every node to converge
.options rshunt=1e12
.control
set noaskquit
op
let tmp = v(tg)
set vlo = "$&tmp"
let tmp = v(avdd) - 0.25
set vhi = "$&tmp"
let tmp = (v(tg) + v(avdd) - 0.25)/2
set vmid = "$&tmp"
let tmp = v(vcore)
set vcv = "$&tmp"
set fguess = 1e9
set tailmin = 10
set swingmin = 10
set vcemax = 0
set overlap = 1e6
set prevhi = 1e6
set slopemin = 1e12
set ratiomax = 0
set curve_ok = 1

* every band at both ends and the centre of the window
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bb = $band
  let bit3 = floor(bb/8)
  let bit2 = floor((bb-8*bit3)/4)
  let bit1 = floor((bb-8*bit3-4*bit2)/2)
  let bit0 = bb-8*bit3-4*bit2-2*bit1
  let x3 = $vcv*bit3
  let x2 = $vcv*bit2
  let x1 = $vcv*bit1
  let x0 = $vcv*bit0
  alter vb3 dc = $&x3
  alter vb2 dc = $&x2
  alter vb1 dc = $&x1
  alter vb0 dc = $&x0

  foreach side 0 1 2
    if $side = 0
      alter vct dc = $vlo
    end
    if $side = 1
      alter vct dc = $vmid
    end
    if $side = 2
      alter vct dc = $vhi
    end
    let tmp = 1/(50*1.3*$fguess)
    if tmp > 8e-12
      let tmp = 8e-12
    end
    set tstep = "$&tmp"

    * the step stays under a fiftieth of the period, rerun when the guess was low
    set again = 1
    while $again > 0
      tran $tstep 14n 0 $tstep
      let d = v(outp)-v(outn)
      meas tran t1 when d=0 rise=1 td=5n
      meas tran t2 when d=0 rise=7 td=5n
      meas tran tailavg avg v(xdut.x1.tail) from=5n to=14n
      meas tran swing pp v(xdut.p1) from=8n to=14n
      let vce = v(xdut.p2) - v(xdut.x1.tail)
      meas tran vcepk max vce from=8n to=14n
      let f = 6/(t2-t1)
      set again = 0
      if $tstep > 1/(50*f)
        let tmp = 1/(55*f)
        set tstep = "$&tmp"
        set again = 1
      end
    end

    let fm = f/1e6
    set fguess = "$&f"
    if $side = 0
      echo "f_lo_b{$band}_mhz = $&fm"
      if $band = 0
        set fmin = "$&fm"
      end
      let gap = $prevhi - fm
      if gap < $overlap
        set overlap = "$&gap"
      end
      set flo = "$&fm"
      set flohz = "$&f"
    end
    if $side = 1
      echo "f_mid_b{$band}_mhz = $&fm"
      let slope = (fm - $flo)/($vmid - $vlo)
      set slopelow = "$&slope"
      set fmid = "$&fm"
    end
    if $side = 2
      echo "f_hi_b{$band}_mhz = $&fm"
      set prevhi = "$&fm"
      let slope = $slopelow
      let slope2 = (fm - $fmid)/($vhi - $vmid)
      if slope2 < slope
        let tmp = slope
        let slope = slope2
        let slope2 = tmp
      end
      if slope < $slopemin
        set slopemin = "$&slope"
      end
      let ratio = slope2/slope
      if ratio > $ratiomax
        set ratiomax = "$&ratio"
      end
      set fguess = $flohz
    end

    * a ring that leaves its latched full swing runs fast and small, so flag it
    if swing < 0.5
      set curve_ok = 0
    end
    if swing < $swingmin
      set swingmin = "$&swing"
    end
    if tailavg < $tailmin
      set tailmin = "$&tailavg"
    end
    if vcepk > $vcemax
      set vcemax = "$&vcepk"
    end
  end
end
if $slopemin <= 0
  set curve_ok = 0
end

* fine-tune gain, vring and supply current at band 8, window centre
alter vb3 dc = $vcv
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
let tmp = $vmid - 0.025
alter vct dc = $&tmp
tran 6p 14n 0 6p
let d = v(outp)-v(outn)
meas tran t1 when d=0 rise=1 td=5n
meas tran t2 when d=0 rise=7 td=5n
let tmp = 6/(t2-t1)
set fdown = "$&tmp"
let tmp = $vmid + 0.025
alter vct dc = $&tmp
tran 6p 14n 0 6p
let d = v(outp)-v(outn)
meas tran t1 when d=0 rise=1 td=5n
meas tran t2 when d=0 rise=7 td=5n
meas tran vringavg avg v(xdut.vring) from=5n to=14n
meas tran iavdd avg i(vam) from=5n to=14n
let fup = 6/(t2-t1)

let fmin_mhz = $fmin
let fmax_mhz = $prevhi
let overlap_mhz = $overlap
let swing_min_v = $swingmin
let curve_ok = $curve_ok
let kvco_ratio = $ratiomax
let vring_v = vringavg
let tail_headroom_v = $tailmin
let vce_max_v = $vcemax
let window_v = $vhi - $vlo
let kvco_mhz_per_v = (fup - $fdown)/1e6/0.05
let avdd_ma = iavdd*1e3
let vctrl_centre_v = $vmid
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_mhz = $&overlap_mhz"
echo "swing_min_v = $&swing_min_v"
echo "curve_ok = $&curve_ok"
echo "kvco_ratio = $&kvco_ratio"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "vring_v = $&vring_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "vce_max_v = $&vce_max_v"
echo "window_v = $&window_v"
echo "avdd_ma = $&avdd_ma"
echo "vctrl_centre_v = $&vctrl_centre_v"
.endc
.end
