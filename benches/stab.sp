stab: ringing at XIN after a current kick, motional arm removed
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice
.param t_kick=200n

* Core with its pin loads and C0, kicked with 100 fC into XIN
.subckt stab_fixture vdd vss boost_drive
xref vdd iref bench_iref
vsense vssa vss 0
xcore vdd vss vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd vss xo_analog_wires
xcaps xin xout vss xo_caps
xslicer vdd vss xin vbp pd_a sclk qual xo_slicer
csclk sclk vss 5f
cqual qual vss 5f
xpins xin xout vss xtal_pins
c0 xin xout 3p
ikick vss xin pwl(0 0 {t_kick} 0 {t_kick + 1n} 20u {t_kick + 5n} 20u {t_kick + 6n} 0)
vpd pd_drive vss 0
xpdbuf pd_drive vss vss vdd vdd pd_a sky130_fd_sc_hd__buf_2
xboostbuf boost_drive vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
.ends

* supply, one fixture per boost level
vsupply vdd 0 {vdd}
xlow vdd 0 0 stab_fixture
xhigh vdd 0 vdd stab_fixture

.control
set num_threads=1
save v(xlow.xin) v(xhigh.xin) v(xlow.xout) v(xhigh.xout)
tran 0.2n 1.6u 0 0.5n

* Ringing is read in a 200 ns window 1 us after the kick. The self-bias loop
* is still recovering there, so a straight line through the window's end
* points is subtracted first, and what remains is the ringing.
let t_kick = 200n
let t_first = t_kick + 200n
let t_from = t_kick + 1u
let t_to = t_from + 200n

let k = 0
while k < 2
  let sig = v(xlow.xin)
  if k > 0
    let sig = v(xhigh.xin)
  end
  let v_rest = 0
  let v_from = 0
  let v_to = 0
  let first_max = 0
  let first_min = 0
  let ring_max = 0
  let ring_min = 0
  let ok = 0
  meas tran v_rest avg sig from=100n to=$&t_kick
  meas tran v_from find sig at=$&t_from
  meas tran v_to find sig at=$&t_to
  let dev = sig - v_rest
  let resid = sig - v_from - (v_to - v_from) * (time - t_from) / (t_to - t_from)
  meas tran first_max max dev from=$&t_kick to=$&t_first
  meas tran first_min min dev from=$&t_kick to=$&t_first
  meas tran ring_max max resid from=$&t_from to=$&t_to
  meas tran ring_min min resid from=$&t_from to=$&t_to
  let first = max(abs(first_max), abs(first_min))
  let ring = max(abs(ring_max), abs(ring_min))
  let ring_ratio = 1e3
  if first > 1e-4
    let ring_ratio = ring / first
  end
  let first_mv = first * 1e3
  echo "first_mv = $&first_mv"
  echo "ring_ratio = $&ring_ratio"
  let k = k + 1
end
.endc
.end
