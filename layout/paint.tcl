# Drawing primitives

# Paint in microns
proc u {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# Snap the centre to the grid first, so that a square keeps its size wherever it sits
proc square {layer x y h} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Draw contacts and vias centred at (x, y)
proc mcon {x y} { square li $x $y 0.085; square mcon $x $y 0.085; square m1 $x $y 0.16 }
proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.19; square m3 $x $y 0.25; square via2 $x $y 0.14 }
proc via2s {x y} { square m2 $x $y 0.19; square m3 $x $y 0.185; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }
proc via4 {x y} { square m4 $x $y 1.0; square m5 $x $y 1.15; square via4 $x $y 1.0 }

# Fill a rectangle with a via array on a 1 um pitch
proc vias {kind x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.5}]} {$x <= $x2 - 0.45} {set x [expr {$x + 1.0}]} {
        for {set y [expr {$y1 + 0.5}]} {$y <= $y2 - 0.45} {set y [expr {$y + 1.0}]} {
            $kind $x $y
        }
    }
}

# Label a port over its own shape, with the direction (input, output, inout) and the use
# (signal, analog, power, ground) that lef write gives as DIRECTION and USE
proc pin {name direction use layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
    port $name class $direction
    port $name use $use
}

# Draw one kit device in its own cell, place its origin at (x, y) in the cell being drawn,
# and flatten it there
proc device {gen params x y} {
    global devices
    set parent [cellname list window]
    incr devices
    set name ${parent}_dev$devices
    load $name -silent
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    load $parent -silent
    getcell $name child 0 0 parent [u $x] [u $y]
    flatten -doinplace
}
