* warlume headroom: sink gate at 20 mA against the amplifier's output ceiling, and the gain at both ends of the gate range
.param iled_ma = 20
.param low_ma = 1
.param code = 0
.param vdim_volts = {iled_ma * 0.01}
.param r_led = 5
.csparam vdim_volts = {vdim_volts}
.csparam iled_ma = {iled_ma}
.csparam low_ma = {low_ma}
.csparam vdd_volts = {vdd}
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/regulator_rig.inc
rjoin out gate 1m
vgate gate_drive 0 0
rdrive gate_drive gate 1e12
vforce force 0 0
rforce force out 1e12

.control
set num_threads=1
save v(gate) i(vled) i(vforce) v(kh) v(vrefn)

* sense resistance from a first point at full scale, where the loop regulates at any trim code
alter vdimsrc dc = 0.2
op
let sense_ohms = (v(kh) - v(vrefn)) / (-i(vled))
set sense_value = "$&sense_ohms"

* dimming level then corrected three times by the current error times that resistance, for the named
* current and then for 1 mA, so that the sink carries them whatever offset the trim code adds
let vdim_next = vdim_volts
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * $sense_value
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * $sense_value
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * $sense_value
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let gate_v = v(gate)
let led_ma = -i(vled) * 1000
set gate_value = "$&gate_v"
echo "gate_v = $&gate_v"
echo "led_ma = $&led_ma"

* a point away from its named current voids the run
if abs(led_ma - iled_ma) gt 0.05 * iled_ma
  echo "Error: led current off its named value"
end

let vdim_next = $vdim_value + (low_ma / 1000 + i(vled)) * $sense_value
set vdim_low_value = "$&vdim_next"
alter vdimsrc dc = $vdim_low_value
op
let vdim_next = $vdim_low_value + (low_ma / 1000 + i(vled)) * $sense_value
set vdim_low_value = "$&vdim_next"
alter vdimsrc dc = $vdim_low_value
op
let vdim_next = $vdim_low_value + (low_ma / 1000 + i(vled)) * $sense_value
set vdim_low_value = "$&vdim_next"
alter vdimsrc dc = $vdim_low_value
op
let gate_low = v(gate)
let led_low_ma = -i(vled) * 1000
set gate_low_value = "$&gate_low"
echo "gate_low_v = $&gate_low"
echo "led_low_ma = $&led_low_ma"

* a point away from its named current voids the run
if abs(led_low_ma - low_ma) gt 0.05 * low_ma
  echo "Error: led current off its named value"
end

* open loop at 1 mA: the sink held at its gate voltage, the amplifier output forced by a bench source
alter rjoin 1e12
alter rdrive 1m
alter vgate dc = $gate_low_value
alter vforce dc = $gate_low_value
alter rforce 1m
let input_low = $vdim_low_value - 20u
let input_high = $vdim_low_value + 20u
dc vdimsrc $&input_low $&input_high 40u
let transconductance_low = abs(i(vforce)[1] - i(vforce)[0]) / 40u
set low_step_plot = $curplot
alter vdimsrc dc = $vdim_low_value
let force_low = $gate_low_value - 10m
let force_high = $gate_low_value + 10m
dc vforce $&force_low $&force_high 20m
let conductance_low = abs(i(vforce)[1] - i(vforce)[0]) / 20m
let gain_low_db = 20 * log10({$low_step_plot}.transconductance_low / conductance_low)
echo "gain_at_low_gate_db = $&gain_low_db"

* open loop at the named current
alter vgate dc = $gate_value
alter vdimsrc dc = $vdim_value
let input_low = $vdim_value - 20u
let input_high = $vdim_value + 20u
dc vdimsrc $&input_low $&input_high 40u
let transconductance = abs(i(vforce)[1] - i(vforce)[0]) / 40u
set step_plot = $curplot
alter vdimsrc dc = $vdim_value

* output conductance from just under the gate to the rail
let force_start = $gate_value - 0.05
let force_top = vdd_volts - 0.05
dc vforce $&force_start $&force_top 25m
let conductance = abs(deriv(i(vforce)))
let gain = {$step_plot}.transconductance / conductance
let gain_db = 20 * log10(gain)

* ceiling: the highest output at which the dc gain still reaches 80 dB
meas dc ceiling when gain_db=80 fall=last
meas dc gain_at_gate_db find gain_db at=$gate_value
let gate_headroom_mv = (ceiling - $gate_value) * 1000
echo "gate_headroom_mv = $&gate_headroom_mv"
echo "ceiling_v = $&ceiling"
echo "gain_at_gate_db = $&gain_at_gate_db"
.endc
.end
