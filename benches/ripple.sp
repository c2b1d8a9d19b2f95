ripple: CLK_OUT period under 60 mV supply ripple, crystal precharged
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice
.param xtal_vpre=2000

* Keep the ripple's peaks inside 1.62 to 1.98 V. The 2 mV above the low
* end covers the drop in the 1 ohm feed.
.param ripple_low={min(vdd + 0.002, 1.92)}
.param ripple_high={ripple_low + 0.06}

* 1 MHz square ripple with 2 ns edges, fed through 1 ohm
vripple vsrc 0 pulse({ripple_low} {ripple_high} 0 2n 2n 498n 1u)
rfeed vsrc vdd 1
xref vdd iref bench_iref

* core, caps, slicer and crystal
xcore vdd 0 0 iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd 0 xo_analog_wires
xcaps xin xout 0 xo_caps
xslicer vdd 0 xin vbp pd_a sclk qual xo_slicer
xpins xin xout 0 xtal_pins
xxtal xin xout crystal vpre={xtal_vpre}
cqual qual 0 5f

* clock gate held enabled, CLK_OUT driver behind the missing-edge timer, and load
xtimer vdd 0 sclk vbp pd_a stop xo_edge_timer
xgate sclk vdd 0 0 vdd vdd gated sky130_fd_sc_hd__dlclkp_1
xdrive stop gated 0 0 vdd vdd clk_out sky130_fd_sc_hd__and2b_4
xload clk_out vdd 0 clk_load

* running, boost off, through kit buffers
vctl ctl_low 0 0
xpdbuf ctl_low 0 0 vdd vdd pd_a sky130_fd_sc_hd__buf_2
xboostbuf ctl_low 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_out) v(xin) v(vdd)

* Run 2 us to settle and the 200 cycles, with two cycles to spare
* Keep the 0.25 ns step cap: the slicer's edges carry numerical jitter that grows with
* the step and enters the period's peak to peak.
tran 0.1n 14.7u 0 0.25n
let half = mean(v(vdd)) / 2

* rising edges of 200 whole cycles from 2 us on
let period_low = 1
let period_high = 0
let t_last = -1
meas tran t_last when v(clk_out)=$&half rise=1 td=2u
let edge_times = vector(201)
let edge_times[0] = t_last
let count = 0
while count < 200
  let t_next = -1
  let t_from = t_last + 1n
  meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_from
  if t_next > t_last
    let period = t_next - t_last
    if period < period_low
      let period_low = period
    end
    if period > period_high
      let period_high = period
    end
    let t_last = t_next
    let edge_times[count + 1] = t_next
  else
    let period_high = 1
    let count = 200
  end
  let count = count + 1
end
let period_pp = (period_high - period_low) * 1e9
echo "period_pp_ns = $&period_pp"

* XIN swing over the same cycles
let xin_pp = 0
meas tran xin_pp pp v(xin) from=2u to=$&t_last
let xin_amp = xin_pp / 2
echo "xin_amp_v = $&xin_amp"

* Write the periods for the datasheet curve, only when all 200 were found
if period_high < 1
  set tran_plot = $curplot
  setplot new
  let cycle = vector(200) + 1
  let edge_us = cycle
  let period_ns = cycle
  let k = 0
  while k < 200
    let edge_us[k] = {$tran_plot}.edge_times[k + 1] * 1e6
    let period_ns[k] = ({$tran_plot}.edge_times[k + 1] - {$tran_plot}.edge_times[k]) * 1e9
    let k = k + 1
  end
  setscale cycle
  set wr_singlescale
  set wr_vecnames
  wrdata ripple_periods.dat edge_us period_ns
end
.endc
.end
