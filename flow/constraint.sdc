# Wake-up qualifier constraints

current_design xo_qual

# Define the slicer's clock
set sclk_period 62.5
create_clock -name sclk -period $sclk_period [get_ports SCLK]
set_clock_uncertainty 0.1 [get_clocks sclk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports as the macro does
# SCLK comes from the slicer's clkbuf_4 and QUAL from its and2_2. CLK_OUT drives the
# MCU's clkbuf_16 and 100 fF of wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports SCLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_2 -pin X [get_ports QUAL]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports PD]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports STOP]
set_load 0.103 [get_ports CLK_OUT]
set_load 0.010 [get_ports {READY BOOST PD_A}]

# Bound the asynchronous inputs
# PD and QUAL have no clock to be timed against. PD releases the count's reset while SCLK
# is held low, or while the count is frozen after release, and is otherwise sampled by two
# flops on SCLK's falling edge. A QUAL edge that races SCLK can only leave the count low.
# STOP, from the missing-edge timer, rises only once SCLK has rested for about 0.5 us,
# so it clocks the loss flop and forces CLK_OUT low with no clock to be timed against.
# Each path must settle within a tenth of a period and has no hold or removal check.
set async_inputs [get_ports {PD QUAL STOP}]
set_max_delay [expr {0.1 * $sclk_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound the level outputs
# BOOST and PD_A switch analog branches, and READY is a status level, so none is
# sampled on a clock edge here. Each must settle within a fifth of a period and has
# no hold check. CLK_OUT is the gated clock itself and carries no output constraint.
set level_outputs [get_ports {READY BOOST PD_A}]
set_max_delay [expr {0.2 * $sclk_period}] -ignore_clock_latency -to $level_outputs
set_false_path -hold -to $level_outputs
