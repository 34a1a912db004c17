.include ../design/filter.spice
.subckt first_order inp inn n3p n3n t0 t1 t2 vbn vbnc vbp vcm pd pdb vdd vss
* forward from node 2
xgm03_1 inp inn n3p n3n vcmfb3 vbn vbp vdd vss ota

* damping
xgm33_1 n3p n3n n3n n3p vcmfb3 vbn vbp vdd vss ota

* node 3
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w={c3_w} l={c3_l}
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w={c3_w} l={c3_l}
xtrim3 n3p n3n t0 t1 t2 vdd vss trim cunit_w={trim3_unit_w} cunit_l={trim3_unit_l} switch_w={trim3_switch_w}
xcmfb3 n3p n3n vcm vbnc vcmfb3 pd pdb vdd vss cmfb
cwire_n3p n3p vss {wire_node}
cwire_n3n n3n vss {wire_node}
.ends first_order
