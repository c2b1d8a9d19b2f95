Slicer duty at the release swing and swing qualifier, short for mismatch samples

.param vcm=0.75
.param amp_start=0.06 amp_end=0.06
.param t_release=0.2u t_on=0.4u t_ramp=1u t_stop=1
.param t_hold_on=1 t_hold=4.8u t_onset=0.3u sample=0 pace_swing=0 pace_onset=0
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

* Swing at XIN, and in the threshold run twice the ramp's swing at QUAL's last rise
* The sample follows the ramp while QUAL is low and stops when QUAL rises, so it
* holds the swing of the last rise, which the threshold figure takes.
vamp amp 0 pwl(0 0 {t_on} 0 {t_on + 10n} {amp_start} {t_on + t_ramp} {amp_end} {t_stop} {amp_end} {t_stop + 10n} 0)
bsample held 0 i = ({sample} > 0 && time > {t_on} && time < {t_on + t_ramp} && v(qual) < {vdd/2})
+ ? 1m*(v(held) - v(amp)) : 0
chold held 0 1p
rheld held 0 1e12
vgate hold_gate 0 pwl(0 0 {t_hold_on} 0 {t_hold_on + 10n} 1 {t_hold_on + t_hold} 1 {t_hold_on + t_hold + 10n} 0)

* crystal pin drive, source scaled so that XIN sees the swing
bdrive xs 0 v = {vcm} + {drive_gain}*(v(amp) + 2*v(held)*v(hold_gate))*sin(2*3.14159265*{freq}*time)
rsource xs xin {rsource}
cpin xin 0 {cpin}

* block under test and its loads
xdut vdds vss xin vbp pd_a sclk qual xo_slicer
csclk sclk 0 10f
xgate sclk vddb vss vss vddb vddb gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 5f
cqual qual 0 10f

* QUAL within the ramp alone, for its last rise there
bqramp qual_ramp 0 v = {sample} > 0 && time < {t_on + t_ramp} ? v(qual) : 0

* Pace the solver through the ramp and the hold's first cycles
* ngspice takes one step cap a run, while the threshold needs steps of about 2 ns on
* the ramp, QUAL's rise about 1 ns at the hold's start, and the waits none. Two sines
* in quadrature on dummy capacitors hold the truncation limit near those steps in
* those windows alone, each a whole number of their cycles.
bpace pace_phase 0 v = (time > {t_on} && time < {t_on + t_ramp}) ? 2*3.14159265*{pace_swing}*(time - {t_on})
+ : (time > {t_hold_on} && time < {t_hold_on + t_onset}) ? 2*3.14159265*{pace_onset}*(time - {t_hold_on}) : 0
bpace_sin pace_sin 0 v = sin(v(pace_phase))
bpace_cos pace_cos 0 v = 1 - cos(v(pace_phase))
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p

.control
save v(sclk) v(qual) v(xin) v(vdds) v(xdut.hold) v(xdut.chg) v(qual_ramp)
let period = 62.5e-9
let tstep = 0.05e-9

* Run three times the least QUAL threshold, the swing at release
* The tight truncation tolerance places the SCLK edges to about 0.1% of duty with
* 2 ns steps between them, where a step cap alone needs 0.25 ns throughout.
echo "slicer_match: 60 mV swing"
option trtol=1
tran 0.05n 3u 0 2n
linearize v(sclk) v(xin) v(vdds)
let vsup = v(vdds)[0]
let dmin = 1e3
let dmax = -1e3
let dsum = 0
let k = 0
while k < 12
  let n1 = floor((2.25e-6 + k*period)/tstep)
  let n2 = n1 + floor(period/tstep) - 1
  let dpct = 100*mean(v(sclk)[n1,n2])/vsup
  let dsum = dsum + dpct
  if dpct < dmin
    let dmin = dpct
  end
  if dpct > dmax
    let dmax = dpct
  end
  let k = k + 1
end
echo "duty_release_pct = $&dmin"
echo "duty_release_pct = $&dmax"
let n1 = floor(2.25e-6/tstep)
let n2 = n1 + 12*floor(period/tstep) - 1
let xamp = (vecmax(v(xin)[n1,n2]) - vecmin(v(xin)[n1,n2]))/2
echo "xin_amp_release_v = $&xamp"

