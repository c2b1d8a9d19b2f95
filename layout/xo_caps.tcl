# xo_caps layout

set out build/layout
file mkdir $out
drc off
snap internal

# Load the drawing primitives
source [file join [file dirname [info script]] paint.tcl]

# Set the floorplan: two 2 x 4 arrays of 64.92 x 126.4 um over one VSS plate
set width 135.84
set height 136.4
set ymid 70.2
set arrays {XIN 33.96 XOUT 101.88}

load xo_caps_build

# Draw each array in its own cell, centred on (x, ymid)
foreach {net x} $arrays {
    device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 2 ny 4 ccov 30} $x $ymid
}

# Fill the bottom plates into one VSS plate
rect m3 0 0 $width $height

# Join each column of top plates with a solid metal4 slab and run it down to the strap.
# The top-plate contacts cover only 30% of each plate because Magic counts metal4 over the
# plate as wiring capacitance to the bottom plate, which would push the slow corners over.
# The strap stays 1 um below the array, clear of the bottom plates' metal4 contact strips.
foreach {net x} $arrays {
    foreach {left right} {-21.705 -12.815 11.355 20.245} {
        rect m4 [expr {$x + $left}] 6.0 [expr {$x + $right}] [expr {$ymid + 63.2}]
    }
    rect m4 [expr {$x - 21.705}] 0 [expr {$x + 20.245}] 6.0
}

# Tie the substrate to VSS in the gap between the arrays
set xtap 67.92
set ytap 131.0
square psd $xtap $ytap 0.4
square psc $xtap $ytap 0.085
square li $xtap $ytap 0.25
square mcon $xtap $ytap 0.085
square m1 $xtap $ytap 0.25
square via1 $xtap $ytap 0.13
square m2 $xtap $ytap 0.25
square via2 $xtap $ytap 0.14

# Label the ports at the bottom edge
pin XIN inout analog m4 [expr {33.96 - 21.705}] 0 [expr {33.96 + 20.245}] 1.0
pin XOUT inout analog m4 [expr {101.88 - 21.705}] 0 [expr {101.88 + 20.245}] 1.0
pin VSS inout ground m3 0 0 $width 1.0

# Flatten into xo_caps and write it
flatten xo_caps
load xo_caps
select top cell
erase checkpaint
select top cell
puts "xo_caps size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
set root [pwd]
cd $out
save xo_caps
gds write xo_caps.gds
cd $root
puts "wrote $out/xo_caps.gds"
quit -noprompt
