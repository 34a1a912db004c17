# The unit transconductor, with its sizes read from circuit/ota.spice. Each half holds two pieces of each
# device of the pair, tails and loads, A B B A from the axis outward, and a dummy; the mirror half exchanges
# every p and n net, so the full row is A B B A B A A B and each device's centroid lies on the axis.
set stream [open $root/circuit/ota.spice]
set text(ota) [read $stream]
close $stream
proc ota {instance key} { size ota $instance $key }

load unit
set rows {
    hold  nfet_01v8     xhold1 {vss pd sp} {vss pd sp} 0.15
    tails nfet_01v8     xt1 {sp vbn vss} {sn vbn vss} 7.6
    pair  nfet_01v8_lvt xm1 {outn inp sp} {outp inn sn} 4.8
    fixed pfet_01v8     xf2 {outn vbp vdd} {outp vbp vdd} 0.15
    ctrl  pfet_01v8     xc2 {outn vcmfb vdd} {outp vcmfb vdd} 0.15
}
# each row's finger width, fingers of a piece, pitch and ring extent, stacked on shared rings
set y 0.65
set half 0
foreach {row model device a b gap} $rows {
    set nf [expr {$row eq "fixed" ? 2 : 1}]
    set w [expr {[ota $device w] / ($row eq "hold" ? 1.0 : 4.0) / $nf}]
    set l [ota $device l]
    lassign [ring_width $model $w $l $nf] pitch r1 r2
    if {$row eq "fixed"} { set y [expr {$y + 1.2}] }
    set line($row) [expr {$y - $r1}]
    set floor($row) $y
    set size($row) [list $model $w $l $nf $pitch]
    set half [expr {max($half, $gap + ($row eq "hold" ? 1 : 5) * $pitch - 0.15)}]
    set y [expr {$y + $r2 - $r1 + 0.3}]
    set roof($row) [expr {$y - 0.3}]
}
set top [expr {$y + 0.35}]

# strap heights: sources and drains over the fingers, gates at their pads
set straps [dict create]
foreach {row nets} {hold {sp -0.12} tails {sn -0.4 sp 0.4} pair {outn -1.6 sp -0.4 sn 0.4 outp 1.6} fixed {outn -0.8 outp 0.8} ctrl {outn -0.8 outp 0.8}} {
    lassign $size($row) model w l nf
    set upper [string match p* $model]
    lassign [kit $model w $w l $l nf $nf {*}[expr {$upper ? {topc 0 botc 1 viagt 100} : {topc 1 botc 0 viagb 100}}]] cell shapes
    lassign [extent $shapes ndiffc pdiffc] -> c1 -> c2
    lassign [extent $shapes polycont] -> g1 -> g2
    set centre($row) [expr {$line($row) + ($c1 + $c2) / 2}]
    set pad($row) [expr {$line($row) + ($g1 + $g2) / 2}]
    foreach {n dy} $nets { dict set strap($row) $n [expr {$centre($row) + $dy}] }
}
dict set strap(hold) pd $pad(hold)
dict set strap(tails) vbn $pad(tails)
dict set strap(pair) inp $pad(pair)
dict set strap(pair) inn [expr {$pad(pair) + 1.0}]
dict set strap(fixed) vbp $pad(fixed)
dict set strap(ctrl) vcmfb $pad(ctrl)

# pins from their straps to the top edge, on metal 3
set pins [list pd [expr {-0.15 - ([lindex $size(hold) 4] - 0.3) / 2}] hold vbn -2.0 tails inp -2.8 pair vbp -3.6 fixed inn -4.4 pair vcmfb -5.2 ctrl outn -6.0 pair outp -7.6 pair]
set links {sp -9.8 sn -10.6}

# resistor across the axis and the lead capacitors, once
set length [ota xrdeg l]
lassign [kit res_high_po_1p41 w 1.41 l $length] resistor shapes
set ends [expr {abs([lindex [lindex [dict get $shapes xpolycontact] 0] 1] + [lindex [lindex [dict get $shapes xpolycontact] 0] 3]) / 2}]
set sx 1
place $resistor 0 $centre(pair) 90
set lead [lindex [kit cap_mim_m3_1 w [ota xclead1 w] l [ota xclead1 l]] 0]

