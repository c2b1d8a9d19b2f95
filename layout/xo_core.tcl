# xo_core layout

set out build/layout
file mkdir $out
drc off
snap internal
set devices 0

# Load the drawing primitives
source [file join [file dirname [info script]] paint.tcl]

# Order buses and tracks so that VSS separates the nets that follow VDD (VBPC to NB)
# from the grounded bias nets (IREF, VBNC), and VBN's track lies beside the NMOS
# block, where its buses join it without crossing the PMOS nets
set order {VDD PD_A PD_B BOOST BOOST_B DLY DLYB BYP DS IREF VBNC VSS VBPC VBPCB VBP P1 N2 NB X1 XS2 XS XR SB VBN VSSA XIN XOUT}
proc sorted {nets} {
    global order
    set keyed {}
    foreach n [lsort -unique $nets] { lappend keyed [list [lsearch $order $n] $n] }
    set result {}
    foreach k [lsort -integer -index 0 $keyed] { lappend result [lindex $k 1] }
    return $result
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
proc row_height {pieces} {
    lassign [row_nets $pieces] sd gates wmax
    return [expr {2.0 + [llength $sd]*0.9 + $wmax + 0.75 + ([llength $gates]-1)*0.9 + 0.5}]
}

# Place one row of pieces and record its bus ends
proc row {side x0 ybase pieces} {
    global buses rowtaps
    lappend rowtaps($side) [expr {$ybase + 0.5}]
    set ybase [expr {$ybase + 1.0}]
    lassign [row_nets $pieces] sd gates wmax
    set ydiff [expr {$ybase + 1.0 + [llength $sd]*0.9}]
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
            set xc [expr {$cx + ($j - $nf/2.0)*$dx}]
            set net [lindex $cols $j]
            set yb [expr {$ybase + 0.6 + [lsearch $sd $net]*0.9}]
            rect m1 [expr {$xc-0.115}] $yb [expr {$xc+0.115}] [expr {$ydiff+0.2}]
            via1 $xc $yb
            lappend buses($net,$side,$yb) $xc
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xf [expr {$cx + ($k - ($nf-1)/2.0)*$dx}]
            set net [lindex $gnets $k]
            set yg [expr {$ygate + [lsearch $gates $net]*0.9}]
            rect m1 [expr {$xf-0.115}] [expr {$ydiff+$w+$g}] [expr {$xf+0.115}] $yg
            via1 $xf $yg
            lappend buses($net,$side,$yg) $xf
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

load xo_core_build

# List the PMOS mirror: 5 x 41 units of two 4 um fingers, point-symmetric about the
# centre unit, with MP1 as a cross round the centre and M2 on every fourth pair
set slots [lrepeat 205 NB]
lset slots 102 P1
set pairs {}
for {set p 0} {$p < 102} {incr p} { lappend pairs $p }
foreach p {101 61} { lset slots $p P1; lset slots [expr {204-$p}] P1 }
set k 0
foreach p $pairs {
    if {$p == 101 || $p == 61} continue
    if {$k % 4 == 1} { lset slots $p N2; lset slots [expr {204-$p}] N2 }
    incr k
}
set mirror_rows {}
for {set r 0} {$r < 5} {incr r} {
    set cols {VDD VDD}
    for {set c 0} {$c < 41} {incr c} { lappend cols [lindex $slots [expr {$r*41+$c}]] VDD }
    lappend cols VDD
    set gates [list VDD {*}[lrepeat 82 VBP] VDD]
    lappend mirror_rows [list [list sky130_fd_pr__pfet_01v8 4 0.5 84 $cols $gates]]
}

# List the PMOS cascodes: MPC1, then M3 and M3B sharing XOUT drains
set n2_slots {2 6 10 13 17}
set cols {XOUT}; set gates {}
for {set i 0} {$i < 20} {incr i} {
    if {$i in $n2_slots} { set s N2; set gnet VBPC } else { set s NB; set gnet VBPCB }
    lappend cols $s XOUT; lappend gates $gnet $gnet
}
set cascode_row [list \
    [list sky130_fd_pr__pfet_01v8_lvt 10 1 1 {P1 VBP} {VBPC}] \
    [list sky130_fd_pr__pfet_01v8_lvt 10 1 40 $cols $gates]]

# List the small PMOS of the bias and the boost switches
set pmos_small [list \
    {sky130_fd_pr__pfet_01v8_lvt 1 2 1 {VBPC VDD} {VBPC}} \
    {sky130_fd_pr__pfet_01v8_lvt 1 2 1 {VBNC VDD} {VBPC}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {PD_B VDD} {PD_A}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {VBP VDD} {PD_B}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {VBPC VDD} {PD_B}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {DLY VDD} {PD_B}} \
    {sky130_fd_pr__pfet_01v8 0.42 1 1 {DLYB VDD} {DLY}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {BYP VDD} {DLYB}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {VBPCB VBPC} {BOOST_B}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {VBPCB VDD} {BOOST}} \
    {sky130_fd_pr__pfet_01v8 1 0.15 1 {BOOST_B VDD} {BOOST}}]

# List the amplifier row: M1 and M1B sharing XOUT drains, then the boost switches
set m1_slots {2 6 9 13}
set cols {XOUT}; set gates {}
for {set i 0} {$i < 16} {incr i} {
    if {$i in $m1_slots} { set s VSSA } else { set s SB }
    lappend cols $s XOUT; lappend gates XIN XIN
}
set dummy {sky130_fd_pr__nfet_01v8 10 0.5 1 {VSS VSS} {VSS}}
set amp_row [list $dummy [list sky130_fd_pr__nfet_01v8 10 0.5 32 $cols $gates] $dummy]
for {set i 0} {$i < 12} {incr i} {
    lappend amp_row {sky130_fd_pr__nfet_01v8 10 0.15 1 {SB VSSA} {BOOST}}
}

# List the NMOS bias mirror: 14 drain columns of two 4 um fingers, point-symmetric,
# with MNR as one finger at the end of the lower row
set lower {X1 IREF X1 XS2 X1 X1 X1}
set bias_rows {}
foreach half {0 1} {
    set cols {VSS VSS}; set gates {VSS}
    for {set c 0} {$c < 7} {incr c} {
        set d [expr {$half ? [lindex $lower [expr {6-$c}]] : [lindex $lower $c]}]
        set gnet [expr {$d eq "IREF" ? "IREF" : "VBN"}]
        lappend cols $d VSS; lappend gates $gnet $gnet
    }
    if {$half == 0} {
        lappend cols XR; lappend gates VBNC
        lappend bias_rows [list [list sky130_fd_pr__nfet_01v8 4 4 16 $cols $gates]]
    } else {
        lappend cols VSS; lappend gates VSS
        lappend bias_rows [list [list sky130_fd_pr__nfet_01v8 4 4 16 $cols $gates]]
    }
}

# List the NMOS cascodes and small NMOS
set nmos_cascode [list \
    {sky130_fd_pr__nfet_01v8_lvt 8 1 5 {X1 VBP X1 VBP X1 VBP} {VBNC VBNC VBNC VBNC VBNC}} \
    {sky130_fd_pr__nfet_01v8_lvt 8 1 1 {XR VBNC} {VBNC}} \
    {sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 {XS2 XS} {VBN}}]
set nmos_small [list \
    {sky130_fd_pr__nfet_01v8 1 0.15 1 {XS VBPC} {PD_B}} \
    {sky130_fd_pr__nfet_01v8 1 0.15 1 {VSS VBNC} {PD_A}} \
    {sky130_fd_pr__nfet_01v8 0.5 0.15 1 {VSS PD_B} {PD_A}} \
    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {DS DLY} {PD_B}} \
    {sky130_fd_pr__nfet_01v8 0.42 8 1 {VSS DS} {VBN}} \
    {sky130_fd_pr__nfet_01v8 0.42 1 1 {VSS DLYB} {DLY}} \
    {sky130_fd_pr__nfet_01v8 0.5 0.15 1 {VSS BYP} {DLYB}} \
    {sky130_fd_pr__nfet_01v8 2 0.15 1 {VBN IREF} {BYP}} \
    {sky130_fd_pr__nfet_01v8 1 0.15 1 {VSS XIN} {PD_A}} \
    {sky130_fd_pr__nfet_01v8 1 0.15 1 {VSS XOUT} {PD_A}} \
    {sky130_fd_pr__nfet_01v8 1 0.15 1 {VBPCB VBPC} {BOOST}} \
    {sky130_fd_pr__nfet_01v8 0.5 0.15 1 {VSS BOOST_B} {BOOST}}]

# Set the floorplan: PMOS left, track channel in the middle, NMOS right, filter below
set left_rows [list $pmos_small $cascode_row {*}$mirror_rows]
set right_rows [list $amp_row {*}$bias_rows $nmos_cascode $nmos_small]
set ytop 176.0
set xchannel 73.0
set xstack 103.6
set xright 106.6

# Place the PMOS block
set y 68.6
foreach r $left_rows {
    # Put VBNC's bus between DLY and BYP, which sit low, rather than beside VBPC
    set track_order $order
    if {$r eq $pmos_small} { set order {VDD PD_A PD_B BOOST BOOST_B DLYB DLY VBNC BYP VBPC VBPCB VBP} }
    row L 3.0 $y $r
    set order $track_order
    set y [expr {$y + [row_height $r]}]
}
set left_top $y
puts "PMOS block rows end at $left_top"
ring 1.2 67.0 71.6 [expr {$left_top + 1.4}] nsd nsc
foreach yt $rowtaps(L) { tap_strip 1.2 71.6 $yt nsd nsc 0 }
rect nwell 0.5 66.3 72.3 [expr {$left_top + 2.1}]

# Place the NMOS block
set y 73.6
set right_end 0
foreach r $right_rows {
    # Put VBP's bus nearest the cascodes' diffusion with X1 below it, so that no other
    # bus runs beside VBP and no other drain crosses it
    set track_order $order
    if {$r eq $nmos_cascode} { set order [concat [lmap n $order {expr {$n in {X1 VBP} ? [continue] : $n}}] X1 VBP] }
    row R $xright $y $r
    set order $track_order
    set y [expr {$y + [row_height $r]}]
}
set right_top $y
puts "NMOS block rows end at $right_top"
foreach key [array names buses] { foreach x $buses($key) { if {$x > $right_end} { set right_end $x } } }
ring 104.6 72.0 [expr {$right_end + 2.0}] [expr {$right_top + 1.4}] psd psc
foreach yt $rowtaps(R) { tap_strip 104.6 [expr {$right_end + 2.0}] $yt psd psc 0 }

# Give a track to each net on more than one bus, on a port or on a capacitor
set ports {VSSA IREF PD_A BOOST XIN XOUT VBP}
set count [dict create]
foreach key [array names buses] { dict incr count [lindex [split $key ,] 0] }
set tracknets {}
foreach n $order {
    if {($n in {VDD VSS VBN DLY VBPC}) || ($n in $ports) || ([dict exists $count $n] && [dict get $count $n] > 1)} {
        lappend tracknets $n
    }
}
set i 0
foreach n $tracknets {
    set track($n) [expr {$xchannel + 0.5 + $i*1.2}]
    set span($n) {}
    incr i
}

# Gather the mirror rows' VBP gate buses on a metal3 strap inside the n-well, so
# that only the top one crosses the channel to the track
set ymirror [expr {68.6 + [row_height $pmos_small] + [row_height $cascode_row]}]
set vbp_left [lsort -real [lmap key [array names buses VBP,L,*] {lindex [split $key ,] 2}]]
set ygate_top [lindex $vbp_left end]
set gathered [lmap yb $vbp_left {expr {$yb > $ymirror ? $yb : [continue]}}]
set xgather 69.6
foreach yb $gathered { via2 $xgather $yb }
rect m3 [expr {$xgather - 0.25}] [expr {[lindex $gathered 0] - 0.25}] [expr {$xgather + 0.25}] [expr {$ygate_top + 0.25}]

# Draw buses and join them to the tracks
foreach key [array names buses] {
    lassign [split $key ,] net side yb
    set xs [lsort -real $buses($key)]
    set xa [expr {[lindex $xs 0] - 0.25}]
    set xb [expr {[lindex $xs end] + 0.25}]
    if {$net eq "VBP" && $side eq "L" && $yb in $gathered && $yb < $ygate_top} {
        set xb [expr {$xgather + 0.25}]
    } elseif {[info exists track($net)]} {
        set xt $track($net)
        lappend span($net) $yb
        if {$side eq "L"} {
            set xb [expr {$xt + 0.25}]
            via2 $xt $yb
        } else {
            set xa [expr {$xstack - 0.2}]
            via2 $xstack $yb
            via3 $xstack $yb
            rect m4 [expr {$xt - 0.2}] [expr {$yb - 0.2}] $xstack [expr {$yb + 0.2}]
            via3 $xt $yb
        }
    }
    rect m2 $xa [expr {$yb - 0.25}] $xb [expr {$yb + 0.25}]
    if {$net eq "VDD" && $side eq "L"} { via1 71.3 $yb }
    if {$net eq "VSS" && $side eq "R"} { via1 104.9 $yb }
}

# Lay VDD on metal1 under VBP, P1 and their crossings, tied to the n-well ring and
# the VDD strap, so that their area and fringe capacitance goes to VDD and not to the
# substrate. The plates leave the VBNC track bare, since VDD coupled into VBNC costs
# gsup too.
set ylow [expr {[lindex $vbp_left 0] - 0.7}]
rect m1 71.1 $ylow [expr {$track(IREF) + 0.6}] [expr {$ytop - 0.5}]
rect m1 1.2 [expr {$left_top + 0.85}] 71.6 [expr {$ytop - 0.5}]
rect m1 [expr {$track(VBPC) - 0.6}] $ylow [expr {$track(N2) + 0.6}] [expr {$ytop - 0.5}]
set xtie [expr {($track(P1) + $track(N2)) / 2.0}]
via1 $xtie [expr {$ytop - 1.0}]
via2 $xtie [expr {$ytop - 1.0}]
via3 $xtie [expr {$ytop - 1.0}]
foreach key [array names buses VBP,R,*] {
    set yb [lindex [split $key ,] 2]
    rect m1 [expr {$track(N2) + 0.6}] [expr {$yb - 0.7}] [expr {$xstack + 0.3}] [expr {$yb + 0.7}]
}

# Draw XCFL over the resistor and CDLY beside it, on one VSS plate
set ymim 33.6
for {set c 0} {$c < 5} {incr c} {
    device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 2} [expr {16.5 + 33.0*$c}] $ymim
    rect m4 [expr {15.5 + 33.0*$c}] 1.0 [expr {17.5 + 33.0*$c}] [expr {$ymim - 30.5}]
    via4 [expr {16.5 + 33.0*$c}] 2.0
}
device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1} 181.5 [expr {$ymim - 15.4}]
rect m4 180.5 1.0 182.5 [expr {$ymim - 29.0}]
via4 181.5 2.0
device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20 nx 1 ny 1} 181.0 52.0
rect m3 0 0 197.5 65.0
rect m5 15.35 0.85 182.65 3.15
rect m4 180.0 61.0 182.0 64.8
via4 181.0 63.8
rect m5 179.85 63.8 182.15 70.65
rect m5 $track(DLY) 68.35 182.15 70.65
via4 $track(DLY) 69.5
via3 $track(DLY) 69.5
lappend span(DLY) 69.5

