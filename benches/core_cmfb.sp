fleet-biquad drawn core: common-mode loop gain of nodes 1 and 2 at trim codes 0 and 7
* The core is the extracted netlist with each node's controlled loads moved onto their own port
* (load1, load2) and the CMFB outputs brought out (vcmfb1, vcmfb2), which python3 -m
* fleet_biquad.benches.core_cmfb writes before this deck runs. Each loop opens between the two.
vdd vdd 0 {vdd}
vphy phy 0 1.8
iphy mirror 0 20u
xphy_diode mirror mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphy_out iref mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ven en_source 0 {vdd}
ren en_source en 200
xbias iref en vbn vbnc vbnb vbp vcm pd parked pdb sleep vdd 0 bias
vinput input 0 1.1
.param code=0
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim0 trim0_source trim0 200
rtrim1 trim1_source trim1 200
rtrim2 trim2_source trim2 200

xcore input input n1p n1n n2p n2n trim0 trim1 trim2 vbn vbnc vbp vcm pd pdb sleep vdd 0 vcmfb1 load1 vcmfb2 load2 biquad_open

* loop breaks between each CMFB output and the loads it drives
vprobe1 load1 vcmfb1 dc 0 ac 0
iprobe1 0 vcmfb1 dc 0 ac 0
vprobe2 load2 vcmfb2 dc 0 ac 0
iprobe2 0 vcmfb2 dc 0 ac 0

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
  alter iprobe1 acmag=0
  alter iprobe2 acmag=0
  ac dec 40 1e3 1e10
  let tv1 = -v(vcmfb1)/v(load1)
  let tv2 = -v(vcmfb2)/v(load2)
  wrdata voltage_code_$code tv1 tv2
  alter vprobe1 acmag=0
  alter vprobe2 acmag=0
  alter iprobe1 acmag=1
  alter iprobe2 acmag=1
  ac dec 40 1e3 1e10
  let ti1 = -(1 + i(vprobe1))/i(vprobe1)
  let ti2 = -(1 + i(vprobe2))/i(vprobe2)
  wrdata current_code_$code ti1 ti2
end
.endc
.end
