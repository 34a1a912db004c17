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
* The kit's p-well to deep n-well diode stalls the transient 30 to 40 ns after enable at tt ('timestep too small'),
* with gear and with a 20 ps step as well, so each junction stands in as its capacitance from the kit's parameters.
* the isolated p-well holds the four fingers and the source tap, 17 x 9 um inside the n-well ring
cwell out vdd 54f $ sky130_fd_pr__model__parasitic__diode_pw2dn at area 153 and perimeter 52, 1.25 V reverse at tt
* the deep n-well under it and the ring, 20 x 12 um, sits at vdd
cdnwell vdd vss 48f $ sky130_fd_pr__model__parasitic__diode_ps2dn at area 240 and perimeter 64, 1.8 V reverse at tt
.ends buffer
