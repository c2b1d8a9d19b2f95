# xo_edge_timer layout

set out build/layout
file mkdir $out
drc off
snap internal
set devices 0
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Load the drawing primitives
source [file join [file dirname [info script]] paint.tcl]

# Place a cell with its origin at (x, y)
proc place {name x y} {
    load xo_edge_timer_build -silent
    getcell $name child 0 0 parent [u $x] [u $y]
}

# Set the channel: one metal3 track per net, VBP between two VDD tracks.
# TH and TL each add their own wiring capacitance to the time-out, so TH rises at
# the left edge and TL takes the first track, each with nothing switching beside it.
set tracks {TL VSS NB HB LB RUN SCLKB VDD VBP VDDG SCLK PD_A STOP}
set xchannel 37.0
set i 0
foreach n $tracks {
    set track($n) [expr {$xchannel + 0.5 + $i*1.2}]
    set span($n) {}
    incr i
}
set track(TH) 0.75
set span(TH) {}
lappend tracks TH
set xedge [expr {$track(STOP) + 1.5}]

# Run a metal2 wire from (x, y) to its net's track
proc to_track {net x y {half 0.15}} {
    global track span
    set tx $track($net)
    rect m2 [expr {min($x - 0.15, $tx - 0.19)}] [expr {$y - $half}] [expr {max($x + 0.15, $tx + 0.19)}] [expr {$y + $half}]
    via2 $track($net) $y
    lappend span($net) $y
}

# Run a metal4 wire from (x, y) to its net's track
proc m4_to_track {net x y} {
    global track span
    set tx $track($net)
    rect m4 [expr {min($x, $tx - 0.25)}] [expr {$y - 0.25}] [expr {max($x, $tx + 0.25)}] [expr {$y + 0.25}]
    via3 $track($net) $y
    lappend span($net) $y
}

load xo_edge_timer_build

# Order the buses of each row
set order {VSS VDD NB TH RH FH TL RL FL PD_A SCLK SCLKB VBP HB LB}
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

# Place one row of pieces with a tap strip below, and record its bus ends
proc row {name x0 ybase pieces} {
    global buses
    set ybase [expr {$ybase + 1.0}]
    lassign [row_nets $pieces] sd gates wmax
    set ydiff [expr {$ybase + 1.0 + [llength $sd]*0.9}]
    set ygate [expr {$ydiff + $wmax + 0.75}]
    set x $x0
    foreach piece $pieces {
        lassign $piece gen w l nf cols gnets xat
        if {$xat ne ""} { set x $xat }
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
            lappend buses($net,$name,$yb) $xc
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xf [expr {$cx + ($k - ($nf-1)/2.0)*$dx}]
            set net [lindex $gnets $k]
            set yg [expr {$ygate + [lsearch $gates $net]*0.9}]
            rect m1 [expr {$xf-0.115}] [expr {$ydiff+$w+$g}] [expr {$xf+0.115}] $yg
            via1 $xf $yg
            lappend buses($net,$name,$yg) $xf
        }
        set x [expr {$cx + $half + 1.0}]
    }
    return $x
}

# Draw a tap strip and join it to its supply track
proc tap_strip {x1 x2 y diff cont net} {
    rect $diff $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect $cont [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    rect li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
    rect mcon [expr {$x1+0.4}] [expr {$y-0.085}] [expr {$x2-0.4}] [expr {$y+0.085}]
    rect m1 [expr {$x1+0.25}] [expr {$y-0.2}] [expr {$x2-0.25}] [expr {$y+0.2}]
    via1 [expr {$x2-0.45}] $y
    to_track $net [expr {$x2-0.45}] $y
}

# List the NMOS row: the TH side at the left end, the TL side at the channel, NB mirror between
set nmos_row {
    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {VSS TH} {PD_A}}
    {sky130_fd_pr__nfet_01v8 0.42 4 1 {VSS TH} {NB}}
    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {TH FH} {HB}}
    {sky130_fd_pr__nfet_01v8 3.36 4 1 {FH VSS} {NB}}
    {sky130_fd_pr__nfet_01v8 0.42 4 1 {VSS NB} {NB}}
    {sky130_fd_pr__nfet_01v8 3.36 4 1 {VSS FL} {NB}}
    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {FL TL} {LB}}
    {sky130_fd_pr__nfet_01v8 0.42 4 1 {TL VSS} {NB}}
    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {TL VSS} {PD_A}}
}

