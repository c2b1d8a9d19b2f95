# xo_slicer layout

set out build/layout
file mkdir $out
drc off
snap internal
set devices 0

# Device sizes as in xschem/xo_slicer.sch: model, total W, L, fingers
# MOFF stands for each of MOFF1..4 and MOFD1..4
array set size {
    MSRC  {sky130_fd_pr__pfet_01v8 48 0.5 6}
    MSW   {sky130_fd_pr__pfet_01v8 4 0.15 1}
    MRPD  {sky130_fd_pr__nfet_01v8 1 0.15 1}
    MPR   {sky130_fd_pr__pfet_01v8_lvt 96 0.75 12}
    MNR   {sky130_fd_pr__nfet_01v8_lvt 96 0.75 12}
    MP1   {sky130_fd_pr__pfet_01v8_lvt 48 0.75 6}
    MN1   {sky130_fd_pr__nfet_01v8_lvt 48 0.75 6}
    MPQ   {sky130_fd_pr__pfet_01v8_lvt 48 0.75 6}
    MNQ   {sky130_fd_pr__nfet_01v8_lvt 48 0.75 6}
    MP2   {sky130_fd_pr__pfet_01v8_lvt 8 0.75 1}
    MN2   {sky130_fd_pr__nfet_01v8_lvt 8 0.75 1}
    MPP   {sky130_fd_pr__pfet_01v8_lvt 8 0.75 1}
    MNP   {sky130_fd_pr__nfet_01v8_lvt 8 0.75 1}
    MP3   {sky130_fd_pr__pfet_01v8_lvt 2 0.5 1}
    MN3   {sky130_fd_pr__nfet_01v8_lvt 2 0.5 1}
    MP4   {sky130_fd_pr__pfet_01v8_lvt 2 0.5 1}
    MN4   {sky130_fd_pr__nfet_01v8_lvt 2 0.5 1}
    MPS   {sky130_fd_pr__pfet_01v8_lvt 2 0.5 1}
    MNS   {sky130_fd_pr__nfet_01v8_lvt 2 0.5 1}
    MLSP  {sky130_fd_pr__pfet_01v8 8 0.5 1}
    MLSN  {sky130_fd_pr__nfet_01v8 2 1 1}
    MPX   {sky130_fd_pr__pfet_01v8_lvt 2 0.5 1}
    MPY   {sky130_fd_pr__pfet_01v8_lvt 3 0.5 1}
    MSA   {sky130_fd_pr__nfet_01v8_lvt 8 0.5 2}
    MSB   {sky130_fd_pr__nfet_01v8_lvt 8 0.5 2}
    MTA   {sky130_fd_pr__nfet_01v8 4 1 1}
    MTB   {sky130_fd_pr__nfet_01v8 4 1 1}
    MOFF  {sky130_fd_pr__pfet_01v8 8 0.5 1}
    MNSD  {sky130_fd_pr__nfet_01v8 2 2 1}
    MNSS  {sky130_fd_pr__nfet_01v8 2 2 1}
    MCHG  {sky130_fd_pr__pfet_01v8 0.42 4 1}
    MPU   {sky130_fd_pr__pfet_01v8 1 0.15 1}
    MDIS  {sky130_fd_pr__nfet_01v8_lvt 1 0.5 1}
    MDLYC {sky130_fd_pr__pfet_01v8 0.42 4 1}
    MDLYR {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
}
array set mim {CC 39 CC2 39 CRAIL 40 CDAMP 70 CCHG 5 CDLY 10}
array set res {RB 53 RB2 53 ROFF 8.6 RDAMP 2.7}

# Resistor legs: count and length
# Every leg adds about 590 ohm of heads, so the legs are long: five of 2.31 um made ROFF
# 18% high and lifted the QUAL threshold past 40 mV
array set segments {RB {5 10.6} RB2 {5 10.6} ROFF {1 8.6}}

# Load the drawing primitives
source [file join [file dirname [info script]] paint.tcl]

# Place a kit standard cell with its origin at (x, y)
# Kit cells stay whole, unlike devices: painting the pins' mcon into a flattened kit cell
# replaces its diffusion contacts
proc stdcell {name x y} {
    getcell sky130_fd_sc_hd__$name child 0 0 parent [u $x] [u $y]
}

# Order bus levels and tracks
# LX and LA swing in opposite directions, so quiet nets are kept between their buses
set order {VDD RSW RAIL VSS REF REFQ IN INQ O1 O2 O3 O4 OQ PQB PQ TA TB LX LBN NSINK CHG DLY LA HOLD PD_A VBP SCLK QUAL}
proc sorted {nets} {
    global order
    set keyed {}
    foreach n [lsort -unique $nets] {
        if {$n ne "-"} { lappend keyed [list [lsearch $order $n] $n] }
    }
    set result {}
    foreach k [lsort -integer -index 0 $keyed] { lappend result [lindex $k 1] }
    return $result
}

# Make a row piece from the size table
proc fet {name cols gates} {
    global size
    lassign $size($name) gen w l nf
    if {[llength $gates] != $nf || [llength $cols] != $nf + 1} { error "$name: $nf fingers" }
    return [list $gen [expr {$w / double($nf)}] $l $nf $cols $gates]
}

# Size a row: source and drain buses below the diffusion, gate buses above
proc row_nets {pieces} {
    set sd {}; set gates {}; set wmax 0
    foreach piece $pieces {
        lassign $piece gen w l nf cols gnets
        lappend sd {*}$cols; lappend gates {*}$gnets
        if {$w > $wmax} { set wmax $w }
    }
    return [list [sorted $sd] [sorted $gates] $wmax]
}
proc row_width {pieces} {
    set width 0.0
    foreach piece $pieces {
        lassign $piece gen w l nf
        set width [expr {$width + $nf*($l + 0.29) + 1.29}]
    }
    return $width
}
proc row_height {pieces} {
    lassign [row_nets $pieces] sd gates wmax
    global pitch
    return [expr {2.0 + [llength $sd]*$pitch + $wmax + 0.75 + ([llength $gates]-1)*$pitch + 0.5}]
}

# Place one row of pieces and record its buses
proc row {block x0 ybase pieces {tag ""}} {
    global buses rowtaps pitch gatex
    lappend rowtaps($block) [expr {$ybase + 0.5}]
    set ybase [expr {$ybase + 1.0}]
    lassign [row_nets $pieces] sd gates wmax
    set ydiff [expr {$ybase + 1.0 + [llength $sd]*$pitch}]
    set ygate [expr {$ydiff + $wmax + 0.75}]
    set x $x0
    foreach piece $pieces {
        lassign $piece gen w l nf cols gnets
        set dx [expr {$l + 0.29}]
        set half [expr {$nf*$dx/2.0 + 0.145}]
        set cx [expr {$x + $half}]
        if {[string match *pfet* $gen]} { set yc -0.18; set g 0.32 } else { set yc -0.155; set g 0.275 }
        device $gen [list w $w l $l nf $nf guard 0 topc 1 botc 0] $cx [expr {$ydiff - $yc + $w/2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $cols $j]
            if {$net eq "-"} continue
            set xc [expr {$cx + ($j - $nf/2.0)*$dx}]
            set yb [expr {$ybase + 0.6 + [lsearch $sd $net]*$pitch}]
            rect m1 [expr {$xc-0.115}] $yb [expr {$xc+0.115}] [expr {$ydiff+0.2}]
            via1 $xc $yb
            lappend buses($net,$block,$yb) $xc
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xf [expr {$cx + ($k - ($nf-1)/2.0)*$dx}]
            set net [lindex $gnets $k]
            set yg [expr {$ygate + [lsearch $gates $net]*$pitch}]
            rect m1 [expr {$xf-0.115}] [expr {$ydiff+$w+$g}] [expr {$xf+0.115}] $yg
            via1 $xf $yg
            lappend buses($net,$block,$yg) $xf
            lappend gatex($net,$tag) $xf
        }
        set x [expr {$cx + $half + 1.0}]
    }
}

# Draw tap strips and rings
proc tap_strip {x1 x2 y diff cont metal} {
    rect $diff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect $cont [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    rect li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
    if {$metal} {
        rect mcon [expr {$x1+0.4}] [expr {$y-0.085}] [expr {$x2-0.4}] [expr {$y+0.085}]
        rect m1 [expr {$x1+0.25}] [expr {$y-0.2}] [expr {$x2-0.25}] [expr {$y+0.2}]
    }
}
proc tap_column {x y1 y2 diff cont} {
    rect $diff [expr {$x-0.3}] $y1 [expr {$x+0.3}] $y2
    rect $cont [expr {$x-0.085}] [expr {$y1+0.7}] [expr {$x+0.085}] [expr {$y2-0.7}]
    rect li [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2
    rect mcon [expr {$x-0.085}] [expr {$y1+0.8}] [expr {$x+0.085}] [expr {$y2-0.8}]
    rect m1 [expr {$x-0.2}] [expr {$y1+0.25}] [expr {$x+0.2}] [expr {$y2-0.25}]
}
proc ring {x1 y1 x2 y2 diff cont} {
    tap_strip $x1 $x2 [expr {$y1+0.3}] $diff $cont 1
    tap_strip $x1 $x2 [expr {$y2-0.3}] $diff $cont 1
    tap_column [expr {$x1+0.3}] $y1 $y2 $diff $cont
    tap_column [expr {$x2-0.3}] $y1 $y2 $diff $cont
}

# Draw a MIM centred at (x, y) and run its top plate out by a metal4 stub
# The kit's cell carries the bottom plate's metal4 strip on its right, so the stub leaves
# the top plate upwards (dir 1) or downwards (dir -1), past the bottom plate, and turns
# to reach x
proc cap {name x y xto {dir 1}} {
    global mim
    set side $mim($name)
    device sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $x $y
    set xt [expr {$x - 0.73}]
    set yexit [expr {$y + $dir*($side/2.0 + 1.3)}]
    rect m4 [expr {$xt-0.5}] [expr {$y + $dir*($side/2.0 - 1.0)}] [expr {$xt+0.5}] [expr {$yexit+$dir*0.5}]
    rect m4 $xt [expr {$yexit-0.5}] $xto [expr {$yexit+0.5}]
    return $yexit
}

load xo_slicer

# Floorplan: coupling caps and resistors on the left, devices in the middle, then the
# track channel, and the rail's and timers' caps on the right, clear of every bus
set height 160.0
set xright 119.0
set xring2 120.0
set xchannel 122.0
set ltrack(IN) 42.3
set ltrack(INQ) 43.5
set ltrack(REF) 44.7
set ltrack(REFQ) 45.9
set leftnets {IN INQ REF REFQ}
set ntrack(LX) 117.2
set ntrack(LA) 119.6
set nearnets {LX LA}
set wellnet(X) VDD
set wellnet(N) VSS
set wellnet(P) RAIL
set wellnet(V) VDD

# List the matched first stages: pairs of fingers sharing a drain, with the replica's
# six pairs about the centre and the slicer and qualifier pairs mirrored
set pairs {R S Q R R Q S R R S Q R}
proc matched {prefix rail} {
    global pairs size
    set drain [dict create R REF S O1 Q OQ]
    set gate [dict create R REF S IN Q INQ]
    set cols [list $rail $rail]; set gates [list $rail]
    foreach p $pairs {
        lappend cols [dict get $drain $p] $rail
        lappend gates [dict get $gate $p] [dict get $gate $p]
    }
    lappend cols $rail; lappend gates $rail
    lassign $size(${prefix}R) gen w l nf
    return [list $gen [expr {$w / double($nf)}] $l [expr {[llength $cols] - 1}] $cols $gates]
}

set nrow1 [list [matched MN VSS] \
    [fet MN2 {O2 VSS} {O1}] \
    [fet MNP {VSS PQB} {OQ}] \
    [fet MN3 {O3 VSS} {O2}] \
    [fet MN4 {VSS O4} {O3}] \
    [fet MNS {PQ VSS} {PQB}]]
set nrow2 [list \
    [fet MNSD {NSINK VSS} {NSINK}] \
    [fet MNSS {VSS REF} {NSINK}] \
    [fet MRPD {RAIL VSS} {PD_A}] \
    [fet MDLYR {DLY VSS} {PD_A}] \
    [fet MLSN {VSS LBN} {LBN}] \
    [fet MTA {VSS TA} {LBN}] \
    [fet MSA {LX TA LX} {O3 O3}] \
    [fet MSB {LA TB LA} {O4 O4}] \
    [fet MTB {TB VSS} {LBN}] \
    [fet MDIS {VSS CHG} {PQ}]]
set prow [list [matched MP RAIL] \
    [fet MP2 {O2 RAIL} {O1}] \
    [fet MPP {RAIL PQB} {OQ}] \
    [fet MP3 {O3 RAIL} {O2}] \
    [fet MP4 {RAIL O4} {O3}] \
    [fet MPS {PQ RAIL} {PQB}]]

# The offset sources MOFF1..4 and MOFD1..4 form one array of two series chains
lassign $size(MOFF) gen w l
set offsets [list $gen $w $l 8 {NSINK - - - VDD - - - REFQ} [lrepeat 8 VBP]]
set vrow [list $offsets \
    [fet MSRC {VDD RSW VDD RSW VDD RSW VDD} [lrepeat 6 VBP]] \
    [fet MSW {RSW RAIL} {PD_A}] \
    [fet MLSP {LBN VDD} {VBP}]]

# Rows end at the channel side, so that the buses to the channel stay short
proc rowx {pieces} {
    global xright
    return [expr {$xright + 1.0 - [row_width $pieces]}]
}

# Space bus levels
set pitch 0.9

# Place the level shift's PMOS in their own VDD well between the kit cells and its NMOS,
# because LX and LA swing on 10 uA and can take only a few fF of wiring
# The timers' current sources and pull-up share this row, next to their own NMOS, caps and
# kit cells, so that CHG and DLY stay short
set xrow [list \
    [fet MDLYC {DLY VDD} {VBP}] \
    [fet MCHG {VDD CHG} {VBP}] \
    [fet MPU {CHG VDD} {HOLD}] \
    [fet MPX {LX VDD} {LX}] \
    [fet MPY {VDD LA} {LX}]]
set ybot(X) 15.5
set y [expr {$ybot(X) + 1.6}]
row X [rowx $xrow] $y $xrow
set ytop(X) [expr {$y + [row_height $xrow] + 1.4}]

# Place the NMOS rows over the substrate, the inverters next to their PMOS
set ybot(N) [expr {$ytop(X) + 3.0}]
set y [expr {$ybot(N) + 1.6}]
foreach r [list $nrow2 $nrow1] tag {sink inv} { row N [rowx $r] $y $r $tag; set y [expr {$y + [row_height $r]}] }
set ytop(N) [expr {$y + 1.4}]

# Place the PMOS rows: the first stages' well on RAIL, the rest on VDD
set ybot(P) [expr {$ytop(N) + 3.0}]
set y [expr {$ybot(P) + 1.6}]
row P [rowx $prow] $y $prow inv
set ytop(P) [expr {$y + [row_height $prow] + 1.4}]

# Place the VDD row so that its VBP gate bus meets the port at y 142.75
lassign [row_nets $vrow] sd gates wmax
set ybot(V) [expr {142.75 - 3.6 - [llength $sd]*$pitch - $wmax - 0.75 - [lsearch $gates VBP]*$pitch}]
if {$ybot(V) < $ytop(P) + 3.0} { error "VDD row overlaps the RAIL well" }
set y [expr {$ybot(V) + 1.6}]
row V [rowx $vrow] $y $vrow
set ytop(V) [expr {$y + [row_height $vrow] + 1.4}]
set starts {}
foreach r [list $xrow $nrow1 $nrow2 $prow $vrow] { lappend starts [rowx $r] }
set xring1 [expr {[tcl::mathfunc::min {*}$starts] - 1.5}]
puts "device rows span x $xring1 to $xring2, y to $ytop(V)"

# Draw the rings, row taps and wells
ring $xring1 $ybot(N) $xring2 $ytop(N) psd psc
foreach yt $rowtaps(N) { tap_strip $xring1 $xring2 $yt psd psc 0 }
foreach b {X P V} {
    ring $xring1 $ybot($b) $xring2 $ytop($b) nsd nsc
    foreach yt $rowtaps($b) { tap_strip $xring1 $xring2 $yt nsd nsc 0 }
    rect nwell [expr {$xring1-0.7}] [expr {$ybot($b)-0.7}] [expr {$xring2+0.7}] [expr {$ytop($b)+0.7}]
}

# Place the kit cells in one row with their tap
set xs 105.5
set ys 3.5
set cells {tapvpwrvgnd_1 inv_1 nor2_1 clkbuf_4 inv_1 and2_2 buf_1}
set widths {0.46 1.38 1.38 2.76 1.38 2.76 1.38}
set origin {}
set x $xs
foreach c $cells w $widths {
    stdcell $c $x $ys
    lappend origin $x
    set x [expr {$x + $w}]
}
lassign $origin xtap xlinv xgate xdrive xqinv xqand xblank

# Reach the cells' pins: mcon and via1 on every pin
proc cellpin {x y} { mcon $x $y; via1 $x $y }

# Join the local nets inside the row on metal2
set lab1 [list [expr {$xlinv+0.885}] [expr {$ys+1.9}]]
set lab2 [list [expr {$xgate+1.12}] [expr {$ys+1.2}]]
set sb1 [list [expr {$xgate+0.26}] [expr {$ys+2.05}]]
set sb2 [list [expr {$xdrive+0.6}] [expr {$ys+1.04}]]
set qb1 [list [expr {$xqinv+0.885}] [expr {$ys+1.9}]]
set qb2 [list [expr {$xqand+0.24}] [expr {$ys+1.55}]]
foreach p [list $lab1 $lab2 $sb1 $sb2 $qb1 $qb2] { cellpin {*}$p }
proc jog {from to ymid half} {
    lassign $from x1 y1
    lassign $to x2 y2
    rect m2 [expr {$x1-0.16}] [expr {min($y1,$ymid)}] [expr {$x1+0.16}] [expr {max($y1,$ymid)}]
    rect m2 [expr {min($x1,$x2)-0.16}] [expr {$ymid-$half}] [expr {max($x1,$x2)+0.16}] [expr {$ymid+$half}]
    rect m2 [expr {$x2-0.16}] [expr {min($y2,$ymid)}] [expr {$x2+0.16}] [expr {max($y2,$ymid)}]
}
jog $lab1 $lab2 [expr {$ys+1.64}] 0.1
jog $sb1 $sb2 [lindex $sb1 1] 0.15
jog $qb1 $qb2 [lindex $qb1 1] 0.1

# Bring the other pins up to buses above the row on metal3 stubs
set cellpins [list \
    VDD [expr {$xtap+0.23}] [expr {$ys+2.72}] \
    LA [expr {$xlinv+0.485}] [expr {$ys+1.195}] \
    PD_A [expr {$xgate+0.26}] [expr {$ys+1.16}] \
    SCLK [expr {$xdrive+2.46}] [expr {$ys+1.16}] \
    CHG [expr {$xqinv+0.485}] [expr {$ys+1.195}] \
    HOLD [expr {$xqand+1.17}] [expr {$ys+1.2}] \
    QUAL [expr {$xqand+2.09}] [expr {$ys+1.2}] \
    DLY [expr {$xblank+0.275}] [expr {$ys+1.17}] \
    HOLD [expr {$xblank+1.205}] [expr {$ys+1.16}]]
set stdnets {}
foreach {net x y} $cellpins { lappend stdnets $net }
set stdnets [sorted $stdnets]
foreach {net x y} $cellpins {
    if {$net ne "VDD"} { mcon $x $y }
    via1 $x $y
    via2s $x $y
    set yb [expr {$ys + 2.72 + 1.0 + [lsearch $stdnets $net]*0.9}]
    rect m3 [expr {$x-0.17}] $y [expr {$x+0.17}] $yb
    via2s $x $yb
    lappend buses($net,S,$yb) $x
}

# Tie the row's ground rail to the VSS strap
set xg [expr {$xtap+0.23}]
via1 $xg $ys
via2s $xg $ys
rect m3 [expr {$xg-0.17}] 1.0 [expr {$xg+0.17}] $ys

# Give a track to each net on more than one bus or on a port
set ports {VDD VSS PD_A SCLK QUAL}
set count [dict create]
foreach key [array names buses] { dict incr count [lindex [split $key ,] 0] }
# Join the inverter chains' nets inside the rows, on metal3 at the next stage's gate, because
# the rail-domain stages run on microamps and every fF of wiring shifts the threshold and duty
set localnets {O1 OQ O2 O3 O4 PQB PQ}
foreach n {O1 OQ O2 O3 PQB} { set joinx($n) [lindex $gatex($n,inv) 0] }
set joinx(O4) [expr {($joinx(O3) + $joinx(PQB)) / 2.0}]
set joinx(PQ) [expr {$joinx(PQB) + 1.04}]
foreach n $localnets { set span($n) {} }

# Put VBP next to the rows, between them and the VDD track
set tracknets {}
foreach n [concat {VBP VDD CHG VSS DLY HOLD} $order] {
    if {$n in $tracknets} continue
    if {$n in $leftnets || $n in $nearnets || $n in $localnets} continue
    if {($n in $ports) || ([dict exists $count $n] && [dict get $count $n] > 1)} {
        lappend tracknets $n
    }
}
set i 0
foreach n $tracknets {
    set track($n) [expr {$xchannel + 0.5 + $i*1.2}]
    set span($n) {}
    incr i
}
foreach n [concat $leftnets $nearnets] { set span($n) {} }
set xchannelend [expr {$xchannel + $i*1.2}]
puts "tracks [llength $tracknets], channel ends at x $xchannelend"

# Size the cell from the cap column right of the channel
set xrdamp [expr {$xchannelend + 1.6}]
set xcaps [expr {$xchannelend + 3.5}]
set xcdamp [expr {$xcaps + 36.0}]
set width [expr {ceil($xcdamp + 38.0)}]

# Draw buses and join them to the tracks
foreach key [array names buses] {
    lassign [split $key ,] net block yb
    set xlist [lsort -real $buses($key)]
    set xa [expr {[lindex $xlist 0] - 0.25}]
    set xb [expr {[lindex $xlist end] + 0.25}]
    if {$net in $localnets} {
        set xa [expr {min($xa, $joinx($net) - 0.25)}]
        set xb [expr {max($xb, $joinx($net) + 0.25)}]
        via2 $joinx($net) $yb
        lappend span($net) $yb
    }
    if {[info exists track($net)]} {
        set xb [expr {$track($net) + 0.25}]
        via2 $track($net) $yb
        lappend span($net) $yb
    }
    if {$net in $nearnets} {
        set xb [expr {max($xb, $ntrack($net) + 0.25)}]
        via2 $ntrack($net) $yb
        lappend span($net) $yb
    }
    if {$net in $leftnets} {
        set xa [expr {$ltrack($net) - 0.25}]
        via2 $ltrack($net) $yb
        lappend span($net) $yb
    }
    if {$net eq "VBP" && $block eq "V"} {
        set xa 0
        pin VBP input analog m2 0 [expr {$yb - 0.25}] 1.0 [expr {$yb + 0.25}]
        set yvbp $yb
    }

    # Shield VBP's run to the edge and the VDD row's top with VDD on metal1, tied to
    # the VDD ring and wide enough to take the fringe, so that VBP couples to VDD
    # rather than to ground
    if {$net eq "VBP" && $block eq "V"} {
        rect m1 0.3 [expr {$yb - 4.0}] [expr {$xring1 + 0.5}] [expr {$height - 2.5}]
        rect m1 $xring1 [expr {$ytop(V) - 0.5}] $xring2 [expr {$height - 2.5}]
    }
    if {$block eq "S" && $net in {SCLK QUAL PD_A}} {
        set xb $width
        pin $net [expr {$net eq "PD_A" ? "input" : "output"}] signal m2 [expr {$width - 1.0}] [expr {$yb - 0.25}] $width [expr {$yb + 0.25}]
        set ypin($net) $yb
    }
    rect m2 $xa [expr {$yb - 0.16}] $xb [expr {$yb + 0.16}]
    if {$block ne "S" && $net eq $wellnet($block)} { via1 [expr {$xring2 - 0.3}] $yb }
}

# Draw CC and CC2 in the left strip, bottom plates joined on XIN
set ycc 24.0
set ycc2 66.0
set xcc 21.0
lappend span(IN) [cap CC $xcc $ycc $ltrack(IN)]
via3 $ltrack(IN) [lindex $span(IN) end]
lappend span(INQ) [cap CC2 $xcc $ycc2 $ltrack(INQ)]
via3 $ltrack(INQ) [lindex $span(INQ) end]
rect m3 [expr {$xcc - 20.43}] [expr {$ycc - 19.7}] [expr {$xcc + 20.43}] [expr {$ycc2 + 19.7}]
pin XIN input analog m3 0 40.0 1.5 50.0

# Draw RB, RB2 and ROFF side by side above CC2, each a group of legs joined end to end
# on metal1
proc legs {name xc yc} {
    global segments
    lassign $segments($name) n segment
    device sky130_fd_pr__res_high_po_0p35 [list l $segment nx $n guard 0] $xc $yc
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$xc + ($i - ($n-1)/2.0)*0.83}] }
    set reach [expr {$segment/2.0 + 1.75}]
    for {set i 0} {$i < $n-1} {incr i} {
        set ylink [expr {$i % 2 == 0 ? $yc - $reach : $yc + $reach}]
        rect m1 [expr {[lindex $xs $i] - 0.125}] [expr {$ylink-0.15}] [expr {[lindex $xs [expr {$i+1}]] + 0.125}] [expr {$ylink+0.15}]
    }
    set first [list [lindex $xs 0] [expr {$yc + $segment/2.0 + 0.9}]]
    set last [lindex $xs end]
    if {($n-2) % 2 == 0} { set ylast [expr {$yc + $segment/2.0 + 0.9}] } else { set ylast [expr {$yc - $segment/2.0 - 0.9}] }
    return [list $first [list $last $ylast]]
}
# Leads cross the left tracks on metal4, clear of the rows' buses on metal2
proc lead {net x y} {
    global ltrack span
    set xstop 41.4
    via1 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] $xstop [expr {$y + 0.16}]
    via2 $xstop $y
    via3 $xstop $y
    rect m4 $xstop [expr {$y - 0.25}] $ltrack($net) [expr {$y + 0.25}]
    via3 $ltrack($net) $y
    lappend span($net) $y
}
foreach {name xc yc a b} {RB 10.0 96.0 IN REF RB2 20.0 100.0 INQ REFQ ROFF 30.0 104.0 REF REFQ} {
    lassign [legs $name $xc $yc] first last
    lead $a {*}$first
    lead $b {*}$last
}

