* a small core in the form that Magic extracts
.subckt core n1p n1n n2p n2n vss
X0 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 n2p n2n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 n1p n1n 10f
C1 n1p vss 8e-15
C2 n1n vss 12e-15
C3 n1p n2n 4e-15
C4 n2p n2n 2e-15
C5 n2p vss 6e-15
C6 n2n
+ vss 2e-15
X2 n1p xtrim1_a0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C7 n1p xtrim1_a0 20f
C8 n1n xtrim1_g0 4f
.ends
