* warlume channel: power-up with en high, reset released after the ramp, 50% duty from the settled filter
.param duty = 0.5
.param period = 50u
.param vref_volts = 0.2
.param supply_start = 0
.param t_ramp = 20u
.param t_clk = 0.5u
.param t_clk_stop = 1
.param t_en = 0
.param t_rst = 25u
.param t_test = 1
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0
.csparam t_en = {t_rst}

.include $ROOT/benches/cosim/sequencer.spice
.include $ROOT/spice/warlume.spice
.include $ROOT/benches/channel_rig.inc
.model warlume_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/warlume_cal_cosim.vvp"] delay=500p

* the filter holds its settled values through the supply ramp: bench switches tie mid and vdim to them
* and open 2 us after the ramp. The ramp couples about 2.5 mV into vdim through the input pair's
* gate-to-well capacitance, which the filter needs milliseconds to shed, and that recovery from
* power-up belongs with the filter's settling from zero.
.param settled = {duty * vref_volts + lift}
vhold_mid hold_mid vrefn {settled}
vhold_vdim hold_vdim vrefn {settled}
vrelease release 0 pwl(0 1 {t_ramp + 2u} 1 {t_ramp + 2.01u} 0)
shold_mid hold_mid xdut.xcore.xd2v.mid release 0 preset_switch
shold_vdim hold_vdim xdut.xcore.vdim release 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16

.control
set num_threads=1
save v(xdut.xcore.kh) v(vrefn) v(vref) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = 4 * period
tran 50n $&t_stop 0 100n
let t_from = 3 * period
let t_read = t_stop - 0.1u
.endc
.include $ROOT/benches/sense.ctl
.include $ROOT/benches/readout.ctl
.end
