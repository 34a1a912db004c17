.subckt bias iref en vbn vbnc vbnb vbp vcm pd parked pdb sleep vdd vss

* enable buffer
* Power-down is entered in three steps. sleep follows en at once and turns every trim bit on, so every trim switch
* node sits on its pull-downs. run then ramps down and closes the reference switch, so the tails, the loads and the
* CMFB tails fall together from one reference with the CMFBs still working. Only once run has crossed the park
* inverter's threshold do the clamps take the bias lines to the rails and discharge the integrating nodes.
* At wake run rises at once, and the order of the release is as before.
xenn sleep en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the en pin
xenp sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in power-down, so its leakage does not count
* A pfet that is off in power-down is never drawn at l=0.15, which leaks about 50 nA/um at ff and 85 C against under 1 pA/um at l=0.35.
xrunp run sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the ramp within a few ns at wake
xrunfast runstop sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes run down quickly to a pfet threshold, where the reference switch still conducts
xrunstop run runstop runstop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunn run sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 uA at tt, the ramp's slope through the reference's collapse
xcrun run vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
* The weak pfet rises into the capacitor only once the strong nfet has let go, so park follows the reference's collapse.
xparkp park run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 uA
xparkn park run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpark park vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF
* park also waits for vbn to fall under an nfet threshold, so the tails have stopped at every corner
xparktails park vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn pdb park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp pdb park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference input
* The switch opens the sources of the reference and its mirrors, where it has the whole supply as gate drive; a series
* switch at the pin sat at 0.8 V and kept 12 mV of overdrive at ss. In power-down the pin rises to its source's
* compliance and draws no current, and the mirror gates follow it with no path to vss.
xrefc iref vcasn nrefc vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same finger and density as the reference
xref nrefc iref nsource vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA at 4 uA/um, unit finger of the nmos mirror
xiswitch nsource run vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long, so the reference falls over the ramp's last few hundred mV, not at its threshold

* cascode gate bias
* The reference and line diodes sit at the drain voltage of a tail (about 0.45 V) rather than at their own gate voltage, which would cost 4% of current.
xrcastop vdd vcasn vss sky130_fd_pr__res_high_po_0p35 l=170 $ about 3 uA, rising with vdd so the drain voltage follows the tails
xcasdiode vcasn vcasn ncasr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the cascode gate-source voltage, body at the same source level
xrcas ncasr ncass vss sky130_fd_pr__res_high_po_0p35 l=125 $ 126 kohm sets the mirror drains to 0.36, 0.42 and 0.47 V at ss, tt, ff, near the tails at 1.1 V input
xcasswitch ncass pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks for the pmos diodes
* No cascode: vbp and vpm sit 0.37 to 0.74 V above vss, too low for a cascode on a sink that needs 0.13 V.
xsinkp1 vbp iref nsource vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 uA into the vbp diode
xsinkp2 vbp iref nsource vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkm vpm iref nsource vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA into the pmos master

* vbp diode
xdiodep ndiodep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA/um, a 20 um finger runs within 1.1% of the 40 um loads
* The cascode gate is vss because the pfet needs 1.2 to 1.35 V of gate drive at 2 uA/um. A fourfold width keeps the diode at 0.39 to 0.71 V source-drain.
xdiodepc1 vbp vss ndiodep vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiodepc2 vbp vss ndiodep vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiodepc3 vbp vss ndiodep vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiodepc4 vbp vss ndiodep vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos master
xmaster1 nmaster vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA, enough to pull vpm down in 20 ns
xmaster2 nmaster vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmasterc1 vpm vss nmaster vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the width, as on every pmos cascode of this mirror
xmasterc2 vpm vss nmaster vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbn line
xsourcen1 nsourcen vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 uA, slews the tail gates in about 30 ns
xsourcen2 nsourcen vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsourcen3 nsourcen vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsourcen4 nsourcen vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsourcenc1 vbn vss nsourcen vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsourcenc2 vbn vss nsourcen vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsourcenc3 vbn vss nsourcen vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsourcenc4 vbn vss nsourcen vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdioden ndioden vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 uA/um on a 10 um finger, within 1.4% of a 26 um tail
xdiodenc vbn vcasn ndioden vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbnb line
xsourceb1 nsourceb vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA, its own diode keeps sampling kick off vbn
xsourceb2 nsourceb vpm vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsourcebc1 vbnb vss nsourceb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsourcebc2 vbnb vss nsourceb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiodeb ndiodeb vbnb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 uA/um, the density of the buffer sinks
xdiodebc vbnb vcasn ndiodeb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbnc line
* The cmfb tails draw no gate current, so vbnc is vbn behind a resistor that keeps their kick off the transconductor tails.
xrfilterc vbn vbnc vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, 5 ns with the cmfb tail gates

