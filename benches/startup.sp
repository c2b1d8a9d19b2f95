startup: core and slicer bias from power-down release, motional arm removed
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice
.param t_release=2u t_stop=152u

* supply and bench reference
vsupply vdd 0 {vdd}
xref vdd iref bench_iref

* core, pin loads, C0 and the slicer
vsense vssa 0 0
xcore vdd 0 vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd 0 xo_analog_wires
xcaps xin xout 0 xo_caps
xslicer vdd 0 xin vbp pd_a sclk qual xo_slicer
csclk sclk 0 5f
cqual qual 0 5f
xpins xin xout 0 xtal_pins
c0 xin xout 3p

* Power-down released at t_release through a kit buffer, boost held high as
* during a wake-up
vpd pd_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
xpdbuf pd_drive 0 0 vdd vdd pd_a sky130_fd_sc_hd__buf_2
vboost boost_drive 0 {vdd}
xboostbuf boost_drive 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xin) v(xout) v(xslicer.in) v(pd_a) v(vbp) v(vdd)
tran 5n 152u 0 20n

* Check that the run starts from the power-down state
let op_ok = 1
if v(xin)[0] > 0.05
  let op_ok = 0
end
if v(xout)[0] > 0.05
  let op_ok = 0
end
if v(vbp)[0] < 0.95 * v(vdd)[0]
  let op_ok = 0
end
echo "op_ok = $&op_ok"

* Final values are the means over the last 10 us, and each node must stay
* within 2 mV of its final value from the settle time on
let band = 2m
let t_release = 2u
let t_final = 142u
let t_stop = 152u
let half = v(pd_a)[0] / 2
let t_pd = -1
meas tran t_pd when v(pd_a)=$&half fall=1

let k = 0
let t_last = 0
let settled = 1
while k < 3
  let sig = v(xin)
  if k = 1
    let sig = v(xout)
  end
  if k = 2
    let sig = v(xslicer.in)
  end
  let final = 0
  meas tran final avg sig from=$&t_final to=$&t_stop
  let err = abs(sig - final) - band
  let t_out = -1
  meas tran t_out when err=0 cross=last
  if t_out < t_release
    let settled = 0
  end
  if t_out > t_last
    let t_last = t_out
  end
  echo "final_v = $&final"
  let k = k + 1
end

let settle_us = 1e3
if t_pd > 0
  if settled > 0
    if op_ok > 0
      let settle_us = (t_last - t_pd) * 1e6
    end
  end
end
echo "settle_us = $&settle_us"
.endc
.end
