* a small core in the form that Magic extracts, with its differential nets' wiring side by side
.subckt core n1p n1n n2p n2n vss vdd
X0 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 n1p xtrim1_a0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 n1n xtrim1_b0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 n1p vss 100f
C1 n1n vss 101.5f
C2 n1p n2p 3f
C3 n1n n2n 3.5f
C4 n1p n2n 0.4f
C5 n2p vss 20f
C6 n2n vss 20f
C7 xtrim1_a0 vss 12f
C8 xtrim1_b0 vss 14f
C9 n1p net_12_3_4 2f
C10 n1n net_n12_3_4 2.5f
C11 n2p vdd 5f
.ends
