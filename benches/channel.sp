* warlume channel: power-on reset with en high, calibration and regulation at 50% duty from the settled filter
.param duty = 0.5
.param period = 50u
.param vref_volts = 0.2
* the supply ramps from zero over ramp_us microseconds, or stands at full value from t = 0 when ramp_us is 0
.param ramp_us = 0
.param t_ramp = {ramp_us > 0 ? ramp_us * 1e-6 : 10n}
.param supply_start = {ramp_us > 0 ? 0 : 1}
.param t_clk = 0.5u
.param t_clk_stop = 1
.param t_en = 0
* the power-on reset releases 5 us after the supply is up
.param t_rst = {t_ramp + 5u}
.param t_test = 1
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0
.csparam t_en = {t_rst}

.include $ROOT/benches/cosim/sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
.csparam mid_ripple = {mid_max - mid_min}
.model warlume_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/warlume_cal_cosim.vvp"] delay=500p

* settled filter at t = 0
* kl sits at ground in the operating point, because hold keeps the sink off while rst_n is low
.param settled = {duty * vref_volts + lift}
.ic v(xdut.xcore.xd2v.mid)={settled} v(xdut.xcore.vdim)={settled}

.control
set num_threads=1

* en is high already in the operating point
alter @ven_u[pulse] = [ 1 1 0 5n 5n 1 2 ]

save v(xdut.xcore.kh) v(xdut.xcore.vdim) v(vrefn) v(vref) v(xdut.xcore.xd2v.mid) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = 3 * period
tran 50n $&t_stop 0 100n
let t_from = t_stop - period
let t_read = t_stop - 0.1u

* kh against vdim, both against kl, averaged over the last pwm period
* A ramp from zero couples about 2.5 mV into vdim through the input pair's gate-to-well capacitance,
* which the filter sheds over milliseconds, so the ramp run is judged here and not on sense_error_mv.
* Each measure starts from a value none can return, because a failed meas keeps the old one.
let kh_avg = -1000
let vdim_avg = -1000
let kl_level = -1000
let ref_level = -1000
let mid_pp = -1000
let mid_first = -1000
let mid_last = -1000
let done_level = -1000
meas tran kh_avg avg v(xdut.xcore.kh) from=$&t_from to=$&t_stop
meas tran vdim_avg avg v(xdut.xcore.vdim) from=$&t_from to=$&t_stop
meas tran kl_level avg v(vrefn) from=$&t_from to=$&t_stop
meas tran ref_level avg v(vref) from=$&t_from to=$&t_stop
meas tran mid_pp pp v(xdut.xcore.xd2v.mid) from=$&t_from to=$&t_stop
meas tran mid_first find v(xdut.xcore.xd2v.mid) at=$&t_from
meas tran mid_last find v(xdut.xcore.xd2v.mid) at=$&t_stop
meas tran done_level find v(done) at=$&t_from
let vdim_error_mv = ((vdim_avg - kl_level) - duty * (ref_level - kl_level)) * 1000
let kh_vdim_signed_mv = ((kh_avg - kl_level) - (vdim_avg - kl_level)) * 1000
let kh_vdim_mv = abs(kh_vdim_signed_mv)

* a filter off its reference or still, or a missing done, voids the figure
if (kh_avg eq -1000) or (vdim_avg eq -1000) or (kl_level eq -1000) or (ref_level eq -1000) or (mid_pp eq -1000) or (mid_first eq -1000) or (mid_last eq -1000) or (done_level eq -1000)
  echo "Error: a measure of kh against vdim failed"
else
  if abs(vdim_error_mv) gt 10
    echo "Error: vdim is more than 10 mV off duty times the reference"
  end
  if (mid_pp lt mid_ripple / 2) or (abs(mid_last - mid_first) gt mid_ripple / 4)
    echo "Error: the filter's first section does not follow pwm"
  end
  if done_level lt logic_half
    echo "Error: done is low in the judged period"
  end
  echo "vdim_error_mv = $&vdim_error_mv"
  echo "kh_vdim_signed_mv = $&kh_vdim_signed_mv"
  echo "kh_vdim_mv = $&kh_vdim_mv"
end
.endc
.include $ROOT/benches/sense.ctl
.include $ROOT/benches/readout.ctl
.end
