# A trim array: each bit's half-unit capacitors stand in a column, p in the even rows and n in the odd ones,
# and the mirror half exchanges p and n, so every bit's p and n centroids meet. Each row's top plates join on a
# metal 4 bus above it, led to the p line at the outer end or the n line at the inner end. Below the capacitors
# stand the switches and pull-downs, then one nor and inverter for each bit.
set stream [open $root/circuit/trim.spice]
set text(trim) [read $stream]
close $stream
set gates {nfet_01v8 xnor0d "nor_out sleep vss" nfet_01v8 xnor0c "nor_out t vss" nfet_01v8 xinv0b "g nor vss"
    pfet_01v8 xnor0b "norm sleep vdd" pfet_01v8 xnor0a "nor_out t norm" pfet_01v8 xinv0a "g nor vdd"}
proc trim {name size switch} {
    global gates
    global sx
    load $name
    lassign [kit cap_mim_m3_1 w $size l $size bconnect 0] cap shapes
    lassign [extent $shapes mimcap] m1 m2 m3 m4
    lassign [extent $shapes metal3] -> -> plate
    # from the capacitor's centre: the a line on its left, the b line beyond its plate's right
    set west [expr {($m1 - $m3) / 2 - 1.6}]
    set east [expr {$plate - ($m1 + $m3) / 2 + 0.6}]
    set column [expr {$east - $west + 0.9}]
    set first [expr {-max($column / 2, $east + 1.05)}]
    set pitch [expr {$m4 - $m2 + 1.7}]
    # straps, bottom up: logic inputs, the zone shared by the logic outputs and the switch gates, the switch zone
    set straps [dict create]
    set y 0.5
    foreach n {t0 t1 t2 sleep nor} { dict set straps $n $y; set y [expr {$y + 0.8}] }
    set logic [expr {$y - 0.2}]
    set y [expr {$logic + 3.6}]
    foreach n {vss vdd norm nor_out g0 g1 g2} { dict set straps $n $y; set y [expr {$y + 0.8}] }
    set switches [expr {$y - 0.2}]
    set y [expr {$switches + [lindex [ring_width nfet_01v8 $switch 0.15 1 zone] 2] - [lindex [ring_width nfet_01v8 $switch 0.15 1 zone] 1] + 0.6}]
    foreach n {vss_switch a2 b2 a1 b1 a0 b0} { dict set straps $n $y; set y [expr {$y + 0.8}] }
    set floor [expr {$y + 1.2}]
    set top [expr {$floor + 4 * $pitch + 2.4}]
    set outer [expr {$first - 3 * $column + $west - 0.7}]
    set inner [expr {$first + $east + 0.6}]
    set half [expr {5.6 - $outer}]
    # one nor and inverter a bit, left to right
    set sx 1
    set group 2.2
    foreach {model device nets} $gates {
        set group [expr {$group + [lindex [ring_width $model [size trim $device w] [size trim $device l] 1 zone] 0]}]
    }
    foreach bit {0 1 2} {
        set left [expr {($bit - 1.5) * $group + 0.3}]
        set x $left
        set local [dict merge $straps [dict create t [dict get $straps t$bit] g [dict get $straps g$bit]]]
        foreach {model device nets} $gates {
            lassign [list [size trim $device w] [size trim $device l]] w l
            set pitch_mos [lindex [ring_width $model $w $l 1 zone] 0]
            if {$device eq "xnor0b"} { set x [expr {$x + 1.1}] }
            mos $model $w $l 1 [expr {-($x + $pitch_mos / 2)}] $logic $nets $local zone
            set x [expr {$x + $pitch_mos}]
        }
        foreach n {norm nor_out nor} { rect m2 [expr {-$x}] [expr {[dict get $straps $n] - 0.2}] [expr {-$left - 0.2}] [expr {[dict get $straps $n] + 0.2}] }
        wire m3 [expr {-$left - 0.5}] [dict get $straps nor] [expr {-$left - 0.5}] [dict get $straps nor_out]
        via 2 [expr {-$left - 0.5}] [dict get $straps nor]
        via 2 [expr {-$left - 0.5}] [dict get $straps nor_out]
    }
    set centre [dict merge $straps [dict create vss [dict get $straps vss_switch]]]
    mos nfet_01v8 $switch 0.15 1 0 $switches {b0 g0 a0} $centre zone
    foreach sx {1 -1} {
        # Both halves put a bit's two straps at the same heights with the nets exchanged, so each side of a bit
        # lies low on one half and high on the other and sees the same neighbours.
        set here [dict create]
        dict for {n y} $centre { dict set here [net $n] $y }
        foreach n {a0 b0 a1 b1 a2 b2} {
            rect m2 -$half [expr {[dict get $straps $n] - 0.2}] -1.35 [expr {[dict get $straps $n] + 0.2}]
        }
        # switches and pull-downs from the axis outward
        set x 1.6
        lassign [list [size trim xd0a w] [size trim xd0a l]] dw dl
        foreach {w l nets} [list $dw $dl {a0 g0 vss} $switch 0.15 {b1 g1 a1} $dw $dl {a1 g1 vss} $switch 0.15 {b2 g2 a2} $switch 0.15 {b2 g2 a2} $dw $dl {a2 g2 vss}] {
            set pitch_mos [lindex [ring_width nfet_01v8 $w $l 1 zone] 0]
            mos nfet_01v8 $w $l 1 [expr {-$x - $pitch_mos / 2}] $switches [lmap n $nets { net $n }] $here zone
            set x [expr {$x + $pitch_mos}]
        }
        # capacitors: column k from the axis outward holds bits 0, 1, 2, 2 with p and n in alternate rows
        foreach k {0 1 2 3} bit {0 1 2 2} {
            set x [expr {$first - $k * $column}]
            set rows [expr {$bit == 0 ? 2 : 4}]
            for {set r 0} {$r < $rows} {incr r} {
                set side [expr {$r % 2 ? "b" : "a"}]
                place $cap [expr {$x - ($m1 + $m3) / 2}] [expr {$floor + $r * $pitch - $m2}]
                set mid [expr {$floor + $r * $pitch + ($m4 - $m2) / 2}]
                set line [expr {$x + ($side eq "a" ? $west : $east)}]
                wire m3 $line $mid [expr {$x + ($side eq "a" ? $m1 - $m3 : $m3 - $m1) / 2}] $mid 0.6
                wire m4 $x $mid $x [expr {$floor + $r * $pitch + $m4 - $m2 + 0.85}]
            }
            foreach line [list [expr {$x + $west}] [expr {$x + $east}]] side {a b} {
                wire m3 $line [dict get $straps $side$bit] $line $mid
                via 2 $line [dict get $straps $side$bit]
            }
        }
        # the row buses, p to the outer line and n to the inner one
        for {set r 0} {$r < 4} {incr r} {
            set y [expr {$floor + $r * $pitch + $m4 - $m2 + 0.85}]
            wire m4 [expr {$r % 2 ? $inner : $outer}] $y [expr {$r % 2 ? $first - 3 * $column : $first}] $y 0.4
        }
        foreach x [list $outer $inner] pin [list $outer -1.8] {
            wire m4 $x $floor $x [expr {$top - 0.5}]
            via 3 $x [expr {$top - 0.5}]
            wire m3 $x [expr {$top - 0.5}] $pin [expr {$top - 0.5}]
            wire m3 $pin [expr {$top - 0.5}] $pin [expr {$top + 1.0}]
        }
        # the ports of the logic at the array's ends
        foreach n {vss vdd t0 t1 t2 sleep} k {0 1 2 3 4 5} {
            set x [expr {-$half + 0.6 + 0.8 * $k}]
            wire m3 $x [dict get $straps $n] $x [expr {$top + 1.0}]
            via 2 $x [dict get $straps $n]
        }
        via 2 [expr {-$half + 0.6}] [dict get $straps vss_switch]
    }
    set sx 1
    foreach n {t0 t1 t2 sleep vss vdd g0 g1 g2 vss_switch} {
        rect m2 -$half [expr {[dict get $straps $n] - 0.2}] $half [expr {[dict get $straps $n] + 0.2}]
    }
    # The crossings' legs stand 1.05 um off the axis, where the lines of bit 0's b plates come down,
    # so the right leg of bit 0 shares its line's via.
    foreach bit {1 2} { crossing [dict get $straps a$bit] [dict get $straps b$bit] 1.05 }
    # bit 0 beside the centre switch, whose columns land on the left half's straps
    lassign [list [dict get $straps a0] [dict get $straps b0]] low high
    rect m2 -1.35 [expr {$low - 0.2}] -0.22 [expr {$low + 0.2}]
    rect m2 0.22 [expr {$low - 0.2}] 1.35 [expr {$low + 0.2}]
    rect m2 -1.35 [expr {$high - 0.2}] 0.22 [expr {$high + 0.2}]
    rect m2 1.05 [expr {$high - 0.2}] 1.35 [expr {$high + 0.2}]
    via 2 0.22 $low
    via 2 0.22 $high
    wire m3 0.22 $low 0.22 $high
    stack -1.05 $low
    wire m4 -1.05 $low -1.05 $high
    wire m4 -1.05 $high 1.05 $high
    stack 1.05 $high
    set ::extent($name) [list [expr {2 * $half}] [expr {$top + 1.0}]]
    set ::pin_list($name) {}
    foreach {n x} [list p $outer n -1.8 vss [expr {0.6 - $half}] vdd [expr {1.4 - $half}] t0 [expr {2.2 - $half}] t1 [expr {3.0 - $half}] t2 [expr {3.8 - $half}] sleep [expr {4.6 - $half}]] {
        lappend ::pin_list($name) $n $x [expr {$top + 1.0}] [swap $n] [expr {-$x}] [expr {$top + 1.0}]
    }
    save $name
}