# Draw the left tracks and the level shift's own tracks
foreach n $leftnets {
    set ylist [lsort -real $span($n)]
    rect m3 [expr {$ltrack($n) - 0.25}] [expr {[lindex $ylist 0] - 0.25}] [expr {$ltrack($n) + 0.25}] [expr {[lindex $ylist end] + 0.25}]
}
foreach n $nearnets {
    set ylist [lsort -real $span($n)]
    rect m3 [expr {$ntrack($n) - 0.25}] [expr {[lindex $ylist 0] - 0.25}] [expr {$ntrack($n) + 0.25}] [expr {[lindex $ylist end] + 0.25}]
}
foreach n $localnets {
    set ylist [lsort -real $span($n)]
    rect m3 [expr {$joinx($n) - 0.25}] [expr {[lindex $ylist 0] - 0.25}] [expr {$joinx($n) + 0.25}] [expr {[lindex $ylist end] + 0.25}]
}

# Draw CDAMP at the top of the cap column and CRAIL below it, bottom plates on VSS
set ycdamp 120.0
set xcrail [expr {$xcaps + 21.0}]
set ycrail 56.0
set yexit [cap CRAIL $xcrail $ycrail $track(RAIL) -1]
via3 $track(RAIL) $yexit
lappend span(RAIL) $yexit
set xstrip [expr {$xcrail + 5.0}]
rect m3 $xstrip 1.0 [expr {$xstrip + 2.0}] [expr {$ycrail - 19.0}]
rect m3 $xstrip [expr {$ycrail + 19.0}] [expr {$xstrip + 2.0}] [expr {$ycdamp - 34.0}]
set yexit [cap CDAMP $xcdamp $ycdamp $xrdamp]

