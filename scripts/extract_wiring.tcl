# Wiring capacitance of the analog part

drc off
addpath build/layout
load xo_analog_wiring
select top cell

# Extract capacitance only, every coupling kept
file mkdir build/pex/wiring
cd build/pex/wiring
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o xo_analog_wiring.spice
quit -noprompt
