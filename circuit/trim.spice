.subckt trim p n t0 t1 t2 vdd vss cunit_w=10 cunit_l=10 switch_w=2
* bit buffers
* two minimum inverters a bit restore the pin's edge and keep the polarity of the code
xinv0a t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv0b t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0c g0 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv0d g0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1a t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv1b t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1c g1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv1d g1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2a t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv2b t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2c g2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv2d g2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0
* each bit is a capacitor from each side to a switch between the sides, so the common-mode load stays the same at every code
* bottom plates face the switch, to keep their larger parasitic off the integrating node
xc0p p a0 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc0n n b0 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
* pull-downs define the switch's level, since the switch sits at the differential virtual ground
* At l = 1 they hold the on-state switch nodes above -0.1 V while the integrating nodes fall at wake; l = 4 let them reach -0.11 V.
xd0a a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0b b0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1
xc1p1 p a1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1p2 p a1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1n1 n b1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1n2 n b1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs1a a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs1b a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xd1a a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1b b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2
xc2p1 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p2 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p3 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p4 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n1 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n2 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n3 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n4 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs2a a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs2b a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs2c a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs2d a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xd2a a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2b b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trim
