core_y: admittance of the core with its pin loads at 16 MHz, boost low and high
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice
.include $ROOT/build/xschem/xo_caps.spice
.include $ROOT/build/xschem/xo_slicer.spice

* Core with its pin loads and a current drive into one pin
* C0 belongs to the crystal, so the model adds it to the measured C3.
.subckt core_y_fixture vdd vss boost_drive in_xin in_xout
xref vdd iref bench_iref
vsense vssa vss 0
xcore vdd vss vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd vss xo_analog_wires
xcaps xin xout vss xo_caps
xslicer vdd vss xin vbp pd_a sclk qual xo_slicer
csclk sclk vss 5f
cqual qual vss 5f
xpins xin xout vss xtal_pins
gxin vss xin in_xin vss 1
gxout vss xout in_xout vss 1
vpd pd_drive vss 0
xpdbuf pd_drive vss vss vdd vdd pd_a sky130_fd_sc_hd__buf_2
xboostbuf boost_drive vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
.ends

* supply, drive levels, one fixture per boost level and driven pin
vsupply vdd 0 {vdd}
vdrive drive 0 dc 0 ac 1
xlow1 vdd 0 0 drive 0 core_y_fixture
xlow2 vdd 0 0 0 drive core_y_fixture
xhigh1 vdd 0 vdd drive 0 core_y_fixture
xhigh2 vdd 0 vdd 0 drive core_y_fixture

.control
set num_threads=1

* Read the self-biased point
op
let vxin = v(xlow1.xin)
let vxout = v(xlow1.xout)
let iamp_ua = 1e6*v.xlow1.vsense#branch
let iboost_ua = 1e6*v.xhigh1.vsense#branch
echo "xin_op_v = $&vxin"
echo "xout_op_v = $&vxout"
echo "iamp_ua = $&iamp_ua"
echo "iboost_ua = $&iboost_ua"

* Drive 1 A into each pin in turn
ac lin 1 16meg 16meg
let freq = real(frequency)
echo "freq_hz = $&freq"
let zre = real(v(xlow1.xin))
let zim = imag(v(xlow1.xin))
echo "z0_re = $&zre"
echo "z0_im = $&zim"
let zre = real(v(xlow1.xout))
let zim = imag(v(xlow1.xout))
echo "z1_re = $&zre"
echo "z1_im = $&zim"
let zre = real(v(xlow2.xin))
let zim = imag(v(xlow2.xin))
echo "z2_re = $&zre"
echo "z2_im = $&zim"
let zre = real(v(xlow2.xout))
let zim = imag(v(xlow2.xout))
echo "z3_re = $&zre"
echo "z3_im = $&zim"
let zre = real(v(xhigh1.xin))
let zim = imag(v(xhigh1.xin))
echo "z4_re = $&zre"
echo "z4_im = $&zim"
let zre = real(v(xhigh1.xout))
let zim = imag(v(xhigh1.xout))
echo "z5_re = $&zre"
echo "z5_im = $&zim"
let zre = real(v(xhigh2.xin))
let zim = imag(v(xhigh2.xin))
echo "z6_re = $&zre"
echo "z6_im = $&zim"
let zre = real(v(xhigh2.xout))
let zim = imag(v(xhigh2.xout))
echo "z7_re = $&zre"
echo "z7_im = $&zim"
.endc
.end
