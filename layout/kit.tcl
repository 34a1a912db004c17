snap internal
proc u {um} { return [expr {int(round($um * 200.0))}] }

# the transform of the tier half being drawn: x mirrored by sx, y flipped by sy about y0
set sx 1
set sy 1
set y0 0.0
proc at {x y} {
    global sx sy y0
    return [list [expr {$sx * $x}] [expr {$y0 + $sy * $y}]]
}
proc paint_rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] a b
    lassign [at $x2 $y2] c d
    box values [u [expr {min($a, $c)}]] [u [expr {min($b, $d)}]] [u [expr {max($a, $c)}]] [u [expr {max($b, $d)}]]
    paint $layer
}
proc via {kind x y} {
    lassign [at $x $y] x y
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${kind}_draw
}
proc stack_m4 {x y} {
    via 3 $x $y
    paint_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc place_cell {cell ox oy flip} {
    global sx sy
    set fy [expr {$flip ? -$sy : $sy}]
    set orientation [dict get {"1 1" 0 "-1 1" h "1 -1" v "-1 -1" 180} "$sx $fy"]
    lassign [at $ox $oy] x y
    box values 0 0 0 0
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orientation child 0 0 parent [u $x] [u $y]
    }
}

# kit device cells, each read back from the .mag that magic writes, for its contacts
proc read_shapes {name} {
    set shapes [dict create]
    set layer ""
    set stream [open $name.mag]
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $stream
    return $shapes
}
proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc kit_cell {model args} {
    global kit_cells
    set key "$model $args"
    if {![info exists kit_cells($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
        writeall force $name
        set shapes [read_shapes $name]
        set all {}
        dict for {layer rects} $shapes {
            if {$layer ne "checkpaint"} { lappend all {*}$rects }
        }
        set kit_cells($key) [list $name $shapes [extent $all]]
    }
    return $kit_cells($key)
}
proc layer_rects {shapes args} {
    set found {}
    foreach layer $args {
        if {[dict exists $shapes $layer]} { lappend found {*}[dict get $shapes $layer] }
    }
    return $found
}

proc flip_rects {rects} {
    return [lmap r $rects { lassign $r a b c d; list $a [expr {-$d}] $c [expr {-$b}] }]
}

# a drawn device: its cell, local box, local paint and pins
# pin: net lo hi y layer kind (x range allowed for the vertical, its start, and how it joins the device)
proc mos {model w l nf nets upper} {
    set finger [expr {double($w) / $nf}]
    if {$upper} {
        lassign [kit_cell $model w $finger l $l nf $nf topc 0 botc 1 viagt 100 viagb 0] cell shapes box
    } else {
        lassign [kit_cell $model w $finger l $l nf $nf topc 1 botc 0 viagb 100 viagt 0] cell shapes box
    }
    lassign $nets drain gate source body
    set columns [lsort -real -index 0 [lmap r [layer_rects $shapes ndiffc pdiffc] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3]
    }]]
    lassign [extent [layer_rects $shapes ndiffc pdiffc]] -> cy1 -> cy2
    set yc [expr {($cy1 + $cy2) / 2}]
    lassign [extent [layer_rects $shapes psubdiff nsubdiff psubdiffcont nsubdiffcont]] ring_x1 -> ring_x2
    lassign $box bx1 by1 bx2 by2
    set paint {}
    set pins {}
    if {$nf == 1} {
        lassign [lindex $columns 0] xs
        lassign [lindex $columns 1] xd
        lappend pins [list $source [expr {$ring_x1 - 1.6}] [expr {$ring_x1 - 0.35}] $yc m3 [list side $xs]]
        lappend pins [list $drain [expr {$ring_x2 + 0.35}] [expr {$ring_x2 + 1.6}] $yc m3 [list side $xd]]
        set bx1 [expr {min($bx1, $ring_x1 - 1.8)}]
        set bx2 [expr {max($bx2, $ring_x2 + 1.8)}]
    } else {
        if {$finger < 1.0} { error "$model: fingers of $finger um leave no room for two straps" }
        # both straps at the end of the fingers that faces the channel, the drain nearest
        # kept as far apart as the fingers allow, since the drain is often an integrating node
        set yd [expr {$upper ? $cy1 + 0.25 : $cy2 - 0.25}]
        set apart [expr {max(0.6, min(1.5, $cy2 - $cy1 - 0.5))}]
        set ys [expr {$upper ? $yd + $apart : $yd - $apart}]
        foreach y [list $ys $yd] {
            lappend paint [list m2 [expr {$bx1 + 0.2}] [expr {$y - 0.2}] [expr {$bx2 - 0.2}] [expr {$y + 0.2}]]
        }
        set index 0
        foreach column $columns {
            lappend paint [list via1 [lindex $column 0] [expr {$index % 2 ? $yd : $ys}]]
            incr index
        }
        lappend pins [list $source [expr {$bx1 + 0.4}] [expr {$bx2 - 0.4}] $ys m3 via2]
        lappend pins [list $drain [expr {$bx1 + 0.4}] [expr {$bx2 - 0.4}] $yd m3 via2]
    }
    # gate pads joined by one bar, which runs on to the ring for a free choice of column
    lassign [extent [layer_rects $shapes polycont]] gx1 gy1 gx2 gy2
    lappend paint [list m1 [expr {min($gx1 - 0.06, $ring_x1 + 0.1)}] [expr {$gy1 - 0.03}] [expr {max($gx2 + 0.06, $ring_x2 - 0.1)}] [expr {$gy2 + 0.03}]]
    set gy [expr {($gy1 + $gy2) / 2}]
    lappend pins [list $gate [expr {$ring_x1 + 0.3}] [expr {$ring_x2 - 0.3}] $gy m3 via12]
    # guard ring strip that meets the rail
    set strip {}
    foreach r [layer_rects $shapes metal1 viali] {
        if {$upper ? [lindex $r 1] > $cy2 + 0.1 && [lindex $r 1] > $gy2 : [lindex $r 3] < $cy1 - 0.1 && [lindex $r 3] < $gy1} { lappend strip $r }
    }
    return [dict create cell $cell box [list $bx1 $by1 $bx2 $by2] paint $paint pins $pins body [list $body {*}[extent $strip]] upper $upper]
}

