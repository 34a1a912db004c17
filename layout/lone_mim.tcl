# lone MIM capacitors drawn by the kit's generator, one top cell each, for fleet_biquad.mim_overlap
set build [file normalize build/mim]
cd $build
snap internal
proc u {um} { return [expr {int(round($um * 200.0))}] }
set stream [open sizes.txt]
set sizes [split [string trim [read $stream]] "\n"]
close $stream
foreach line $sizes {
    lassign $line top w l
    set device [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    writeall force $device
    set left 1e9
    set layer ""
    set stream [open $device.mag]
    foreach row [split [read $stream] "\n"] {
        regexp {^<< (\S+) >>} $row -> layer
        if {$layer eq "metal3" && [regexp {^rect (-?\d+)} $row -> x]} { set left [expr {min($left, $x / 200.0)}] }
    }
    close $stream
    load $top -silent
    box values 0 0 0 0
    getcell $device child 0 0
    select clear
    # the bottom plate is labelled on its metal 3 edge, outside the MIM
    set x3 [expr {$left + 0.05}]
    box values [u -0.5] [u -0.5] [u 0.5] [u 0.5]
    label top c metal4
    port make 1
    box values [u [expr {$x3 - 0.05}]] [u -0.05] [u [expr {$x3 + 0.05}]] [u 0.05]
    label bottom c metal3
    port make 2
    save $top
    gds write $top.gds
    puts "lone: $top $w $l"
}
quit -noprompt
