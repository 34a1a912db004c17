.subckt buffer in out vbnb vdd vss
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
.ends buffer
