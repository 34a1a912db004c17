* a flat core with one controlled load on each side of each node, in the form that Magic extracts
.subckt biquad n1p n1n n2p n2n vdd vss
X0 n1p vcmfb1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=1
X1 vdd vcmfb1 n1n vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=1
X2 vcmfb1 vcmfb1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.5 l=1
X3 n2p vcmfb2 vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=1
X4 n2n vcmfb2
+ vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=1
X5 n1p vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
C0 vcmfb1 vss 1f
.ends