# List the PMOS row: recharge pairs at the ends under their nodes, MCB between
set pmos_row {
    {sky130_fd_pr__pfet_01v8 2 0.5 1 {TH RH} {PD_A}}
    {sky130_fd_pr__pfet_01v8 2 0.5 1 {RH VDD} {SCLK}}
    {sky130_fd_pr__pfet_01v8 0.42 4 1 {VDD NB} {VBP} 15.0}
    {sky130_fd_pr__pfet_01v8 2 0.5 1 {VDD RL} {SCLKB} 31.8}
    {sky130_fd_pr__pfet_01v8 2 0.5 1 {RL TL} {PD_A}}
}

# Place the NMOS row
set ynmos 0.5
set nmos_end [row N 2.0 $ynmos $nmos_row]
set nmos_top [expr {$ynmos + [row_height $nmos_row]}]
tap_strip 1.5 [expr {$nmos_end - 0.5}] [expr {$ynmos + 0.5}] psd psc VSS
puts "NMOS row ends at $nmos_end, top $nmos_top"

# Place the PMOS row in its n-well
set ypmos [expr {$nmos_top + 1.0}]
set pmos_end [row P 2.0 $ypmos $pmos_row]
set pmos_top [expr {$ypmos + [row_height $pmos_row]}]
tap_strip 1.5 [expr {$pmos_end - 0.5}] [expr {$ypmos + 0.5}] nsd nsc VDD
rect nwell 1.2 [expr {$ypmos - 0.2}] [expr {$pmos_end + 0.1}] [expr {$pmos_top - 2.6}]
puts "PMOS row ends at $pmos_end, top $pmos_top"

# Join the row buses to their tracks
foreach key [array names buses] {
    lassign [split $key ,] net name yb
    set xs [lsort -real $buses($key)]
    if {[info exists track($net)]} {
        set tx $track($net)
        rect m2 [expr {min([lindex $xs 0], $tx) - 0.25}] [expr {$yb - 0.25}] [expr {max([lindex $xs end], $tx) + 0.25}] [expr {$yb + 0.25}]
        via2 $tx $yb
        lappend span($net) $yb
    } else {
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$yb - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$yb + 0.25}]
    }
}

# Place the TH inverter and both timing capacitors above the PMOS row
set yband [expr {$pmos_top + 1.0}]
set cells {}
lappend cells sky130_fd_sc_hd__inv_1 {TH HB} 2.0 $yband

# Draw CTH beside the TH rise and CTL beside the TL track, offset so that no metal4 crosses.
# CTL reaches its track over the top, clear of its own bottom-plate strip. The top-plate
# contacts cover 30% of each plate, since Magic counts metal4 over the plate as wiring to VSS.
set xcth 9.0
set ycth [expr {$yband + 3.0}]
device sky130_fd_pr__cap_mim_m3_1 {w 3.5 l 3.5 ccov 30} $xcth $ycth
m4_to_track TH [expr {$xcth - 0.48}] $ycth
m4_to_track VSS [expr {$xcth + 2.42}] [expr {$ycth - 1.65}]
set xctl 30.0
set yctl [expr {$yband + 4.0}]
device sky130_fd_pr__cap_mim_m3_1 {w 3.5 l 3.5 ccov 30} $xctl $yctl
rect m4 [expr {$xctl - 1.25}] [expr {$yctl + 0.75}] [expr {$xctl - 0.25}] [expr {$yctl + 3.4}]
m4_to_track TL [expr {$xctl - 1.25}] [expr {$yctl + 3.15}]
m4_to_track VSS [expr {$xctl + 2.18}] $yctl

# Stack the other kit cells by the channel, the TL inverter lowest
set ystd [expr {$yband + 7.5}]
set xstd [expr {$xchannel - 4.0}]
foreach {cell nets} {
    sky130_fd_sc_hd__inv_1 {TL LB}
    sky130_fd_sc_hd__inv_1 {SCLK SCLKB}
    sky130_fd_sc_hd__nor2_1 {HB LB RUN}
    sky130_fd_sc_hd__inv_4 {RUN STOP}
} {
    lappend cells $cell $nets $xstd $ystd
    set ystd [expr {$ystd + 3.72}]
}

