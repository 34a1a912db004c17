* a netlist as sign-off writes it for the model bench: a schematic block, then a small core in the form that Magic extracts
.subckt ota inp inn outp outn vcmfb vbn vbp vdd vss
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends ota

.subckt biquad inp inn n2p n2n t0 t1 t2 vbn vbnc vbp vcm pd pdb vdd vss
X0 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 n1p xtrim1_a0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 n1n xtrim1_b0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 n1p n1n 10f
C1 n1p vss 8f
C2 n1n vss 8f
C3 n1p xtrim1_a0 3f
C4 n1n xtrim1_b0 3f
C5 n1p xtrim1_a2 12f
C6 n1n
+ xtrim1_b2 12f
C7 xtrim1_a0 vss 5f
C8 xtrim1_b0 vss 7f
C9 xtrim1_a0 xtrim1_b0 1f
C10 xtrim1_a2 t2 4f
C11 n2p n2n 2f
C12 n2p vss 6f
C13 n2n vss 2f
.ends biquad
