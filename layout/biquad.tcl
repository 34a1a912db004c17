# The biquad core. Rows of cells face channels of metal 2 tracks; the table holds the left half, and the mirror
# half exchanges every p and n net. A cell on the axis is drawn once, and each half joins its own pins.
set root [pwd]
set build [file normalize build/layout]
file delete -force $build/cells
file mkdir $build/cells
cd $build/cells
source $root/layout/draw.tcl
set stream [open $root/design/filter.spice]
set design [read $stream]
close $stream
proc param {name} {
    if {![regexp "\\m$name=(\[0-9.\]+)" $::design -> value]} { error "design/filter.spice: no $name" }
    return $value
}
source $root/layout/unit.tcl
source $root/layout/cmfb.tcl
source $root/layout/trim.tcl
trim trim1 [param trim1_unit_w] [param trim1_switch_w]
trim trim2 [param trim2_unit_w] [param trim2_switch_w]

# an integrating capacitor with its plates led up to pins: the bottom plate on its right, the top plate on its left
proc capacitor {name size} {
    set ::sx 1
    load $name
    lassign [kit cap_mim_m3_1 w $size l $size] cell shapes
    lassign [extent $shapes mimcap] c1 c2 c3 c4
    lassign [extent $shapes metal3] p1 p2 p3 p4
    set x [expr {-($c1 + $c3) / 2}]
    place $cell $x [expr {1.0 - $c2}]
    set mid [expr {1.0 + ($c4 - $c2) / 2}]
    set top [expr {$c4 - $c2 + 3.0}]
    set bottom [expr {$x + $p3 + 0.6}]
    set plate [expr {$x + $c1 - 1.6}]
    wire m3 $bottom $mid [expr {$x + $p3}] $mid 0.6
    wire m3 $bottom $mid $bottom $top
    wire m4 $plate $mid 0 $mid 0.6
    via 3 $plate $mid
    wire m3 $plate $mid $plate $top
    set ::extent($name) [list [expr {2 * max($bottom, -$plate) + 0.6}] $top]
    set ::pin_list($name) [list top $plate $top bottom $bottom $top]
    save $name
}
capacitor c1 [param c1_w]
capacitor c2 [param c2_w]

# channels, bottom up, each with its tracks bottom up
set channels {
    K2b {vss vcm vdd vbnc pdb vcmfb2 - n2n - pd - n2p - vbn vbp n1n vcmfb1 n1p}
    K2a {n1n vbn n1p vbp pd vcmfb2 - n2n - vss - n2p - vdd sleep t2 t1 t0}
    K1  {inn vbn inp vbp pd vcmfb1 n1n vss n1p vdd sleep t2 t1 t0}
    K0  {n1n vcmfb1 n1p vcm vbnc pd pdb vdd vss}
}
# rows, bottom up: way up, channel faced, and the left half's cells: instance, cell, centre, ports to nets
proc gm {inp inn outp outn vcmfb} { return [list inp $inp inn $inn outp $outp outn $outn vcmfb $vcmfb] }
set w [lindex $extent(unit) 0]
# C2 clear of the trim array, and its pins clear of the pins of the unit row under it, whose columns reach past node 2's tracks
set unit_left [tcl::mathfunc::min {*}[lmap {pin px py} $pin_list(unit) { set px }]]
set c2_x [expr {min(-[lindex $extent(trim2) 0] / 2 - [lindex $extent(c2) 0] / 2 - 2.0, -$w + $unit_left - 1.0 - [lindex $pin_list(c2) 4])}]
set rows [list \
    [list up K2b xcmfb2 cmfb 0 {outp n2p outn n2n vcmfb vcmfb2}] \
    channel \
    [list down K2b xgm21_1 unit -$w [gm n2p n2n n1n n1p vcmfb1] xgm21_3 unit 0 [gm n2p n2n n1n n1p vcmfb1]] \
    [list up K2a xgm12_1 unit -$w [gm n1p n1n n2p n2n vcmfb2] xgm22_1 unit 0 [gm n2p n2n n2n n2p vcmfb2]] \
    channel \
    [list down K2a xtrim2 trim2 0 {p n2p n n2n} xc2a c2 $c2_x {top n2p bottom n2n}] \
    gap \
    [list up K1 xgm01_1 unit [expr {-2 * $w}] [gm inp inn n1p n1n vcmfb1] xgm01_2 unit -$w [gm inp inn n1p n1n vcmfb1] xgm11_1 unit 0 [gm n1p n1n n1n n1p vcmfb1]] \
    channel \
    [list down K1 xtrim1 trim1 0 {p n1p n n1n} xc1a c1 [expr {-[lindex $extent(trim1) 0] / 2 - [lindex $extent(c1) 0] / 2 - 2.0}] {top n1p bottom n1n}] \
    gap \
    [list up K0 xcmfb1 cmfb 0 {outp n1p outn n1n vcmfb vcmfb1}] \
    channel]
