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
set rail_height 2.0
set segment_max 30.0
set cap_gap 2.0
set bus_room 9.0
set bus_pitch 1.0
set ports_on_rails {vdd vss}

snap internal
proc u {um} { return [expr {int(round($um * 200.0))}] }
proc paint_rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${kind}_draw
}

proc stack_m4 {x y} {
    via 3 $x $y
    paint_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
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
        set yd [expr {$upper ? $cy1 + 0.25 : $cy2 - 0.25}]
        set ys [expr {$upper ? $yd + 0.6 : $yd - 0.6}]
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

proc capacitor {w l nets} {
    lassign [kit_cell cap_mim_m3_1 w $w l $l] cell shapes box
    lassign $nets top bottom
    lassign [extent [layer_rects $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    lassign $box bx1 by1 bx2 by2
    set pins {}
    lappend pins [list $top [expr {$tx1 + 0.4}] [expr {$tx2 - 0.4}] [expr {$ty1 + 0.4}] m4 plate]
    lappend pins [list $bottom [expr {$bx1 + 0.4}] [expr {$bx2 - 0.4}] [expr {$by1 + 0.3}] m3 plate]
    return [dict create cell $cell box $box paint {} pins $pins body {} upper 1 shapes $shapes]
}

proc device {model w l nf nets} {
    switch -glob $model {
        nfet* { return [mos $model $w $l $nf $nets 0] }
        pfet* { return [mos $model $w $l $nf $nets 1] }
        res* { return [resistor $model $l $nets] }
        cap* { return [capacitor $w $l $nets] }
    }
    error "no drawing for $model"
}

# groups of the floor plan
set order {}
foreach d $devices {
    lassign $d name model w l nf nets group
    if {[regexp {^xc(\d)[ab]$} $group -> node] || [regexp {^xtrim(\d)$} $group -> node]} { set group block$node }
    if {![info exists members($group)]} { lappend order $group }
    lappend members($group) $d
}
set units [lsearch -all -inline -regexp $order {^xgm}]
set plan [list block1 xcmfb1 dummy_left {*}$units dummy_right xcmfb2 block2]
foreach group $order {
    if {[lsearch $plan $group] < 0} { error "the floor plan has no place for $group" }
}
set members(dummy_left) {}
set members(dummy_right) {}

proc tail {device} { return [lindex [split [lindex $device 0] /] end] }
proc lower {device} { return [string match {[nr]*} [lindex $device 1]] }

# unit: tails outside, the input pair on either side of its degeneration
# An interdigitated pair (A B R B A) doubles the verticals on the integrating nodes, and node 2 has no room for them.
proc unit_rows {members} {
    foreach d $members { set by([tail $d]) $d }
    foreach name {xm1 xm2 xrdeg xt1 xt2} {
        if {![info exists by($name)]} { error "unit [lindex $members 0 0] has no $name" }
    }
    set bottom [list $by(xt1) $by(xm1) $by(xrdeg) $by(xm2) $by(xt2)]
    set placed {xm1 xm2 xrdeg xt1 xt2}
    set top {}
    foreach name {xf1 xc1 xclead1 xclead2 xc2 xf2} {
        if {[info exists by($name)]} { lappend top $by($name); lappend placed $name }
    }
    foreach d $members {
        if {[tail $d] in $placed} continue
        if {[lower $d]} { lappend bottom $d } else { lappend top $d }
    }
    return [list $bottom $top]
}
proc dummy {device} {
    lassign $device name model w l nf nets
    set rail [expr {[string match pfet* $model] ? "vdd" : "vss"}]
    return [list dummy/$name $model $w $l $nf [lrepeat [llength $nets] $rail]]
}

# capacitor block: the pair in the middle, the trim capacitors of each side mirrored around it, a dummy at each end
proc block_rows {members} {
    set bottom {}; set pmos {}; set pair {}; set p {}; set n {}
    foreach d $members {
        set name [tail $d]
        if {[lower $d]} {
            lappend bottom $d
        } elseif {[string match pfet* [lindex $d 1]]} {
            lappend pmos $d
        } elseif {[regexp {^xc\d[ab]$} $name]} {
            lappend pair $d
        } elseif {[regexp {^xc\d+p} $name]} {
            lappend p $d
        } else {
            lappend n $d
        }
    }
    lassign [lindex $p 0] -> -> w l
    set end [list dummy/cap cap_mim_m3_1 $w $l 1 {vss vss}]
    set top [list $end {*}[lsort -decreasing -index 0 $p] {*}$pair {*}[lsort -index 0 $n] $end {*}$pmos]
    return [list $bottom $top]
}

# placement along x
set x 0.0
set placed {}
set blocks {}
foreach group $plan {
    if {$group eq "dummy_left"} {
        set feed_left $x
        set x [expr {$x + $bus_room}]
        set units_x1 $x
    }
    if {[string match dummy* $group]} {
        lassign [unit_rows $members([lindex $units 0])] bottom top
        set bottom [lmap d $bottom { dummy $d }]
        set top [lmap d $top { dummy $d }]
    } elseif {[string match xgm* $group]} {
        lassign [unit_rows $members($group)] bottom top
    } elseif {[string match block* $group]} {
        lassign [block_rows $members($group)] bottom top
    } else {
        set bottom {}; set top {}
        foreach d $members($group) { if {[lower $d]} { lappend bottom $d } else { lappend top $d } }
    }
    set end $x
    foreach row [list $bottom $top] {
        set cursor $x
        set caps {}
        foreach d $row {
            lassign $d name model w l nf nets
            set shape [device $model $w $l $nf $nets]
            lassign [dict get $shape box] bx1 by1 bx2 by2
            dict set shape name $name
            dict set shape group $group
            dict set shape ox [expr {$cursor - $bx1}]
            lappend placed $shape
            if {[string match block* $group] && [string match cap* $model]} { lappend caps [expr {[llength $placed] - 1}] }
            set cursor [expr {$cursor + $bx2 - $bx1 + $gap}]
        }
        set end [expr {max($end, $cursor)}]
        if {[llength $caps]} { lappend blocks $caps }
    }
    set x [expr {$end - $gap + $group_gap}]
    if {$group eq "dummy_right"} {
        set units_x2 [expr {$end - $gap}]
        set feed_right $x
        set x [expr {$x + $bus_room}]
    }
}
set width [expr {$x - $group_gap}]

# pins with their allowed x range, and the rails' own pins at both ends
set pins {}
set index 0
foreach shape $placed {
    foreach pin [dict get $shape pins] {
        lassign $pin net lo hi y layer kind
        set ox [dict get $shape ox]
        lappend pins [dict create net $net lo [expr {$lo + $ox}] hi [expr {$hi + $ox}] local $y layer $layer kind $kind device $index]
    }
    incr index
}
foreach {net upper} {vss 0 vdd 1} {
    set reach [expr {$upper ? 5.0 : 3.0}]
    foreach xr [list -$reach [expr {$width + $reach}]] {
        lappend pins [dict create net $net lo $xr hi $xr local 0 layer m3 kind rail device -1 upper $upper]
    }
}

# nets that serve only the blocks on both sides of the units cross under the lower row, off the channel
set side [dict create]
foreach pin $pins {
    set net [dict get $pin net]
    set at [expr {[dict get $pin hi] < $units_x1 ? 1 : ([dict get $pin lo] > $units_x2 ? 2 : 4)}]
    dict set side $net [expr {([dict exists $side $net] ? [dict get $side $net] : 0) | $at}]
}
set buses {}
dict for {net where} $side {
    if {$where == 3 && $net ni $ports_on_rails} { lappend buses $net }
}
if {[llength $buses] * $bus_pitch + 1.0 > $bus_room} { error "no room for [llength $buses] bus feeds" }
set index 0
foreach pin $pins {
    if {[dict get $pin net] in $buses && [dict get $pin lo] > $units_x2} {
        lset pins $index [dict replace $pin net [dict get $pin net]@right]
    }
    incr index
}
set k 0
foreach net $buses {
    set left [expr {$feed_left + 0.5 + $k * $bus_pitch}]
    set right [expr {$feed_right + 0.5 + $k * $bus_pitch}]
    lappend pins [dict create net $net lo $left hi $left local 0 layer m3 kind bus device -1 upper 0 bus $k]
    lappend pins [dict create net $net@right lo $right hi $right local 0 layer m3 kind bus device -1 upper 0 bus $k]
    incr k
}

# tracks, shared by nets whose spans do not meet, with the units' nets in the middle and the blocks' own above and below
set spans [dict create]
set score [dict create]
foreach pin $pins {
    set net [dict get $pin net]
    set device [dict get $pin device]
    set upper [expr {$device < 0 ? [dict get $pin upper] : [dict get [lindex $placed $device] upper]}]
    dict incr score $net [expr {$upper ? 1 : -1}]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, [dict get $pin lo])}] [expr {max($hi, [dict get $pin hi])}]]
    } else {
        dict set spans $net [list [dict get $pin lo] [dict get $pin hi]]
    }
}
proc pack {nets} {
    global spans score
    set tracks {}
    set ends {}
    foreach net [lsort -command {apply {{a b} { global spans; expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1} }}} $nets] {
        lassign [dict get $spans $net] lo hi
        set found -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $lo - 2.0} { set found $k; break }
        }
        if {$found < 0} {
            lappend tracks {}
            lappend ends 0
            set found [expr {[llength $ends] - 1}]
        }
        lset ends $found $hi
        lset tracks $found [concat [lindex $tracks $found] $net]
    }
    return [lsort -command {apply {{a b} {
        global score
        set sa 0; set sb 0
        foreach net $a { incr sa [dict get $score $net] }
        foreach net $b { incr sb [dict get $score $net] }
        expr {$sa < $sb ? -1 : ($sa > $sb ? 1 : 0)}
    }}} $tracks]
}
set inner {}
set outer {}
dict for {net span} $spans {
    if {$net in {vdd vss}} continue
    lassign $span lo hi
    if {$hi > $units_x1 && $lo < $units_x2} { lappend inner $net } else { lappend outer $net }
}
set below {}
set above {}
foreach track [pack $outer] {
    set sum 0
    foreach net $track { incr sum [dict get $score $net] }
    if {$sum < 0} { lappend below $track } else { lappend above $track }
}
set tracks [list {*}$below vss {*}[pack $inner] vdd {*}$above]
set track_of [dict create]
set track_y {}
set y 0.0
for {set k 0} {$k < [llength $tracks]} {incr k} {
    set wide [expr {[lindex $tracks $k] in {vdd vss} ? $rail_track_width : $track_width}]
    # the integrating nodes keep their neighbours further off
    set extra 0.0
    foreach net [lindex $tracks $k] { if {$net in $quiet} { set extra $clearance } }
    set y [expr {$y + $pitch + $extra + $wide / 2}]
    lappend track_y [list $y $wide]
    set y [expr {$y + $wide / 2 + $extra}]
    foreach net [lindex $tracks $k] { dict set track_of $net $k }
}

