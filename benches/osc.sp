osc: whole macro from power-down release to READY and about 116 released cycles
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/radiant_quartz_cosim.spice
.include $ROOT/benches/lib/board.spice

* Precharge the crystal to about an eighth of full swing, so that QUAL rises soon
* after self-bias. The tank alone rings for about 1 ms at a Q of 50,000, so an
* amplifier with no gain would qualify too: released demands that the swing at the
* end be at least twice the settled swing, which only the count's own growth gives.
.param xtal_vpre=250

* supply, macro current read in vmacro
vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
xref vdd iref bench_iref

* Macro with its counter in Icarus, because 100 us of the gate-level
* qualifier took 47 CPU minutes at tt. The clock gate and the drivers of
* BOOST, PD_A and READY stay kit cells. ipd runs the logic as transistors.
xdut vdd_macro 0 iref pd xin xout clk_out ready radiant_quartz_cosim
xpins xin xout 0 xtal_pins
xxtal xin xout crystal vpre={xtal_vpre}
xload clk_out 0 clk_input_load

* power-down released at 1 us through a kit buffer
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xpdbuf pd_drive 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_out) v(ready) v(vdd) v(xin) i(vmacro) v(xdut.qual)

* Run to READY, then 16 and about 100 released cycles
stop when v(ready) > 0.8
tran 0.2n 150u 0 0.5n
let t_seen = time[length(time) - 1]
if t_seen < 149u
  delete all
  let t_end = t_seen + 7.5u
  stop when time > $&t_end
  resume
end
let t_stop = time[length(time) - 1]
let half = v(vdd)[0] / 2
let level_low = v(vdd)[0] / 4
let level_high = 3 * v(vdd)[0] / 4
let period = 62.5n

* find qualification and release
let t_qual = -1
let t_ready = -1
let t_edge = -1
let qual_peak = 0
meas tran qual_peak max v(xdut.qual)
if qual_peak > half
  meas tran t_qual when v(xdut.qual)=$&half rise=1
end
meas tran t_ready when v(ready)=$&half rise=1
if t_ready > 0
  meas tran t_edge when v(clk_out)=$&half rise=20 td=$&t_ready
end
let qual_us = t_qual * 1e6
let release_us = t_ready * 1e6
echo "qual_us = $&qual_us"
echo "release_us = $&release_us"

* XIN swing once self-bias has settled, and at the end
let xin_settled = -1
let xin_end = -1
let t_end_from = t_stop - 1u
meas tran xin_settled pp v(xin) from=21u to=22u
meas tran xin_end pp v(xin) from=$&t_end_from to=$&t_stop
let xin_settled_mv = xin_settled * 1e3
let xin_end_mv = xin_end * 1e3
echo "xin_pp_settled_mv = $&xin_settled_mv"
echo "xin_pp_end_mv = $&xin_end_mv"

* Scan every CLK_OUT cycle from half a period before READY to the end.
* The first gated edge comes a few nanoseconds before READY, because READY
* takes the bridge and Icarus delays. The rising edges are counted first, so
* that no measure runs past the last one.
let points = length(time)
let cycles = 0
let first_low = 200
let first_high = -100
let later_low = 200
let later_high = -100
let phase_least = 1
let t_first = -1
let t_later = -1
let t_last = -1
let t_scan = t_stop
if t_edge > t_ready
  let t_scan = t_ready - period / 2
  let after_scan = time[1,points-1] gt t_scan
  let above_half = v(clk_out) gt half
  let rises = floor(mean((above_half[1,points-1] gt above_half[0,points-2]) * after_scan) * (points - 1) + 0.5)
  let t_rise = -1
  meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_scan
  let t_first = t_rise
  while cycles < rises - 1
    let t_fall = -1
    let t_next = -1
    meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
    meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall
    let high = t_fall - t_rise
    let low = t_next - t_fall
    let duty = 100 * high / (t_next - t_rise)
    let cycles = cycles + 1
    if cycles <= 16
      if duty < first_low
        let first_low = duty
      end
      if duty > first_high
        let first_high = duty
      end
    else
      if duty < later_low
        let later_low = duty
      end
      if duty > later_high
        let later_high = duty
      end
    end
    if cycles = 17
      let t_later = t_rise
    end
    if high < phase_least
      let phase_least = high
    end
    if low < phase_least
      let phase_least = low
    end
    let t_last = t_next
    let t_rise = t_next
  end
end
echo "released_cycles = $&cycles"

* CLK_OUT must stay low until the first gated edge
let clk_early = 10
meas tran clk_early max v(clk_out) from=0 to=$&t_scan
echo "clk_early_v = $&clk_early"

* shortest phase over the mean period, and pulses that miss one of the levels
let pulse_least_pct = 0
let runts = -1
if cycles > 0
  let mean_period = (t_last - t_first) / cycles
  let pulse_least_pct = 100 * phase_least / mean_period
  let inside = (time[1,points-1] gt t_scan) * (time[1,points-1] lt (t_last - 5n))
  let above_low = v(clk_out) gt level_low
  let above_high = v(clk_out) gt level_high
  let rises_low = mean((above_low[1,points-1] gt above_low[0,points-2]) * inside) * (points - 1)
  let rises_high = mean((above_high[1,points-1] gt above_high[0,points-2]) * inside) * (points - 1)
  let runts = abs(rises_low - rises_high)
end
echo "pulse_least_pct = $&pulse_least_pct"
echo "runts = $&runts"

* released only after growth, with no early pulse, runt or short phase
let released = 0
if t_edge > t_ready & xin_settled > 0 & xin_end >= 2 * xin_settled
  if clk_early < 0.1 * v(vdd)[0] & runts = 0 & pulse_least_pct >= 45
    let released = 1
  end
end
echo "released = $&released"

* duty over the first 16 released cycles and every later one
if cycles < 16
  let first_low = 0
  let first_high = 0
end
if cycles < 17
  let later_low = 0
  let later_high = 0
end
echo "duty_pct = $&first_low"
echo "duty_pct = $&first_high"
echo "duty_pct = $&later_low"
echo "duty_pct = $&later_high"
echo "duty_first_pct = $&first_low"
echo "duty_first_pct = $&first_high"
echo "duty_later_pct = $&later_low"
echo "duty_later_pct = $&later_high"

* running current over the later whole cycles
let irun = 1e6
if t_later > 0
  let i_avg = 1
  meas tran i_avg avg i(vmacro) from=$&t_later to=$&t_last
  let irun = i_avg * 1e6
end
echo "irun_ua = $&irun"
.endc
.end
