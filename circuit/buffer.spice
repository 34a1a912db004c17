.subckt buffer in out vbnb pd vdd vss
* follower
* lvt keeps the output near 0.42 V at ss, so the sink stays saturated under the swing
* body tied to source in an isolated p-well, for a gain near 0.98 instead of 0.8
* 0.3 um length, because at 0.15 um the output conductance cut the gain to 0.90 at ff
xfollower1 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollower2 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollower3 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollower4 vdd in out out sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink
* 75 um at 4 uA/um gives 300 uA, which puts the output pole near 930 MHz into 0.5 pF and the switch
xsink out vbnb vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58

* power-down hold
* The gate and the sink are both off in power-down, so without it the sampling clock pumps the output.
xhold out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 kohm settles a clock kick in 0.1 ns, 0.3 fF of drain on the output

* well junctions
* Each junction is the kit diode's own depletion charge, from the capacitance parameters of
* sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn (libs.tech/combined/continuous/models_diodes.spice)
* and the corner's sw_pw_dnw_cj and sw_dnw_sub_cj. The kit diodes themselves stalled the wake transient.
* Above half the built-in potential the charge goes on linearly, as in the kit's diode (fc = 0.5).
.func depletion(v, c0, pb, m) {c0*pb/(1-m)*(1-(1-min(v,0.5*pb)/pb)**(1-m)) + c0/0.5**m*max(v-0.5*pb,0)}
* the kit's temperature terms (tlevc = 1, tref = 30 C): cta 0.0016157, ctp 0.0008, tpb 0.0025003, tphp 0.001675
.func junction(v, area, perim, cj, mj, pb, cjsw, mjsw, php) {depletion(v, area*1e-12*cj*(1+0.0016157*(temper-30)), pb-0.0025003*(temper-30), mj)
+ + depletion(v, perim*1e-6*cjsw*(1+0.0008*(temper-30)), php-0.001675*(temper-30), mjsw)}
* the isolated p-well holds the four fingers and the source tap, 17 x 9 um inside the n-well ring
cwell out vdd Q='junction(V(out,vdd), 153, 52, sw_pw_dnw_cj, 0.33982, 0.58758, 3.743e-10*sw_func_pw_dnw_cj, 0.23357, 0.5348)' $ 54 fF at 1.25 V reverse, tt
* the deep n-well under it and the ring, 20 x 12 um, sits at vdd
cdnwell vss vdd Q='junction(V(vss,vdd), 240, 64, sw_dnw_sub_cj, 0.49, 0.5348, 8.1664e-10*sw_func_dnw_sub_cj, 0.20024, 0.5348)' $ 48 fF at 1.8 V reverse, tt
.ends buffer
