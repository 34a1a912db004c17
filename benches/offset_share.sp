fleet-biquad output offset sensitivity to each transistor's threshold, inputs shorted
.include ../circuit/filter.spice
.include fixture.spice
vsource source_p 0 dc 1.1
rshort source_p source_n 0.001
ven en_source 0 {vdd}
ren en_source en 200
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

* kit mismatch coefficients
* a device's threshold sigma is its type's coefficient over the root of its area, read back from the loaded models
vkit_nfet kit_nfet 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor}
vkit_lvt kit_lvt 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor}
vkit_pfet kit_pfet 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor}

.control
set num_threads=1
set step = 1e-3
set nfet = msky130_fd_pr__nfet_01v8
set lvt = msky130_fd_pr__nfet_01v8_lvt
set pfet = msky130_fd_pr__pfet_01v8
set devices = ( )

* unit transconductors
foreach unit xbiquad.xgm01_1 xbiquad.xgm01_2 xbiquad.xgm01_3 xbiquad.xgm01_4 xbiquad.xgm11_1 xbiquad.xgm21_1 xbiquad.xgm21_2 xbiquad.xgm21_3 xbiquad.xgm12_1 xbiquad.xgm12_2 xbiquad.xgm22_1 xfirst.xgm03_1 xfirst.xgm33_1
  set devices = ( $devices m.xdut.{$unit}.xm1.$lvt m.xdut.{$unit}.xm2.$lvt m.xdut.{$unit}.xt1.$nfet m.xdut.{$unit}.xt2.$nfet )
  set devices = ( $devices m.xdut.{$unit}.xf1.$pfet m.xdut.{$unit}.xf2.$pfet m.xdut.{$unit}.xc1.$pfet m.xdut.{$unit}.xc2.$pfet )
end

* common-mode feedback
foreach cmfb xbiquad.xcmfb1 xbiquad.xcmfb2 xfirst.xcmfb3
  foreach part xmsense xmref xmtail xmclampp xmclampn
    set devices = ( $devices m.xdut.{$cmfb}.{$part}.$nfet )
  end
  foreach part xmdummy xmdiode xmpark
    set devices = ( $devices m.xdut.{$cmfb}.{$part}.$pfet )
  end
end

* trim arrays
foreach trim xbiquad.xtrim1 xbiquad.xtrim2 xfirst.xtrim3
  foreach part xnor0c xnor0d xnor1c xnor1d xnor2c xnor2d xinv0b xinv1b xinv2b xs0 xs1a xs1b xs2a xs2b xs2c xs2d xd0a xd0b xd1a xd1b xd2a xd2b
    set devices = ( $devices m.xdut.{$trim}.{$part}.$nfet )
  end
  foreach part xnor0a xnor0b xnor1a xnor1b xnor2a xnor2b xinv0a xinv1a xinv2a
    set devices = ( $devices m.xdut.{$trim}.{$part}.$pfet )
  end
end

* output buffers
foreach buffer xbuffers.xbufferp xbuffers.xbuffern
  foreach part xfollower1 xfollower2 xfollower3 xfollower4
    set devices = ( $devices m.xdut.{$buffer}.{$part}.$lvt )
  end
  foreach part xsink xhold
    set devices = ( $devices m.xdut.{$buffer}.{$part}.$nfet )
  end
end

* bias
foreach part xenn xpdn xiswitch xrefc xref xcasdiode xcasswitch xsinkp1 xsinkp2 xsinkm xdioden xdiodenc xdiodeb xdiodebc xdetsink xnorn1 xnorn2 xnorn3 xboost xtimern xexpn xclampn xclampb xclampc xclampcm xclampdet
  set devices = ( $devices m.xdut.xbias.{$part}.$nfet )
end
foreach part xenp xpdp xdiodep xdiodepc1 xdiodepc2 xdiodepc3 xdiodepc4 xmaster1 xmaster2 xmasterc1 xmasterc2 xsourcen1 xsourcen2 xsourcen3 xsourcen4 xsourcenc1 xsourcenc2 xsourcenc3 xsourcenc4 xsourceb1 xsourceb2 xsourceb3 xsourcebc1 xsourcebc2 xsourcebc3 xdetect xnorp1 xnorp2 xnorp3 xtimerp xexpp xdivswitch xclampp xclampm xclampcas
  set devices = ( $devices m.xdut.xbias.{$part}.$pfet )
end

* bench fixture
set devices = ( $devices m.xphy_diode.$pfet m.xphy_out.$pfet m.xsample_p.$nfet m.xsample_n.$nfet )

* nominal operating point
op
let offset = v(outp) - v(outn)
let op_offset_mv = offset*1000
print op_offset_mv
set base = "$&offset"
let coefficient = v(kit_nfet)
echo "kit sky130_fd_pr__nfet_01v8 $&coefficient"
let coefficient = v(kit_lvt)
echo "kit sky130_fd_pr__nfet_01v8_lvt $&coefficient"
let coefficient = v(kit_pfet)
echo "kit sky130_fd_pr__pfet_01v8 $&coefficient"

* one threshold at a time
* The kit's delvto already holds the corner shift, so the step is added to it and the value put back after.
foreach device $devices
  let nominal = @{$device}[delvto]
  let raised = nominal + $step
  let width = @{$device}[w]
  let length = @{$device}[l]
  set nominal = "$&nominal"
  set geometry = "$&width $&length"
  alter @{$device}[delvto] = $&raised
  destroy all
  op
  let gain = (v(outp) - v(outn) - $base)/$step
  echo "sensitivity $device $geometry $&gain"
  alter @{$device}[delvto] = $nominal
end

* operating point against the transient
* the sampled offset bench averages a transient with the sampling clock running; one node 3 input device is shifted in both
set check = m.xdut.xfirst.xgm03_1.xm1.$lvt
destroy all
tran 100p 300n 0 100p
let difference = v(outp) - v(outn)
meas tran average avg difference from=200n to=300n
set tran_base = "$&average"
let nominal = @{$check}[delvto]
let raised = nominal + $step
set nominal = "$&nominal"
alter @{$check}[delvto] = $&raised
destroy all
op
let op_check_mv = (v(outp) - v(outn) - $base)*1000
print op_check_mv
destroy all
tran 100p 300n 0 100p
let difference = v(outp) - v(outn)
meas tran average avg difference from=200n to=300n
let tran_check_mv = (average - $tran_base)*1000
print tran_check_mv
alter @{$check}[delvto] = $nominal
.endc
.end
