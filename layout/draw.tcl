snap internal
proc u {um} { return [expr {int(round($um * 200.0))}] }

# the half being drawn: sx is 1 on the left half and -1 on its mirror, where every p and n net is exchanged
set sx 1
proc net {name} {
    global sx
    return [expr {$sx > 0 ? $name : [swap $name]}]
}
set pairs {p n inp inn outp outn sp sn n1p n1n n2p n2n}
set exchange $pairs
proc swap {name} {
    foreach {a b} $::exchange {
        if {$name eq $a} { return $b }
        if {$name eq $b} { return $a }
    }
    if {[regexp {^([ab])(\d)$} $name -> side bit]} { return [string map {a b b a} $side]$bit }
    return $name
}
proc area {x1 y1 x2 y2} {
    global sx
    set a [expr {$sx * $x1}]
    set c [expr {$sx * $x2}]
    box values [u [expr {min($a, $c)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($a, $c)}]] [u [expr {max($y1, $y2)}]]
}
proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}
proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${kind}_draw
}
# a metal 3 or metal 4 wire, vertical or horizontal, with its vias at the ends
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
proc stack {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc place {cell x y {orientation 0}} {
    global sx
    if {$sx < 0} { set orientation [dict get {0 h v 180 h 0 180 v 90 270 270 90} $orientation] }
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [u [expr {$sx * $x}]] [u $y]
}

# a size or the drain, gate and source of a device in a netlist read into text(block)
proc size {block instance key} {
    if {![regexp -line "^$instance \[^\$\n\]*\\m$key=(\[0-9.\]+)" $::text($block) -> value]} { error "$block.spice: no $key on $instance" }
    return $value
}
proc nets {block instance} {
    regexp -line "^$instance (\\S+) (\\S+) (\\S+)" $::text($block) -> d g s
    return [list $d $g $s]
}

# a kit cell and its shapes in um, made once for each size
proc kit {model args} {
    global kit_cells
    set key "$model $args"
    if {![info exists kit_cells($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
        writeall force $name
        set shapes [dict create]
        set stream [open $name.mag]
        foreach line [split [read $stream] "\n"] {
            regexp {^<< (\S+) >>} $line -> layer
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                dict lappend shapes $layer [lmap v [list $a $b $c $d] { expr {$v / 200.0} }]
            }
        }
        close $stream
        set kit_cells($key) [list $name $shapes]
    }
    return $kit_cells($key)
}
proc extent {shapes args} {
    set all {}
    foreach layer $args { if {[dict exists $shapes $layer]} { lappend all {*}[dict get $shapes $layer] } }
    return [list [tcl::mathfunc::min {*}[lmap r $all { lindex $r 0 }]] [tcl::mathfunc::min {*}[lmap r $all { lindex $r 1 }]] \
        [tcl::mathfunc::max {*}[lmap r $all { lindex $r 2 }]] [tcl::mathfunc::max {*}[lmap r $all { lindex $r 3 }]]]
}

# A transistor piece whose ring's lower edge lies at floor. Its columns alternate source and drain and each takes
# a via to its net's strap. In a unit row the straps run over the fingers and the rail's columns meet the ring's
# strip on the rail side; in a zone row the gates face down and every column, the rail's too, rises through the
# ring to its strap above. The gate pads are joined and rise to their net's strap. A dummy is metal 1 on its rail.
proc sides {model mode} {
    if {$mode eq "zone"} { return {topc 0 botc 1 viagl 100} }
    return [expr {[string match p* $model] ? {topc 0 botc 1 viagt 100} : {topc 1 botc 0 viagb 100}}]
}
proc mos {model w l nf x floor nets straps {mode unit}} {
    lassign $nets drain gate source
    lassign [kit $model w $w l $l nf $nf {*}[sides $model $mode]] cell shapes
    lassign [extent $shapes psubdiff nsubdiff] rx1 ry1 rx2 ry2
    set y [expr {$floor - $ry1}]
    place $cell $x $y
    set columns [lsort -real [lmap r [concat {*}[lmap layer {ndiffc pdiffc} { expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}} }]] {
        expr {([lindex $r 0] + [lindex $r 2]) / 2}
    }]]
    lassign [extent $shapes ndiffc pdiffc] -> cy1 -> cy2
    lassign [extent $shapes polycont] gx1 gy1 gx2 gy2
    set upper [expr {$mode eq "unit" && [string match p* $model]}]
    set rail [expr {[string match p* $model] ? "vdd" : "vss"}]
    if {$mode eq "zone"} {
        set reach [dict get $straps $rail]
        rect m1 [expr {$x + $rx1}] [expr {$y + $cy1}] [expr {$x + $rx1 + 0.17}] $reach
        via 1 [expr {$x + $rx1}] $reach
    } else {
        set reach [expr {$upper ? $y + $ry2 - 0.1 : $y + $ry1 + 0.1}]
    }
    if {$drain eq $rail && $gate eq $rail} {
        rect m1 [expr {$x + [lindex $columns 0] - 0.115}] [expr {$y + ($upper || $mode eq "zone" ? $gy1 : $gy2)}] [expr {$x + [lindex $columns end] + 0.115}] $reach
        return
    }
    set k 0
    foreach c $columns {
        set n [expr {$k % 2 ? $drain : $source}]
        set to [expr {$n eq $rail && $mode eq "unit" ? $reach : [dict get $straps $n]}]
        set from [expr {$y + ($to > $y + $cy2 ? $cy2 : $cy1)}]
        if {$to < $y + $cy1 - 0.01 || $to > $y + $cy2 + 0.01} { rect m1 [expr {$x + $c - 0.115}] $from [expr {$x + $c + 0.115}] $to }
        if {!($n eq $rail && $mode eq "unit")} { via 1 [expr {$x + $c}] $to }
        incr k
    }
    set gy [dict get $straps [expr {[dict exists $straps g:$gate] ? "g:$gate" : $gate}]]
    rect m1 [expr {$x + $gx1 - 0.03}] [expr {$y + $gy1 - 0.03}] [expr {$x + $gx2 + 0.03}] [expr {$y + $gy2 + 0.03}]
    rect m1 [expr {$x - 0.13}] [expr {$y + ($gy1 + $gy2) / 2}] [expr {$x + 0.13}] $gy
    via 1 $x $gy
}
proc ring_width {model w l nf {mode unit}} {
    lassign [kit $model w $w l $l nf $nf {*}[sides $model $mode]] cell shapes
    lassign [extent $shapes psubdiff nsubdiff] x1 y1 x2 y2
    return [list [expr {$x2 - $x1 + 0.3}] $y1 $y2]
}
# pieces from the axis outward, the first ring's inner edge at gap; returns the last ring's outer edge
proc row {model w l nf floor gap pieces straps {mode unit}} {
    set pitch [lindex [ring_width $model $w $l $nf $mode] 0]
    set x [expr {$gap + ($pitch - 0.3) / 2}]
    foreach nets $pieces {
        mos $model $w $l $nf -$x $floor $nets $straps $mode
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - ($pitch + 0.3) / 2}]
}

# where a pair of straps crosses the axis: the left strap at y1 joins the right one at y2 over metal 4,
# and the left strap at y2 joins the right one at y1 over metal 3 on the axis
proc crossing {y1 y2 {c 1.0}} {
    global sx
    set sx 1
    stack -$c $y1
    wire m4 -$c $y1 -$c $y2
    wire m4 -$c $y2 $c $y2
    stack $c $y2
    via 2 0 $y2
    wire m3 0 $y1 0 $y2
    via 2 0 $y1
    rect m2 [expr {-$c - 0.3}] [expr {$y2 - 0.2}] 0.15 [expr {$y2 + 0.2}]
    rect m2 -0.15 [expr {$y1 - 0.2}] [expr {$c + 0.3}] [expr {$y1 + 0.2}]
    rect m2 [expr {-$c - 0.3}] [expr {$y1 - 0.2}] -$c [expr {$y1 + 0.2}]
    rect m2 $c [expr {$y2 - 0.2}] [expr {$c + 0.3}] [expr {$y2 + 0.2}]
}