# rows: each group's lower row hangs just below the tracks that pass it, its upper row stands just above them
foreach shape $placed {
    lassign [dict get $shape box] bx1 by1 bx2 by2
    set group [dict get $shape group]
    set x1 [expr {$bx1 + [dict get $shape ox]}]
    set x2 [expr {$bx2 + [dict get $shape ox]}]
    if {[info exists extent($group)]} {
        lassign $extent($group) g1 g2
        set extent($group) [list [expr {min($g1, $x1)}] [expr {max($g2, $x2)}]]
    } else {
        set extent($group) [list $x1 $x2]
    }
}
foreach group [array names extent] {
    lassign $extent($group) g1 g2
    set low 1e9
    set high -1e9
    dict for {net span} $spans {
        lassign $span lo hi
        if {$hi < $g1 - 1.0 || $lo > $g2 + 1.0} continue
        lassign [lindex $track_y [dict get $track_of $net]] ty wide
        set low [expr {min($low, $ty - $wide / 2)}]
        set high [expr {max($high, $ty + $wide / 2)}]
    }
    set channel($group) [list [expr {$low - $pitch}] [expr {$high + $pitch}]]
}
set lowest 1e9
set highest -1e9
set index 0
foreach shape $placed {
    lassign [dict get $shape box] bx1 by1 bx2 by2
    lassign $channel([dict get $shape group]) low high
    if {[dict get $shape upper]} {
        dict set shape oy [expr {$high + $row_gap - $by1}]
    } else {
        dict set shape oy [expr {$low - $row_gap - $by2}]
    }
    set oy [dict get $shape oy]
    set body [dict get $shape body]
    if {[llength $body]} {
        lassign $body net x1 y1 x2 y2
        if {[dict get $shape upper]} {
            set highest [expr {max($highest, $y2 + $oy)}]
        } else {
            set lowest [expr {min($lowest, $y1 + $oy)}]
        }
    }
    lset placed $index $shape
    incr index
}
set vss_rail [list [expr {$lowest - 0.5 - $rail_height}] [expr {$lowest - 0.5}]]
set vdd_rail [list [expr {$highest + 0.5}] [expr {$highest + 0.5 + $rail_height}]]

