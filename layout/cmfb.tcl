# The CMFB of one node, with its sizes read from circuit/cmfb.spice. The sense resistors and capacitors stand in
# the lower band, the error amplifier's nmos and pmos rows above them. Each half holds one device of the sense
# pair and one of the diode and its dummy, so the amplifier's mirror exchanges sense with vcm and dummy with vcmfb.
set stream [open $root/circuit/cmfb.spice]
set text(cmfb) [read $stream]
close $stream
load cmfb
set sense [size cmfb xrsensep l]

set count 10
lassign [kit res_high_po_0p35 w 0.35 l [expr {$sense / $count}] nx $count] resistor shapes
set pads [lsort -real -index 0 [lmap r [dict get $shapes xpolycontact] { list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3] }]]
lassign [extent $shapes psubdiff] r1 r2 r3 r4
set capacitors {}
foreach device {xcffp xcsensep xcholdgate} {
    lassign [kit cap_mim_m3_1 w [size cmfb $device w] l [size cmfb $device l]] cell shapes
    lappend capacitors $device $cell [extent $shapes mimcap] [extent $shapes metal3]
}
set band [expr {$r4 - $r2 + 1.0}]
# capacitors from the axis outward, each plate's right edge at right, its top plate's line on its left
set right -1.2
set spots {}
foreach {device cell capm plate} $capacitors {
    set x [expr {$right - [lindex $plate 2]}]
    lappend spots $device $cell $capm $right $x [expr {$x + [lindex $capm 0] - 1.6}]
    set right [expr {$x + [lindex $capm 0] - 3.1}]
}
set rx [expr {$right - 0.3 - $r3}]
set half [expr {10.2 - $rx - $r1}]

# strap heights, bottom up: the nmos gates, the nmos zone, the pmos gates, the pmos zone
set straps [dict create]
set y [expr {$band + 0.5}]
foreach n {vbnc sense vcm pd g:holdgate g:pdlocal g:holdgateb} { dict set straps $n $y; set y [expr {$y + 0.8}] }
set nfloor [expr {$y - 0.2}]
set y [expr {$nfloor + [size cmfb xmtail w] / 2 + 1.8}]
foreach n {tail dummy vss outp vcmfb outn vss2 holdgate pdlocal nholdsense holdgateb} { dict set straps $n $y; set y [expr {$y + 0.8}] }
set upper [dict create]
foreach n {g:dummy g:vcmfb pdb g:pd g:pdlocal g:holdgate} { dict set upper $n $y; set y [expr {$y + 0.8}] }
set pfloor [expr {$y - 0.2}]
set y [expr {$pfloor + [size cmfb xmdiode w] / 2 + 1.8}]
foreach n {dummy vcmfb vdd pdlocal holdgate holdgateb} { dict set upper $n $y; set y [expr {$y + 0.8}] }
set top [expr {$y + 1.0}]

