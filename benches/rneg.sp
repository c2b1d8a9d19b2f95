rneg: negative resistance between XIN and XOUT at 16 MHz, boost low and high
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice

* Pin loads as netlisted, for runs where they are not listed cells
.include $ROOT/build/xschem/xo_caps.spice
.include $ROOT/build/xschem/xo_slicer.spice

* Core with its pin loads, C0 and a current drive between the pins
.subckt rneg_fixture vdd vss boost_drive
xref vdd iref bench_iref
vsense vssa vss 0
xcore vdd vss vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd vss xo_analog_wires
xcaps xin xout vss xo_caps
xslicer vdd vss xin vbp pd_a sclk qual xo_slicer
csclk sclk vss 5f
cqual qual vss 5f
xpins xin xout vss xtal_pins
c0 xin xout 3p
idrive xout xin dc 0 ac 1
vpd pd_drive vss 0
xpdbuf pd_drive vss vss vdd vdd pd_a sky130_fd_sc_hd__buf_2
xboostbuf boost_drive vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
.ends

* supply, one fixture per boost level
vsupply vdd 0 {vdd}
xlow vdd 0 0 rneg_fixture
xhigh vdd 0 vdd rneg_fixture

.control
set num_threads=1

* Read the operating point
op
let vdd_op = v(vdd)
let vxin = v(xlow.xin)
let vxout = v(xlow.xout)
let iamp = v.xlow.vsense#branch
let iamp_boost = v.xhigh.vsense#branch
* The core is the extracted flat netlist, so inner nets carry flat names
let vsd_m2 = vdd_op - v(xlow.xcore.xamp_n2)
let vsd_m3 = v(xlow.xcore.xamp_n2) - vxout
let vds_mn1 = v(xlow.xcore.xbias_x1)
let vds_mnc1 = v(xlow.vbp) - v(xlow.xcore.xbias_x1)
let vbp_op = v(xlow.vbp)

* Check that the point is the self-biased one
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
if iamp_boost < 4 * 100e-6
  let op_ok = 0
end
if vsd_m2 < 0.12
  let op_ok = 0
end

* Report the operating point
let iamp_ua = iamp * 1e6
let iamp_boost_ua = iamp_boost * 1e6
echo "xin_op_v = $&vxin"
echo "iamp_ua = $&iamp_ua"
echo "iamp_boost_ua = $&iamp_boost_ua"
echo "vbp_v = $&vbp_op"
echo "vsd_m2_v = $&vsd_m2"
echo "vsd_m3_v = $&vsd_m3"
echo "vds_mn1_v = $&vds_mn1"
echo "vds_mnc1_v = $&vds_mnc1"
echo "op_ok = $&op_ok"
set op_state = "$&op_ok"

* Drive 1 A between the pins at 16 MHz
ac lin 1 16meg 16meg
let zlow = v(xlow.xin) - v(xlow.xout)
let zhigh = v(xhigh.xin) - v(xhigh.xout)

* M1 transconductance from the AC current in VSSA. M1's output conductance
* subtracts about 1% here because XOUT swings against XIN.
let gm1 = real(v.xlow.vsense#branch / v(xlow.xin))

let rneg_ohm = -1
let rneg_boost_ohm = -1
let gm1_ms = -1
if $op_state > 0
  let rneg_ohm = -real(zlow)
  let rneg_boost_ohm = -real(zhigh)
  let gm1_ms = gm1 * 1e3
end
echo "rneg_ohm = $&rneg_ohm"
echo "rneg_boost_ohm = $&rneg_boost_ohm"
echo "gm1_ms = $&gm1_ms"

* Sweep 10 to 25 MHz for the datasheet curve, only from a good operating point
if $op_state > 0
  ac lin 61 10meg 25meg
  let rneg_sweep_ohm = -real(v(xlow.xin) - v(xlow.xout))
  let rneg_boost_sweep_ohm = -real(v(xhigh.xin) - v(xhigh.xout))
  set wr_singlescale
  set wr_vecnames
  wrdata rneg_sweep.dat rneg_sweep_ohm rneg_boost_sweep_ohm
end
.endc
.end