# each pin's vertical runs from its device to its track; verticals that overlap in y keep apart in x
set spacing 0.8
set verticals [dict create]
# a footprint is layer, y range and whether a same-net neighbour in the same column may overlap it
proc clash {x net footprints} {
    global verticals spacing
    foreach {layer y1 y2 shared} $footprints {
        for {set bin [expr {int(floor($x)) - 1}]} {$bin <= int(floor($x)) + 1} {incr bin} {
            if {![dict exists $verticals $layer$bin]} continue
            foreach v [dict get $verticals $layer$bin] {
                lassign $v vx vy1 vy2 vnet vshared
                set together [expr {$vnet eq $net && $shared && $vshared && abs($vx - $x) < 0.001}]
                if {!$together && abs($vx - $x) < $spacing && $vy1 < $y2 + 0.3 && $y1 < $vy2 + 0.3} { return 1 }
            }
        }
    }
    return 0
}
set order {}
set index 0
foreach pin $pins {
    set device [dict get $pin device]
    if {$device < 0 && [dict get $pin kind] eq "bus"} {
        set upper 0
        set y [expr {[lindex $vss_rail 0] - 1.0 - [dict get $pin bus] * $bus_pitch}]
    } elseif {$device < 0} {
        set upper [dict get $pin upper]
        set y [expr {$upper ? [lindex $vdd_rail 0] + $rail_height / 2 : [lindex $vss_rail 0] + $rail_height / 2}]
    } else {
        set shape [lindex $placed $device]
        set upper [dict get $shape upper]
        set y [expr {[dict get $pin local] + [dict get $shape oy]}]
    }
    if {$upper && [dict get $pin kind] ne "plate"} { dict set pin layer m4 }
    set ty [lindex $track_y [dict get $track_of [dict get $pin net]] 0]
    dict set pin y $y
    dict set pin ty $ty
    lset pins $index $pin
    lappend order [list $index [expr {[dict get $pin hi] - [dict get $pin lo]}]]
    incr index
}
foreach item [lsort -real -index 1 $order] {
    set index [lindex $item 0]
    set pin [lindex $pins $index]
    set lo [dict get $pin lo]
    set hi [dict get $pin hi]
    set ty [dict get $pin ty]
    set y1 [expr {min([dict get $pin y], $ty)}]
    set y2 [expr {max([dict get $pin y], $ty)}]
    if {[dict get $pin layer] eq "m4"} {
        set footprints [list m4 $y1 $y2 1 m3 [expr {$ty - 0.3}] [expr {$ty + 0.3}] 1]
        if {[dict get $pin kind] ne "plate"} {
            set y [dict get $pin y]
            lappend footprints m3 [expr {$y - 0.3}] [expr {$y + 0.3}] 0
        }
    } else {
        set footprints [list m3 $y1 $y2 1]
    }
    set middle [expr {($lo + $hi) / 2}]
    set chosen ""
    for {set step 0} {$step <= ($hi - $lo) / 0.05 + 1} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]
        set x [expr {round(($middle + $offset) * 200) / 200.0}]
        if {$x < $lo - 1e-6 || $x > $hi + 1e-6} continue
        if {![clash $x [dict get $pin net] $footprints]} { set chosen $x; break }
    }
    if {$chosen eq ""} {
        set device [dict get $pin device]
        set name [expr {$device < 0 ? "rail" : [dict get [lindex $placed $device] name]}]
        error "no free column for net [dict get $pin net] of $name at x $lo to $hi, y $y1 to $y2"
    }
    foreach {layer fy1 fy2 shared} $footprints {
        dict lappend verticals $layer[expr {int(floor($chosen))}] [list $chosen $fy1 $fy2 [dict get $pin net] $shared]
    }
    dict set pin x $chosen
    lset pins $index $pin
}

