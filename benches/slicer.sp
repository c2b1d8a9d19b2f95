Slicer block bench

.param vcm=0.75
.param amp_start=0.5 amp_end=0.5
.param t_release=0.2u t_on=0.4u t_ramp=1u t_stop=1
.param freq=16e6 rsource=1k cpin=18p
.param drive_gain={sqrt(1 + (2*3.14159265*freq*rsource*cpin)**2)}

* supplies, slicer on its own source
vdds vdds 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* VBP from a 5 uA diode as the bias block gives it
xdiode vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
ibias vbp 0 5u
cvbp vddb vbp 1p
xvbpoff vbp pd_b vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* power-down through kit cells
vpdin pdin 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
xpdbuf pdin vss vss vddb vddb pd_a sky130_fd_sc_hd__buf_2
xpdinv pd_a vss vss vddb vddb pd_b sky130_fd_sc_hd__inv_1

* crystal pin drive, source scaled so that XIN sees amp
vamp amp 0 pwl(0 0 {t_on} 0 {t_on + 10n} {amp_start} {t_on + t_ramp} {amp_end} {t_stop} {amp_end} {t_stop + 10n} 0)
bdrive xs 0 v = {vcm} + {drive_gain}*v(amp)*sin(2*3.14159265*{freq}*time)
rsource xs xin {rsource}
cpin xin 0 {cpin}

* block under test and its loads
xdut vdds vss xin vbp pd_a sclk qual xo_slicer
csclk sclk 0 10f
xgate sclk vddb vss vss vddb vddb gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 5f
cqual qual 0 10f

.control
save v(sclk) v(qual) v(xin) v(vdds) i(vdds)
let period = 62.5e-9
let tstep = 0.05e-9

* Run the 0.5 V swing
echo "slicer: 0.5 V swing"
tran 0.05n 3.8u 0 0.25n
linearize v(sclk) v(xin) v(vdds) i(vdds)
let vsup = v(vdds)[0]
let dmin = 1e3
let dmax = -1e3
let k = 0
while k < 12
  let n1 = floor((3e-6 + k*period)/tstep)
  let n2 = n1 + floor(period/tstep) - 1
  let dpct = 100*mean(v(sclk)[n1,n2])/vsup
  if dpct < dmin
    let dmin = dpct
  end
  if dpct > dmax
    let dmax = dpct
  end
  let k = k + 1
end
echo "duty_big_pct = $&dmin"
echo "duty_big_pct = $&dmax"
let n1 = floor(3e-6/tstep)
let n2 = n1 + 12*floor(period/tstep) - 1
let irun = -1e6*mean(i(vdds)[n1,n2])
echo "slicer_irun_ua = $&irun"
let xamp = (vecmax(v(xin)[n1,n2]) - vecmin(v(xin)[n1,n2]))/2
echo "xin_amp_big_v = $&xamp"
destroy all

* Run the 50 mV swing
echo "slicer: 50 mV swing"
alterparam amp_start=0.05
alterparam amp_end=0.05
reset
tran 0.05n 3.8u 0 0.25n
linearize v(sclk) v(xin) v(vdds) i(vdds)
let vsup = v(vdds)[0]
let dmin = 1e3
let dmax = -1e3
let k = 0
while k < 12
  let n1 = floor((3e-6 + k*period)/tstep)
  let n2 = n1 + floor(period/tstep) - 1
  let dpct = 100*mean(v(sclk)[n1,n2])/vsup
  if dpct < dmin
    let dmin = dpct
  end
  if dpct > dmax
    let dmax = dpct
  end
  let k = k + 1
end
echo "duty_small_pct = $&dmin"
echo "duty_small_pct = $&dmax"
let n1 = floor(3e-6/tstep)
let n2 = n1 + 12*floor(period/tstep) - 1
let xamp = (vecmax(v(xin)[n1,n2]) - vecmin(v(xin)[n1,n2]))/2
echo "xin_amp_small_v = $&xamp"
destroy all

* Hold power-down with the pins at VSS
echo "slicer: power-down"
alterparam t_release=1
alterparam vcm=0
alterparam amp_start=0
alterparam amp_end=0
reset
tran 0.1n 3u 0 5n
let ipd_a = 1
meas tran ipd_a avg i(vdds) from=2.5e-6 to=3e-6
if ipd_a < 1
  let ipd = -1e6*ipd_a
  echo "slicer_ipd_ua = $&ipd"
else
  echo "slicer_ipd_ua = 1e3"
end
.endc

.end
