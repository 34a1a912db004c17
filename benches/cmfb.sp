fleet-biquad common-mode loop gain of each integrating node at trim codes 0 and 7
.include ../circuit/filter.spice
* Each node is built from the filter's own cells with the loop broken at its CMFB output. Units whose
* other terminals sit on another node see that node held at the reference, as its own CMFB holds it.
* A servo in series with each break holds the node's common mode on the reference at DC and is open from
* far below the band, so a loop of the wrong polarity is still measured at its intended operating point
* rather than latched at a rail. Its DC gain is 1000, not more: at 1e9 the operating point found a node at the
* rail with the servo at 5e8 V.
vdd vdd 0 {vdd}
vphy phy 0 1.8
iphy mirror 0 20u
xphy_diode mirror mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven en_source 0 {vdd}
ren en_source en 200
vinput input 0 1.1
.param code=0
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim0 trim0_source trim0 200
rtrim1 trim1_source trim1 200
rtrim2 trim2_source trim2 200

* node 1
xphy_out1 iref1 mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias1 iref1 en vbn1 vbnc1 vbnb1 vbp1 vcm1 pd1 parked1 pdb1 sleep1 vdd 0 bias
ehold1 hold1 0 vcm1 0 1
xnode1_gm01_1 input input n1p n1n load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm01_2 input input n1p n1n load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm01_3 input input n1p n1n load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm01_4 input input n1p n1n load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm11_1 n1p n1n n1n n1p load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm21_1 hold1 hold1 n1n n1p load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm21_2 hold1 hold1 n1n n1p load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm21_3 hold1 hold1 n1n n1p load1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm12_1 n1p n1n hold1 hold1 vcmfb_held1 vbn1 vbp1 pd1 vdd 0 ota
xnode1_gm12_2 n1p n1n hold1 hold1 vcmfb_held1 vbn1 vbp1 pd1 vdd 0 ota
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
xtrim1 n1p n1n trim0 trim1 trim2 sleep1 vdd 0 trim cunit_w={trim1_unit_w} cunit_l={trim1_unit_l} switch_w={trim1_switch_w}
xcmfb1 n1p n1n vcm1 vbnc1 vcmfb1 pd1 pdb1 vdd 0 cmfb
cwire_n1p n1p 0 {wire_node}
cwire_n1n n1n 0 {wire_node}
* loop break between the CMFB output and the loads it drives
vprobe1 load1 held1 dc 0 ac 0
eservo1 held1 vcmfb1 servo1 0 1
bservo1 0 servo1 i=1e-3*((v(n1p)+v(n1n))/2-v(vcm1))
rservo1 servo1 0 1e6
cservo1 servo1 0 1
iprobe1 0 vcmfb1 dc 0 ac 0
xheld_cmfb1 hold1 hold1 vcm1 vbnc1 vcmfb_held1 pd1 pdb1 vdd 0 cmfb

* node 2
xphy_out2 iref2 mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias2 iref2 en vbn2 vbnc2 vbnb2 vbp2 vcm2 pd2 parked2 pdb2 sleep2 vdd 0 bias
ehold2 hold2 0 vcm2 0 1
xnode2_gm12_1 hold2 hold2 n2p n2n load2 vbn2 vbp2 pd2 vdd 0 ota
xnode2_gm12_2 hold2 hold2 n2p n2n load2 vbn2 vbp2 pd2 vdd 0 ota
xnode2_gm22_1 n2p n2n n2n n2p load2 vbn2 vbp2 pd2 vdd 0 ota
xnode2_gm21_1 n2p n2n hold2 hold2 vcmfb_held2 vbn2 vbp2 pd2 vdd 0 ota
xnode2_gm21_2 n2p n2n hold2 hold2 vcmfb_held2 vbn2 vbp2 pd2 vdd 0 ota
xnode2_gm21_3 n2p n2n hold2 hold2 vcmfb_held2 vbn2 vbp2 pd2 vdd 0 ota
xnode2_gm03_1 n2p n2n hold2 hold2 vcmfb_held2 vbn2 vbp2 pd2 vdd 0 ota
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}
xtrim2 n2p n2n trim0 trim1 trim2 sleep2 vdd 0 trim cunit_w={trim2_unit_w} cunit_l={trim2_unit_l} switch_w={trim2_switch_w}
xcmfb2 n2p n2n vcm2 vbnc2 vcmfb2 pd2 pdb2 vdd 0 cmfb
cwire_n2p n2p 0 {wire_node}
cwire_n2n n2n 0 {wire_node}
* loop break between the CMFB output and the loads it drives
vprobe2 load2 held2 dc 0 ac 0
eservo2 held2 vcmfb2 servo2 0 1
bservo2 0 servo2 i=1e-3*((v(n2p)+v(n2n))/2-v(vcm2))
rservo2 servo2 0 1e6
cservo2 servo2 0 1
iprobe2 0 vcmfb2 dc 0 ac 0
xheld_cmfb2 hold2 hold2 vcm2 vbnc2 vcmfb_held2 pd2 pdb2 vdd 0 cmfb

