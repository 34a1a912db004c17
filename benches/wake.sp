fleet-biquad wake-up from power-down with a 20 MHz tone applied
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1 sin(1.1 0.075 20e6)
vsource_n source_n 0 dc 1.1 sin(1.1 -0.075 20e6)
* enable rises at 50 ns with a 100 ps edge
ven en_source 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_source en 200
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 50p 1.05u 0 50p
wrdata wake.txt v(outp) v(outn) v(inp) v(inn)
wrdata bias.txt v(xdut.vbp) v(xdut.xbias.boost) i(viref_meter)
.endc
.end
