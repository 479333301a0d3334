* channel model: the whole channel as the cal bench runs it, with the sequencer's place held by
* sources, from a settled filter at the 200 mV reference with pwm high
.param duty = 1
.param period = 50u
.param vref_volts = 0.2
.param supply_start = 1
.param t_ramp = 10n
.param t_clk = 0.5u
.param t_clk_stop = 1
.param t_en = 2u
.param t_rst = 0
.param t_test = 1
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0

.include $ROOT/benches/model_sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
