.param unit_w=7.5 unit_l=7.5
.subckt leaf p n vss cunit_w=10 cunit_l=10
xc p a sky130_fd_pr__cap_mim_m3_1 w={cunit_w} l={cunit_l}
xs a n vss vss sky130_fd_pr__nfet_01v8 w={2*cunit_w} l=0.15 ad=1 as=1 pd=1 ps=1 $ switch
.ends
.subckt top p n vss
xleaf p n vss leaf cunit_w={unit_w} cunit_l={unit_l}
xr p n vss sky130_fd_pr__res_high_po_0p35 l=25
.ends
