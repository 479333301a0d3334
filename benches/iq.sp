* warlume iq: core supply current in steady regulation at 10 mA, clock running
.param duty = 0.5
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
.csparam t_en = {t_en}

.include $ROOT/benches/cosim/sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
.model warlume_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/warlume_cal_cosim.vvp"] delay=500p

.control
set num_threads=1
save i(vsupply) i(vled) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = 3 * period
tran 50n $&t_stop 0 100n
let t_read = t_stop - 0.1u

* one whole pwm period after calibration
let t_from = 2 * period
meas tran supply_avg avg i(vsupply) from=$&t_from to=$&t_stop
meas tran led_avg avg i(vled) from=$&t_from to=$&t_stop
let iq_ua = -supply_avg * 1e6
let led_ma = -led_avg * 1000
echo "iq_ua = $&iq_ua"
echo "led_ma = $&led_ma"
.endc
.include $ROOT/benches/readout.ctl
.end