set amplifier {dummy vcmfb sense vcm}
foreach sx {1 -1} {
    set x 0.3
    foreach {model device nf group} {nfet_01v8 xmsense 1 amplifier nfet_01v8 xmtail 2 self nfet_01v8 xmclampp 1 self nfet_01v8 xmholdp 1 self} {
        set ::exchange [expr {$group eq "amplifier" ? $amplifier : {outp outn}}]
        set w [expr {double([size cmfb $device w]) / $nf}]
        set pitch [lindex [ring_width $model $w [size cmfb $device l] 1 zone] 0]
        mos $model $w [size cmfb $device l] 1 [expr {-$x - $pitch / 2}] $nfloor [lmap n [nets cmfb $device] { net $n }] $straps zone
        set x [expr {$x + $pitch}]
    }
    # the hold latch and its inverters, single devices drawn on the left half only
    foreach {model device row} {nfet_01v8 xmpdinvn n nfet_01v8 xmholdsense n nfet_01v8 xmholdlatch n nfet_01v8 xmholdinvn n
                                nfet_01v8 xmholdreset n pfet_01v8 xmpdinvp p pfet_01v8 xmholdset p pfet_01v8 xmholdinvp p} {
        if {$sx < 0} break
        if {![info exists single($row)]} { set single($row) [expr {$row eq "n" ? $x : 8.0}] }
        set pitch [lindex [ring_width $model [size cmfb $device w] [size cmfb $device l] 1 zone] 0]
        mos $model [size cmfb $device w] [size cmfb $device l] 1 [expr {-$single($row) - $pitch / 2}] [expr {$row eq "n" ? $nfloor : $pfloor}] \
            [nets cmfb $device] [expr {$row eq "n" ? $straps : $upper}] zone
        set single($row) [expr {$single($row) + $pitch}]
    }
    set x 0.15
    foreach {device nf group} {xmdummy 1 amplifier xmpark 2 self} {
        set ::exchange [expr {$group eq "amplifier" ? $amplifier : {outp outn}}]
        set w [expr {double([size cmfb $device w]) / $nf}]
        set fingers [expr {$device eq "xmdummy" ? 2 : 1}]
        set pitch [lindex [ring_width pfet_01v8 [expr {$w / $fingers}] [size cmfb $device l] $fingers zone] 0]
        mos pfet_01v8 [expr {$w / $fingers}] [size cmfb $device l] $fingers [expr {-$x - $pitch / 2}] $pfloor [lmap n [nets cmfb $device] { net $n }] $upper zone
        set x [expr {$x + $pitch}]
    }
    set pmos $x
    set ::exchange {outp outn}
    # capacitors: each bottom plate by a line on its inner side, each top plate by metal 4 to a line on its outer side
    foreach {device cell capm right x outer} $spots {
        if {$device eq "xcholdgate" && $sx < 0} continue
        lassign $capm c1 c2 c3 c4
        place $cell $x [expr {1.0 - $c2}]
        set mid [expr {1.0 + ($c4 - $c2) / 2}]
        set inner [expr {$right + 0.6}]
        lassign [nets cmfb $device] topnet bottom
        wire m3 $inner $mid $right $mid 0.6
        wire m3 $inner $mid $inner [dict get $straps [net $bottom]]
        via 2 $inner [dict get $straps [net $bottom]]
        wire m4 $outer $mid [expr {$x + ($c1 + $c3) / 2}] $mid 0.6
        via 3 $outer $mid
        wire m3 $outer $mid $outer [dict get $straps [net $topnet]]
        via 2 $outer [dict get $straps [net $topnet]]
    }
    # the sense resistor in series, joined at alternate ends, its ends on outp and sense at the top
    place $resistor $rx [expr {0.5 - $r2}]
    set ends [dict create]
    foreach contact $pads { dict lappend ends [expr {[lindex $contact 1] > 0 ? "top" : "bottom"}] $contact }
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex [dict get $ends [expr {$k % 2 ? "top" : "bottom"}]] $k] x1 y1 y2
        lassign [lindex [dict get $ends [expr {$k % 2 ? "top" : "bottom"}]] [expr {$k + 1}]] x2
        rect m1 [expr {$rx + $x1}] [expr {0.5 - $r2 + $y1 + 0.06}] [expr {$rx + $x2}] [expr {0.5 - $r2 + $y2 - 0.06}]
    }
    foreach {n k} {outp 0 sense end} {
        lassign [lindex [dict get $ends top] $k] px y1 y2
        set px [expr {$rx + $px}]
        set py [expr {0.5 - $r2 + ($y1 + $y2) / 2}]
        via 1 $px $py
        via 2 $px $py
        wire m3 $px $py $px [dict get $straps [net $n]]
        via 2 $px [dict get $straps [net $n]]
    }
    # ports at the outer end, and the links of dummy and vcmfb between their three straps
    foreach n {vss vdd vcm vbnc pd pdb vcmfb outp dummy holdgate pdlocal holdgateb} k {0 1 2 3 4 5 6 7 8 9 10 11} {
        set x [expr {-$half + 0.6 + 0.8 * $k}]
        set n [net $n]
        set ys [concat {*}[lmap s [list $n g:$n ${n}2] { concat {*}[lmap d [list $straps $upper] { expr {[dict exists $d $s] ? [dict get $d $s] : [continue]} }] }]]
        wire m3 $x [tcl::mathfunc::min {*}$ys] $x [expr {$k < 8 ? $top : [tcl::mathfunc::max {*}$ys]}]
        foreach y $ys { via 2 $x $y }
    }
}
set sx 1
set exchange $pairs
lassign [ring_width pfet_01v8 [expr {[size cmfb xmdummy w] / 2}] [size cmfb xmdummy l] 2 zone] -> w1 w2
rect nwell [expr {0.2 - $pmos}] [expr {$pfloor - 0.2}] [expr {$pmos - 0.2}] [expr {$pfloor + $w2 - $w1 + 0.2}]
foreach {n y} [concat $straps $upper] { rect m2 -$half [expr {$y - 0.2}] $half [expr {$y + 0.2}] }
set extent(cmfb) [list [expr {2 * $half}] $top]
set pin_list(cmfb) {}
foreach n {vss vdd vcm vbnc pd pdb vcmfb outp} k {0 1 2 3 4 5 6 7} {
    set x [expr {-$half + 0.6 + 0.8 * $k}]
    lappend pin_list(cmfb) $n $x $top [swap $n] [expr {-$x}] $top
}
save cmfb
