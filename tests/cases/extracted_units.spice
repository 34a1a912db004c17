* two units' source nodes in the form Magic extracts, one named by its unit and one left unnamed
.subckt core n1p n1n n2p n2n vss
X0 xgm11_1_sp xgm11_1_sn vss sky130_fd_pr__res_high_po_1p41 l=3.26
X1 net_1_2_3 net_4_5_6 vss sky130_fd_pr__res_high_po_1p41 l=3.26
C0 xgm11_1_sp vss 20f
C1 xgm11_1_sn vss 19.5f
C2 xgm11_1_sp xgm11_1_sn 2f
C3 net_1_2_3 vss 20.2f
C4 net_4_5_6 vss 19.8f
C5 net_1_2_3 net_4_5_6 2f
C6 n1p n1n 1f
C7 n1p vss 5f
C8 n1n vss 5f
C9 n2p n2n 1f
C10 n2p vss 4f
C11 n2n vss 4f
.ends
