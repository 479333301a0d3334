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
.param t_en = 2u
* the clock stops in its low phase once done is set; the channel and iq benches keep it running
.param t_clk_stop = {t_en + 50.2u}
.param t_rst = 0
.param t_test = 1
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0
* supply step in regulation, step_mv up at 110 us and back one period later
.param step_mv = 0
.param supply_high = {step_mv / 1000 + vdd}
.param periods = {step_mv > 0 ? 5 : 20}
.csparam t_en = {t_en}
.csparam t_clk_stop = {t_clk_stop}
.csparam step_mv = {step_mv}
.csparam supply_low = {vdd}
.csparam supply_high = {supply_high}
.csparam periods = {periods}

.include $ROOT/benches/cosim/sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
.csparam mid_ripple = {mid_max - mid_min}
.model warlume_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/warlume_cal_cosim.vvp"] delay=500p

.control
set num_threads=1
save v(xdut.xcore.kh) v(vrefn) v(vref) v(xdut.xcore.vdim) v(xdut.xcore.xd2v.mid) v(vdd) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* supply step in place of the rig's steady supply
let t_up = 110u
let t_up_end = t_up + 1u
let t_down = t_up + period
let t_down_end = t_down + 1u
if step_mv gt 0
  alter @vsupply[pwl] = [ 0 $&supply_low $&t_up $&supply_low $&t_up_end $&supply_high $&t_down $&supply_high $&t_down_end $&supply_low ]
end

let t_stop = periods * period
* the pwm edges set their own breakpoints; a fiftieth of a period moved the sense error by 0.3 uV
let t_max = period / 10
tran 50n $&t_stop 0 $&t_max
let t_from = t_stop - period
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
.control
* the sense error after a supply step counts only where the step reached the vdd pin and the filter swings
if step_mv gt 0
  let vdd_top = -1000
  let vdd_end = -1000
  let mid_pp = -1000
  let mid_first = -1000
  let mid_last = -1000
  let vdim_before_step = -1000
  let vdim_after_step = -1000
  meas tran vdd_top avg v(vdd) from=$&t_up_end to=$&t_down
  meas tran vdd_end avg v(vdd) from=$&t_from to=$&t_stop
  meas tran mid_pp pp v(xdut.xcore.xd2v.mid) from=$&t_from to=$&t_stop
  meas tran mid_first find v(xdut.xcore.xd2v.mid) at=$&t_from
  meas tran mid_last find v(xdut.xcore.xd2v.mid) at=$&t_stop
  let t_before_step = floor(t_up / period) * period
  meas tran vdim_before_step find vdim_kelvin at=$&t_before_step
  meas tran vdim_after_step find vdim_kelvin at=$&t_from
  if (vdd_top eq -1000) or (vdd_end eq -1000) or (mid_pp eq -1000) or (mid_first eq -1000) or (mid_last eq -1000) or (vdim_before_step eq -1000) or (vdim_after_step eq -1000)
    echo "Error: the supply or the filter was not measured"
  else
    if (abs(vdd_top - supply_high) gt 5e-3) or (abs(vdd_end - supply_low) gt 5e-3)
      echo "Error: the supply step did not reach the vdd pin"
    end
    if (mid_pp lt mid_ripple / 2) or (abs(mid_last - mid_first) gt mid_ripple / 4)
      echo "Error: the filter's first section does not follow pwm"
    end
    let step_vdim_shift_mv = (vdim_after_step - vdim_before_step) * 1000
    echo "step_vdim_shift_mv = $&step_vdim_shift_mv"
    let step_sense_error_mv = sense_error_mv
    echo "step_sense_error_mv = $&step_sense_error_mv"
  end
end
.endc
.end
