gsup: supply to core bias current at 1 MHz, boost low
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice

* supply with 1 V of AC, shared by the reference, buffers and slicer
vsupply vdd 0 dc {vdd} ac 1
xref vdd iref bench_iref

* core with pin loads and C0, bias current read in vsense
vsense vssa 0 0
xcore vdd 0 vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd 0 xo_analog_wires
xcaps xin xout 0 xo_caps
xslicer vdd 0 xin vbp pd_a sclk qual xo_slicer
csclk sclk 0 5f
cqual qual 0 5f
xpins xin xout 0 xtal_pins
c0 xin xout 3p

* power-down and boost held low through kit buffers
vpd pd_drive 0 0
xpdbuf pd_drive 0 0 vdd vdd pd_a sky130_fd_sc_hd__buf_2
vboost boost_drive 0 0
xboostbuf boost_drive 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Check the operating point
op
let iamp = i(vsense)
let op_ok = 1
if abs(v(xin) - v(xout)) > 0.01
  let op_ok = 0
end
if iamp < 100e-6
  let op_ok = 0
end
if iamp > 500e-6
  let op_ok = 0
end
echo "op_ok = $&op_ok"
set op_state = "$&op_ok"

* Read the current in VSSA at 1 MHz
ac lin 1 1meg 1meg
let gsup = abs(i(vsense)) * 1e6
let vbp_follow = abs(v(vbp))
let gsup_ua_v = 1e6
if $op_state > 0
  let gsup_ua_v = gsup
end
echo "gsup_ua_v = $&gsup_ua_v"
echo "vbp_follow = $&vbp_follow"
.endc
.end