* load release
* The loads stay off until the tails conduct, or else the integrating nodes run to vdd at wake and overshoot
* back down, forward-biasing the trim switch junctions. vbp is released once vbn nears its final level.
xholdp hold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loads off from power-down
* During power-down entry the source is cut off, since near the end of the reference's collapse its leakage could
* win and turn the loads off before the tails.
xtailenable ntailsource sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xtailsource hold vpm ntailsource vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 uA, a narrow finger of the master
xtailsense hold vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 5.5 uA at the final vbn against the source's 2.4 uA
xreleasep release hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xreleasen release hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp slew boost
* Without it vbp takes 160 ns at ss, because the 40 uA sink alone must move 7 pF by 1.3 V. A replica of the loads ends the boost once it conducts.
xdetect detect vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trips at 0.28 uA/um, 14% of the final 2 uA/um
xdetsink detect iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.7 uA
xnorp1 nnor detect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp2 nnor2 hold nnor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorp3 boost expired nnor2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn1 boost detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 boost hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn3 boost expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboost vbp boost vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ a few hundred uA, long so the current spreads less over corners

* node release
* The integrating nodes stay clamped, and the outputs held, until the boost has brought the loads to conduction:
* the boost's fast edge on vbp couples through the loads' gate-drain capacitance and would pull free nodes below vss.
* pd = not ((detect or expired) and release)
xreadyp1 nready1 detect vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyp2 nready expired nready1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyn1 nready detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreadyn2 nready expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreadyip ready nready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xreadyin ready nready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandp1 pd ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down
xnandp2 pd release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in power-down
xnandn1 pd ready nnand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the node and output clamps in a few ns
xnandn2 nnand release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output hold
* parked follows pd down at once but rises late, so the buffers' holds pull the outputs down once the followers
* are off and cannot kick node 3 through their gate capacitance.
xpdinvp pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xpdinvn pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkedp parked pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA, so parked rises well after node 3 is down
xparkedn parked pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcparked parked vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF

* boost timer
* Once it expires the boost is off whatever the detector says, so the loop is open in steady state and the
* operating point cannot settle with the boost on.
xtimerp timer release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the timer until the loads are released
xtimern timer iref nsource vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1.7 uA, as the detector's sink; switched, since the timer is precharged in power-down
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF falls 1 V in about 120 ns, well after the detector ends the boost (25 ns)
xexpp expired timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, so not at l=0.15
xexpn expired timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode reference
xdivswitch ndivtop park vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ on-resistance under 1% of the upper leg
xrtop1 ndivtop nd1 vss sky130_fd_pr__res_high_po_0p35 l=16 $ 5 of 14 equal units give the 0.64 ratio, about 7 uA
xrtop2 nd1 nd2 vss sky130_fd_pr__res_high_po_0p35 l=16
xrtop3 nd2 nd3 vss sky130_fd_pr__res_high_po_0p35 l=16
xrtop4 nd3 nd4 vss sky130_fd_pr__res_high_po_0p35 l=16
xrtop5 nd4 vcm vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot1 vcm nd6 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot2 nd6 nd7 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot3 nd7 nd8 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot4 nd8 nd9 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot5 nd9 nd10 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot6 nd10 nd11 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot7 nd11 nd12 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot8 nd12 nd13 vss sky130_fd_pr__res_high_po_0p35 l=16
xrbot9 nd13 vss vss sky130_fd_pr__res_high_po_0p35 l=16
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 0.25 pF with 58 kohm, the same 15 ns as before the divider was halved

* power-down clamps
xclampn vbn park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampb vbnb park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampc vbnc park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampcm vcm park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampdet detect park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ arms the boost for the next wake
xclampp vbp release vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ returns 7 pF to vdd within tens of ns, and holds the loads off at wake
xclampm vpm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcasn is held at vdd, not vss, so the cascodes conduct as soon as iref arrives and the reference cannot lift the pin.
xclampcas vcasn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
