.subckt buffers inp inn outp outn vbnb pd vdd vss
xbufferp inp outp vbnb pd vdd vss buffer
xbuffern inn outn vbnb pd vdd vss buffer
.ends buffers

.subckt buffer in out vbnb pd vdd vss
* follower
* lvt keeps the output near 0.36 V at ss, so the sink stays saturated under the swing
* body tied to source in an isolated p-well, for a gain near 0.98 instead of 0.8
* 0.3 um length, because at 0.15 um the output conductance cut the gain to 0.90 at ff
* four fingers sharing their diffusions, the outer two on the output, as drawn
xfollower1 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.32 as=4.64 pd=16.29 ps=32.58
xfollower2 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.32 as=2.32 pd=16.29 ps=16.29
xfollower3 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.32 as=2.32 pd=16.29 ps=16.29
xfollower4 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.32 as=4.64 pd=16.29 ps=32.58

* sink
* The settling error into the sampling load grows as the sink is cut (3.1 mV at 75 um, 4.9 mV at 37.5 um).
* six fingers of 12.5 um sharing their diffusions, the outer two on vss, as drawn
xsink out vbnb vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 ad=10.88 as=14.5 pd=76.74 ps=102.3 $ 75 um at 4 uA/um runs 320 to 340 uA at its 0.36 to 0.58 V drain

* power-down hold
* The gate and the sink are both off in power-down, so without it the sampling clock pumps the output.
xhold out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 kohm settles a clock kick in 0.1 ns, 0.3 fF of drain on the output
.ends buffer

.subckt buffer_well out vdd
* The follower's p-well to deep n-well junction, which a drawn cell cannot hold. Magic's extraction of the drawn
* pair already carries its area at a fixed 120 aF/um2 (8.97 fF), so this is the kit diode's depletion charge less that
* linear part: with the extracted pair the junction is counted once. The charge is from the capacitance parameters of
* sky130_fd_pr__model__parasitic__diode_pw2dn (libs.tech/combined/continuous/models_diodes.spice) and the corner's
* sw_pw_dnw_cj. The kit diode itself stalled the wake transient.
* Above half the built-in potential the charge goes on linearly, as in the kit's diode (fc = 0.5).
.func depletion(v, c0, pb, m) {c0*pb/(1-m)*(1-(1-min(v,0.5*pb)/pb)**(1-m)) + c0/0.5**m*max(v-0.5*pb,0)}
* the kit's temperature terms (tlevc = 1, tref = 30 C): cta 0.0016157, ctp 0.0008, tpb 0.0025003, tphp 0.001675
.func junction(v, area, perim, cj, mj, pb, cjsw, mjsw, php) {depletion(v, area*1e-12*cj*(1+0.0016157*(temper-30)), pb-0.0025003*(temper-30), mj)
+ + depletion(v, perim*1e-6*cjsw*(1+0.0008*(temper-30)), php-0.001675*(temper-30), mjsw)}
* the isolated p-well inside the n-well ring is 4.17 by 17.93 um
cwell out vdd Q='junction(V(out,vdd), 74.77, 44.2, sw_pw_dnw_cj, 0.33982, 0.58758, 3.743e-10*sw_func_pw_dnw_cj, 0.23357, 0.5348) - 8.97e-15*V(out,vdd)' $ 22.5 fF at 1.32 V reverse, tt, beside Magic's 8.97 fF
.ends buffer_well
