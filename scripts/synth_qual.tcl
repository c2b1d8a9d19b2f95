# Qualifier synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [expr {[info exists ::env(QUAL_OUT)] ? $::env(QUAL_OUT) : "build/qual"}]
file mkdir $out_dir

# Read the kit cells as blackboxes
# The clock gate is instantiated by name and must come through untouched.
read_liberty -lib $liberty
read_slang rtl/xo_qual.sv --top xo_qual

# Map to sky130_fd_sc_hd
hierarchy -check -top xo_qual
synth -top xo_qual -flatten

# Make every reset active low before mapping, so the flops share one reset inverter
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_NN0_} 01
opt_merge
opt_clean

# Keep the isolation and sleep cells out, since they need their own supplies
dfflibmap -liberty $liberty -dont_use *lpflow*
opt_clean
abc -liberty $liberty -dont_use *lpflow*
opt_merge
opt_clean -purge

# Give constants a tie cell and ports a driver
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# Check and write
check -assert
tee -o $out_dir/xo_qual.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/xo_qual.v
