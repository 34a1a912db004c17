fleet-biquad output buffers settling into the sampling load
.include ../circuit/buffer.spice
vdd vdd 0 {vdd}

* reference current
* one PMOS mirror on the PHY's own supply feeds both bias blocks, as in the filter's fixture
vphy phy 0 1.8
iphy mirror 0 20u
xphy_diode mirror mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphy_loaded iref_loaded mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphy_free iref_free mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven en_source 0 {vdd}
ren en_source en 200

* bias
* Each pair has its own bias block, so the loaded pair's kick on vbnb never reaches the reference pair.
xbias_loaded iref_loaded en vbn_loaded vbnc_loaded vbnb_loaded vbp_loaded vcm_loaded pd_loaded parked_loaded pdb_loaded sleep_loaded vdd 0 bias
xbias_free iref_free en vbn_free vbnc_free vbnb_free vbp_free vcm_free pd_free parked_free pdb_free sleep_free vdd 0 bias

* node 3
* Each pair is fed through node 3's own differential impedance, as an AC run of the filter measures it at the
* design code: 1.5 kohm and 1.0 pF a side at tt (1.41 to 1.52 kohm and 0.92 to 1.19 pF over the corners). It sets
* how far the switch's kick through the follower moves the input. The common mode is node 3's, which its CMFB
* holds near 0.607 vdd at every corner, 50 to 70 mV under the reference.
.param common={0.607*vdd} amplitude=0.075
vtone_p tone_p 0 dc {common} ac 0.5 sin({common} {amplitude} 20e6)
vtone_n tone_n 0 dc {common} ac -0.5 sin({common} {-amplitude} 20e6)
rnode_loaded_p tone_p in_loaded_p 1.5k
rnode_loaded_n tone_n in_loaded_n 1.5k
cnode_loaded_p in_loaded_p 0 1p
cnode_loaded_n in_loaded_n 0 1p
rnode_free_p tone_p in_free_p 1.5k
rnode_free_n tone_n in_free_n 1.5k
cnode_free_p in_free_p 0 1p
cnode_free_n in_free_n 0 1p

* buffer pairs
xloaded in_loaded_p in_loaded_n loaded_p loaded_n vbnb_loaded pd_loaded vdd 0 buffers
xwell_loaded_p loaded_p vdd buffer_well
xwell_loaded_n loaded_n vdd buffer_well
xfree in_free_p in_free_n free_p free_n vbnb_free pd_free vdd 0 buffers
xwell_free_p free_p vdd buffer_well
xwell_free_n free_n vdd buffer_well

* ADC sampling load
* 400 MHz clock with 50 ps edges, tracking for 1.2 ns
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
xsample_p loaded_p clock sample_p 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsample_n loaded_n clock sample_n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold_p sample_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold_n sample_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
* the tone is scaled from a short AC run so that the unloaded outputs carry 300 mVppd
ac lin 1 20e6 20e6
let gain = mag(v(free_p) - v(free_n))
let scaled = 0.3/4/gain
alterparam amplitude = $&scaled
reset
* 50 ns to settle, then three periods of the tone
save v(sample_p) v(sample_n) v(free_p) v(free_n) v(clock)
tran 10p 200n 0 10p
wrdata settling.txt v(sample_p) v(sample_n) v(free_p) v(free_n) v(clock)
.endc
.end