proc resistor {model l nets} {
    global segment_max
    regexp {_(\d)p(\d+)$} $model -> whole fraction
    set w "$whole.$fraction"
    set count [expr {max(1, int(ceil(double($l) / $segment_max)))}]
    lassign [kit_cell $model w $w l [expr {double($l) / $count}] nx $count viagb 100] cell shapes box
    lassign $nets a b body
    set pads [lsort -real -index 0 [lmap r [layer_rects $shapes xpolycontact] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [expr {([lindex $r 1] + [lindex $r 3]) / 2}] [lindex $r 1] [lindex $r 3]
    }]]
    set top {}; set bottom {}
    foreach pad $pads { if {[lindex $pad 1] > 0} { lappend top $pad } else { lappend bottom $pad } }
    set paint {}
    # segments in series, joined at alternate ends
    for {set k 0} {$k < $count - 1} {incr k} {
        set ends [expr {$k % 2 ? $top : $bottom}]
        lassign [lindex $ends $k] x1 -> y1 y2
        lassign [lindex $ends [expr {$k + 1}]] x2
        lappend paint [list m1 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]]
    }
    set first [lindex $top 0]
    set last [lindex [expr {$count % 2 ? $bottom : $top}] end]
    lassign [extent [layer_rects $shapes psubdiff]] ring_x1 -> ring_x2
    set pins {}
    lappend pins [list $a [expr {$ring_x1 + 0.3}] [expr {[lindex $first 0] - 0.45}] [lindex $first 1] m3 [list stub [lindex $first 0]]]
    lappend pins [list $b [expr {[lindex $last 0] + 0.45}] [expr {$ring_x2 - 0.3}] [lindex $last 1] m3 [list stub [lindex $last 0]]]
    set strip {}
    lassign [extent [layer_rects $shapes xpolycontact]] -> py1
    foreach r [layer_rects $shapes metal1 viali] {
        if {[lindex $r 3] < $py1 - 0.1} { lappend strip $r }
    }
    return [dict create cell $cell box $box paint $paint pins $pins body [list $body {*}[extent $strip]] upper 0]
}

# a capacitor in the lower row is drawn upside down, its plates' pins on the side that faces the channel
proc capacitor {w l nets flip} {
    lassign [kit_cell cap_mim_m3_1 w $w l $l] cell shapes box
    if {$flip} {
        set flipped [dict create]
        dict for {layer rects} $shapes { dict set flipped $layer [flip_rects $rects] }
        set shapes $flipped
        set box [lindex [flip_rects [list $box]] 0]
    }
    lassign $nets top bottom
    lassign [extent [layer_rects $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    lassign $box bx1 by1 bx2 by2
    set ty [expr {$flip ? $ty2 - 0.4 : $ty1 + 0.4}]
    set by [expr {$flip ? $by2 - 0.3 : $by1 + 0.3}]
    set pins {}
    lappend pins [list $top [expr {$tx1 + 0.4}] [expr {$tx2 - 0.4}] $ty m4 plate]
    lappend pins [list $bottom [expr {$bx1 + 0.4}] [expr {$bx2 - 0.4}] $by m3 plate]
    return [dict create cell $cell box $box paint {} pins $pins body {} upper [expr {!$flip}] flip $flip shapes $shapes]
}

proc device {model w l nf nets flip} {
    switch -glob $model {
        nfet* { return [dict replace [mos $model $w $l $nf $nets 0] flip 0] }
        pfet* { return [dict replace [mos $model $w $l $nf $nets 1] flip 0] }
        res* { return [dict replace [resistor $model $l $nets] flip 0] }
        cap* { return [capacitor $w $l $nets $flip] }
    }
    error "no drawing for $model"
}
