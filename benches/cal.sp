* warlume cal: calibration at enable, then regulation at the 200 mV reference with pwm high
.param duty = 1
.param period = 50u
.param vref_volts = 0.2
.param supply_start = 1
.param t_ramp = 10n
.param t_clk = 0.5u
.param t_clk_stop = 1
.param t_en = 2u
.param t_rst = 0
.param t_test = 58u
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0
.csparam t_en = {t_en}

.include $ROOT/benches/cosim/sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
.model warlume_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/warlume_cal_cosim.vvp"] delay=500p

.control
set num_threads=1
save v(xdut.xcore.kh) v(xdut.xcore.vdim) v(xdut.xcore.xreg.hold) i(vled) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50n 68u 0 100n

* residual after calibration, then the raw offset with code 0 forced; the loop settles within
* about 1.5 us of the release and of the forced code, which test mode applies two clocks late
meas tran residual_avg avg v(xdut.xcore.kh) from=52u to=57u
meas tran vdim_avg avg v(xdut.xcore.vdim) from=52u to=57u
meas tran raw_avg avg v(xdut.xcore.kh) from=63u to=68u
meas tran vdim_raw_avg avg v(xdut.xcore.vdim) from=63u to=68u
let residual_signed = residual_avg - vdim_avg
let residual_offset_mv = abs(residual_signed) * 1000
let residual_signed_mv = residual_signed * 1000
let raw_offset_mv = (raw_avg - vdim_raw_avg) * 1000
echo "residual_offset_mv = $&residual_offset_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "raw_offset_mv = $&raw_offset_mv"

* led current at the release that ends calibration, against its settled value
meas tran release_at when v(xdut.xcore.xreg.hold)=logic_half fall=1 td=20u
let overshoot_to = release_at + 10u
meas tran led_peak min i(vled) from=$&release_at to=$&overshoot_to
meas tran led_settled avg i(vled) from=52u to=57u
let led_settled_ma = -led_settled * 1000
let overshoot_pct = (led_peak / led_settled - 1) * 100
echo "led_settled_ma = $&led_settled_ma"
echo "overshoot_pct = $&overshoot_pct"
let t_read = 57u
.endc
.include $ROOT/benches/readout.ctl
.control
* data file for the documents: the saved vectors on a 0.2 us grid, after every measure is taken
set tran_plot = $curplot
set curplot = new
compose time start=0 stop=68u step=0.2u
setscale time
let kh = interpolate({$tran_plot}.v(xdut.xcore.kh))
let vdim = interpolate({$tran_plot}.v(xdut.xcore.vdim))
let led_ma = -1000 * interpolate({$tran_plot}.i(vled))
let hold = interpolate({$tran_plot}.v(xdut.xcore.xreg.hold))
let done = interpolate({$tran_plot}.v(done))
let code5 = interpolate({$tran_plot}.v(code5))
let code4 = interpolate({$tran_plot}.v(code4))
let code3 = interpolate({$tran_plot}.v(code3))
let code2 = interpolate({$tran_plot}.v(code2))
let code1 = interpolate({$tran_plot}.v(code1))
let code0 = interpolate({$tran_plot}.v(code0))
set wr_vecnames
set wr_singlescale
wrdata cal_wave.txt kh vdim led_ma hold done code5 code4 code3 code2 code1 code0
.endc
.end
