* radiant_quartz with its qualifier counter in Icarus

.subckt radiant_quartz_cosim VDD VSS IREF PD XIN XOUT CLK_OUT READY

* analog core, bias current returned straight to VSS
xcore VDD VSS VSS IREF PD_A BOOST XIN XOUT VBP xo_core
xwires XIN XOUT VBP VDD VSS xo_analog_wires

* load capacitors, slicer and missing-edge timer
xcaps XIN XOUT VSS xo_caps
xslicer VDD VSS XIN VBP PD_A SCLK QUAL xo_slicer
xtimer VDD VSS SCLK VBP PD_A STOP xo_edge_timer

* qualifier registers in Icarus
aqual_in [SCLK QUAL PD STOP] [d_sclk d_qual d_pd d_stop] qual_adc
aqual [d_sclk d_qual d_pd d_stop] [d_boost d_pd_a d_enable d_ready] null qual_logic
aqual_out [d_boost d_pd_a d_enable d_ready] [boost_raw pd_a_raw enable_raw ready_raw] qual_dac
.model qual_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model qual_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model qual_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qual/xo_qual_cosim.vvp"]

* outputs through the kit cells that drive them in the macro
xboost boost_raw VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_2
xpda pd_a_raw VSS VSS VDD VDD PD_A sky130_fd_sc_hd__buf_2
xready ready_raw VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xenable enable_raw VSS VSS VDD VDD ENABLE sky130_fd_sc_hd__buf_1
xgate SCLK ENABLE VSS VSS VDD VDD GATED sky130_fd_sc_hd__dlclkp_1
xdrive STOP GATED VSS VSS VDD VDD CLK_OUT sky130_fd_sc_hd__and2b_4

.ends
