# radiant_quartz macro layout

set out build/layout
set qual_gds [file normalize build/flow/results/sky130hd/xo_qual/base/6_final.gds]
file mkdir $out

# Start from empty cells, since addpath would load an earlier run's
file delete -force $out/radiant_quartz.mag
drc off
snap internal
addpath $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Load the drawing primitives
source [file join [file dirname [info script]] paint.tcl]

# Read the routed qualifier as the flow wrote it
gds readonly true
gds read $qual_gds

load radiant_quartz

# Place the analog part and the qualifier inside the supply rings
set width 390.0
set height 382.0
set ax 14.0
set ay 11.0
getcell xo_analog child 0 0 parent [u $ax] [u $ay]
set qx [expr {$ax + 300.0}]
set qy [expr {$ay + 20.0}]
getcell xo_qual child 0 0 parent [u $qx] [u $qy]

# Draw VSS as the outer ring on metal3 and VDD as the inner one on metal4. VDD is
# open on the pad edge where XIN and XOUT leave, so the crystal pins cross the
# rings under VSS metal only.
set gap_low [expr {$ay + 176.5}]
set gap_high [expr {$ay + 186.5}]
rect m3 0 0 $width 4.0
rect m3 0 [expr {$height - 4.0}] $width $height
rect m3 0 0 4.0 $height
rect m3 [expr {$width - 4.0}] 0 $width $height
rect m4 5.0 5.0 [expr {$width - 5.0}] 9.0
rect m4 5.0 [expr {$height - 9.0}] [expr {$width - 5.0}] [expr {$height - 5.0}]
rect m4 [expr {$width - 9.0}] 5.0 [expr {$width - 5.0}] [expr {$height - 5.0}]
rect m4 5.0 5.0 9.0 $gap_low
rect m4 5.0 $gap_high 9.0 [expr {$height - 5.0}]

# Join the core's and the plates' VSS to the ring along the pad edge and the bottom
rect m3 4.0 $ay $ax [expr {$ay + 336.4}]
rect m3 $ax 4.0 [expr {$ax + 197.0}] $ay

# Join the core's VDD strap and the slicer's to the ring
rect m4 5.0 [expr {$ay + 174.0}] [expr {$ax + 2.0}] [expr {$ay + 176.0}]
set ytop [expr {$ay + 358.0}]
rect m3 [expr {$ax + 151.0}] $ytop [expr {$ax + 301.0}] [expr {$height - 6.0}]
vias via3 [expr {$ax + 151.0}] [expr {$height - 9.0}] [expr {$ax + 301.0}] [expr {$height - 6.0}]

# Tie VSSA to the ring
rect m3 [expr {$ax + 203.25}] 4.0 [expr {$ax + 203.75}] $ay

# Join the qualifier's supplies: VDD down its metal4 stripe, VSS out along its metal5 strap
rect m4 [expr {$qx + 27.72}] 5.0 [expr {$qx + 29.32}] [expr {$qy + 6.0}]
set yvss [expr {$qy + 16.32}]
rect m5 [expr {$qx + 52.0}] [expr {$yvss - 0.8}] [expr {$width - 1.0}] [expr {$yvss + 0.8}]
rect m5 [expr {$width - 3.5}] [expr {$yvss - 1.5}] [expr {$width - 0.5}] [expr {$yvss + 1.5}]
rect m4 [expr {$width - 3.5}] [expr {$yvss - 1.5}] [expr {$width - 0.5}] [expr {$yvss + 1.5}]
via4 [expr {$width - 2.0}] $yvss
vias via3 [expr {$width - 3.5}] [expr {$yvss - 1.5}] [expr {$width - 0.5}] [expr {$yvss + 1.5}]

# Join the analog part's digital ports to the qualifier's pins
foreach {net x y} {BOOST 294.0 48.9 PD_A 295.2 55.7 STOP 296.4 57.06 SCLK 297.6 58.42} {
    rect m3 [expr {$ax + $x - 0.25}] [expr {$ay + $y - 0.15}] [expr {$qx + 0.8}] [expr {$ay + $y + 0.15}]
}
rect m3 [expr {$qx + 54.18}] [expr {$qy + 19.23}] [expr {$ax + 364.25}] [expr {$qy + 19.53}]

# Draw each pin 2 um deep at the boundary, as wide as its strap
set depth 2.0

# Run PD and CLK_OUT down to the bottom edge and READY out to the right edge on metal2,
# under both rings
foreach {net direction dx y} {PD input -0.7 34.34 CLK_OUT output -1.5 39.78} {
    set x [expr {$qx + $dx}]
    rect m3 [expr {$x - 0.25}] [expr {$qy + $y - 0.15}] [expr {$qx + 0.8}] [expr {$qy + $y + 0.15}]
    via2 $x [expr {$qy + $y}]
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$qy + $y}]
    pin $net $direction signal m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $depth
}
set xready [expr {$qx + 29.67}]
set yready [expr {$qy + 57.0}]
rect m2 [expr {$xready - 0.15}] [expr {$qy + 54.5}] [expr {$xready + 0.15}] [expr {$yready + 0.15}]
rect m2 [expr {$xready - 0.15}] [expr {$yready - 0.15}] $width [expr {$yready + 0.15}]
pin READY output signal m2 [expr {$width - $depth}] [expr {$yready - 0.15}] $width [expr {$yready + 0.15}]

# Run IREF down to the bottom edge, stepping to metal2 before the VSS ring
set xiref [expr {$ax + 201.5}]
via2 $xiref [expr {$ay - 0.5}]
rect m3 [expr {$xiref - 0.25}] [expr {$ay - 0.75}] [expr {$xiref + 0.25}] $ay
rect m2 [expr {$xiref - 0.25}] 0 [expr {$xiref + 0.25}] [expr {$ay - 0.5}]
pin IREF input analog m2 [expr {$xiref - 0.25}] 0 [expr {$xiref + 0.25}] $depth

# Run XIN and XOUT out to the pad edge
rect m2 0 [expr {$ay + 181.5}] $ax [expr {$ay + 184.0}]
rect m2 0 [expr {$ay + 177.0}] $ax [expr {$ay + 180.0}]
pin XIN inout analog m2 0 [expr {$ay + 181.5}] $depth [expr {$ay + 184.0}]
pin XOUT inout analog m2 0 [expr {$ay + 177.0}] $depth [expr {$ay + 180.0}]

# Bring the supplies to the boundary
pin VSS inout ground m3 100.0 0 120.0 $depth
rect m4 200.0 [expr {$height - 9.0}] 220.0 $height
pin VDD inout power m4 200.0 [expr {$height - $depth}] 220.0 $height

# Write the macro and its abstract. With -hide alone, lef write makes each pin the whole
# strap under its label, so -pinonly keeps each pin to its labelled shape and leaves the
# rest of every layer under OBS.
select top cell
puts "radiant_quartz size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
set root [pwd]
cd $out
save radiant_quartz
gds write radiant_quartz.gds
lef write radiant_quartz -hide -pinonly
cd $root
puts "wrote $out/radiant_quartz.gds and radiant_quartz.lef"
quit -noprompt
