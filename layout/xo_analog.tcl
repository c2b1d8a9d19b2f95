# xo_analog layout

set out build/layout
file mkdir $out

# Start from empty cells, since addpath would load an earlier run's
file delete -force $out/xo_analog.mag $out/xo_analog_wiring.mag
drc off
snap internal
addpath $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Load the drawing primitives
source [file join [file dirname [info script]] paint.tcl]

# Run half-micron tracks: horizontal on metal2, vertical on metal3
proc hline {x1 x2 y} { rect m2 [expr {min($x1,$x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1,$x2) + 0.25}] [expr {$y + 0.25}] }
proc vline {x y1 y2} { rect m3 [expr {$x - 0.25}] [expr {min($y1,$y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1,$y2) + 0.25}] }

# Draw the wiring between the leaves in its own cell, so that its capacitance can be
# extracted alone for the benches. The leaves are placed below, the core and the
# capacitors mirrored so that XOUT and XIN leave the core on the left of its ports,
# under their own plates.
load xo_analog_wiring

# Core ports at its top edge, y = 176, after the mirror
set core_top 176.0
array set port {XOUT 95.2 XIN 96.4 VSSA 97.6 VBP 108.4 IREF 114.4 BOOST 120.4 PD_A 122.8}

# Channel rows above the core: the rightmost port turns lowest, so no row crosses a port
set row(PD_A) 177.0
set row(BOOST) 178.2
set row(IREF) 179.4
set row(VDD_LOW) 180.6
set row(VBP) 181.8
set row(VDD_HIGH) 183.0
set row(VSSA) 184.2
set row(VSS) 185.4

# Columns of the digital nets beside the timer, ordered by their qualifier pin heights
set column(BOOST) 294.0
set column(PD_A) 295.2
set column(STOP) 296.4
set column(SCLK) 297.6
set column(QUAL) 364.0
set column(IREF) 201.5
set column(VSSA) 203.5

# Qualifier pin heights, with the routed block placed at (300, 20) by the macro
array set qual_pin {BOOST 48.9 PD_A 55.7 STOP 57.06 SCLK 58.42 QUAL 39.38}

# Run XIN and XOUT to the pad edge. XOUT runs next to the core's VDD strap, since
# VDD coupled into XIN costs about six times the gsup that it does on XOUT.
rect m3 -3.0 176.2 94.5 176.8
rect m3 [expr {$port(XOUT) - 0.25}] 175.5 [expr {$port(XOUT) + 0.25}] 179.0
via2 $port(XOUT) 178.5
rect m2 -3.0 177.0 [expr {$port(XOUT) + 0.25}] 180.0
rect m3 [expr {$port(XIN) - 0.25}] 175.5 [expr {$port(XIN) + 0.25}] 186.0
via2 $port(XIN) 182.75
rect m2 -3.0 181.5 [expr {$port(XIN) + 0.25}] 184.0

# Join XOUT's plate with a metal4 riser from its row, narrow where it crosses XIN
rect m3 30.0 177.1 40.0 180.0
vias via2 30.0 177.0 40.0 180.0
vias via3 30.0 177.0 40.0 180.0
rect m4 30.0 177.0 40.0 180.0
rect m4 34.0 180.0 36.0 186.0
rect m4 30.0 186.0 40.0 206.0

# Join XIN's plate and the slicer input over one metal4 run below the plates
rect m3 [expr {$port(XIN) - 0.25}] 186.0 100.0 197.0
vias via3 96.15 192.0 100.0 197.0
rect m4 96.15 192.0 137.5 197.0
rect m4 137.5 194.0 143.5 195.5
rect m4 96.15 192.0 100.0 206.0
rect m4 143.5 192.0 145.5 250.0
rect m3 143.5 240.0 147.5 250.0
vias via3 143.5 240.0 145.5 250.0

# Turn the core's other ports into their rows
foreach net {PD_A BOOST IREF VBP VSSA} {
    vline $port($net) $core_top $row($net)
    via2 $port($net) $row($net)
}
hline $port(PD_A) $column(PD_A) $row(PD_A)
hline $port(BOOST) $column(BOOST) $row(BOOST)
hline $port(IREF) $column(IREF) $row(IREF)
hline $port(VSSA) 137.5 $row(VSSA)
hline 141.5 $column(VSSA) $row(VSSA)

# Guard VBP with VDD on both sides, from the core's VDD strap to the timer
set xvdd 104.75
rect m4 [expr {$xvdd - 0.25}] 175.0 [expr {$xvdd + 0.25}] 177.0
vline $xvdd 176.75 $row(VDD_HIGH)
via3 $xvdd 176.75
via2 $xvdd $row(VDD_LOW)
via2 $xvdd $row(VDD_HIGH)
hline $xvdd 253.4 $row(VDD_LOW)
hline $port(VBP) 252.1 $row(VBP)
hline $xvdd 138.6 $row(VDD_HIGH)
hline 140.4 253.4 $row(VDD_HIGH)
vline 253.4 $row(VDD_LOW) $row(VDD_HIGH)
via2 253.4 $row(VDD_LOW)
via2 253.4 $row(VDD_HIGH)

# Run VBP up between the capacitors and the slicer, between VDD guards, into the
# slicer's port. Where XIN's run crosses, a VDD plate sits between the two.
set xvbp 139.5
set yvbp 342.75
rect m2 [expr {$xvbp - 0.25}] $row(VBP) [expr {$xvbp + 0.25}] [expr {$yvbp + 0.25}]
hline $xvbp 147.0 $yvbp
rect m2 138.35 $row(VDD_HIGH) 138.85 359.0
rect m2 140.15 $row(VDD_HIGH) 140.65 342.0
rect m3 137.9 193.5 141.1 196.0
via2 138.6 194.75
via2 140.4 194.75