foreach sx {1 -1} {
    foreach {row model device a b gap} $rows {
        lassign $size($row) model w l nf pitch
        set x [expr {$gap + ($pitch - 0.3) / 2}]
        set pieces [list $a $b $b $a [lrepeat 3 [expr {[string match p* $model] ? "vdd" : "vss"}]]]
        if {$row eq "hold"} { set pieces [list $a] }
        foreach nets $pieces {
            mos $model $w $l $nf -$x $floor($row) $nets $strap($row)
            set x [expr {$x + $pitch}]
        }
        # straps of the half: the bias lines run across the axis, the rest stop short of it
        set outer [expr {-$gap - 4 * $pitch - 0.2}]
        dict for {n y} $strap($row) {
            if {$n eq "pd"} continue
            if {$row eq "hold"} { set outer [expr {-$gap - $pitch + 1.0}] }
            set inner [expr {$n in {vbn vbp vcmfb pd} ? 0.2 : $row eq "hold" ? -9.8 : ($row eq "pair" && $n in {sp sn} ? -1.3 : ($row eq "tails" ? -1.5 : ($row eq "pair" ? ($n in {inp inn} ? -2.4 : -4.2) : -0.4)))}]
            rect m2 $outer [expr {$y - 0.2}] $inner [expr {$y + 0.2}]
        }
    }
    # the resistor's left end on sp, the lead capacitor's top plate on sp and bottom plate on sn
    via 1 -$ends [dict get $strap(pair) sp]
    place $lead -3.7 $centre(tails)
    via 2 -1.8 [dict get $strap(tails) sn]
    wire m4 -5.9 [dict get $strap(tails) sp] -8.1 [dict get $strap(tails) sp]
    stack -8.1 [dict get $strap(tails) sp]
    foreach {n x} $links {
        set low [expr {$n eq "sp" ? [dict get $strap(hold) sp] : [dict get $strap(tails) $n]}]
        wire m3 $x $low $x [dict get $strap(pair) $n]
        via 2 $x $low
        via 2 $x [dict get $strap(tails) $n]
        via 2 $x [dict get $strap(pair) $n]
    }
    foreach {n x row} $pins {
        set from [dict get $strap($row) $n]
        wire m3 $x $from $x $top
        via 2 $x $from
        if {$n in {outn outp}} {
            foreach row {fixed ctrl} { via 2 $x [dict get $strap($row) $n] }
        }
    }
    # the fixed loads' rings, joined along their upper edge, meet the supply at the cell's ends
    set edge [expr {0.15 + 5 * [lindex $size(fixed) 4] - 0.3}]
    rect m1 -$edge [expr {$roof(fixed) - 0.15}] [expr {0.5 - $edge}] $top
}
crossing [dict get $strap(pair) sp] [dict get $strap(pair) sn]
set sx 1
rect m1 -$edge [expr {$roof(fixed) - 0.17}] $edge $roof(fixed)
# the tails' and the pair's rings, joined along their lower edge, meet vss at the cell's ends
set rings [expr {max(7.6 + 5 * [lindex $size(tails) 4], 4.8 + 5 * [lindex $size(pair) 4]) - 0.3}]
foreach row {tails pair} { rect m1 [expr {-$rings - 0.6}] $floor($row) [expr {$rings + 0.6}] [expr {$floor($row) + 0.17}] }
foreach sx {1 -1} { rect m1 [expr {-$rings - 0.6}] 0 [expr {-$rings - 0.1}] [expr {$floor(pair) + 0.17}] }
set sx 1
rect m1 -$half 0 $half 0.8
rect m1 -$half [expr {$top - 0.8}] $half $top
set extent(unit) [list [expr {2 * $half}] $top]
set pin_list(unit) [concat {*}[lmap {n x row} $pins { list $n $x $top [swap $n] [expr {-$x}] $top }]]
save unit
