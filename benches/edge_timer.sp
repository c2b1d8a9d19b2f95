Missing-edge timer block bench

* SCLK runs from 0.55 us, rests high from 2.52 us, runs again from 4.52 us,
* rests low from 6.55 us and runs from 7.55 us until power-down at 8.05 us.
* Each switch falls in the middle of a phase, so the drive stays continuous.
.param freq=16e6
.include $ROOT/benches/lib/board.spice

.param t_release=0.3u t_pd=8.046875u
.param t_run=0.546875u t_high=2.515625u t_resume=4.515625u t_low=6.546875u t_last=7.546875u

* supplies, timer on its own source
vddt vddt 0 {vdd}
vddb vddb 0 {vdd}

* VBP from a 5 uA diode as the bias block gives it, pulled to VDD in power-down
xdiode vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
ibias vbp 0 5u
cvbp vddb vbp 1p
xvbpoff vbp pd_b vddb vddb sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* power-down through kit cells, released at 0.3 us and raised again with SCLK low
vpdin pdin 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0 {t_pd} 0 {t_pd + 1n} {vdd})
xpdbuf pdin 0 0 vddb vddb pd_a sky130_fd_sc_hd__buf_2
xpdinv pd_a 0 0 vddb vddb pd_b sky130_fd_sc_hd__inv_1

* SCLK through the slicer's output buffer
bsclk sclk_src 0 v = {vdd} * (time < {t_run} ? 0 : time < {t_high} ? 0.5 + 0.5 * tanh(20 * sin(2 * pi * {freq} * time))
+ : time < {t_resume} ? 1 : time < {t_low} ? 0.5 + 0.5 * tanh(20 * sin(2 * pi * {freq} * time))
+ : time < {t_last} ? 0 : time < {t_pd} ? 0.5 + 0.5 * tanh(20 * sin(2 * pi * {freq} * time)) : 0)
xsclk sclk_src 0 0 vddb vddb sclk sky130_fd_sc_hd__clkbuf_4

* block under test, loaded as in the macro: clock gate held enabled, CLK_OUT
* driver behind it and the MCU's clock buffer
xdut vddt 0 sclk vbp pd_a stop xo_edge_timer
xgate sclk vddb 0 0 vddb vddb gated sky130_fd_sc_hd__dlclkp_1
xdrive stop gated 0 0 vddb vddb clk_out sky130_fd_sc_hd__and2b_4
xload clk_out vddb 0 clk_load
cstop stop 0 5f

* two more timers from a supply ramp with PD_A low, SCLK resting low and high
vddr vddr 0 pwl(0 0 1u {vdd})
xrise0 vddr 0 0 vbp 0 stop_rise0 xo_edge_timer
xrise1 vddr 0 vddr vbp 0 stop_rise1 xo_edge_timer
.csparam vsup = {vdd}

.control
set num_threads=1
save v(sclk) v(stop) v(pd_a) v(clk_out) i(vddt) v(stop_rise0) v(stop_rise1) v(vddr)
tran 0.1n 10u 0 1n
let half = vsup / 2

* Preset every time, since a failed measure keeps its old value
let t_last_rise = -1
let t_last_fall = -1
let t_stop_high = -1
let t_stop_low = -1
let t_first_rise = -1
let t_start_clear = -1
let t_resume_fall = -1
let t_resume_clear = -1
let t_pd_rise = -1
let t_pd_stop = -1
meas tran t_first_rise when v(sclk)=$&half rise=1 td=0.4u
meas tran t_start_clear when v(stop)=$&half fall=1 td=0.4u
meas tran t_last_rise when v(sclk)=$&half rise=1 td=2.49u
meas tran t_stop_high when v(stop)=$&half rise=1 td=2.5u
meas tran t_resume_fall when v(sclk)=$&half fall=1 td=4.5u
meas tran t_resume_clear when v(stop)=$&half fall=1 td=4.5u
meas tran t_last_fall when v(sclk)=$&half fall=1 td=6.52u
meas tran t_stop_low when v(stop)=$&half rise=1 td=6.53u
meas tran t_pd_rise when v(pd_a)=$&half rise=1 td=8u
meas tran t_pd_stop when v(stop)=$&half rise=1 td=8u

