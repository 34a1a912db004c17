fleet-biquad supply current in power-down
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1
vsource_n source_n 0 dc 1.1
ven en_source 0 0
ren en_source en 200
* 400 MHz sampling clock with 50 ps edges, as the ADC may run it while the filter sleeps
.param clock_high={vdd}
vclock clock 0 pulse(0 {clock_high} 0 50p 50p 1.2n 2.5n)

* supply charge
* The clock's kicks put large, sharp currents on the supply whose average a measurement of the sampled
* current misses by about 0.1 uA, so the charge is integrated by the simulator itself on 1 pF.
fcharge 0 charge vdd 1
ccharge charge 0 1p
rcharge charge 0 1e15
fcharge_reference 0 charge_reference viref_meter 1
ccharge_reference charge_reference 0 1p
rcharge_reference charge_reference 0 1e15
.ic v(charge)=0 v(charge_reference)=0

.control
set num_threads=1
* the current is taken from a transient, since a failed operating point would fall back to one silently
* the window holds 200 whole clock periods
tran 50p 1u 0 50p
meas tran supply_start find v(charge) at=500n
meas tran supply_end find v(charge) at=1u
meas tran reference_start find v(charge_reference) at=500n
meas tran reference_end find v(charge_reference) at=1u
let supply = (supply_end - supply_start)*1p/500n
let reference = (reference_end - reference_start)*1p/500n
let supply_current_ua = (-supply + reference)*1e6
let reference_current_ua = reference*1e6
print supply_current_ua reference_current_ua
* the same with the clock stopped, for the macro's own leakage
alterparam clock_high = 0
reset
tran 50p 1u 0 50p
meas tran supply_stopped_start find v(charge) at=500n
meas tran supply_stopped_end find v(charge) at=1u
meas tran reference_stopped_start find v(charge_reference) at=500n
meas tran reference_stopped_end find v(charge_reference) at=1u
let supply_stopped = (supply_stopped_end - supply_stopped_start)*1p/500n
let reference_stopped = (reference_stopped_end - reference_stopped_start)*1p/500n
let stopped_current_ua = (-supply_stopped + reference_stopped)*1e6
print stopped_current_ua
.endc
.end
