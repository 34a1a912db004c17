fleet-biquad output offset with the inputs shorted
.include ../circuit/filter.spice
.include fixture.spice
vsource source_p 0 dc 1.1
rshort source_p source_n 0.001
ven en_source 0 {vdd}
ren en_source en 200
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

.control
set num_threads=1
tran 100p 300n 0 100p
let difference = v(outp) - v(outn)
meas tran output avg difference from=200n to=300n
let offset_mv = output*1000
print offset_mv
.endc
.end
