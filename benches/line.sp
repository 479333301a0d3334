* warlume line: led current at 20 mA as the sink drain moves from 0.5 to 5 V
.param iled_ma = 20
.param code = 0
.param vdim_volts = {iled_ma * 0.01}
.param r_led = 0.01
.csparam vdim_volts = {vdim_volts}
.csparam iled_ma = {iled_ma}
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/regulator_rig.inc
vjoin out gate 0

.control
set num_threads=1
save i(vled) v(cath) v(kh) v(vrefn)

* dimming level corrected twice by the sense current over the sense resistance just measured, so that
* the sink carries exactly 20 mA at the start of the sweep
alter vled dc = 0.5
op
let sense_ohms = (v(kh) - v(vrefn)) / (-i(vled))
let vdim_next = vdim_volts + (iled_ma / 1000 + i(vled)) * sense_ohms
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value
op
let sense_ohms = (v(kh) - v(vrefn)) / (-i(vled))
let vdim_next = $vdim_value + (iled_ma / 1000 + i(vled)) * sense_ohms
set vdim_value = "$&vdim_next"
alter vdimsrc dc = $vdim_value

dc vled 0.5 5.0 0.25
let led_current = -i(vled)
meas dc current_low find led_current at=0.5
meas dc current_high find led_current at=4.99
let shift = abs(led_current - current_low) / current_low * 100
meas dc current_shift_pct max shift
let current_low_ma = current_low * 1000
let end_shift_pct = (current_high - current_low) / current_low * 100
echo "current_shift_pct = $&current_shift_pct"
echo "current_low_ma = $&current_low_ma"

* a point away from its named current voids the run
if abs(current_low_ma - iled_ma) gt 0.05 * iled_ma
  echo "Error: led current off its named value"
end
echo "end_shift_pct = $&end_shift_pct"
.endc
.end
