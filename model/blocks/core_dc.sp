core_dc: pin current of the core along the Pierce swing, boost low and high
* Written by model/blocks/write_core_dc.py; edit that script, not this deck.
.include $ROOT/spice/xo_core.spice
.include $ROOT/benches/lib/board.spice
.param vop=0.66 ratio=1

* Core with XIN at bias + u and XOUT at bias - ratio u, current read into XOUT
* Rf ties both pins' mean to one bias, so each fixture holds one bias.
.subckt core_dc_fixture vdd vss u params: bias=0.6 boost_level=0
xref vdd iref bench_iref
xcore vdd vss vss iref pd_a boost xin xout vbp xo_core
bxin xin vss v = max(0, {bias} + v(u))
bxout xout_drive vss v = max(0, {bias} - {ratio}*v(u))
vsense xout_drive xout 0
vpd pd_a vss 0
vboost boost vss {boost_level}
.ends

* Biases from 0.28 V below the self-biased point to 0.08 V above it
vsupply vdd 0 {vdd}
vsweep u 0 0
xlow0 vdd 0 u core_dc_fixture bias={vop-0.28} boost_level=0
xlow1 vdd 0 u core_dc_fixture bias={vop-0.24} boost_level=0
xlow2 vdd 0 u core_dc_fixture bias={vop-0.20} boost_level=0
xlow3 vdd 0 u core_dc_fixture bias={vop-0.16} boost_level=0
xlow4 vdd 0 u core_dc_fixture bias={vop-0.12} boost_level=0
xlow5 vdd 0 u core_dc_fixture bias={vop-0.08} boost_level=0
xlow6 vdd 0 u core_dc_fixture bias={vop-0.04} boost_level=0
xlow7 vdd 0 u core_dc_fixture bias={vop+0.00} boost_level=0
xlow8 vdd 0 u core_dc_fixture bias={vop+0.04} boost_level=0
xlow9 vdd 0 u core_dc_fixture bias={vop+0.08} boost_level=0
xhigh0 vdd 0 u core_dc_fixture bias={vop-0.28} boost_level={vdd}
xhigh1 vdd 0 u core_dc_fixture bias={vop-0.24} boost_level={vdd}
xhigh2 vdd 0 u core_dc_fixture bias={vop-0.20} boost_level={vdd}
xhigh3 vdd 0 u core_dc_fixture bias={vop-0.16} boost_level={vdd}
xhigh4 vdd 0 u core_dc_fixture bias={vop-0.12} boost_level={vdd}
xhigh5 vdd 0 u core_dc_fixture bias={vop-0.08} boost_level={vdd}
xhigh6 vdd 0 u core_dc_fixture bias={vop-0.04} boost_level={vdd}
xhigh7 vdd 0 u core_dc_fixture bias={vop+0.00} boost_level={vdd}
xhigh8 vdd 0 u core_dc_fixture bias={vop+0.04} boost_level={vdd}
xhigh9 vdd 0 u core_dc_fixture bias={vop+0.08} boost_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -0.9 0.9 0.02
let x_low_0 = v(xlow0.xin)
let i_low_0 = v.xlow0.vsense#branch
let x_low_1 = v(xlow1.xin)
let i_low_1 = v.xlow1.vsense#branch
let x_low_2 = v(xlow2.xin)
let i_low_2 = v.xlow2.vsense#branch
let x_low_3 = v(xlow3.xin)
let i_low_3 = v.xlow3.vsense#branch
let x_low_4 = v(xlow4.xin)
let i_low_4 = v.xlow4.vsense#branch
let x_low_5 = v(xlow5.xin)
let i_low_5 = v.xlow5.vsense#branch
let x_low_6 = v(xlow6.xin)
let i_low_6 = v.xlow6.vsense#branch
let x_low_7 = v(xlow7.xin)
let i_low_7 = v.xlow7.vsense#branch
let x_low_8 = v(xlow8.xin)
let i_low_8 = v.xlow8.vsense#branch
let x_low_9 = v(xlow9.xin)
let i_low_9 = v.xlow9.vsense#branch
let x_high_0 = v(xhigh0.xin)
let i_high_0 = v.xhigh0.vsense#branch
let x_high_1 = v(xhigh1.xin)
let i_high_1 = v.xhigh1.vsense#branch
let x_high_2 = v(xhigh2.xin)
let i_high_2 = v.xhigh2.vsense#branch
let x_high_3 = v(xhigh3.xin)
let i_high_3 = v.xhigh3.vsense#branch
let x_high_4 = v(xhigh4.xin)
let i_high_4 = v.xhigh4.vsense#branch
let x_high_5 = v(xhigh5.xin)
let i_high_5 = v.xhigh5.vsense#branch
let x_high_6 = v(xhigh6.xin)
let i_high_6 = v.xhigh6.vsense#branch
let x_high_7 = v(xhigh7.xin)
let i_high_7 = v.xhigh7.vsense#branch
let x_high_8 = v(xhigh8.xin)
let i_high_8 = v.xhigh8.vsense#branch
let x_high_9 = v(xhigh9.xin)
let i_high_9 = v.xhigh9.vsense#branch
let u = v(u)
wrdata core_dc.dat u x_low_0 i_low_0 x_low_1 i_low_1 x_low_2 i_low_2 x_low_3 i_low_3 x_low_4 i_low_4 x_low_5 i_low_5 x_low_6 i_low_6 x_low_7 i_low_7 x_low_8 i_low_8 x_low_9 i_low_9 x_high_0 i_high_0 x_high_1 i_high_1 x_high_2 i_high_2 x_high_3 i_high_3 x_high_4 i_high_4 x_high_5 i_high_5 x_high_6 i_high_6 x_high_7 i_high_7 x_high_8 i_high_8 x_high_9 i_high_9
let points = length(u)
echo "core_dc_points = $&points"
.endc
.end
