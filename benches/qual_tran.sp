qualifier at transistor level from PD release

* Include the gates rather than list xo_qual in the configuration, since a listed
* cell hides the extracted layouts of the kit cells under it.
.include $ROOT/build/qual/xo_qual.spice

* Supplies
vdd vdd 0 {vdd}
.csparam vhalf = {vdd / 2}

* Drive SCLK, QUAL and PD through kit buffers
* SCLK rises at 10 ns + k * 62.5 ns, so PD falls 52.5 ns after an SCLK edge.
vsclk sclk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
vqual qual_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
xsclk sclk_src 0 0 vdd vdd sclk sky130_fd_sc_hd__clkbuf_4
xqual qual_src 0 0 vdd vdd qual sky130_fd_sc_hd__buf_2
xpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

* Logic under test, with the missing-edge timer on a 5 uA VBP diode
xdut vdd 0 sclk qual pd stop clk_out ready boost pd_a xo_qual
xtimer vdd 0 sclk vbp pd_a stop xo_edge_timer
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
ibias vbp 0 5u

* Load CLK_OUT with the MCU's clock buffer and wiring
xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 100f

* Load the other outputs with one gate each
xready ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1
xboost boost 0 0 vdd vdd boost_load sky130_fd_sc_hd__inv_1
xpda pd_a 0 0 vdd vdd pd_a_load sky130_fd_sc_hd__inv_1

* Tighten the truncation error check. With the kit's cell SPICE and the default trtol
* the flops lost state on some edges. The extracted cells held their count at ff_hot
* without it, but no other corner was run that way, so it stays.
.option trtol=1

.control
set num_threads=1
save v(sclk) v(pd) v(clk_out) v(boost) v(ready) v(pd_a)
tran 2n 68u

* Preset every time, since a failed measure keeps its old value
let period = 62.5e-9
let t_release = -1
let t_edge = -1
let t_boost = -1
let t_clock = -1
let t_ready = -1
let t_rise = -1
let t_fall = -1
let t_next = -1
meas tran t_release when v(pd) = $&vhalf fall = 1
meas tran t_edge when v(sclk) = $&vhalf rise = 1 td = 1u
meas tran t_boost when v(boost) = $&vhalf fall = 1 td = 1u
meas tran t_clock when v(clk_out) = $&vhalf rise = 1
meas tran t_ready when v(ready) = $&vhalf rise = 1
meas tran t_rise when v(clk_out) = $&vhalf rise = 5
meas tran t_fall when v(clk_out) = $&vhalf fall = 5
meas tran t_next when v(clk_out) = $&vhalf rise = 6

* Count SCLK edges from the first one after PD release
* Each output moves within a nanosecond of its edge, well inside one period.
if t_release > 0 & t_edge > t_release & t_boost > t_edge
  let boost_edges = floor((t_boost - t_edge) / period) + 1
  echo "boost_fall_edges = $&boost_edges"
else
  echo "boost_fall_edges = -1"
end
if t_release > 0 & t_edge > t_release & t_clock > t_edge
  let release_edges = floor((t_clock - t_edge) / period) + 1
  echo "release_edges = $&release_edges"
else
  echo "release_edges = -1"
end
if t_clock > 0 & t_ready > 0
  let ready_lag = (t_ready - t_clock) * 1e9
  echo "ready_lag_ns = $&ready_lag"
else
  echo "ready_lag_ns = 1e9"
end
if t_rise > t_clock & t_fall > t_rise & t_next > t_fall
  let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
  echo "clk_out_duty_pct = $&duty"
else
  echo "clk_out_duty_pct = -1"
end
.endc

.end
