# A tier is placed and routed on its left half only. The right half is its mirror image with each net exchanged
# for its mirror net, which is what makes the two sides of every differential net equal. A pair whose two nets
# both reach the left half crosses the axis on two tracks that exchange places there.

proc mirror_of {net} {
    global mirror
    return [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
}

# whether a net's two sides meet at the axis in tier t, or only through their strap columns
proc joins_here {net t} {
    global joined
    return [expr {$net in {vss vdd} || ![dict exists $joined $net] || [dict get $joined $net] == $t}]
}

# placement: the left half's groups from the axis outward, each row ending at the group's inner edge
proc place_tier {t} {
    global tier gap group_gap axis_gap
    set placed {}
    lassign [dict get $tier($t) centre] lower_centre upper_centre
    # the centre rows, split about the axis with the crossing zone between their halves
    set centre_half 0.0
    foreach row [list $lower_centre $upper_centre] upper {0 1} {
        set shapes {}
        foreach d $row {
            lassign $d name model w l nf nets flip
            set shape [device $model $w $l $nf $nets $flip]
            dict set shape name $name
            lappend shapes $shape
        }
        set half [expr {[llength $shapes] / 2}]
        set cursor [expr {-$axis_gap / 2}]
        foreach shape [lreverse [lrange $shapes 0 [expr {$half - 1}]]] {
            lassign [dict get $shape box] bx1 by1 bx2 by2
            dict set shape ox [expr {$cursor - $bx2}]
            set cursor [expr {$cursor - ($bx2 - $bx1) - $gap}]
            dict set shape group centre
            dict set shape side centre
            lappend placed $shape
        }
        set centre_half [expr {max($centre_half, -$cursor)}]
        set cursor [expr {$axis_gap / 2}]
        foreach shape [lrange $shapes $half end] {
            lassign [dict get $shape box] bx1 by1 bx2 by2
            dict set shape ox [expr {$cursor - $bx1}]
            set cursor [expr {$cursor + ($bx2 - $bx1) + $gap}]
            dict set shape group centre
            dict set shape side centre
            lappend placed $shape
        }
        set centre_half [expr {max($centre_half, $cursor)}]
    }
    set x [expr {-max($centre_half - $gap + $group_gap, $axis_gap / 2)}]
    foreach group [dict get $tier($t) groups] {
        lassign $group name lower upper
        # a device aligned to one in the other row shares its centre: the nearer of the two to the axis moves out
        set centres [dict create]
        lassign [place_rows $name $lower $upper $x $centres] shapes width
        foreach shape $shapes {
            if {[dict get $shape align] eq "-"} continue
            set here [dict get $shape centre]
            set there [lindex [lsearch -inline -index 1 [lmap s $shapes { list [dict get $s centre] [dict get $s name] }] [dict get $shape align]] 0]
            set target [expr {min($here, $there)}]
            dict set centres [dict get $shape name] $target
            dict set centres [dict get $shape align] $target
        }
        if {[dict size $centres]} { lassign [place_rows $name $lower $upper $x $centres] shapes width }
        lappend placed {*}$shapes
        set x [expr {$x - $width - $group_gap}]
    }
    return [list $placed [expr {$x + $group_gap}]]
}

# one group's two rows from its inner edge at x outward, each device at its given centre where that lies further out
proc place_rows {name lower upper x centres} {
    global gap
    set placed {}
    set width 0.0
    foreach row [list $lower $upper] {
        set cursor $x
        foreach d [lreverse $row] {
            lassign $d dname model w l nf nets flip single align
            set shape [device $model $w $l $nf $nets $flip]
            lassign [dict get $shape box] bx1 by1 bx2 by2
            if {[dict exists $centres $dname]} {
                set cursor [expr {min($cursor, [dict get $centres $dname] + ($bx2 - $bx1) / 2)}]
            }
            dict set shape name $dname
            dict set shape group $name
            dict set shape align $align
            dict set shape side [expr {$single ? "single" : "left"}]
            dict set shape ox [expr {$cursor - $bx2}]
            dict set shape centre [expr {$cursor - ($bx2 - $bx1) / 2}]
            lappend placed $shape
            if {$single} {
                # drawn on the left only, with a dummy tied to vss in its mirror place
                set pins [lmap pin [dict get $shape pins] { lreplace $pin 0 0 vss }]
                lappend placed [dict replace $shape name dummy/$dname side twin pins $pins]
            }
            set cursor [expr {$cursor - ($bx2 - $bx1) - $gap}]
        }
        set width [expr {max($width, $x - $cursor - $gap)}]
    }
    return [list $placed $width]
}

# pins of a placed tier, with their allowed x range in the tier's frame
proc tier_pins {placed left_end} {
    set pins {}
    set index 0
    foreach shape $placed {
        foreach pin [dict get $shape pins] {
            lassign $pin net lo hi y layer kind
            set ox [dict get $shape ox]
            lappend pins [dict create net $net lo [expr {$lo + $ox}] hi [expr {$hi + $ox}] local $y layer $layer kind $kind \
                device $index side [dict get $shape side]]
        }
        incr index
    }
    # the rails reach the channel's own rail tracks at the left end, and so at the right end in the mirror
    foreach {net upper reach} {vss 0 3.0 vdd 1 5.0} {
        set x [expr {$left_end - $reach}]
        lappend pins [dict create net $net lo $x hi $x local 0 layer m3 kind rail device -1 upper $upper side left]
    }
    return $pins
}

proc route_tier {t} {
    global tier placed_of pins_of pitch track_width rail_track_width clearance quiet row_gap rail_height zone
    foreach setting {pitch clearance} {
        if {[dict exists $tier($t) $setting]} { set $setting [dict get $tier($t) $setting] }
    }
    set placed $placed_of($t)
    set pins $pins_of($t)
    set width [expr {[dict exists $tier($t) width] ? [dict get $tier($t) width] : $track_width}]

    # where each net reaches in the left half, and which side its pins are on
    set left [dict create]
    set score [dict create]
    foreach pin $pins {
        set net [dict get $pin net]
        set device [dict get $pin device]
        set upper [expr {$device < 0 ? [dict get $pin upper] : [dict get [lindex $placed $device] upper]}]
        dict incr score $net [expr {$upper ? 1 : -1}]
        set lo [dict get $pin lo]
        set hi [dict get $pin hi]
        if {[dict get $pin side] in {centre twin}} {
            if {[mirror_of $net] ne $net} { error "tier $t: the centre device [dict get [lindex $placed $device] name] is on $net, which has a mirror" }
            set m [expr {max(abs($lo), abs($hi))}]
            set lo [expr {-$m}]
            set hi 0.0
        }
        if {[dict exists $left $net]} {
            lassign [dict get $left $net] a b
            dict set left $net [list [expr {min($a, $lo)}] [expr {max($b, $hi)}]]
        } else {
            dict set left $net [list $lo $hi]
        }
    }

    # classes: a pair crossing the axis, a net that is its own mirror (spanning the axis), or a net of the left half alone
    set pairs {}
    set spans [dict create]
    dict for {net span} $left {
        lassign $span lo hi
        set other [mirror_of $net]
        if {![joins_here $net $t]} {
            dict set spans $net [list $lo $hi]
        } elseif {$other eq $net} {
            dict set spans $net [list $lo 0.0]
        } elseif {[dict exists $left $other]} {
            if {[lsearch -exact [join $pairs] $net] < 0} { lappend pairs [list $net $other] }
            dict set spans $net [list $lo 0.0]
        } else {
            dict set spans $net [list $lo $hi]
        }
    }

    # tracks: each crossing pair on two tracks of its own, the rest packed where their spans do not meet
    set singles {}
    dict for {net span} $spans {
        if {[lsearch -exact [join $pairs] $net] < 0 && $net ni {vss vdd}} { lappend singles $net }
    }
    set tracks {}
    set ends {}
    foreach net [lsort -command [list by_start $spans] $singles] {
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
    # the track order: each crossing pair with a track of another net between its two, so that the pair's
    # sides do not run side by side, and the rest by where their pins are
    set scored {}
    foreach track $tracks {
        set sum 0
        foreach net $track { incr sum [dict get $score $net] }
        lappend scored [list $sum $track]
    }
    set singles [lmap entry [lsort -integer -index 0 $scored] { lindex $entry 1 }]
    set order [list vss {*}[lrange $singles 0 [expr {[llength $singles] / 2 - 1}]]]
    set singles [lrange $singles [expr {[llength $singles] / 2}] end]
    foreach pair $pairs {
        lassign $pair first second
        # the track between is the one that runs least beside the pair and holds no integrating node,
        # whose coupling to both sides would count
        lassign [dict get $spans $first] pair_lo
        set between {}
        set least 1e9
        for {set k 0} {$k < [llength $singles]} {incr k} {
            set candidate [lindex $singles $k]
            set beside 0.0
            foreach net $candidate {
                lassign [dict get $spans $net] lo hi
                set beside [expr {$beside + max(0.0, min($hi, 0.0) - max($lo, $pair_lo))}]
                if {$net in $quiet} { set beside 1e9 }
            }
            if {$beside < $least} { set least $beside; set chosen $k }
        }
        if {$least < 1e9} {
            set between [lindex $singles $chosen]
            set singles [lreplace $singles $chosen $chosen]
        }
        lappend order [list pair $first] $between [list pair $second]
    }
    lappend order {*}$singles vdd
    # a pair runs from the axis out to its last pin, and a track of nets that all end short of that shares it
    for {set k 0} {$k < [llength $order]} {incr k} {
        set content [lindex $order $k]
        if {[lindex $content 0] ne "pair"} continue
        lassign [dict get $spans [lindex $content 1]] pair_lo
        set best -1
        for {set j 0} {$j < [llength $order]} {incr j} {
            set other [lindex $order $j]
            if {[lindex $other 0] eq "pair" || $other in {vss vdd} || ![llength $other]} continue
            set fits 1
            foreach net $other {
                if {[lindex [dict get $spans $net] 1] >= $pair_lo - 2.0} { set fits 0 }
            }
            if {$fits && ($best < 0 || abs($j - $k) < abs($best - $k))} { set best $j }
        }
        if {$best >= 0} {
            lset order $k [concat $content [lindex $order $best]]
            set order [lreplace $order $best $best]
            if {$best < $k} { incr k -1 }
        }
    }

    set track_of [dict create]
    set track_y {}
    set y 0.0
    set k 0
    foreach content $order {
        if {[lindex $content 0] eq "pair"} { set content [lrange $content 1 end] }
        set wide [expr {$content in {vdd vss} ? $rail_track_width : $width}]
        set loud 0.0
        foreach net $content { if {$net in $quiet} { set loud $clearance } }
        set y [expr {$y + $pitch + $loud + $wide / 2}]
        lappend track_y [list $y $wide]
        foreach net $content { dict set track_of $net $k }
        incr k
        set y [expr {$y + $wide / 2 + $loud}]
    }
    set crossings {}
    foreach pair $pairs {
        lassign $pair first second
        lappend crossings [list $first $second [dict get $track_of $first] [dict get $track_of $second]]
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
        if {$group eq "centre"} { set g1 [expr {-max(abs($g1), abs($g2))}]; set g2 0.0 }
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
            set highest [expr {max($highest, $by2 + [dict get $shape oy])}]
        } else {
            dict set shape oy [expr {$low - $row_gap - $by2}]
            set lowest [expr {min($lowest, $by1 + [dict get $shape oy])}]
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

    # each pin's vertical runs from its device to its track; verticals that overlap in y keep apart in x,
    # and so do their mirror images, and none enters the zone where the pairs cross
    global verticals
    set verticals [dict create]
    set all_y [list [lindex $vss_rail 0] [lindex $vdd_rail 1]]
    foreach layer {m3 m4} {
        for {set x [expr {-$zone}]} {$x <= $zone} {set x [expr {$x + 0.5}]} {
            dict lappend verticals $layer[expr {int(floor($x))}] [list $x {*}$all_y zone 0]
        }
    }
    set index 0
    set order {}
    foreach pin $pins {
        set device [dict get $pin device]
        if {$device < 0} {
            set upper [dict get $pin upper]
            set y [expr {$upper ? [lindex $vdd_rail 0] + $rail_height / 2 : [lindex $vss_rail 0] + $rail_height / 2}]
            if {[dict get $pin kind] eq "strap"} { set y [lindex $track_y [dict get $track_of [dict get $pin net]] 0] }
        } else {
            set shape [lindex $placed $device]
            set upper [dict get $shape upper]
            set y [expr {[dict get $pin local] + [dict get $shape oy]}]
        }
        if {$upper && [dict get $pin kind] ni {plate strap}} { dict set pin layer m4 }
        dict set pin y $y
        dict set pin ty [lindex $track_y [dict get $track_of [dict get $pin net]] 0]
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
        set mirrored [expr {[dict get $pin side] eq "left"}]
        set sign [expr {[dict get $pin side] eq "twin" ? -1 : 1}]
        set net [dict get $pin net]
        set middle [expr {($lo + $hi) / 2}]
        set chosen ""
        for {set step 0} {$step <= ($hi - $lo) / 0.05 + 1} {incr step} {
            set offset [expr {($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]
            set x [expr {round(($middle + $offset) * 200) / 200.0}]
            if {$x < $lo - 1e-6 || $x > $hi + 1e-6} continue
            if {[clash [expr {$sign * $x}] $net $footprints]} continue
            if {$mirrored && [clash [expr {-$x}] [mirror_of $net] $footprints]} continue
            set chosen $x
            break
        }
        if {$chosen eq ""} {
            set device [dict get $pin device]
            set name [expr {$device < 0 ? "rail" : [dict get [lindex $placed $device] name]}]
            error "tier $t: no free column for net $net of $name at x $lo to $hi, y $y1 to $y2"
        }
        foreach {layer fy1 fy2 shared} $footprints {
            set at [expr {$sign * $chosen}]
            dict lappend verticals $layer[expr {int(floor($at))}] [list $at $fy1 $fy2 $net $shared]
            if {$mirrored} {
                set m [expr {-$chosen}]
                dict lappend verticals $layer[expr {int(floor($m))}] [list $m $fy1 $fy2 [mirror_of $net] $shared]
            }
        }
        dict set pin x $chosen
        lset pins $index $pin
    }

    dict set tier($t) placed $placed
    dict set tier($t) pins $pins
    dict set tier($t) spans $spans
    dict set tier($t) pairs $pairs
    dict set tier($t) crossings $crossings
    dict set tier($t) track_of $track_of
    dict set tier($t) track_y $track_y
    dict set tier($t) vss_rail $vss_rail
    dict set tier($t) vdd_rail $vdd_rail
}

proc by_start {spans a b} {
    expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}
}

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

# drawing of one half: the devices and pins of the left half (and the centre, once) under the current transform
proc draw_half {t with_centre} {
    global tier
    set placed [dict get $tier($t) placed]
    set vss_rail [dict get $tier($t) vss_rail]
    set vdd_rail [dict get $tier($t) vdd_rail]
    set skip [expr {$with_centre ? "twin" : "centre single"}]
    foreach shape $placed {
        if {[dict get $shape side] in $skip} continue
        set ox [dict get $shape ox]
        set oy [dict get $shape oy]
        place_cell [dict get $shape cell] $ox $oy [dict get $shape flip]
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
            # A strip wider than the rail joins it as wide metal, and a strip of the next tier that meets the shared
            # rail from the other side within 0.28 um of that edge breaks the wide-metal spacing rule.
            set middle [expr {($x1 + $x2) / 2}]
            set x1 [expr {max($x1, $middle - 1.0)}]
            set x2 [expr {min($x2, $middle + 1.0)}]
            if {[dict get $shape upper]} {
                paint_rect m1 [expr {$x1 + $ox}] [expr {$y2 + $oy - 0.05}] [expr {$x2 + $ox}] [lindex $vdd_rail 0]
            } else {
                paint_rect m1 [expr {$x1 + $ox}] [lindex $vss_rail 1] [expr {$x2 + $ox}] [expr {$y1 + $oy + 0.05}]
            }
        }
    }
    foreach pin [dict get $tier($t) pins] {
        if {[dict get $pin side] in $skip} continue
        set x [dict get $pin x]
        set y [dict get $pin y]
        set ty [dict get $pin ty]
        set kind [dict get $pin kind]
        switch [lindex $kind 0] {
            via2 - strap { via 2 $x $y }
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
        if {$kind eq "strap"} continue
        if {[dict get $pin layer] eq "m4"} {
            if {[lindex $kind 0] ne "plate"} { stack_m4 $x $y }
            paint_rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            stack_m4 $x $ty
            via 2 $x $ty
        } else {
            paint_rect m3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $ty
            via 2 $x $ty
        }
    }
}

# the tracks' reach: left segments (mirrored by the caller), and what is drawn once across the axis
proc track_reach {t} {
    global tier crossing_x crossing_far
    set reach [dict create]
    foreach pin [dict get $tier($t) pins] {
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] lo hi
            dict set reach $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set reach $net [list $x $x]
        }
    }
    set pairs [dict get $tier($t) pairs]
    dict for {net span} $reach {
        lassign $span lo hi
        if {![joins_here $net $t]} {
            dict set reach $net [list $lo $hi half]
        } elseif {[mirror_of $net] eq $net} {
            set m [expr {max(abs($lo), abs($hi))}]
            dict set reach $net [list [expr {-$m}] $m once]
        } elseif {[lsearch -exact [join $pairs] $net] >= 0} {
            dict set reach $net [list $lo 0.0 pair]
        } else {
            dict set reach $net [list $lo $hi half]
        }
    }
    foreach crossing [dict get $tier($t) crossings] {
        lassign $crossing first second
        lassign [dict get $reach $first] lo
        dict set reach $first [list $lo [expr {-$crossing_x}] half]
        lassign [dict get $reach $second] lo
        dict set reach $second [list $lo [expr {-$crossing_far}] half]
    }
    return $reach
}

proc draw_tracks {t once} {
    global tier
    set track_y [dict get $tier($t) track_y]
    set track_of [dict get $tier($t) track_of]
    dict for {net span} [track_reach $t] {
        lassign $span lo hi kind
        if {($kind eq "once") != $once} continue
        lassign [lindex $track_y [dict get $track_of $net]] ty wide
        paint_rect m2 [expr {$lo - 0.4}] [expr {$ty - $wide / 2}] [expr {$hi + 0.4}] [expr {$ty + $wide / 2}]
    }
}

# where a pair crosses: the first net climbs on metal 3 to the second's track, the second steps down on metal 4
proc draw_crossings {t} {
    global tier crossing_x crossing_far
    set track_y [dict get $tier($t) track_y]
    foreach crossing [dict get $tier($t) crossings] {
        lassign $crossing first second k1 k2
        set y1 [lindex $track_y $k1 0]
        set y2 [lindex $track_y $k2 0]
        set near $crossing_x
        set far $crossing_far
        via 2 -$near $y1
        paint_rect m3 [expr {-$near - 0.2}] [expr {$y1 - 0.2}] [expr {-$near + 0.2}] [expr {$y2 + 0.2}]
        paint_rect m3 [expr {-$near - 0.2}] [expr {$y2 - 0.2}] [expr {$far + 0.2}] [expr {$y2 + 0.2}]
        via 2 $far $y2
        via 2 -$far $y2
        stack_m4 -$far $y2
        paint_rect m4 [expr {-$far - 0.2}] [expr {$y1 - 0.2}] [expr {-$far + 0.2}] [expr {$y2 + 0.2}]
        paint_rect m4 [expr {-$far - 0.2}] [expr {$y1 - 0.2}] [expr {$near + 0.2}] [expr {$y1 + 0.2}]
        stack_m4 $near $y1
        via 2 $near $y1
    }
}
