set here [file dirname [file normalize [info script]]]
set build [file normalize build/layout]
source $build/devices.tcl
file mkdir $build/cells
cd $build/cells

# rules of the floor plan, in um
set gap 1.4
set group_gap 2.0
set row_gap 1.5
set pitch 0.8
set quiet {n1p n1n n2p n2n}
set clearance 1.2
set track_width 0.4
set rail_track_width 1.5
# The supply rails are wider than the current needs: node 2's tight channel left the core too low for its width,
# and the height goes where it lengthens no integrating node's wiring.
set rail_height 8.2
set segment_max 30.0
set spacing 0.8
set axis_gap 6.0
set zone 2.6
set crossing_x 1.0
set crossing_far 2.0
set strap_pitch 1.2
set strap_room 3.0

source $here/kit.tcl
source $here/tier.tcl

# placement of every tier, and the nets each holds on its left half
set count [llength $tiers]
set widest 0.0
for {set t 0} {$t < $count} {incr t} {
    set tier($t) [lindex $tiers $t]
    lassign [place_tier $t] placed_of($t) left_end($t)
    set pins_of($t) [tier_pins $placed_of($t) $left_end($t)]
    set widest [expr {max($widest, -$left_end($t))}]
    set nets_of($t) [lsort -unique [lmap pin $pins_of($t) { dict get $pin net }]]
}

# straps: a column on each side for each net that more than one tier holds, the mirror net in the mirror column.
# A tier joins the column of each net its left half holds, so a pair crosses the axis only in a tier that holds
# both its nets on the left, and at least one tier must. A strapped net joins its two sides at the axis in one
# tier only, the first that can, and stops at its innermost pin in the others.
set joined [dict create]
proc held {net} {
    global count nets_of
    set holders {}
    for {set t 0} {$t < $count} {incr t} {
        if {$net in $nets_of($t) || [mirror_of $net] in $nets_of($t)} { lappend holders $t }
    }
    return $holders
}
set straps {}
foreach net [lsort -unique [concat {*}[lmap t [lsort -integer [array names nets_of]] { set nets_of($t) }]]] {
    if {$net in $straps || [llength [held $net]] < 2} continue
    lappend straps $net
    set other [mirror_of $net]
    if {$other ne $net} {
        lappend straps $other
        set crossing 0
        foreach t [held $net] {
            if {$net in $nets_of($t) && $other in $nets_of($t) && !$crossing} {
                set crossing 1
                dict set joined $net $t
                dict set joined $other $t
            }
        }
        if {!$crossing} { error "no tier holds both $net and $other on its left half, so nothing joins the two sides" }
    } else {
        # a centre device's net is drawn across the axis where that device is
        set first [lindex [held $net] 0]
        foreach t [held $net] {
            foreach pin $pins_of($t) {
                if {[dict get $pin net] eq $net && [dict get $pin side] in {centre twin}} { set first $t }
            }
        }
        dict set joined $net $first
    }
}
set edge [expr {$widest + 5.0 + $strap_room}]
set column [dict create]
set k 0
foreach net $straps {
    dict set column $net [expr {-($edge + $k * $strap_pitch)}]
    incr k
}
set outer [expr {$edge + $k * $strap_pitch + 1.0}]
for {set t 0} {$t < $count} {incr t} {
    set held_here $nets_of($t)
    foreach net $straps {
        if {$net ni $held_here} continue
        set x [dict get $column $net]
        lappend pins_of($t) [dict create net $net lo $x hi $x local 0 layer m3 kind strap device -1 upper 0 side left]
    }
}

# routing, then the tiers stacked with their shared rails made one
for {set t 0} {$t < $count} {incr t} { route_tier $t }
set base 0.0
for {set t 0} {$t < $count} {incr t} {
    set flip [dict get $tier($t) flip]
    set below [expr {$flip ? [dict get $tier($t) vdd_rail] : [dict get $tier($t) vss_rail]}]
    if {$flip} {
        set y0 [expr {$base + [lindex $below 1]}]
    } else {
        set y0 [expr {$base - [lindex $below 0]}]
    }
    dict set tier($t) y0 $y0
    dict set tier($t) sy [expr {$flip ? -1 : 1}]
    set above [expr {$flip ? [dict get $tier($t) vss_rail] : [dict get $tier($t) vdd_rail]}]
    set base [expr {$flip ? $y0 - [lindex $above 1] : $y0 + [lindex $above 0]}]
}
proc global_y {t y} {
    global tier
    return [expr {[dict get $tier($t) y0] + [dict get $tier($t) sy] * $y}]
}