* Delay from an XIN crossing of its 0.75 V bias to the next SCLK edge
let shalf = vsup/2
let t_xin = -1
meas tran t_xin when v(xin)=0.75 rise=1 td=2.25e-6
let t_rise = 1
let t_fall = 1
meas tran t_rise when v(sclk)=shalf rise=1 td=$&t_xin
meas tran t_fall when v(sclk)=shalf fall=1 td=$&t_xin
let delay = 1e9*(t_rise - t_xin)
if t_fall < t_rise
  let delay = 1e9*(t_fall - t_xin)
end
if t_xin < 0
  let delay = 1e3
end
echo "slicer_delay_ns = $&delay"

* Offset that this duty implies, delay skew included
let offset = 1e3*xamp*sin(3.14159265*(0.5 - dsum/1200))
echo "release_offset_mv = $&offset"
let xscale = xamp/0.06
set xin_scale = "$&xscale"
destroy all

* Ramp the swing from 18 to 42 mV to find the qualifier threshold, then hold twice
* the threshold from 16.8 us for 4.8 us and stop it
* The swing starts after the qualifier's power-up blanking (up to about 4 us under
* mismatch), because a swing already on at the blanking's end would read that
* moment's amplitude as the threshold. The hold starts 6 us after the ramp, so that
* QUAL's detector has recharged after a drop of up to 2 us (2.7 us after a 1.1 us
* drop at ss_hot), and at the ramp's phase of the 16 MHz drive, which sets QUAL's
* rise time.
echo "slicer_match: swing ramp 18 to 42 mV, then twice the threshold"
alterparam amp_start=0.018
alterparam amp_end=0.042
alterparam t_on=4.8u
alterparam t_ramp=6u
alterparam t_stop=10.8u
alterparam t_hold_on=16.8u
alterparam sample=1
alterparam pace_swing=55meg
alterparam pace_onset=160meg
reset

* Factor with KLU, which takes about a sixth less time here than Sparse
option klu
tran 0.2n 23.7u 0 20n
let vhalf = v(vdds)[0]/2
let hold_rise_s = 1
meas tran hold_rise_s when v(xdut.hold)=vhalf rise=1
let qual_rise_s = -1
meas tran qual_rise_s when v(qual_ramp)=vhalf rise=last
let qual_first_rise_s = -1
meas tran qual_first_rise_s when v(qual)=vhalf rise=1
set threshold_mv = -1
if hold_rise_s > 4.6e-6
  echo "slicer_match: blanking outlasts the ramp start"
else
  if qual_rise_s > 4.8e-6
    let thr = 1e3*$xin_scale*(0.018 + 0.024*(qual_rise_s - 4.8e-6)/6e-6)
    let spread = 1e3*$xin_scale*0.024*(qual_rise_s - qual_first_rise_s)/6e-6
    set threshold_mv = "$&thr"
    echo "qual_chatter_mv = $&spread"
  end
end
echo "qual_threshold_mv = $threshold_mv"

* Judge QUAL over the hold's last 4 us, and take its rise and its drop
let chg_hold_v = 0
meas tran chg_hold_v find v(xdut.chg) at=16.8e-6
let qual_hold_min_v = -1
meas tran qual_hold_min_v min v(qual) from=17.6e-6 to=21.6e-6
if chg_hold_v < 0.99*v(vdds)[0]
  echo "slicer_match: QUAL's detector has not recharged when the hold starts"
  echo "qual_held = 0"
else
  if qual_hold_min_v > vhalf
    echo "qual_held = 1"
  else
    echo "qual_held = 0"
  end
end
let qual_fall_s = -1
meas tran qual_fall_s when v(qual)=vhalf fall=1 td=21.6e-6
let qual_on_s = -1
meas tran qual_on_s when v(qual)=vhalf rise=1 td=16.8e-6
if qual_on_s > 16.8e-6
  let rise = 1e6*(qual_on_s - 16.8e-6)
  echo "qual_rise_us = $&rise"
else
  echo "qual_rise_us = 1e3"
end
if qual_fall_s > 21.6e-6
  let drop = 1e6*(qual_fall_s - 21.6e-6)
  echo "qual_drop_us = $&drop"
else
  echo "qual_drop_us = 1e3"
end
.endc

.end
