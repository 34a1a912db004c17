.subckt ota inp inn outp outn vcmfb vbn vbp pd vdd vss

* input pair
* L = 1 for intrinsic gain (A0), W = 20 keeps Vgs near 0.75 V at ss_1v71_m40
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* split tail, 27 um at 4 uA/um is about 105 uA a side at its Vds of 0.34 to 0.51 V
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=2 ad=3.92 as=7.83 pd=27.58 ps=55.16
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=2 ad=3.92 as=7.83 pd=27.58 ps=55.16

* source holds
* In power-down the tails are off, so the sources float and the falling integrating nodes would pull them below vss
* through the pair's gate capacitance. A weak pull-down holds them within a few mV of vss from the start of the discharge.
xhold1 sp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 5 uA at tt, 1 fF on the source
xhold2 sn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* degeneration, about 1 kohm at tt for Gm = 0.32 mS
xrdeg sp sn vss sky130_fd_pr__res_high_po_1p41 l=3.26

* The antiparallel pair across the degeneration gives a phase lead that cancels most of the lag of the pair's Cgs.
xclead1 sp sn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclead2 sn sp sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* fixed loads, 40 um at 2 uA/um is 74% of the tail
xf1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xf2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* controlled loads, 14 um is 26% of the tail for the CMFB to trim
xc1 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xc2 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

.ends
