CLK_OUT duty against XIN swing, slicer through the clock gate and the CLK_OUT driver

.param vcm=0.75
.param t_release=0.2u t_on=0.4u t_first=3u t_hold=1u t_ramp=50n
.param amp1=0.08 amp2=0.15 amp3=0.3 amp4=0.5
.param freq=16e6 rsource=1k cpin=18p
.param drive_gain={sqrt(1 + (2*3.14159265*freq*rsource*cpin)**2)}
.include $ROOT/benches/lib/board.spice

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

* Amplitude staircase, each step held 1 us after a 3 us first step
vamp amp 0 pwl(0 0 {t_on} 0 {t_on + 10n} {amp1} {t_first} {amp1}
+ {t_first + t_ramp} {amp2} {t_first + t_hold} {amp2}
+ {t_first + t_hold + t_ramp} {amp3} {t_first + 2*t_hold} {amp3}
+ {t_first + 2*t_hold + t_ramp} {amp4} {t_first + 3*t_hold} {amp4})

* crystal pin drive, source scaled so that XIN sees amp
bdrive xs 0 v = {vcm} + {drive_gain}*v(amp)*sin(2*3.14159265*{freq}*time)
rsource xs xin {rsource}
cpin xin 0 {cpin}

* slicer, the timer's input, the enabled clock gate and the CLK_OUT driver with its load
xdut vdds vss xin vbp pd_a sclk qual xo_slicer
xtimerload sclk vss vss vddb vddb timer_in sky130_fd_sc_hd__inv_1
ven enable 0 {vdd}
xgate sclk enable vss vss vddb vddb gated sky130_fd_sc_hd__dlclkp_1
xdrive vss gated vss vss vddb vddb clk_out sky130_fd_sc_hd__and2b_4
xload clk_out vddb vss clk_load
xqualload qual vss vss vddb vddb qual_in sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk_out) v(xin) v(vdds)
let period = 62.5e-9
let t_first = 3e-6
let t_hold = 1e-6
tran 0.05n 6u 0 0.25n
let half = v(vdds)[0]/2
let duty_low = 200
let duty_high = -100

* Read the duty of the last 7 whole cycles of each step from its crossings
let step = 0
while step < 4
  let t_from = t_first + step*t_hold - 8*period
  let t_rise = -1
  meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_from
  let t_start = t_rise
  let high = 0
  let k = 0
  while k < 7
    let t_fall = -1
    let t_next = -1
    meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
    meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall
    let high = high + t_fall - t_rise
    let t_rise = t_next
    let k = k + 1
  end
  let duty = 100*high/(t_rise - t_start)
  if t_start < 0
    let duty = -1
  end
  let amp = -1
  meas tran amp pp v(xin) from=$&t_start to=$&t_rise
  let amp_mv = 500*amp
  echo "step $&step: XIN amplitude $&amp_mv mV, CLK_OUT duty $&duty %"
  if duty < duty_low
    let duty_low = duty
  end
  if duty > duty_high
    let duty_high = duty
  end
  let step = step + 1
end
echo "clk_duty_pct = $&duty_low"
echo "clk_duty_pct = $&duty_high"
.endc
.end
