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

* Ramp the swing from -0.9 to 0.9 V in a transient, 20 mV every 10 us
* A DC sweep needed gmin stepping at every point, while each time step starts from
* the last. Every grid point is a corner of the ramp, so a time point falls on it,
* and the ramp is slow enough that the capacitive current stays below 1 uA.
vsweep u 0 pwl(0u -0.90 10u -0.88 20u -0.86 30u -0.84 40u -0.82 50u -0.80 60u -0.78 70u -0.76
+ 80u -0.74 90u -0.72 100u -0.70 110u -0.68 120u -0.66 130u -0.64 140u -0.62 150u -0.60
+ 160u -0.58 170u -0.56 180u -0.54 190u -0.52 200u -0.50 210u -0.48 220u -0.46 230u -0.44
+ 240u -0.42 250u -0.40 260u -0.38 270u -0.36 280u -0.34 290u -0.32 300u -0.30 310u -0.28
+ 320u -0.26 330u -0.24 340u -0.22 350u -0.20 360u -0.18 370u -0.16 380u -0.14 390u -0.12
+ 400u -0.10 410u -0.08 420u -0.06 430u -0.04 440u -0.02 450u 0.00 460u 0.02 470u 0.04
+ 480u 0.06 490u 0.08 500u 0.10 510u 0.12 520u 0.14 530u 0.16 540u 0.18 550u 0.20
+ 560u 0.22 570u 0.24 580u 0.26 590u 0.28 600u 0.30 610u 0.32 620u 0.34 630u 0.36
+ 640u 0.38 650u 0.40 660u 0.42 670u 0.44 680u 0.46 690u 0.48 700u 0.50 710u 0.52
+ 720u 0.54 730u 0.56 740u 0.58 750u 0.60 760u 0.62 770u 0.64 780u 0.66 790u 0.68
+ 800u 0.70 810u 0.72 820u 0.74 830u 0.76 840u 0.78 850u 0.80 860u 0.82 870u 0.84
+ 880u 0.86 890u 0.88 900u 0.90)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 900u 0 10u
linearize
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