# Join the filter top plate to the VBN track
set xcfl 96.0
rect m4 [expr {$xcfl - 0.3}] [expr {$ymim + 30.5}] [expr {$xcfl + 0.3}] 66.1
rect m4 [expr {$xcfl - 0.3}] 65.5 [expr {$track(VBN) + 0.3}] 66.1
rect m4 [expr {$track(VBN) - 0.3}] 65.5 [expr {$track(VBN) + 0.3}] 67.0
via3 $track(VBN) 66.8
lappend span(VBN) 66.8
lappend span(VSS) 64.5

# Draw the filter resistor as five equal snakes under XCFL, ends at the bottom
set rlength 57.12
set rparams [list l $rlength nx 28 snake 1 guard 0]
set legs {}
for {set s 0} {$s < 5} {incr s} {
    set xs [expr {14.38 + $s*24.26}]
    device sky130_fd_pr__res_high_po_0p35 $rparams $xs $ymim
    lappend legs [list [expr {$xs - 11.205}] [expr {$xs + 11.205}]]
}
set ycont [expr {$ymim - $rlength/2.0}]
proc res_end {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y+0.3}] [expr {$x+0.085}] [expr {$y+1.86}]
    rect m1 [expr {$x-0.145}] [expr {$y+0.27}] [expr {$x+0.145}] [expr {$y+1.89}]
}
foreach pair $legs { foreach x $pair { res_end $x $ycont } }
for {set s 0} {$s < 4} {incr s} {
    rect m1 [expr {[lindex $legs $s 1] - 0.145}] [expr {$ycont+0.8}] [expr {[lindex $legs [expr {$s+1}] 0] + 0.145}] [expr {$ycont+1.3}]
}

