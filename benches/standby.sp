fleet-biquad supply current in power-down
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1
vsource_n source_n 0 dc 1.1
ven en_source 0 0
ren en_source en 200
* The ADC sleeps with the receiver, so its clock is stopped. A running clock pumps about 0.7 uA
* through the sampling switches into the outputs, which would hide the macro's own current.
vclock clock 0 0

.control
set num_threads=1
* the current is taken from a transient, since a failed operating point would fall back to one silently
tran 100p 1u 0 100p
meas tran supply avg i(vdd) from=500n to=1u
meas tran reference avg i(viref_meter) from=500n to=1u
let supply_current_ua = (-supply + reference)*1e6
let reference_current_ua = reference*1e6
print supply_current_ua reference_current_ua
.endc
.end
