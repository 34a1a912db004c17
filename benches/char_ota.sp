fleet-biquad characterisation of the unit transconductor with its neighbours
.param vcm={0.64*vdd}
.include $ROOT/circuit/ota.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vunit vddu 0 {vdd}

* tail line, diode at 4 uA/um
ibn vdd vbn 40u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load line, 2 uA/um with the reference drain held 0.6 V below vdd
vbpdrain bpd 0 {vdd-0.6}
xbp bpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
bbp bpservo 0 v={vdd-1.2+0.6*tanh(1e7*(i(vbpdrain)-20u))}
rbp bpservo vbp 1k noisy=0
cbp vbp 0 1m

* common-mode loop on the output-holding sources
* Both servos act at DC only. Their 1 s filters hold vbp and vcmfb still in ac, noise and tran.
bcmfb cmservo 0 v={vdd-1.2-0.6*tanh(1e7*(i(vsp)+i(vsn)))}
rcmfb cmservo vcmfb 1k noisy=0
ccmfb vcmfb 0 1m

* unit under test
vip inp 0 dc {vcm} ac 0.5 sin({vcm} 0.075 20meg 20n)
vin inn 0 dc {vcm} ac 0.5 180 sin({vcm} -0.075 20meg 20n)
xdut inp inn dutp dutn vcmfb vbn vbp vss vddu vss ota
vsp outp dutp 0
vsn outn dutn 0
vop outp 0 dc {vcm} ac 0
von outn 0 dc {vcm} ac 0

* next unit as the load
vlp outp loadp 0
vln outn loadn 0
xload loadp loadn loadoutp loadoutn vcmfb vbn vbp vss vdd vss ota
vlop loadoutp 0 {vcm}
vlon loadoutn 0 {vcm}

* output noise current as a voltage
hnp noisep 0 vsp 0.5
hnn noisen 0 vsn 0.5

.control
set num_threads=1

* transconductance and excess phase
save vsp#branch vsn#branch
ac dec 10 1meg 1g
if length(frequency) = 31
  let idiff = (i(vsn)-i(vsp))/2
  let gm = real(idiff[0])
  let w = 2*pi*frequency[17,23]
  let phi = cph(idiff[17,23])
  let tau2 = -mean(phi*w)/mean(w*w)
  set gm_s = $&gm
  set tau2_s = $&tau2
end
destroy all

* output noise current
delete all
noise v(noisep,noisen) vip dec 1 100k 10meg
setplot noise1
if length(onoise_spectrum) = 3
  let inoise = onoise_spectrum[2]
  let inoise_flicker = onoise_spectrum[0]
  set inoise_s = $&inoise
  set inoise_flicker_s = $&inoise_flicker
end
destroy all

* output and input admittance
save vsp#branch vsn#branch vlp#branch vln#branch
alter vip acmag=0
alter vin acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac dec 10 1meg 1g
if length(frequency) = 31
  let ydiff = (i(vsp)-i(vsn))/2
  let yload = (i(vlp)-i(vln))/2
  let gout = real(ydiff[0])
  let cout = imag(ydiff[10])/(2*pi*1e7)
  let cin = imag(yload[10])/(2*pi*1e7)
  set gout_s = $&gout
  set cout_s = $&cout
  set cin_s = $&cin
  if $?gm_s
    let a0 = $gm_s/gout
    set a0_s = $&a0
  end
end
destroy all

* supply current before the tone, HD3 over four periods after one period of settling
save vsp#branch vsn#branch vunit#branch
tran 50p 270n 0 50p
linearize
if length(time) = 5401
  let idd_unit = -mean(i(vunit)[100,300])
  let x = (i(vsn)-i(vsp))[1400,5399]
  let t = time[1400,5399] - 20n
  let f0 = 20e6
  let c1 = mean(x*cos(2*pi*f0*t))
  let s1 = mean(x*sin(2*pi*f0*t))
  let c3 = mean(x*cos(6*pi*f0*t))
  let s3 = mean(x*sin(6*pi*f0*t))
  let hd3_unit = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
  set idd_unit_s = $&idd_unit
  set hd3_unit_s = $&hd3_unit
end

* a figure whose analysis failed stays unset and is not printed
if $?gm_s
  echo "gm = $gm_s"
end
if $?gout_s
  echo "gout = $gout_s"
end
if $?a0_s
  echo "a0 = $a0_s"
end
if $?tau2_s
  echo "tau2 = $tau2_s"
end
if $?cout_s
  echo "cout = $cout_s"
end
if $?cin_s
  echo "cin = $cin_s"
end
if $?inoise_s
  echo "inoise = $inoise_s"
end
if $?inoise_flicker_s
  echo "inoise_flicker = $inoise_flicker_s"
end
if $?hd3_unit_s
  echo "hd3_unit = $hd3_unit_s"
end
if $?idd_unit_s
  echo "idd_unit = $idd_unit_s"
end
.endc
.end