# Draw Rf under the fifth column
set xrf 148.5
device sky130_fd_pr__res_high_po_0p35 {l 50.3 nx 10 snake 1 guard 0} $xrf $ymim
set yrf [expr {$ymim - 25.15}]
res_end [expr {$xrf - 3.735}] $yrf
res_end [expr {$xrf + 3.735}] $yrf

# Run leads from the resistor ends to the channel under the plate
proc lead {net xend yend ylead} {
    global track span
    rect m1 [expr {$xend-0.145}] [expr {$ylead-0.16}] [expr {$xend+0.145}] [expr {$yend+1.0}]
    via1 $xend $ylead
    rect m2 [expr {min($xend,$track($net)) - 0.2}] [expr {$ylead-0.2}] [expr {max($xend,$track($net)) + 0.2}] [expr {$ylead+0.2}]
    rect m2 [expr {$track($net)-0.2}] [expr {$ylead-0.2}] [expr {$track($net)+0.2}] 66.8
    via2 $track($net) 66.8
    lappend span($net) 66.8
}
lead IREF [lindex $legs 0 0] $ycont 3.7
lead VBN [lindex $legs 4 1] $ycont 1.0
lead XIN [expr {$xrf - 3.735}] $yrf 1.9
lead XOUT [expr {$xrf + 3.735}] $yrf 2.8

