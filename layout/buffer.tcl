set here [file dirname [file normalize [info script]]]
set build [file normalize build/buffer]
file mkdir $build/cells
cd $build/cells
source $here/draw.tcl
set cell buffers

# devices of one half: model, generator arguments, and the nets of even columns, odd columns, guard ring and gate
set devices {
    follower {nfet_01v8_lvt {w 16 l 0.3 nf 4 topc 1 botc 0 viagl 100} {out vdd out in}}
    sink {nfet_01v8 {w 12.5 l 0.5 nf 6 topc 1 botc 0 viagl 100} {vss out vss vbnb}}
    hold {nfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0 viagl 100} {vss out vss pd}}
}

# floor plan of the p half, x from the axis and y of the device centre, so every diffusion starts at y = 0
set plan {
    follower -14.0 8.155 N
    sink -6.8 6.405 N
    hold -1.3 0.655 N
}

# tracks in metal 2, below the devices for their columns and above for their gates
# The rails carry at most 0.7 mA (both sinks at ff), which 0.3 um of metal 2 holds at 2.8 mA/um.
set tracks {
    out -1.0 0.3 half
    vss -1.8 0.3 whole
    vdd -2.6 0.3 whole
    in 19.4 0.3 follower
    vbnb 20.2 0.3 whole
    pd 21.0 0.3 whole
}
set ports {inp inn outp outn vbnb pd vdd vss}
# The deep n-well reaches 1.1 um past the follower's p-well, so its n-well ring clears the guard ring.
set well_margin 1.1

proc track_y {net} {
    global tracks
    foreach {name y width span} $tracks { if {$name eq $net} { return $y } }
    error "no track for $net"
}

# a column, guard or gate led in metal 1 to its track, with a via there
proc lead {net x from} {
    set y [track_y $net]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $from)}] [expr {$x + 0.115}] [expr {max($y, $from)}]
    via 1 $x $y
}

load $cell
box values 0 0 0 0
foreach sx {1 -1} {
    foreach {name x y orientation} $plan {
        lassign [dict get $devices $name] model arguments nets
        lassign $nets even odd guard gate
        lassign [kit $model {*}$arguments] kit shapes
        place $kit $x $y [expr {$orientation eq "S" ? "v" : 0}]
        set columns [lsort -real -index 0 [dict get $shapes ndiffc]]
        set index 0
        foreach column $columns {
            lassign $column x1 y1 x2
            lead [expr {$index % 2 ? $odd : $even}] [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1 - 0.06}]
            incr index
        }
        # the left guard bar is the one the generator covers with metal 1
        lassign [lindex [lsort -real -index 0 [dict get $shapes psubdiffcont]] 0] x1 y1 x2
        lead $guard [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1}]
        lassign [extent $shapes polycont] x1 y1 x2 y2
        rect m1 [expr {$x + $x1 - 0.06}] [expr {$y + $y1 - 0.03}] [expr {$x + $x2 + 0.06}] [expr {$y + $y2 + 0.03}]
        lead $gate [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y2}]
        lassign [extent $shapes pwell] px1 py1 px2 py2
        set span($name) [list [expr {$x + $px1}] [expr {$x + $px2}]]
        if {$name eq "follower"} {
            set well [list [expr {$x + $px1 - $well_margin}] [expr {$y + $py1 - $well_margin}] [expr {$x + $px2 + $well_margin}] [expr {$y + $py2 + $well_margin}]]
        }
    }

    # deep n-well and its ring, tied to vdd on the outer side
    lassign $well wx1 wy1 wx2 wy2
    area $wx1 $wy1 $wx2 $wy2
    sky130::deep_nwell_draw
    area [expr {$wx1 - 0.115}] [expr {$wy1 + 0.3}] [expr {$wx1 + 0.055}] [expr {$wy1 + 2.3}]
    sky130::mcon_draw vert
    lead vdd [expr {$wx1 - 0.03}] [expr {$wy1 + 0.5}]
    # the block ends at the outer edge of the n-well ring
    set edge [expr {0.4 - $wx1}]

    # tracks
    foreach {name y width span_of} $tracks {
        switch $span_of {
            whole { set x1 -$edge; set x2 0.0 }
            half { set x1 [expr {[lindex $span(follower) 0] + 0.3}]; set x2 [expr {[lindex $span(hold) 1] - 0.3}] }
            follower { lassign $span(follower) x1 x2 }
        }
        rect m2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
    }
}

# ports, labelled on their tracks at the block's edge
set number 1
foreach port $ports {
    set net $port
    set sx 1
    if {[regexp {^(in|out)([pn])$} $port -> net side] && $side eq "n"} { set sx -1 }
    set y [track_y $net]
    set x [expr {$net in {in out} ? [lindex $span(follower) 0] + 1.0 : -$edge + 0.5}]
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $port c metal2
    port make $number
    incr number
}

select top cell
cd $build
save $cell
gds write $cell.gds
lassign [box values] x1 y1 x2 y2
puts "layout: $cell, [format %.2f [expr {($x2 - $x1) / 200.0}]] um by [format %.2f [expr {($y2 - $y1) / 200.0}]] um"
quit -noprompt
