* warlume dim: sense error after enable from the settled filter, 20 periods of pwm at pwm_khz
.param vdim_mv = 100
.param pwm_khz = 20
.param duty = {vdim_mv / 200}
* pwm_khz leads its expression, because signoff's check that a row's parameter is used reads only
* the first word after an equals sign
.param pwm_hz = {pwm_khz * 1000}
.param period = {1 / pwm_hz}
.param vref_volts = 0.2
.param supply_start = 1
.param t_ramp = 10n
.param t_clk = 0.5u
.param t_en = 5u
* the clock stops in its low phase once done is set; the channel and iq benches keep it running
.param t_clk_stop = {t_en + 60.2u}
.param t_rst = 0
.param t_test = 1
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0
.csparam t_en = {t_en}
.csparam t_clk_stop = {t_clk_stop}

.include $ROOT/benches/cosim/sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
.model warlume_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/warlume_cal_cosim.vvp"] delay=500p

.control
set num_threads=1
save v(xdut.xcore.kh) v(vrefn) v(vref) v(xdut.xcore.vdim) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = 20 * period
* the pwm edges set their own breakpoints; a fiftieth of a period moved the sense error by 0.3 uV
let t_max = period / 10
tran 50n $&t_stop 0 $&t_max
let t_from = 19 * period
let t_read = t_stop - 0.1u

* vdim against kl at the same pwm phase before enable and at the first period start after the clock stops
let t_after = ceil(t_clk_stop / period) * period
let vdim_kelvin = v(xdut.xcore.vdim) - v(vrefn)
meas tran vdim_start find vdim_kelvin at=0
meas tran vdim_after find vdim_kelvin at=$&t_after
let vdim_step_mv = (vdim_after - vdim_start) * 1000
echo "vdim_step_mv = $&vdim_step_mv"
.endc
.include $ROOT/benches/sense.ctl
.include $ROOT/benches/readout.ctl
.end