# Draw the VBP and VBPC bypasses over the PMOS n-well, never over the resistor
set ybypass [expr {$left_top - 30.0}]
device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 2} 17.5 $ybypass
device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1} 51.5 [expr {$ybypass + 15.4}]
rect m4 [expr {17.5 + 15.51}] [expr {$ybypass + 30.0}] [expr {17.5 + 15.93}] $ytop
rect m4 [expr {51.5 + 15.51}] [expr {$ybypass + 30.0}] [expr {51.5 + 15.93}] $ytop
rect m4 16.0 [expr {$ybypass + 30.5}] 18.0 [expr {$ybypass + 34.0}]
via4 17.0 [expr {$ybypass + 33.0}]
rect m5 15.85 [expr {$ybypass + 33.0}] 18.15 [expr {$ytop - 2.35}]
rect m5 15.85 [expr {$ytop - 4.65}] $track(VBPC) [expr {$ytop - 2.35}]
via4 $track(VBPC) [expr {$ytop - 3.5}]
via3 $track(VBPC) [expr {$ytop - 3.5}]
lappend span(VBPC) [expr {$ytop - 3.5}]

# Join the VBP plate down to the top mirror row's gate bus below it, over the
# n-well, rather than across the channel on metal5
set yjoin [expr {$ybypass + 32.25}]
rect m4 50.0 [expr {$ybypass + 29.5}] 52.0 [expr {$yjoin + 0.25}]
via3 51.0 $yjoin
via2 51.0 $yjoin
rect m2 50.8 $ygate_top 51.2 $yjoin

