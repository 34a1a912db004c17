.include ../design/filter.spice
.subckt biquad inp inn n1p n1n n2p n2n t0 t1 t2 vbn vbnc vbp vcm pd pdb sleep vdd vss
* input transconductor
* four units set the passband gain near 0 dB with finite A0 and the buffer
xgm01_1 inp inn n1p n1n vcmfb1 vbn vbp pd vdd vss ota
xgm01_2 inp inn n1p n1n vcmfb1 vbn vbp pd vdd vss ota
xgm01_3 inp inn n1p n1n vcmfb1 vbn vbp pd vdd vss ota
xgm01_4 inp inn n1p n1n vcmfb1 vbn vbp pd vdd vss ota

* node 1 damping
xgm11_1 n1p n1n n1n n1p vcmfb1 vbn vbp pd vdd vss ota

* feedback from node 2
* three units against two forward, because node 1 carries eight unit outputs and needs the loop gain for Q = 1
xgm21_1 n2p n2n n1n n1p vcmfb1 vbn vbp pd vdd vss ota
xgm21_2 n2p n2n n1n n1p vcmfb1 vbn vbp pd vdd vss ota
xgm21_3 n2p n2n n1n n1p vcmfb1 vbn vbp pd vdd vss ota

* forward to node 2
xgm12_1 n1p n1n n2p n2n vcmfb2 vbn vbp pd vdd vss ota
xgm12_2 n1p n1n n2p n2n vcmfb2 vbn vbp pd vdd vss ota

* node 2 damping
xgm22_1 n2p n2n n2n n2p vcmfb2 vbn vbp pd vdd vss ota

* node 1
* the pair is drawn in antiparallel so each side sees one top and one bottom plate
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
xtrim1 n1p n1n t0 t1 t2 sleep vdd vss trim cunit_w={trim1_unit_w} cunit_l={trim1_unit_l} switch_w={trim1_switch_w}
xcmfb1 n1p n1n vcm vbnc vcmfb1 pd pdb vdd vss cmfb

* node 2
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}
xtrim2 n2p n2n t0 t1 t2 sleep vdd vss trim cunit_w={trim2_unit_w} cunit_l={trim2_unit_l} switch_w={trim2_switch_w}
xcmfb2 n2p n2n vcm vbnc vcmfb2 pd pdb vdd vss cmfb
.ends biquad