# links between channels beyond the rows' left ends, and node 2's own beside its units
set links {vss vdd n1p n1n vcmfb1 vcmfb2 vbn vbp vcm vbnc pd pdb t0 t1 t2 sleep}
set side [expr {2.5 * $w + 2.0}]
set node2 [list n2p [expr {-1.5 * $w - 1.5}] n2n [expr {-1.5 * $w - 3.1}]]

# the stack: each channel's tracks at a pitch of 0.8 um, each row's cells on its edge
set y 0.0
set names [lmap {name tracks} $channels { set name }]
foreach row $rows {
    if {$row eq "gap"} { set y [expr {$y + 1.0}]; continue }
    if {$row eq "channel"} {
        lassign [lrange $channels 0 1] name tracks
        set channels [lrange $channels 2 end]
        foreach net $tracks { dict set track $name $net [expr {$y + 1.0}]; set y [expr {$y + 0.8}] }
        set y [expr {$y + 1.2}]
        continue
    }
    set height [tcl::mathfunc::max {*}[lmap {instance cell x ports} [lrange $row 2 end] { lindex $extent($cell) 1 }]]
    lappend placed [list $y [expr {$y + $height}] {*}$row]
    set y [expr {$y + $height}]
}
set height $y
set index 0
foreach net $links {
    set x [expr {-$side - 1.2 * $index - ($index > 0 ? 1.0 : 0) - ($index > 1 ? 1.0 : 0)}]
    dict set link $net $x
    incr index
}
dict for {net x} $node2 { dict set link $net $x }

