* warlume loop: phase margin of the regulation loop, broken at the sink gate
.param iled_ma = 20
.param vref_volts = {iled_ma * 0.01}
.param r_led = 5
.csparam vref_volts = {vref_volts}
.csparam iled_ma = {iled_ma}
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/core_rig.inc
vprobe gate out dc 0 ac 1
iinj 0 gate dc 0 ac 0

.control
set num_threads=1
* vref trimmed so that the sink carries exactly the named current
op
let vref_target = vref_volts * iled_ma / 1000 / (-i(vled))
alter vrefsrc dc = $&vref_target
op
let led_ma = -i(vled) * 1000
let gate_v = v(gate)
echo "led_ma = $&led_ma"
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
.end
