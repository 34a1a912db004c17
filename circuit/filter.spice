.include ota.spice
.include cmfb.spice
.include trim.spice
.include bias.spice
.include buffer.spice
.include biquad.spice
.include first_order.spice
.subckt filter inp inn outp outn en trim0 trim1 trim2 iref vdd vss
xbias iref en vbn vbnc vbnb vbp vcm pd parked pdb sleep vdd vss bias
xbiquad inp inn n1p n1n n2p n2n trim0 trim1 trim2 vbn vbnc vbp vcm pd pdb sleep vdd vss biquad
xfirst n2p n2n n1p n1n n3p n3n trim0 trim1 trim2 vbn vbnc vbp vcm pd pdb sleep vdd vss first_order
xbuffers n3p n3n outp outn vbnb parked vdd vss buffers

* follower wells
* The drawn pair's extraction carries the linear part of each well junction, so the schematic adds it here.
xwellp outp vdd buffer_well
xwelln outn vdd buffer_well
cwell_outp outp vdd 8.97f
cwell_outn outn vdd 8.97f

* estimated wire loads
* bias lines run the length of the unit row, about 400 um of metal 2 each
cwire_vbn vbn vss 40f
cwire_vbp vbp vss 40f
cwire_vbnc vbnc vss 30f
cwire_vbnb vbnb vss 20f
cwire_vcm vcm vss 30f
* the node 2 pair crosses from the biquad core to the first-order cell
cwire_n2p n2p vss 15f
cwire_n2n n2n vss 15f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends filter