# cells and their pins to the tracks
load biquad
set reach [dict create]
set verticals {}
foreach sx {1 -1} {
    foreach row $placed {
        lassign $row y1 y2 way channel
        foreach {instance cell x ports} [lrange $row 4 end] {
            set y [expr {$way eq "up" ? $y1 : $y1 + [lindex $extent($cell) 1]}]
            if {$x != 0 || $sx > 0} { place $cell $x $y [expr {$way eq "up" ? 0 : "v"}] }
            foreach {pin px py} $pin_list($cell) {
                if {$x == 0 && $px > 0} continue
                set n [expr {[dict exists $ports $pin] ? [dict get $ports $pin] : $pin}]
                set px [expr {$x + $px}]
                set py [expr {$way eq "up" ? $y + $py : $y - $py}]
                set ty [dict get $track $channel $n]
                wire m3 $px $py $px $ty
                via 2 $px $ty
                if {$sx > 0} {
                    lappend verticals [list $px [expr {min($py, $ty)}] [expr {max($py, $ty)}] $n $instance]
                    if {![dict exists $reach $channel $n] || $px < [dict get $reach $channel $n]} { dict set reach $channel $n $px }
                }
            }
        }
        # the units' rails run on to the supply links
        if {[lindex $row 5] eq "unit"} {
            set end [expr {[lindex $row 6] - $w / 2}]
            foreach {net ry} [list vss [expr {$way eq "up" ? $y1 + 0.4 : $y2 - 0.4}] vdd [expr {$way eq "up" ? $y2 - 0.4 : $y1 + 0.4}]] {
                set lx [dict get $link $net]
                rect m1 [expr {$lx - 0.8}] [expr {$ry - 0.4}] $end [expr {$ry + 0.4}]
                foreach dx {-0.4 0.4} { via 1 [expr {$lx + $dx}] $ry; via 2 [expr {$lx + $dx}] $ry }
            }
        }
    }
    # links, and tracks from their outermost pin or link to the axis
    dict for {net x} $link {
        set ys [lmap name $names { expr {[dict exists $track $name $net] ? [dict get $track $name $net] : [continue]} }]
        if {$net in $node2} { set ys [lmap name {K2a K2b} { dict get $track $name $net }] }
        wire m3 $x [tcl::mathfunc::min {*}$ys] $x [expr {$net in {vss vdd} ? $height : [tcl::mathfunc::max {*}$ys]}] [expr {$net in {vss vdd} ? 1.6 : 0.3}]
        foreach ty $ys { via 2 $x $ty }
        foreach name $names { if {[dict exists $track $name $net]} { dict set reach $name $net [expr {min($x, [dict exists $reach $name $net] ? [dict get $reach $name $net] : 0)}] } }
    }
    foreach name $names {
        dict for {net ty} [dict get $track $name] {
            if {$net eq "-"} continue
            set outer [expr {[dict exists $reach $name $net] ? [dict get $reach $name $net] - 0.3 : -1.5}]
            if {[dict exists $reach $name [swap $net]]} { set outer [expr {min($outer, [dict get $reach $name [swap $net]] - 0.3)}] }
            rect m2 $outer [expr {$ty - 0.2}] [expr {[swap $net] eq $net ? 0.2 : -1.3}] [expr {$ty + 0.2}]
        }
    }
}
set sx 1
foreach {name p n} {K1 inp inn K1 n1p n1n K2a n2p n2n} { crossing [dict get $track $name $p] [dict get $track $name $n] }

# no two pins of different nets share a column where they overlap
set meet 0
foreach a $verticals {
    foreach b $verticals {
        lassign $a x1 low1 high1 net1 cell1
        lassign $b x2 low2 high2 net2 cell2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.65 && $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
            puts "layout: $cell1 $net1 and $cell2 $net2 meet at x [format %.2f $x1]"
            incr meet
        }
    }
}

if {$meet} { quit -noprompt }

# ports in the schematic's order
set number 1
foreach port {inp inn n1p n1n n2p n2n t0 t1 t2 vbn vbnc vbp vcm pd pdb sleep vdd vss} {
    set sx [expr {$port in {inn n1n n2n} ? -1 : 1}]
    if {$port in {inp inn n1p n1n}} {
        set left [expr {[string index $port 0] eq "i" ? "inp" : "n1p"}]
        set x [expr {[dict get $reach K1 $left] + 0.2}]; set y [dict get $track K1 $left]
    } elseif {$port in {n2p n2n}} {
        set x [dict get $link n2p]; set y [dict get $track K2a n2p]
    } else {
        set x [dict get $link $port]; set y [expr {$port in {vss vdd} ? $height - 0.5 : [tcl::mathfunc::max {*}[lmap name $names { expr {[dict exists $track $name $port] ? [dict get $track $name $port] : [continue]} }]]}]
    }
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $port c [expr {$port in {inp inn n1p n1n} ? "metal2" : "metal3"}]
    port make $number
    incr number
}
set sx 1

select top cell
cd $build
save biquad
gds write biquad.gds
lassign [box values] x1 y1 x2 y2
puts "layout: biquad [format %.1f [expr {($x2 - $x1) / 200.0}]] um by [format %.1f [expr {($y2 - $y1) / 200.0}]] um"
quit -noprompt