# drawing
load $cell
box values 0 0 0 0
foreach shape $placed {
    set ox [dict get $shape ox]
    set oy [dict get $shape oy]
    box values 0 0 0 0
    getcell [dict get $shape cell] child 0 0 parent [u $ox] [u $oy]
    foreach item [dict get $shape paint] {
        if {[lindex $item 0] eq "via1"} {
            via 1 [expr {[lindex $item 1] + $ox}] [expr {[lindex $item 2] + $oy}]
        } else {
            lassign $item layer x1 y1 x2 y2
            paint_rect $layer [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
        }
    }
    set body [dict get $shape body]
    if {[llength $body]} {
        lassign $body net x1 y1 x2 y2
        if {[dict get $shape upper]} {
            paint_rect m1 [expr {$x1 + $ox}] [expr {$y2 + $oy - 0.05}] [expr {$x2 + $ox}] [lindex $vdd_rail 0]
        } else {
            paint_rect m1 [expr {$x1 + $ox}] [lindex $vss_rail 1] [expr {$x2 + $ox}] [expr {$y1 + $oy + 0.05}]
        }
    }
}
paint_rect m1 -6.0 [lindex $vss_rail 0] [expr {$width + 6.0}] [lindex $vss_rail 1]
paint_rect m1 -6.0 [lindex $vdd_rail 0] [expr {$width + 6.0}] [lindex $vdd_rail 1]

set reach [dict create]
foreach pin $pins {
    set x [dict get $pin x]
    set y [dict get $pin y]
    set ty [dict get $pin ty]
    set kind [dict get $pin kind]
    switch [lindex $kind 0] {
        via2 - bus { via 2 $x $y }
        via12 - rail { via 1 $x $y; via 2 $x $y }
        side {
            set column [expr {[lindex $kind 1] + [dict get [lindex $placed [dict get $pin device]] ox]}]
            paint_rect m1 $column [expr {$y - 0.115}] $x [expr {$y + 0.115}]
            via 1 $x $y
            via 2 $x $y
        }
        stub {
            set pad [expr {[lindex $kind 1] + [dict get [lindex $placed [dict get $pin device]] ox]}]
            via 1 $pad $y
            paint_rect m2 $pad [expr {$y - 0.2}] $x [expr {$y + 0.2}]
            via 2 $x $y
        }
    }
    if {[dict get $pin layer] eq "m4"} {
        if {[lindex $kind 0] ne "plate"} { stack_m4 $x $y }
        paint_rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
        stack_m4 $x $ty
        via 2 $x $ty
    } else {
        paint_rect m3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $ty
        via 2 $x $ty
    }
    set net [dict get $pin net]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] lo hi
        dict set reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}
