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
xmsense dummy sense tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 uA/um at 25 uA, for the overdrive that keeps the pair 60 mV out of triode at ss
xmref vcmfb vcm tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ diode on the reference side, so a rising node raises vcmfb
xmtail tail vbnc vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 50 uA at 4 uA/um
xmdummy dummy dummy vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=1 ad=5.08 as=5.08 pd=35.58 ps=35.58 $ as the diode, so the pair's drains match
xmdiode vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=17.5 l=1 ad=5.08 as=5.08 pd=35.58 ps=35.58 $ 1.43 uA/um at 25 uA lifts vcmfb and the pair's drains; the nodes settle 50 to 65 mV under vcm
* power-down clamps
xmclampp outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node at vss, small drain load
xmclampn outn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node at vss, small drain load
xmpark vcmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the controlled loads off
.ends