# Place each kit cell with its own tap and join its pins to the tracks
foreach {cell nets xstd y} $cells {
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $xstd $y
    set x [expr {$xstd + 0.46}]
    place $cell $x $y
    if {$cell eq "sky130_fd_sc_hd__inv_1"} {
        set contacts {0.485 1.195 0.885 2.0}
        set pins [list [lindex $nets 0] 0.485 1.195 [lindex $nets 1] 0.885 2.0]
    } elseif {$cell eq "sky130_fd_sc_hd__inv_4"} {
        set contacts {0.27 1.2 0.73 2.0}
        set pins [list [lindex $nets 0] 0.27 1.2 [lindex $nets 1] 0.73 2.0]
    } else {
        set contacts {1.12 1.2 0.26 1.2 0.26 2.0}
        set pins [list [lindex $nets 0] 1.12 0.65 [lindex $nets 1] 0.26 1.2 [lindex $nets 2] 0.26 2.0]
        rect m1 [expr {$x + 0.97}] [expr {$y + 0.49}] [expr {$x + 1.27}] [expr {$y + 1.36}]
    }
    foreach {px py} $contacts { square mcon [expr {$x + $px}] [expr {$y + $py}] 0.085 }
    foreach {net px py} $pins {
        set px [expr {$x + $px}]; set py [expr {$y + $py}]
        via1 $px $py
        to_track $net $px $py
    }

    # Extend the rails past the cell to their tracks
    set xr [expr {$x + ($cell eq "sky130_fd_sc_hd__inv_4" ? 2.3 : 1.38)}]
    foreach {net yr} [list VSS $y VDD [expr {$y + 2.72}]] {
        rect m1 $xr [expr {$yr - 0.24}] [expr {$xr + 0.6}] [expr {$yr + 0.24}]
        via1 [expr {$xr + 0.4}] $yr
        to_track $net [expr {$xr + 0.4}] $yr
    }
}
set ytop [expr {$ystd + 2.0}]
puts "kit cells end at $ystd"

# Join the guard track to VDD below the rows
set yguard 0.6
rect m2 [expr {$track(VDD) - 0.19}] [expr {$yguard - 0.19}] [expr {$track(VDDG) + 0.19}] [expr {$yguard + 0.19}]
via2 $track(VDD) $yguard
via2 $track(VDDG) $yguard

# Draw the tracks: supplies and VBP to the bottom edge, the logic pins up to the right edge
set logic {SCLK PD_A STOP}
foreach n $tracks {
    set ys [lsort -real [expr {$n eq "VDDG" ? $span(VBP) : $span($n)}]]
    set ya [expr {[lindex $ys 0] - 0.25}]
    set yb [expr {[lindex $ys end] + 0.25}]
    if {$n in {VSS VDD VDDG VBP}} { set ya 0 }
    if {$n eq "VDDG"} { set yb [expr {$yb + 0.5}] }
    if {$n in $logic} { set yb [expr {$ytop - 1.0 - [lsearch $logic $n]*1.0 + 0.25}] }
    rect m3 [expr {$track($n) - 0.25}] $ya [expr {$track($n) + 0.25}] $yb
}

# Keep the kit cells as placed, since Magic's flattened copies break licon.11
cellname rename xo_edge_timer_build xo_edge_timer
load xo_edge_timer

# Label the ports
array set kind {VSS {inout ground} VDD {inout power} VBP {input analog}
    SCLK {input signal} PD_A {input signal} STOP {output signal}}
foreach n {VSS VDD VBP} {
    pin $n {*}$kind($n) m3 [expr {$track($n) - 0.25}] 0 [expr {$track($n) + 0.25}] 1.0
}
foreach n $logic {
    set yp [expr {$ytop - 1.0 - [lsearch $logic $n]*1.0}]
    rect m3 $track($n) [expr {$yp - 0.25}] $xedge [expr {$yp + 0.25}]
    pin $n {*}$kind($n) m3 [expr {$xedge - 1.0}] [expr {$yp - 0.25}] $xedge [expr {$yp + 0.25}]
}

# Write it
select top cell
erase checkpaint
select top cell
puts "xo_edge_timer size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
set root [pwd]
cd $out
save xo_edge_timer
gds write xo_edge_timer.gds
cd $root
puts "wrote $out/xo_edge_timer.gds"
quit -noprompt
