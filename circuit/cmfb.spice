.subckt cmfb outp outn vcm vbnc vcmfb pd pdb vdd vss
* sense
xrsensep outp sense vss sky130_fd_pr__res_high_po_0p35 l=250 $ about 250 kohm, 2 uS differential load
xrsensen outn sense vss sky130_fd_pr__res_high_po_0p35 l=250 $ about 250 kohm, 2 uS differential load
xcsensep sense outp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 25 fF, keeps the sense node flat past the resistor pole
xcsensen sense outn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 25 fF, top plate on the quiet sense node
* feedforward to vcmfb
* The diode pole on vcmfb (2N load gates) sits near 20 MHz on node 1, below the loop's crossover.
* These capacitors carry the node common mode straight onto vcmfb at high frequency and keep the margin.
xcffp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF keeps 74 deg at N = 8, and more would only load the integrating node
xcffn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, top plate on vcmfb
* error amplifier
xmsense dummy sense tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 6 uA/um at 15 uA
xmref vcmfb vcm tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ diode on the reference side, so a rising node raises vcmfb
xmtail tail vbnc vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 30 uA at 4 uA/um
xmdummy dummy dummy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the diode, so the pair's drains match
xmdiode vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ at half the tail, the density of the controlled loads at tt, so the pair balances with the nodes at vcm
* power-down clamps
* The node pair is discharged by the long pair at a bounded slew, so the trim pull-downs and the units' source
* nodes follow within 0.1 V. The short pair comes on once the sensed common mode is down, whatever the corner's
* discharge time, and holds the nodes through the next wake until pd falls.
xmclampp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 30 uA at tt, 8 mV/ns on node 1's 3.5 pF a side
xmclampn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 30 uA at tt, 8 mV/ns on node 1's 3.5 pF a side
xmholdp outp holdgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node at vss against the tails at wake, small drain load
xmholdn outn holdgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node at vss against the tails at wake, small drain load
xmpdinvp pdlocal pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xmpdinvn pdlocal pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Once holdgate is up the sensing path is cut, so the loads lifting the node at wake cannot release the hold.
xmholdset holdgate pdlocal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA, loses to the sensing nfet until the node is down
xmholdsense holdgate sense nholdsense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdlatch nholdsense holdgateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdinvp holdgateb holdgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xmholdinvn holdgateb holdgate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmholdreset holdgate pdlocal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ releases the hold as pd falls
xcholdgate holdgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the hold comes on over tens of ns
xmpark vcmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the controlled loads off
.ends
