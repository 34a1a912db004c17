fleet-biquad output noise
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1 ac 0.5
vsource_n source_n 0 dc 1.1 ac 0.5 180
ven en_source 0 {vdd}
ren en_source en 200
vclock clock 0 {vdd}

* poly resistor check
* one kit resistor apart from the filter, whose noise the post step holds to 4kTR at the run's temperature
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 sky130_fd_pr__res_high_po_1p41 l=3.26 $ the unit's degeneration resistor, the largest poly noise source

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(outp,outn) vsource_p dec 20 1e3 1e9
setplot noise1
wrdata noise.txt onoise_spectrum

* poly resistor at its operating point
* a save list would also empty the noise analysis, so it is deleted before it
save probe
op
let probe_ohm = v(probe)/1u
set probe_ohm_s = $&probe_ohm
delete all
noise v(probe) iprobe dec 1 1e5 1e6
setplot noise3
let ohm = 0*frequency + $probe_ohm_s
wrdata probe.txt onoise_spectrum ohm
.endc
.end
