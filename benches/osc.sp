osc: whole macro from power-down release, crystal precharged
.include $ROOT/spice/xo_core.spice
.include $ROOT/spice/xo_wires.spice
.include $ROOT/benches/lib/radiant_quartz_cosim.spice
.include $ROOT/benches/lib/board.spice
.param xtal_vpre=2000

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
xload clk_out vdd 0 clk_load

* power-down released at 1 us through a kit buffer
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xpdbuf pd_drive 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_out) v(ready) v(vdd) v(xin) i(vmacro)
tran 0.2n 100u 0 0.5n
let half = v(vdd)[0] / 2

* find the release
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
let released = 0
let t_edge = -1
if t_ready > 0
  meas tran t_edge when v(clk_out)=$&half rise=20 td=$&t_ready
  if t_edge > t_ready
    let released = 1
  end
end
echo "released = $&released"

* duty over 16 cycles, 1 us after release
let duty_low = 0
let duty_high = 0
let irun = 1e6
let xin_amp = 0
if released > 0
  let t_now = t_ready + 1u
  let t_first = -1
  let count = 0
  let duty_low = 200
  let duty_high = -100
  while count < 16
    let t_rise = -1
    let t_fall = -1
    let t_next = -1
    meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_now
    meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
    meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall
    if t_next > t_rise
      let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
      if duty < duty_low
        let duty_low = duty
      end
      if duty > duty_high
        let duty_high = duty
      end
    else
      let duty_low = 0
      let count = 16
    end
    if count = 0
      let t_first = t_rise
    end
    let t_now = t_next + 1n
    let count = count + 1
  end

  * running current and XIN swing over the same whole cycles
  if t_now > t_first
    let i_avg = 1
    let xin_pp = 0
    meas tran i_avg avg i(vmacro) from=$&t_first to=$&t_now
    meas tran xin_pp pp v(xin) from=$&t_first to=$&t_now
    let irun = i_avg * 1e6
    let xin_amp = xin_pp / 2
  end
end
echo "duty_pct = $&duty_low"
echo "duty_pct = $&duty_high"
echo "irun_ua = $&irun"
echo "xin_amp_v = $&xin_amp"
let release_us = t_ready * 1e6
echo "release_us = $&release_us"
.endc
.end