* node 3
xphy_out3 iref3 mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias3 iref3 en vbn3 vbnc3 vbnb3 vbp3 vcm3 pd3 parked3 pdb3 sleep3 vdd 0 bias
ehold3 hold3 0 vcm3 0 1
xnode3_gm03_1 hold3 hold3 n3p n3n load3 vbn3 vbp3 pd3 vdd 0 ota
xnode3_gm33_1 n3p n3n n3n n3p load3 vbn3 vbp3 pd3 vdd 0 ota
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w={c3_w} l={c3_l}
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w={c3_w} l={c3_l}
xtrim3 n3p n3n trim0 trim1 trim2 sleep3 vdd 0 trim cunit_w={trim3_unit_w} cunit_l={trim3_unit_l} switch_w={trim3_switch_w}
xcmfb3 n3p n3n vcm3 vbnc3 vcmfb3 pd3 pdb3 vdd 0 cmfb
cwire_n3p n3p 0 {wire_node}
cwire_n3n n3n 0 {wire_node}
* loop break between the CMFB output and the loads it drives
vprobe3 load3 held3 dc 0 ac 0
eservo3 held3 vcmfb3 servo3 0 1
bservo3 0 servo3 i=1e-3*((v(n3p)+v(n3n))/2-v(vcm3))
rservo3 servo3 0 1e6
cservo3 servo3 0 1
iprobe3 0 vcmfb3 dc 0 ac 0
xbuffers n3p n3n outp outn vbnb3 pd3 vdd 0 buffers
xwellp outp vdd buffer_well
xwelln outn vdd buffer_well
cwell_outp outp vdd 8.97f
cwell_outn outn vdd 8.97f
xsample_p outp vdd sample_p 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsample_n outn vdd sample_n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold_p sample_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold_n sample_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Middlebrook's double injection: a voltage run, then a current run, at each code
foreach code 0 7
  alterparam code = $code
  reset
  alter vprobe1 acmag=1
  alter vprobe2 acmag=1
  alter vprobe3 acmag=1
  alter iprobe1 acmag=0
  alter iprobe2 acmag=0
  alter iprobe3 acmag=0
  ac dec 40 1e3 1e10
  let tv1 = -v(vcmfb1)/v(load1)
  let tv2 = -v(vcmfb2)/v(load2)
  let tv3 = -v(vcmfb3)/v(load3)
  wrdata voltage_code_$code tv1 tv2 tv3
  alter vprobe1 acmag=0
  alter vprobe2 acmag=0
  alter vprobe3 acmag=0
  alter iprobe1 acmag=1
  alter iprobe2 acmag=1
  alter iprobe3 acmag=1
  ac dec 40 1e3 1e10
  let ti1 = -(1 + i(vprobe1))/i(vprobe1)
  let ti2 = -(1 + i(vprobe2))/i(vprobe2)
  let ti3 = -(1 + i(vprobe3))/i(vprobe3)
  wrdata current_code_$code ti1 ti2 ti3
end
.endc
.end
