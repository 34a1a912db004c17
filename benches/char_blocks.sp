fleet-biquad characterisation of the blocks around the unit transconductor
.include $ROOT/circuit/cmfb.spice
.include $ROOT/circuit/buffer.spice
.include $ROOT/circuit/trim.spice
.param vcm={0.64*vdd}
vdd vdd 0 {vdd}

* bias lines
* diode references at the densities of the bias convention, 4 uA/um for NMOS sources at 0.5 um
ibias_n vdd nbias 20u
xbias_n nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode sense of one node
vsense_p sense_p 0 dc {vcm} ac 0.5
vsense_n sense_n 0 dc {vcm} ac -0.5
vcmref cmref 0 {vcm}
xcmfb sense_p sense_n cmref nbias cmfb_out 0 vdd vdd 0 cmfb

* buffer into the sampling load
vbuffer_in buffer_in 0 dc {vcm} ac 1
xbuffer buffer_in buffer_out nbias 0 vdd 0 buffer
xwell buffer_out vdd buffer_well
cwell buffer_out vdd 8.97f
xsample buffer_out vdd sample 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold sample 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* two MIM sizes for the area and perimeter terms
vmim_small mim_small 0 dc 0 ac 1
xmim_small mim_small 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vmim_large mim_large 0 dc 0 ac 1
xmim_large mim_large 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trim array with 20 um units and 4 um switches
.param code=0
vtrim_p trim_p 0 dc {vcm} ac 0.5
vtrim_n trim_n 0 dc {vcm} ac -0.5
vtrim0 trim0 0 {vdd*code}
xtrim trim_p trim_n trim0 0 0 0 vdd 0 trim cunit_w=20 cunit_l=20 switch_w=4

.control
set num_threads=1
op
ac lin 1 1e8 1e8
let omega = 2*pi*1e8
let sense = -i(vsense_p)
let cmfb_gsense = real(sense)
let cmfb_csense = imag(sense)/omega
let buffer_cin = -imag(i(vbuffer_in))/omega
let small = -imag(i(vmim_small))/omega
let large = -imag(i(vmim_large))/omega
let mim_perimeter = (large - 9*small)/(4*30 - 9*4*10)
let mim_area = (small - 4*10*mim_perimeter)/100
let trim_off = imag(-i(vtrim_p))/omega
let trim_off_per_switch_width = trim_off/4
let off_admittance = -i(vtrim_p)
print cmfb_gsense cmfb_csense buffer_cin mim_area mim_perimeter trim_off_per_switch_width
alterparam code = 1
reset
ac lin 1 1e8 1e8
let bit = -i(vtrim_p) - ac1.off_admittance
let switch_ron_width = 4*(real(1/bit))
print switch_ron_width
ac dec 40 1e6 1e10
let buffer_db = db(v(buffer_out))
meas ac buffer_low find buffer_db at=1e6
let buffer_gain = 10^(buffer_low/20)
let buffer_relative = buffer_db - buffer_low
meas ac buffer_pole when buffer_relative = -3.0103
print buffer_gain
.endc
.end