# drawing
load $cell
box values 0 0 0 0
set device_count 0
for {set t 0} {$t < $count} {incr t} {
    set y0 [dict get $tier($t) y0]
    set sy [dict get $tier($t) sy]
    foreach sx {1 -1} {
        draw_half $t [expr {$sx == 1}]
        draw_tracks $t 0
    }
    set sx 1
    draw_tracks $t 1
    draw_crossings $t
    foreach rail {vss_rail vdd_rail} {
        lassign [dict get $tier($t) $rail] r1 r2
        paint_rect m1 -$outer $r1 $outer $r2
    }
    foreach shape [dict get $tier($t) placed] {
        incr device_count [expr {[dict get $shape side] eq "left" ? 2 : 1}]
    }
}
set sy 1
set y0 0.0
foreach net $straps {
    set x [dict get $column $net]
    set low 1e9
    set high -1e9
    for {set t 0} {$t < $count} {incr t} {
        if {$net ni $nets_of($t)} continue
        set ty [lindex [dict get $tier($t) track_y] [dict get [dict get $tier($t) track_of] $net] 0]
        set gy [global_y $t $ty]
        set low [expr {min($low, $gy)}]
        set high [expr {max($high, $gy)}]
    }
    foreach sx {1 -1} {
        paint_rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}
set sx 1

# ports, labelled on a track of the lowest tier that holds them
set number 1
foreach port $ports {
    set found 0
    for {set t 0} {$t < $count && !$found} {incr t} {
        set reach [track_reach $t]
        foreach {name side} [list $port 1 [mirror_of $port] -1] {
            if {![dict exists $reach $name]} continue
            lassign [dict get $reach $name] lo hi kind
            set ty [lindex [dict get $tier($t) track_y] [dict get [dict get $tier($t) track_of] $name] 0]
            lassign [list [expr {$side * $lo}] [global_y $t $ty]] x y
            box values [u [expr {$x - 0.4}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.4}]] [u [expr {$y + 0.2}]]
            label $port c metal2
            port make $number
            set found 1
            break
        }
    }
    if {!$found} { error "port $port reaches no device" }
    incr number
}

# each trim bit's centroids, p side and n side, read from the placed capacitors
for {set t 0} {$t < $count} {incr t} {
    foreach shape [dict get $tier($t) placed] {
        if {![regexp {^(xtrim\d)/xc(\d)([pn])\d*$} [dict get $shape name] -> array bit side]} continue
        lassign [dict get $shape box] bx1 by1 bx2 by2
        set x [expr {($bx1 + $bx2) / 2 + [dict get $shape ox]}]
        set y [global_y $t [expr {($by1 + $by2) / 2 + [dict get $shape oy]}]]
        set other [expr {$side eq "p" ? "n" : "p"}]
        lappend centroid($array/$bit/$side) [list $x $y]
        lappend centroid($array/$bit/$other) [list [expr {-$x}] $y]
    }
}
foreach key [lsort [array names centroid *p]] {
    set name [string range $key 0 end-2]
    foreach side {p n} {
        set sum_x 0.0; set sum_y 0.0
        foreach point $centroid($name/$side) { set sum_x [expr {$sum_x + [lindex $point 0]}]; set sum_y [expr {$sum_y + [lindex $point 1]}] }
        set c($side) [list [expr {$sum_x / [llength $centroid($name/$side)]}] [expr {$sum_y / [llength $centroid($name/$side)]}]]
    }
    set distance [expr {hypot([lindex $c(p) 0] - [lindex $c(n) 0], [lindex $c(p) 1] - [lindex $c(n) 1])}]
    lassign [split $name /] array bit
    puts "layout: $array bit $bit centroids of p and n [format %.1f $distance] um apart"
}

select top cell
cd $build
save $cell
gds write $cell.gds
lassign [box values] x1 y1 x2 y2
set width [expr {($x2 - $x1) / 200.0}]
set height [expr {($y2 - $y1) / 200.0}]
puts "layout: $cell, $device_count devices in $count tiers, [format %.1f $width] um by [format %.1f $height] um"
quit -noprompt
