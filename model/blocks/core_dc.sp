core_dc: amplifier current against XIN at its self-biased XOUT, boost low and high
.include $ROOT/spice/xo_core.spice
.include $ROOT/benches/lib/board.spice
.param vin_low=0.6 vout_low=0.6 vin_high=0.6 vout_high=0.6

* Core with both pins forced, current read in VSSA
.subckt core_dc_fixture vdd vss dv params: vin=0.6 vout=0.6 boost_level=0
xref vdd iref bench_iref
vsense vssa vss 0
xcore vdd vss vssa iref pd_a boost xin xout vbp xo_core
bxin xin vss v = max(0, min({vdd}, {vin} + v(dv)))
vxout xout vss {vout}
vpd pd_a vss 0
vboost boost vss {boost_level}
.ends

vsupply vdd 0 {vdd}
vsweep dv 0 0
xlow vdd 0 dv core_dc_fixture boost_level=0 vin={vin_low} vout={vout_low}
xhigh vdd 0 dv core_dc_fixture boost_level={vdd} vin={vin_high} vout={vout_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -0.9 0.9 0.002
let v_low = v(xlow.xin)
let i_low = v.xlow.vsense#branch
let v_high = v(xhigh.xin)
let i_high = v.xhigh.vsense#branch
wrdata core_dc.dat v_low i_low v_high i_high
echo "core_dc_points = $&{length(v_low)}"
.endc
.end
