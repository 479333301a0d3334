* warlume headroom: sink gate at 20 mA against the amplifier's output ceiling
.param vref_volts = 0.2
.param r_led = 5
.csparam vref_volts = {vref_volts}
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/core_rig.inc
rjoin out gate 1m
vgate gate_drive 0 0
rdrive gate_drive gate 1e12

.control
set num_threads=1
save v(gate) v(out) i(vled)

* vref trimmed so that the sink carries exactly 20 mA
op
let vref_target = vref_volts * 0.02 / (-i(vled))
alter vrefsrc dc = $&vref_target
op
let gate_regulated = v(gate)
let led_ma = -i(vled) * 1000
echo "gate_v = $&gate_regulated"
echo "led_ma = $&led_ma"

* open loop: the gate held where it regulated, the amplifier swept through its output range
alter rjoin 1e12
alter rdrive 1m
alter vgate dc = $&gate_regulated
let sweep_low = op1.vref_target - 100u
let sweep_high = op1.vref_target + 100u
dc vrefsrc $&sweep_low $&sweep_high 0.1u
* ceiling: the highest output at which the open-loop dc gain still reaches 80 dB
let gain = deriv(v(out))
let gain_peak = maximum(gain)
let gain_floor = 1e4
let gain_half = gain_peak / 2
meas dc vref_top when gain=gain_floor fall=last
meas dc ceiling find v(out) at=vref_top
meas dc vref_half when gain=gain_half fall=last
meas dc ceiling_half_gain find v(out) at=vref_half
meas dc gain_at_gate find gain when v(out)=op2.gate_regulated rise=1
let gate_headroom_mv = (ceiling - op2.gate_regulated) * 1000
let gain_at_gate_db = 20 * log10(gain_at_gate)
let gain_peak_db = 20 * log10(gain_peak)
echo "gate_headroom_mv = $&gate_headroom_mv"
echo "ceiling_v = $&ceiling"
echo "ceiling_half_gain_v = $&ceiling_half_gain"
echo "gain_at_gate_db = $&gain_at_gate_db"
echo "gain_peak_db = $&gain_peak_db"
.endc
.end
