fleet-biquad third harmonic at 300 mVppd and 20 MHz
.include ../circuit/filter.spice
.include fixture.spice
.param amplitude=0.075
vsource_p source_p 0 dc 1.1 ac 0.5 sin(1.1 {amplitude} 20e6)
vsource_n source_n 0 dc 1.1 ac 0.5 180 sin(1.1 {-amplitude} 20e6)
ven en_source 0 {vdd}
ren en_source en 200
* 400 MHz sampling clock with 50 ps edges
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* the input is scaled from a short AC run so that the output is 300 mVppd differential
ac lin 1 20e6 20e6
let gain = mag(v(outp) - v(outn))
let scaled = 0.075/gain
alterparam amplitude = $&scaled
reset
tran 20p 400n 0 20p
wrdata hd3.txt v(outp) v(outn) i(vdd)
.endc
.end
