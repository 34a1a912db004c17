fleet-biquad operating point of the whole filter, enabled, at code 7 so that every trim switch is on
.include $ROOT/circuit/filter.spice
.include $ROOT/benches/fixture.spice
.param input_cm=1.1 input_difference=0
vsource_p source_p 0 {input_cm+input_difference/2}
vsource_n source_n 0 {input_cm-input_difference/2}
ven en 0 {vdd}
vclock clock 0 0
.options savecurrents
