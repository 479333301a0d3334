warlume_bias start-up with the amplifier as its load
* mode 0 steps en at 1 us with the supply on, mode 1 ramps the supply with en already high
vmode mode 0 0
bsupply vdd_s 0 v = v(mode) > 0.5 ? {vdd} * min(time / 100u, 1) : {vdd}
benable en_s 0 v = v(mode) > 0.5 ? v(vdd) : {vdd} * min(max((time - 1u) / 5n, 0), 1)
ren en_s en 50
vsupply vdd_s vdd 0

* start-up is timed against fixed currents, the lower bounds of the bias rows, so that a bias that
* never starts reads the whole window rather than the time to settle at zero
.param ib1_started = 1.4u
.param ib2_started = 0.6u
.csparam ib1_started = {ib1_started}
.csparam ib2_started = {ib2_started}

xbias en ib1_bias ib2_bias vdd_bias 0 warlume_bias
* currents are read across 10k probes, because in a transient the branch current of a 0 V source
* is far less exact than a node voltage (10% error seen at ff and -40 C)
rsupply_probe vdd vdd_bias 10k
rprobe1 ib1_bias ib1 10k
rprobe2 ib2_bias ib2 10k

* amplifier at code 0, loop open, inputs on a 100 mV bench level
vin vin 0 0.1
vrefsrc vref 0 0.2
rlow logic_low 0 50
xea vin vin out cmp vth logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low atest vref 0 ib1 ib2 en vdd 0 warlume_ea
xrep vth logic_low 0 0 vdd vdd vth sky130_fd_sc_hd__nand2_1
catest atest 0 2p

.control
set num_threads=1

* enable step at 1 us, window to 12 us
tran 5n 12u
let i1 = (v(ib1) - v(ib1_bias)) / 10k
let i2 = (v(ib2) - v(ib2_bias)) / 10k
meas tran i1_final avg i1 from=10u to=12u
meas tran i2_final avg i2 from=10u to=12u
let late1 = vecmax(time * (i1 lt ib1_started))
let late2 = vecmax(time * (i2 lt ib2_started))
let late = late1 * (late1 ge late2) + late2 * (late2 gt late1)
let en_start_us = (late - 1.0025u) * 1e6
let off_current_na = abs(i(vsupply)[0]) * 1e9
let core = (v(vdd) - v(vdd_bias)) / 10k
let bias_current_ua = (core[length(time) - 1] + i1_final + i2_final) * 1e6
let ib1_ua = i1_final * 1e6
let ib2_ua = i2_final * 1e6

* supply ramp over 100 us with en high, window to 110 us
alter vmode dc = 1
tran 20n 110u
let i1 = (v(ib1) - v(ib1_bias)) / 10k
let i2 = (v(ib2) - v(ib2_bias)) / 10k
meas tran i1_final avg i1 from=105u to=110u
meas tran i2_final avg i2 from=105u to=110u
let late1 = vecmax(time * (i1 lt ib1_started))
let late2 = vecmax(time * (i2 lt ib2_started))
let late = late1 * (late1 ge late2) + late2 * (late2 gt late1) - 100u
* a start before the ramp ends counts as no delay
let ramp_start_us = late * (late gt 0) * 1e6
let ramp_ib1_ua = i1_final * 1e6
let ramp_ib2_ua = i2_final * 1e6

let first = tran1.en_start_us
let start_time_us = first * (first ge ramp_start_us) + ramp_start_us * (ramp_start_us gt first)
echo "start_time_us = $&start_time_us"
echo "en_start_us = $&tran1.en_start_us"
echo "ramp_start_us = $&ramp_start_us"
echo "off_current_na = $&tran1.off_current_na"
echo "bias_current_ua = $&tran1.bias_current_ua"
echo "ib1_ua = $&tran1.ib1_ua"
echo "ib2_ua = $&tran1.ib2_ua"
echo "ramp_ib1_ua = $&ramp_ib1_ua"
echo "ramp_ib2_ua = $&ramp_ib2_ua"
.endc
.end