# Lay VDD on metal1 under VBP's whole run, tied to the guards, so that VBP's area
# capacitance goes to VDD and not to the substrate
rect m1 [expr {$xvdd - 0.25}] [expr {$row(VDD_LOW) - 0.25}] 253.65 [expr {$row(VDD_HIGH) + 0.25}]
rect m1 138.35 $row(VDD_HIGH) 140.65 342.0
for {set x 106.0} {$x < 253.0} {set x [expr {$x + 10.0}]} { via1 $x $row(VDD_LOW) }
for {set y 190.0} {$y < 340.0} {set y [expr {$y + 10.0}]} { via1 138.6 $y; via1 140.4 $y }

# Join the left guard to the slicer's VDD strap
rect m3 137.9 358.0 146.5 360.0
via2 138.6 358.75

# Feed the timer from the channel: VDD and VBP from the guarded rows, VSS from the plates
set xcap_vss 130.0
vline $xcap_vss $row(VSS) 200.5
via2 $xcap_vss $row(VSS)
hline $xcap_vss 137.5 $row(VSS)
hline 141.5 243.7 $row(VSS)
foreach {x y} [list 243.7 $row(VSS) 250.9 $row(VDD_LOW) 252.1 $row(VBP)] {
    vline $x 174.5 $y
    via2 $x $y
}

# Step VSSA and VSS over VBP and its guards on metal3
foreach net {VSSA VSS} {
    rect m3 137.25 [expr {$row($net) - 0.25}] 141.75 [expr {$row($net) + 0.25}]
    via2 137.5 $row($net)
    via2 141.5 $row($net)
}

# Tie the core's VSS strap to the capacitor plate along the pad edge
rect m3 -3.0 0 0 210.0
rect m3 0 200.0 0.5 210.0

# Tie the slicer's VSS strap to the capacitor plate
rect m3 135.5 200.0 146.5 202.0

# Run the slicer's outputs down the right side to the digital columns
foreach {net y x} {PD_A 211.72 361.5 SCLK 212.62 362.7 QUAL 213.52 364.0} {
    hline 360.0 $x $y
    via2 $x $y
}
vline 361.5 211.72 191.2
via2 361.5 191.2
hline 361.5 $column(PD_A) 191.2
vline 362.7 212.62 190.0
via2 362.7 190.0
hline 362.7 $column(SCLK) 190.0
vline $column(QUAL) 213.52 $qual_pin(QUAL)

# Run the timer's pins out past its edge to the columns
foreach {net y} {SCLK 121.06 PD_A 122.06 STOP 123.06} {
    rect m3 257.9 [expr {$y - 0.25}] 259.2 [expr {$y + 0.25}]
    via2 258.95 $y
    hline 258.95 $column($net) $y
    via2 $column($net) $y
}

# Draw the digital columns from their highest source down to the qualifier's pins
foreach {net top} [list BOOST $row(BOOST) PD_A 191.2 STOP 123.06 SCLK 190.0] {
    vline $column($net) $top $qual_pin($net)
}
foreach {net y} [list BOOST $row(BOOST) PD_A $row(PD_A) PD_A 191.2 SCLK 190.0] {
    via2 $column($net) $y
}

# Run IREF and VSSA down beside the core to the bottom edge
foreach net {IREF VSSA} {
    vline $column($net) $row($net) 0.25
    via2 $column($net) $row($net)
}

# Name the wiring's nets
proc name {net layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
}
name XIN m2 -2.5 182.75
name XOUT m2 -2.5 178.5
name VBP m2 139.5 250.0
name VDD m2 200.0 180.6
name VSS m3 -1.5 100.0
name VSS m2 200.0 185.4
name VSS m3 140.0 201.0
name VSSA m3 203.5 50.0
name IREF m3 201.5 50.0
foreach net {BOOST PD_A STOP SCLK QUAL} { name $net m3 $column($net) 100.0 }
set root [pwd]
cd $out
save xo_analog_wiring
cd $root

# Place the leaves and the wiring
load xo_analog
getcell xo_core h child 0 0 parent [u 197.5] [u 0]
getcell xo_caps h child 0 0 parent [u 135.84] [u 200.0]
getcell xo_slicer child 0 0 parent [u 146.0] [u 200.0]
getcell xo_edge_timer v child 0 0 parent [u 205.0] [u 175.0]
getcell xo_analog_wiring child 0 0 parent 0 0

# Label the ports
pin XIN inout analog m2 -3.0 181.5 -2.0 184.0
pin XOUT inout analog m2 -3.0 177.0 -2.0 180.0
foreach {net direction} {BOOST input PD_A input STOP output SCLK output QUAL output} {
    set x $column($net)
    set y $qual_pin($net)
    pin $net $direction signal m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
pin IREF input analog m3 [expr {$column(IREF) - 0.25}] 0 [expr {$column(IREF) + 0.25}] 0.5
pin VSSA inout ground m3 [expr {$column(VSSA) - 0.25}] 0 [expr {$column(VSSA) + 0.25}] 0.5
pin VSS inout ground m3 0 0 197.5 1.5
pin VDD inout power m4 0 174.0 2.0 176.0

# Write the cell
select top cell
puts "xo_analog size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
set root [pwd]
cd $out
save xo_analog
gds write xo_analog.gds
lef write xo_analog -hide
cd $root
puts "wrote $out/xo_analog.gds"
quit -noprompt
