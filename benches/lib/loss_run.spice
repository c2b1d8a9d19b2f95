* Whole macro released, then the crystal opened at t_open

* supply, macro current read in vmacro
vsupply vdd 0 {vdd}
vmacro vdd vdd_macro 0
xref vdd iref bench_iref

* macro with its counter in Icarus, crystal behind a bench switch on XIN
xdut vdd_macro 0 iref pd xin xout clk_out ready radiant_quartz_cosim
xpins xin xout 0 xtal_pins
sopen xin xin_lead lead 0 crystal_lead
vlead lead 0 pwl(0 1 {t_open} 1 {t_open + 1n} 0)
.model crystal_lead sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
xxtal xin_lead xout crystal vpre={xtal_vpre}
xload clk_out vdd 0 clk_load

* power-down released at 1 us through a kit buffer
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xpdbuf pd_drive 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_out) v(ready) v(vdd) v(xin) i(vmacro) v(xdut.sclk) v(xdut.stop) v(xdut.pd_a)
+ v(xdut.boost) v(xdut.qual) v(lead)
tran 0.2n 122.1u 0 0.5n
let half = v(vdd)[0] / 2
let points = length(time)
let end_at = time[points - 1]
let open_at = -1
meas tran open_at when v(lead)=0.5 fall=1

* Preset every time, since a failed measure keeps its old value
let t_ready = -1
let t_ready_low = -1
let t_pd_a = -1
let t_stop = -1
let t_qual_low = -1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_ready_low when v(ready)=$&half fall=1 td=$&open_at
meas tran t_pd_a when v(xdut.pd_a)=$&half rise=1 td=$&open_at
meas tran t_stop when v(xdut.stop)=$&half rise=1 td=$&open_at
meas tran t_qual_low when v(xdut.qual)=$&half fall=1 td=$&open_at
let release_us = t_ready * 1e6
echo "release_us = $&release_us"

* released and running before the crystal opens
let t_check = open_at - 1u
let cycles_before = 0
if t_ready > 0 & t_ready < t_check
  let window = (time[1,points-1] gt t_ready) * (time[1,points-1] lt open_at)
  let above = v(clk_out) gt half
  let cycles_before = floor(mean((above[1,points-1] gt above[0,points-2]) * window) * (points - 1) + 0.5)
end
echo "cycles_before_open = $&cycles_before"

* last SCLK edge before the timer or PD_A acted, and the edges after the opening
* The opening can stop SCLK at once, so the last edge may come before it.
let t_act = end_at
if t_stop > open_at
  let t_act = t_stop
end
if t_pd_a > open_at & t_pd_a < t_act
  let t_act = t_pd_a
end
let t_look = open_at - 1u
let sclk_high = v(xdut.sclk) gt half
let toggled = abs(sclk_high[1,points-1] - sclk_high[0,points-2])
let before_act = (time[1,points-1] lt t_act) * (time[1,points-1] gt t_look)
let after_open = (time[1,points-1] lt t_act) * (time[1,points-1] gt open_at)
let t_last_edge = vecmax(toggled * before_act * time[1,points-1])
let sclk_edges_after_open = floor(mean(toggled * after_open) * (points - 1) + 0.5)
echo "sclk_edges_after_open = $&sclk_edges_after_open"
let sclk_rest = -1
let t_rest = t_act - 1n
if t_last_edge > t_look
  meas tran sclk_rest find v(xdut.sclk) at=$&t_rest
end
echo "sclk_rest_v = $&sclk_rest"

* times from the opening and from the last SCLK edge
let loss_ready = 1e3
let loss_pd_a = 1e3
let edge_stop = 1e3
let edge_pd_a = 1e3
if t_ready_low > open_at
  let loss_ready = (t_ready_low - open_at) * 1e6
end
if t_pd_a > open_at
  let loss_pd_a = (t_pd_a - open_at) * 1e6
end
if t_stop > t_last_edge & t_last_edge > t_look
  let edge_stop = (t_stop - t_last_edge) * 1e6
end
if t_pd_a > t_last_edge & t_last_edge > t_look
  let edge_pd_a = (t_pd_a - t_last_edge) * 1e6
end
let qual_low = 1e3
if t_qual_low > open_at
  let qual_low = (t_qual_low - open_at) * 1e6
end
echo "loss_to_ready_low_us = $&loss_ready"
echo "loss_to_pd_a_us = $&loss_pd_a"
echo "loss_to_qual_low_us = $&qual_low"
echo "last_edge_to_stop_us = $&edge_stop"
echo "last_edge_to_pd_a_us = $&edge_pd_a"

* every CLK_OUT phase from one period before the opening is whole
let t_from = open_at - 62.5n
let phase_least_ns = 1e3
let t_rise = -1
meas tran t_rise when v(clk_out)=$&half rise=1 td=$&t_from
let pulses = 0
while t_rise > 0 & pulses < 200
  let t_fall = -1
  let t_next = -1
  meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
  if t_fall < t_rise
    let phase_least_ns = 0
    let pulses = 200
  else
    let high_ns = (t_fall - t_rise) * 1e9
    if high_ns < phase_least_ns
      let phase_least_ns = high_ns
    end
    meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall
    if t_next > t_fall
      let low_ns = (t_next - t_fall) * 1e9
      if low_ns < phase_least_ns
        let phase_least_ns = low_ns
      end
      let t_rise = t_next
    else
      let t_rise = -1
    end
    let pulses = pulses + 1
  end
end
echo "clk_out_pulses_after_open = $&pulses"
echo "clk_out_least_phase_ns = $&phase_least_ns"

* final levels over the last 2 us and the current then, reference excluded
let t_tail = end_at - 2u
let clk_final = 10
let ready_final = 10
let pd_a_final = -1
let boost_final = 10
let clk_peak_tail = 10
let i_tail = 1
meas tran clk_final avg v(clk_out) from=$&t_tail to=$&end_at
meas tran clk_peak_tail max v(clk_out) from=$&t_tail to=$&end_at
meas tran ready_final avg v(ready) from=$&t_tail to=$&end_at
meas tran pd_a_final avg v(xdut.pd_a) from=$&t_tail to=$&end_at
meas tran boost_final avg v(xdut.boost) from=$&t_tail to=$&end_at
meas tran i_tail avg i(vmacro) from=$&t_tail to=$&end_at
let i_tail_ua = i_tail * 1e6
echo "clk_out_final_v = $&clk_final"
echo "clk_out_tail_peak_v = $&clk_peak_tail"
echo "ready_final_v = $&ready_final"
echo "pd_a_final_v = $&pd_a_final"
echo "boost_final_v = $&boost_final"
echo "macro_current_after_loss_ua = $&i_tail_ua"

* running current over the microsecond before the opening
let t_run = open_at - 1u
let i_run = 1
meas tran i_run avg i(vmacro) from=$&t_run to=$&open_at
let i_run_ua = i_run * 1e6
echo "macro_current_before_open_ua = $&i_run_ua"

* latched loss: CLK_OUT ended low, READY low, PD_A high, boost off, no short phase
let latched = 0
if cycles_before >= 16 & clk_peak_tail < 0.1 * v(vdd)[0] & ready_final < 0.1 * v(vdd)[0]
  if pd_a_final > 0.9 * v(vdd)[0] & boost_final < 0.1 * v(vdd)[0] & phase_least_ns >= 28
    let latched = 1
  end
end
echo "loss_latched = $&latched"
.endc
