* warlume headroom: sink gate at 20 mA against the amplifier's output ceiling
.param vref_volts = 0.2
.param r_led = 5
.csparam vref_volts = {vref_volts}
.csparam vdd_volts = {vdd}
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/core_rig.inc
rjoin out gate 1m
vgate gate_drive 0 0
rdrive gate_drive gate 1e12
vforce force 0 0
rforce force out 1e12

.control
set num_threads=1
save v(gate) v(out) i(vled) i(vforce)

* vref trimmed so that the sink carries exactly 20 mA
op
let vref_target = vref_volts * 0.02 / (-i(vled))
set trim_plot = $curplot
alter vrefsrc dc = $&vref_target
op
let gate_regulated = v(gate)
set regulated_plot = $curplot
let led_ma = -i(vled) * 1000
echo "gate_v = $&gate_regulated"
echo "led_ma = $&led_ma"

* open loop: the sink held at its gate voltage, the amplifier output forced by a bench source
alter rjoin 1e12
alter rdrive 1m
alter vgate dc = $&gate_regulated
alter vforce dc = $&gate_regulated
alter rforce 1m

* transconductance at the balance point, from a small input step
let input_low = {$trim_plot}.vref_target - 20u
let input_high = {$trim_plot}.vref_target + 20u
dc vrefsrc $&input_low $&input_high 40u
let transconductance = abs(i(vforce)[1] - i(vforce)[0]) / 40u
set step_plot = $curplot

* output conductance along the output range
let force_top = vdd_volts - 0.05
dc vforce 0.3 $&force_top 20m
let conductance = abs(deriv(i(vforce)))
let gain = {$step_plot}.transconductance / conductance
let gain_db = 20 * log10(gain)

* ceiling: the highest output at which the dc gain still reaches 80 dB
meas dc ceiling when gain_db=80 fall=last
meas dc gain_at_gate_db find gain_db at={$regulated_plot}.gate_regulated
meas dc gain_peak_db max gain_db
let gate_headroom_mv = (ceiling - {$regulated_plot}.gate_regulated) * 1000
echo "gate_headroom_mv = $&gate_headroom_mv"
echo "ceiling_v = $&ceiling"
echo "gain_at_gate_db = $&gain_at_gate_db"
echo "gain_peak_db = $&gain_peak_db"
.endc
.end
