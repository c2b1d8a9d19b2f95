noise: amplifier and slicer noise at the operating point, an estimate from .noise
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/board.spice

* Pin loads as netlisted, for runs where they are not listed cells
.include $ROOT/build/xschem/xo_caps.spice
.include $ROOT/build/xschem/xo_slicer.spice

* KLU gives wrong .noise results, so keep the sparse solver
.option sparse

* Core running with the boost off, its pin loads and C0. The motional arm is
* removed as in the rneg bench, since .noise is small-signal. A 0 V source in
* series with the slicer's input refers every noise source to that input.
vsupply vdd 0 {vdd}
xref vdd iref bench_iref
vsense vssa 0 0
xcore vdd 0 vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd 0 xo_analog_wires
xcaps xin xout 0 xo_caps
xslicer vdd 0 xin_slicer vbp pd_a sclk qual xo_slicer
vnoise xin_slicer xin dc 0 ac 1
csclk sclk 0 5f
cqual qual 0 5f
xpins xin xout 0 xtal_pins
c0 xin xout 3p
vctl ctl_low 0 0
xpdbuf ctl_low 0 0 vdd vdd pd_a sky130_fd_sc_hd__buf_2
xboostbuf ctl_low 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Check the self-biased point and the slicer's first stage at its trip
op
let vxin = v(xin)
let vxout = v(xout)
let iamp = i(vsense)
let vo1 = v(xslicer.o1)
let vref = v(xslicer.ref)
let op_ok = 1
if abs(vxin - vxout) > 0.01
  let op_ok = 0
end
if iamp < 100e-6
  let op_ok = 0
end
if iamp > 500e-6
  let op_ok = 0
end
if abs(vo1 - vref) > 0.05
  let op_ok = 0
end
let iamp_ua = iamp * 1e6
echo "noise_xin_op_v = $&vxin"
echo "noise_iamp_ua = $&iamp_ua"
echo "noise_o1_op_v = $&vo1"
echo "noise_ref_op_v = $&vref"
echo "op_ok = $&op_ok"

* Jitter is read at two XIN amplitudes. 60 mV is the least swing at release,
* three times the least QUAL threshold. 0.275 V is the swing that the ripple
* bench's precharged crystal holds at tt, taken as the settled amplitude
* because no loop regulates it.
let amp_release = 0.06
let amp_settled = 0.275
echo "noise_release_amp_v = $&amp_release"
echo "noise_settled_amp_v = $&amp_settled"

* Gain from the slicer's input to its first stage at 16 MHz
ac lin 1 16meg 16meg
let gain = abs(v(xslicer.o1))
echo "slicer_gain = $&gain"

* Integrate the input-referred noise over 1 to 100 MHz, with each device's
* share. Slower noise moves many edges together. 100 MHz is about five times
* the first stage's own pole, so the band overstates the noise a little.
let band_low = 1e6
let band_high = 1e8
echo "noise_band_low_hz = $&band_low"
echo "noise_band_high_hz = $&band_high"
noise v(xslicer.o1) vnoise dec 200 $&band_low $&band_high 1
print all > noise_totals.txt
let total = inoise_total
echo "noise_input_total_v = $&total"
.endc
.end
