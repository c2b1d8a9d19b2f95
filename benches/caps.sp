Load capacitor bench

* each pin biased at mid-supply as in the oscillator, and driven in turn
* while the other is held at AC ground
vxin xin 0 dc {vdd/2} ac 1
vxout xout 0 dc {vdd/2} ac 0
xdut xin xout 0 xo_caps

.control
set num_threads=1
let w = 2 * pi * 16e6

* drive XIN
let xin_total = -1
let couple = -1
ac lin 1 16meg 16meg
let xin_total = -imag(i(vxin)) / w
let couple = imag(i(vxout)) / w

* drive XOUT
let xout_total = -1
alter @vxin[acmag] = 0
alter @vxout[acmag] = 1
ac lin 1 16meg 16meg
let xout_total = -imag(i(vxout)) / w

* report the pins to VSS, without the coupling between them
let xin_pf = -1
let xout_pf = -1
let couple_ff = -1
if xin_total > 0 & xout_total > 0 & couple >= 0
  let xin_pf = (xin_total - couple) * 1e12
  let xout_pf = (xout_total - couple) * 1e12
  let couple_ff = couple * 1e15
end
echo "pin_pf = $&xin_pf"
echo "pin_pf = $&xout_pf"
echo "couple_ff = $&couple_ff"
.endc
.end
