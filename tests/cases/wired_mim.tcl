# a lone 20.24 um MIM whose plates also meet as plain metal 4 over metal 3, 19 um to its left,
# for tests/test_mim_overlap.py
snap internal
proc u {um} { return [expr {int(round($um * 200.0))}] }
proc paint_rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
cd build/mim
set device [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20.24 l 20.24]
load wired_mim -silent
box values 0 0 0 0
getcell $device child 0 0
select clear
paint_rect metal3 -30 -1 -10.9 1
paint_rect metal4 -30 -1 0 1
box values [u -0.5] [u -0.5] [u 0.5] [u 0.5]
label top c metal4
port make 1
box values [u -29.9] [u -0.05] [u -29.8] [u 0.05]
label bottom c metal3
port make 2
save wired_mim
gds write wired_mim.gds
puts "wired: wired_mim"
quit -noprompt
