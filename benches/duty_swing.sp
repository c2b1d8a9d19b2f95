SCLK duty against XIN swing

.param vcm=0.75
.param t_release=0.2u t_on=0.4u t_first=3u t_hold=1u t_ramp=50n
.param amp1=0.02 amp2=0.03 amp3=0.05 amp4=0.08 amp5=0.15 amp6=0.3 amp7=0.5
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

* Amplitude staircase. The first step holds until 3 us, as in the slicer
* bench, so that the input has settled, and every later one holds 1 us.
vamp amp 0 pwl(0 0 {t_on} 0 {t_on + 10n} {amp1} {t_first} {amp1}
+ {t_first + t_ramp} {amp2} {t_first + t_hold} {amp2}
+ {t_first + t_hold + t_ramp} {amp3} {t_first + 2*t_hold} {amp3}
+ {t_first + 2*t_hold + t_ramp} {amp4} {t_first + 3*t_hold} {amp4}
+ {t_first + 3*t_hold + t_ramp} {amp5} {t_first + 4*t_hold} {amp5}
+ {t_first + 4*t_hold + t_ramp} {amp6} {t_first + 5*t_hold} {amp6}
+ {t_first + 5*t_hold + t_ramp} {amp7} {t_first + 6*t_hold} {amp7})

* crystal pin drive, source scaled so that XIN sees amp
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
set num_threads=1
save v(sclk) v(xin) v(vdds)
let period = 62.5e-9
let tstep = 0.05e-9
let t_first = 3e-6
let t_hold = 1e-6

* Run the staircase
tran 0.05n 9u 0 0.25n
linearize v(sclk) v(xin) v(vdds)
let vsup = v(vdds)[0]
let amp_v = vector(7)
let duty_low_pct = vector(7)
let duty_high_pct = vector(7)

* Read the last 8 cycles of each step
let step = 0
while step < 7
  let t_end = t_first + step*t_hold
  let dmin = 1e3
  let dmax = -1e3
  let k = 0
  while k < 8
    let n1 = floor((t_end - (8 - k)*period)/tstep)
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
  let n1 = floor((t_end - 8*period)/tstep)
  let n2 = n1 + 8*floor(period/tstep) - 1
  let amp_v[step] = (vecmax(v(xin)[n1,n2]) - vecmin(v(xin)[n1,n2]))/2
  let duty_low_pct[step] = dmin
  let duty_high_pct[step] = dmax
  let amp_mv = amp_v[step]*1e3
  echo "step $&step: XIN amplitude $&amp_mv mV, duty $&dmin to $&dmax %"
  let step = step + 1
end

* Print the extremes over the sweep and write the curve
let swing_low = vecmin(duty_low_pct)
let swing_high = vecmax(duty_high_pct)
echo "duty_swing_low_pct = $&swing_low"
echo "duty_swing_high_pct = $&swing_high"
set tran_plot = $curplot
setplot new
let step = vector(7)
let amp_v = {$tran_plot}.amp_v
let duty_low_pct = {$tran_plot}.duty_low_pct
let duty_high_pct = {$tran_plot}.duty_high_pct
setscale step
set wr_singlescale
set wr_vecnames
wrdata duty_swing.dat amp_v duty_low_pct duty_high_pct
.endc

.end
