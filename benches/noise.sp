fleet-biquad output noise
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
noise v(outp,outn) vsource_p dec 20 1e3 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
