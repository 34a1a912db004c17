fleet-biquad third harmonic at 300 mVppd and 20 MHz
.include ../circuit/filter.spice
.include fixture.spice
.param amplitude=0.075
* the sweeps set the tone and the output level; the run settles for 200 ns, then lasts four periods of the tone
.param tone=20e6 output_vppd=0.3
vsource_p source_p 0 dc 1.1 ac 0.5 sin(1.1 {amplitude} {tone})
vsource_n source_n 0 dc 1.1 ac 0.5 180 sin(1.1 {-amplitude} {tone})
vtone tone 0 {tone}
vlevel level 0 {output_vppd}
ven en_source 0 {vdd}
ren en_source en 200
* 400 MHz sampling clock with 50 ps edges
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let tone_hz = v(tone)
let level_vppd = v(level)
let stop = 200e-9 + 4/v(tone)
set tone_hz = $&tone_hz
set level_vppd = $&level_vppd
set stop = $&stop
* the input is scaled from a short AC run so that the output is output_vppd differential
ac lin 1 $tone_hz $tone_hz
let gain = mag(v(outp) - v(outn))
let scaled = $level_vppd/4/gain
alterparam amplitude = $&scaled
reset
tran 20p $stop 0 20p
wrdata hd3.txt v(outp) v(outn) i(vdd) v(tone)
.endc
.end
