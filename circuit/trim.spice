.subckt trim p n t0 t1 t2 sleep vdd vss cunit_w=10 cunit_l=10 switch_w=2
* bit gates
* A nor with sleep and an inverter a bit: in power-down every bit is on, so every switch node sits on its
* pull-downs before the integrating nodes are discharged, and at wake sleep falls while the nodes are still clamped.
xnor0a nor0 t0 nor0m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, so each is twice as wide
xnor0b nor0m sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor0c nor0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor0d nor0 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0a g0 nor0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so an open bit closes over tens of ns at power-down and its charge moves through the pull-downs gently
xinv0b g0 nor0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1a nor1 t1 nor1m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor1b nor1m sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor1c nor1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor1d nor1 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1a g1 nor1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1b g1 nor1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2a nor2 t2 nor2m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2b nor2m sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnor2c nor2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor2d nor2 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2a g2 nor2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2b g2 nor2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0
* each bit is a capacitor from each side to a switch between the sides, so the common-mode load stays the same at every code
* bottom plates face the switch, to keep their larger parasitic off the integrating node
* Every capacitor is a half unit, two to a side on bit 0, so each bit can be drawn common-centroid with its twin.
xc0p1 p a0 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc0p2 p a0 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc0n1 n b0 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc0n2 n b0 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs0 a0 g0 b0 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
* pull-downs define the switch's level, since the switch sits at the differential virtual ground
* At l = 0.5 each carries its bit's share of the nodes' discharge into power-down within 0.1 V, and holds the on-state
* switch nodes while the integrating nodes fall at wake (l = 4 let them reach -0.11 V).
xd0a a0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0b b0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xc1p1 p a1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1p2 p a1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1p3 p a1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1p4 p a1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1n1 n b1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1n2 n b1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1n3 n b1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc1n4 n b1 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs1a a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs1b a1 g1 b1 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xd1a a1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1b b1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xc2p1 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p2 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p3 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p4 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p5 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p6 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p7 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2p8 p a2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n1 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n2 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n3 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n4 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n5 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n6 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n7 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xc2n8 n b2 sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs2a a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs2b a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs2c a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xs2d a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 ad={0.29*switch_w} as={0.29*switch_w} pd={2*switch_w+0.58} ps={2*switch_w+0.58}
xd2a a2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2b b2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim
