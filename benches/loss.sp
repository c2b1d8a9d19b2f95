loss: whole macro released, then the crystal opened in an SCLK low phase
.include $ROOT/spice/xo_core.spice
.include $ROOT/build/pex/xo_analog_wires.spice
.include $ROOT/benches/lib/radiant_quartz_cosim.spice
.include $ROOT/benches/lib/board.spice

* Precharge the crystal to its settled swing, so that the release comes early,
* and open its XIN lead once the clock has run for a while. The open lead keeps
* the crystal's own loop through C0, so the tank rings on by itself.
.param xtal_vpre=2000

* Open the lead in an SCLK low phase
.param t_open=110u
.include $ROOT/benches/lib/loss_run.spice
.end
