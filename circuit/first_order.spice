.include ../design/filter.spice
.subckt first_order inp inn n1p n1n n3p n3n t0 t1 t2 vbn vbnc vbp vcm pd pdb sleep vdd vss
* forward from node 2
xgm03_1 inp inn n3p n3n vcmfb3 vbn vbp pd vdd vss ota

* damping
xgm33_1 n3p n3n n3n n3p vcmfb3 vbn vbp pd vdd vss ota

* node 3
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w={c3_w} l={c3_l}
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w={c3_w} l={c3_l}
xtrim3 n3p n3n t0 t1 t2 sleep vdd vss trim cunit_w={trim3_unit_w} cunit_l={trim3_unit_l} switch_w={trim3_switch_w}
xcmfb3 n3p n3n vcm vbnc vcmfb3 pd3 pdb vdd vss cmfb

* start-up catch on node 2
* Node 2's tails conduct only once node 1 is up, so at wake its loads would run it to vdd. Until both sides of
* node 1 have passed a threshold, a pair pulls node 2 down wherever its common mode rises past a level a little
* under vcm, and node 1 comes up under its own CMFB. The catch ends on node 1's level, so nothing releases after
* the output has settled, and in operation it leaves only its devices' capacitance on node 2.
xcatchp inp inp catchsource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with its twin twice the reference, so it holds node 2 below vcm
xcatchn inn inn catchsource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with its twin twice the reference, so it holds node 2 below vcm
xcatchref vdd vcm catchsource vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ at twice the pair's density
xcatchtail catchsource vbn catchtail vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 640 uA, above node 2's whole excess at release
xcatchswitch catchtail catching vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcatchset catching pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arms the catch in power-down, once the reference has collapsed
xcatchload catching vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 uA once the loads conduct
xcatchend1 catching n1p ncatchend vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ node 1 up once both sides pass a threshold
xcatchend2 ncatchend n1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node 3 release
* Node 3 stays clamped until both sides of node 2 conduct, so its forward units are on when it rises and do
* not pull it back down through 0.6 V after a first jump.
xlowp low vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 uA once the loads conduct
xlowset low pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets low in power-down
xlown1 low inp nlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ node 2 up once both sides pass a threshold
xlown2 nlow inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pd3 = pd or low
xorp1 nor3a pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xorp2 nor3 low nor3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorn1 nor3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xorn2 nor3 low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3p pd3 nor3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down
xpd3n pd3 nor3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_n3p n3p vss {wire_node}
cwire_n3n n3n vss {wire_node}
.ends first_order
