fleet-biquad supply rejection at the design trim code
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
* ripple on the vdd pin alone
alter vsource_p acmag = 0
alter vsource_n acmag = 0
alter vdd acmag = 1
ac dec 40 1e6 200e6
let output = v(outp) - v(outn)
let ripple = v(vdd)
wrdata supply output ripple
.endc
.end
