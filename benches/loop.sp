* warlume loop: phase margin of the regulation loop, broken at the sink gate
.param iled_ma = 20
.param code = 0
.param vdim_volts = {iled_ma * 0.01}
.param r_led = 5
.csparam vdim_volts = {vdim_volts}
.csparam iled_ma = {iled_ma}
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/regulator_rig.inc
vprobe gate out dc 0 ac 1
iinj 0 gate dc 0 ac 0

.control
set num_threads=1
* sense resistance from a first point at full scale, where the loop regulates at any trim code
alter vdimsrc dc = 0.2
op
let sense_ohms = (v(kh) - v(vrefn)) / (-i(vled))
set sense_value = "$&sense_ohms"

* dimming level then corrected three times by the current error times that resistance, so that the
* sink carries the named current whatever offset the trim code adds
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
let led_ma = -i(vled) * 1000
let gate_v = v(gate)
echo "led_ma = $&led_ma"

* a point away from its named current voids the run
if abs(led_ma - iled_ma) gt 0.05 * iled_ma
  echo "Error: led current off its named value"
end
echo "gate_v = $&gate_v"
.endc
.control
* the two injections: vprobe runs from out to gate, iinj feeds gate
alter @vprobe[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 10g
set first_plot = $curplot
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 10g
let v_first = {$first_plot}.v(gate)
let i_first = {$first_plot}.i(vprobe)
let v_second = v(gate)
let i_second = i(vprobe)
.endc
.include $ROOT/benches/tian.ctl
.control
* data file for the documents: loop gain in dB and phase in degrees against frequency
let gain_db = 20 * log10(gain_magnitude)
set wr_vecnames
set wr_singlescale
wrdata loop_gain.txt gain_db gain_phase
.endc
.end