* time-out after SCLK rests high and after it rests low
let high_us = -1
let low_us = -1
if t_stop_high > t_last_rise & t_last_rise > 0
  let high_us = (t_stop_high - t_last_rise) * 1e6
end
if t_stop_low > t_last_fall & t_last_fall > 0
  let low_us = (t_stop_low - t_last_fall) * 1e6
end
echo "stop_high_us = $&high_us"
echo "stop_low_us = $&low_us"
echo "stop_timeout_us = $&high_us"
echo "stop_timeout_us = $&low_us"

* CLK_OUT: the stuck high phase is whole and ends with STOP, and nothing
* follows SCLK resting low
let t_forced = -1
meas tran t_forced when v(clk_out)=$&half fall=1 td=2.5u
let forced_us = -1
let forced_lag_ns = 1e3
let high_least = -1
let low_most = 10
if t_forced > t_last_rise & t_last_rise > 0
  let forced_us = (t_forced - t_last_rise) * 1e6
  let t_hold_from = t_last_rise + 2n
  let t_hold_to = t_forced - 1n
  meas tran high_least min v(clk_out) from=$&t_hold_from to=$&t_hold_to
end
if t_forced > 0 & t_stop_high > 0
  let forced_lag_ns = (t_forced - t_stop_high) * 1e9
end
let t_rest_from = t_last_fall + 2n
meas tran low_most max v(clk_out) from=$&t_rest_from to=7.5u
let forced = 0
if high_least > 0.9 * vsup & forced_lag_ns >= 0 & forced_lag_ns < 5 & low_most < 0.1 * vsup
  let forced = 1
end
echo "clk_forced_after_us = $&forced_us"
echo "clk_forced_lag_ns = $&forced_lag_ns"
echo "clk_forced_low = $&forced"

* STOP clears on the first rising edge after release and on the first edge after a rest
let start_ns = 1e3
let resume_ns = 1e3
if t_start_clear > t_first_rise & t_first_rise > 0
  let start_ns = (t_start_clear - t_first_rise) * 1e9
end
if t_resume_clear > t_resume_fall & t_resume_fall > 0
  let resume_ns = (t_resume_clear - t_resume_fall) * 1e9
end
echo "stop_clear_start_ns = $&start_ns"
echo "stop_clear_resume_ns = $&resume_ns"

* STOP stays low while SCLK runs, after the first few edges
let stop_run1 = 10
let stop_run2 = 10
meas tran stop_run1 max v(stop) from=1u to=2.5u
meas tran stop_run2 max v(stop) from=5u to=6.5u
let quiet = 0
if stop_run1 < 0.1 * vsup & stop_run2 < 0.1 * vsup
  let quiet = 1
end
echo "stop_running_max_v = $&stop_run1"
echo "stop_running_max_v = $&stop_run2"
echo "timer_quiet = $&quiet"

* STOP high from power-up whichever level SCLK rests at
let rise0 = -1
let rise1 = -1
meas tran rise0 min v(stop_rise0) from=1.2u to=10u
meas tran rise1 min v(stop_rise1) from=1.2u to=10u
let powerup = 0
if rise0 > 0.9 * vsup & rise1 > 0.9 * vsup
  let powerup = 1
end
echo "stop_powerup = $&powerup"

* STOP high within 10 ns of PD_A, and the timer's current in power-down
let preset_ns = 1e3
if t_pd_stop > 0 & t_pd_rise > 0
  let preset_ns = (t_pd_stop - t_pd_rise) * 1e9
end
echo "stop_preset_ns = $&preset_ns"
let i_pd = 1
meas tran i_pd avg i(vddt) from=9u to=10u
let ipd_na = -i_pd * 1e9
echo "timer_ipd_na = $&ipd_na"
let i_run = 1
meas tran i_run avg i(vddt) from=1u to=2.5u
let irun_ua = -i_run * 1e6
echo "timer_irun_ua = $&irun_ua"
.endc
.end