# Draw RDAMP between the channel and CDAMP, from RAIL to CDAMP's top plate
set yrdamp $ycdamp
device sky130_fd_pr__res_high_po_0p35 [list l $res(RDAMP) nx 1 guard 0] $xrdamp $yrdamp
set reach [expr {$res(RDAMP)/2.0 + 1.0}]
foreach side {1 -1} {
    set yh [expr {$yrdamp + $side*$reach}]
    via1 $xrdamp $yh
    via2 $xrdamp $yh
    via3 $xrdamp $yh
}
rect m4 [expr {$xrdamp-0.5}] [expr {$yrdamp + $reach}] [expr {$xrdamp+0.5}] [expr {$yexit+0.5}]
set yh [expr {$yrdamp - $reach}]
rect m4 $track(RAIL) [expr {$yh-0.25}] $xrdamp [expr {$yh+0.25}]
via3 $track(RAIL) $yh
lappend span(RAIL) $yh

# Draw CCHG and CDLY under CRAIL
# CDLY's top plate leaves downwards, below CCHG, so that the two stubs never cross
foreach {name x y dir} [list CCHG [expr {$xcaps + 4.0}] 24.0 1 CDLY [expr {$xcaps + 16.0}] 22.0 -1] {
    set net [expr {$name eq "CDLY" ? "DLY" : "CHG"}]
    set yexit [cap $name $x $y $track($net) $dir]
    via3 $track($net) $yexit
    lappend span($net) $yexit
    set xstrip [expr {$x - $mim($name)/2.0 - 0.9}]
    rect m3 $xstrip 1.0 [expr {$xstrip + 2.0}] [expr {$y - $mim($name)/2.0}]
}

