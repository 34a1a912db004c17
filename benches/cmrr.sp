fleet-biquad common-mode rejection at the design trim code
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1 ac 0.5
vsource_n source_n 0 dc 1.1 ac 0.5 180
ven en_source 0 {vdd}
ren en_source en 200
vclock clock 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
* differential gain
ac dec 40 1e6 200e6
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
wrdata differential output input
* the same signal on both inputs
alter vsource_n acphase = 0
ac dec 40 1e6 200e6
let output = v(outp) - v(outn)
let input = (v(inp) + v(inn)) / 2
wrdata common output input
.endc
.end
