macro_rneg: negative resistance of the drawn analog part between XIN and XOUT at 16 MHz, boost low
.include $ROOT/spice/xo_analog.spice
.include $ROOT/benches/lib/board.spice

* supply, bias current read in VSSA
vsupply vdd 0 {vdd}
xref vdd iref bench_iref
vsense vssa 0 0

* analog part with the qualifier's outputs held by kit buffers
xdut vdd 0 vssa iref xin xout boost pd_a sclk qual stop xo_analog
vpd pd_drive 0 0
xpdbuf pd_drive 0 0 vdd vdd pd_a sky130_fd_sc_hd__buf_2
vboost boost_drive 0 0
xboostbuf boost_drive 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
csclk sclk 0 5f
cqual qual 0 5f
cstop stop 0 5f

* board pins, C0 and a current drive between the pins
xpins xin xout 0 xtal_pins
c0 xin xout 3p
idrive xout xin dc 0 ac 1

.control
set num_threads=1

* Read the operating point
op
let vxin = v(xin)
let vxout = v(xout)
let iamp = i(vsense)
let op_ok = 1
if abs(vxin - vxout) > 0.01
  let op_ok = 0
end
if iamp < 100e-6
  let op_ok = 0
end
if iamp > 500e-6
  let op_ok = 0
end
let iamp_ua = iamp * 1e6
echo "xin_op_v = $&vxin"
echo "iamp_ua = $&iamp_ua"
echo "op_ok = $&op_ok"
set op_state = "$&op_ok"

* Drive 1 A between the pins at 16 MHz
ac lin 1 16meg 16meg
let rneg_ohm = -1
if $op_state > 0
  let rneg_ohm = -real(v(xin) - v(xout))
end
echo "rneg_ohm = $&rneg_ohm"
.endc
.end