# Draw tracks, straps and supply ports
lappend span(VDD) [expr {$height - 1.0}]
lappend span(VSS) 1.0
foreach n $tracknets {
    set ylist [lsort -real $span($n)]
    rect m3 [expr {$track($n) - 0.25}] [expr {[lindex $ylist 0] - 0.25}] [expr {$track($n) + 0.25}] [expr {[lindex $ylist end] + 0.25}]
}

# Lay VDD on metal1 under VBP's track, tied to the VDD buses that reach their track,
# so that the track's area capacitance goes to VDD and not to the substrate
set vbp_ys [lsort -real $span(VBP)]
set vbp_low [expr {[lindex $vbp_ys 0] - 0.5}]
set vbp_high [expr {[lindex $vbp_ys end] + 0.5}]
rect m1 [expr {$track(VBP) - 0.5}] $vbp_low [expr {$track(VDD) + 0.2}] $vbp_high
foreach y $span(VDD) {
    if {$y > $vbp_low + 0.3 && $y < $vbp_high - 0.3} { via1 $track(VDD) $y }
}
pin VDD inout power m3 0 [expr {$height - 2.0}] $width $height
pin VSS inout ground m3 0 0 $width 2.0

# Write the cell
select top cell
erase checkpaint
select top cell
puts "xo_slicer size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
puts "port VBP m2 x 0 y [expr {$yvbp - 0.25}] to [expr {$yvbp + 0.25}]"
foreach n {PD_A SCLK QUAL} { puts "port $n m2 x $width y [expr {$ypin($n) - 0.25}] to [expr {$ypin($n) + 0.25}]" }
set root [pwd]
cd $out
save xo_slicer
gds write xo_slicer.gds
cd $root
puts "wrote $out/xo_slicer.gds"
quit -noprompt