dict for {net span} $reach {
    lassign $span lo hi
    lassign [lindex $track_y [dict get $track_of $net]] ty wide
    paint_rect m2 [expr {$lo - 0.4}] [expr {$ty - $wide / 2}] [expr {$hi + 0.4}] [expr {$ty + $wide / 2}]
}

for {set k 0} {$k < [llength $buses]} {incr k} {
    set y [expr {[lindex $vss_rail 0] - 1.0 - $k * $bus_pitch}]
    paint_rect m2 [expr {$feed_left + 0.2 + $k * $bus_pitch}] [expr {$y - 0.2}] [expr {$feed_right + 0.8 + $k * $bus_pitch}] [expr {$y + 0.2}]
}

# dummy ring of each capacitor block: a row of dummies above the block, tied to the end dummies below it
proc short_dummy {shapes ox oy} {
    lassign [extent [layer_rects $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [extent [layer_rects $shapes via3]] vx1
    set yc [expr {($ty1 + $ty2) / 2}]
    paint_rect m4 [expr {$tx2 - 0.2 + $ox}] [expr {$yc - 0.5 + $oy}] [expr {$vx1 + 0.1 + $ox}] [expr {$yc + 0.5 + $oy}]
}
foreach caps $blocks {
    set first [lindex $placed [lindex $caps 0]]
    set last [lindex $placed [lindex $caps end]]
    set top 0.0
    foreach c $caps {
        set shape [lindex $placed $c]
        set top [expr {max($top, [lindex [dict get $shape box] 3] + [dict get $shape oy])}]
    }
    set shapes [dict get $first shapes]
    lassign [dict get $first box] bx1 by1 bx2 by2
    set size [expr {$bx2 - $bx1}]
    set left [expr {$bx1 + [dict get $first ox]}]
    set right [expr {$bx2 + [dict get $last ox]}]
    set count [expr {max(2, int(floor(($right - $left + $cap_gap) / ($size + $cap_gap))))}]
    set step [expr {($right - $left - $size) / ($count - 1)}]
    set oy [expr {$top + $cap_gap - $by1}]
    for {set k 0} {$k < $count} {incr k} {
        set ox [expr {$left + $k * $step - $bx1}]
        box values 0 0 0 0
        getcell [dict get $first cell] child 0 0 parent [u $ox] [u $oy]
        short_dummy $shapes $ox $oy
        set yc [expr {($by1 + $by2) / 2 + $oy}]
        if {$k > 0} {
            paint_rect m3 [expr {$ox + $bx1 - $step + $size - 0.1}] [expr {$yc - 1.0}] [expr {$ox + $bx1 + 0.1}] [expr {$yc + 1.0}]
        }
    }
    foreach end [list $first $last] {
        set ox [dict get $end ox]
        set xc [expr {($bx1 + $bx2) / 2 + $ox}]
        paint_rect m3 [expr {$xc - 1.0}] [expr {$by2 + [dict get $end oy] - 0.1}] [expr {$xc + 1.0}] [expr {$by1 + $oy + 0.1}]
        short_dummy $shapes $ox [dict get $end oy]
    }
}

# ports, labelled on their tracks
set number 1
foreach port $ports {
    if {![dict exists $reach $port]} { error "port $port reaches no device" }
    set lo [lindex [dict get $reach $port] 0]
    set ty [lindex $track_y [dict get $track_of $port] 0]
    box values [u [expr {$lo - 0.4}]] [u [expr {$ty - 0.2}]] [u [expr {$lo + 0.4}]] [u [expr {$ty + 0.2}]]
    label $port c metal2
    port make $number
    incr number
}

select top cell
cd $build
save $cell
gds write $cell.gds
puts "layout: $cell, [llength $placed] devices, [llength $tracks] tracks, [format %.1f $width] um by [format %.1f [expr {[lindex $vdd_rail 1] - [lindex $vss_rail 0]}]] um"
quit -noprompt
