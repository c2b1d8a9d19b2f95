ipd: whole macro held in power-down
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice

* Include the gates rather than list xo_qual in the configuration, since a listed
* cell hides the extracted layouts of the kit cells under it.
.include $ROOT/build/qual/xo_qual.spice
.include $ROOT/spice/xo_analog.spice
.include $ROOT/spice/radiant_quartz.spice
.include $ROOT/benches/lib/board.spice

* Ramp the supply with PD high, as the MCU's reset holds it, so that every
* flop and latch settles into a state. A static operating point at full supply
* can leave the unclocked PD flops balanced at mid-rail, which draws crowbar
* current that no powered-up macro has.
vsupply vdd 0 pwl(0 0 1u {vdd})
vmacro vdd vdd_macro 0
xref vdd iref bench_iref

* macro, crystal at rest and board
xdut vdd_macro 0 iref pd xin xout clk_out ready radiant_quartz
xpins xin xout 0 xtal_pins
xxtal xin xout crystal vpre=0
xload clk_out vdd 0 clk_load

* power-down held high through a kit buffer, rising with the supply
vpd pd_drive 0 pwl(0 0 1u {vdd})
xpdbuf pd_drive 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clk_out) v(ready) i(vmacro)
tran 1n 6u 0 10n

* idle current after the start settles, reference excluded
let i_idle = 1
meas tran i_idle avg i(vmacro) from=5u to=6u
let ipd = i_idle * 1e6
echo "ipd_ua = $&ipd"
.endc
.end