# Draw tracks, ports and supply straps
foreach n $tracknets {
    set ys [lsort -real $span($n)]
    set ya [expr {[lindex $ys 0] - 0.25}]
    set yb [expr {[lindex $ys end] + 0.25}]
    if {$n in $ports} { set yb $ytop }
    if {$n eq "VDD"} { set yb [expr {$ytop - 1.0}]; via3 $track(VDD) [expr {$ytop - 1.0}] }
    if {$n eq "VSS"} { set ya 64.5 }
    rect m3 [expr {$track($n) - 0.25}] $ya [expr {$track($n) + 0.25}] $yb
}
array set kind {VSSA {inout ground} IREF {input analog} PD_A {input signal} BOOST {input signal}
    XIN {inout analog} XOUT {inout analog} VBP {output analog}}
foreach n $ports {
    pin $n {*}$kind($n) m3 [expr {$track($n) - 0.25}] [expr {$ytop - 1.0}] [expr {$track($n) + 0.25}] $ytop
}
pin VDD inout power m4 0 [expr {$ytop - 2.0}] 197.5 $ytop
pin VSS inout ground m3 0 0 197.5 1.5

# Flatten into xo_core and write it
flatten xo_core
load xo_core
select top cell
erase checkpaint
select top cell
puts "xo_core size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
set root [pwd]
cd $out
save xo_core
gds write xo_core.gds
cd $root
puts "wrote $out/xo_core.gds"
quit -noprompt
