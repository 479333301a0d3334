* stand-in channel for the settled-start cases: ideal switches, two 10 Mohm and 50 pF sections, 75 pA out of vdim
.param vdd = 1.8
.param vcath = 1.0
.param pwm_hz = {pwm_khz * 1000}
.param period = {1 / pwm_hz}
.param vref_volts = 0.2
.param supply_start = 1
.param t_ramp = 10n
.param t_clk = 0.5u
.param t_clk_stop = 1
.param t_en = 1
.param t_rst = 0
.param t_test = 1
.param code_force5 = 0 code_force4 = 0 code_force3 = 0 code_force2 = 0 code_force1 = 0 code_force0 = 0

.subckt stand_in_d2v pwm vref vrefn vdim
bswitch n0 vrefn v = v(pwm) > 0.9 ? v(vref, vrefn) : 0
r1 n0 mid 10meg
c1 mid vrefn 50p
r2 mid vdim 10meg
c2 vdim vrefn 50p
ileak vdim vrefn 75p
.ends

.subckt stand_in_core vref vrefn pwm
xd2v pwm vref vrefn vdim stand_in_d2v
.ends

.subckt warlume vdd vss pgnd cath vref vrefn pwm en rst_n clk done
+ test_mode test_force test_code5 test_code4 test_code3 test_code2 test_code1 test_code0
+ code5 code4 code3 code2 code1 code0 atest
xcore vref vrefn pwm stand_in_core
rload_vrefn vrefn pgnd 1m
* unused pins
rpin_vdd vdd 0 1meg
rpin_pgnd pgnd 0 1meg
rpin_cath cath 0 1meg
rpin_en en 0 1meg
rpin_rst_n rst_n 0 1meg
rpin_clk clk 0 1meg
rpin_done done 0 1meg
rpin_test_mode test_mode 0 1meg
rpin_test_force test_force 0 1meg
rpin_test_code5 test_code5 0 1meg
rpin_test_code4 test_code4 0 1meg
rpin_test_code3 test_code3 0 1meg
rpin_test_code2 test_code2 0 1meg
rpin_test_code1 test_code1 0 1meg
rpin_test_code0 test_code0 0 1meg
rpin_code5 code5 0 1meg
rpin_code4 code4 0 1meg
rpin_code3 code3 0 1meg
rpin_code2 code2 0 1meg
rpin_code1 code1 0 1meg
rpin_code0 code0 0 1meg
rpin_atest atest 0 1meg
.ends

.include ../../benches/channel_rig.inc

.control
let t_run = period + 1u
tran 10n $&t_run 0 10n
meas tran vdim_start find v(xdut.xcore.vdim) at=0
meas tran vdim_end find v(xdut.xcore.vdim) at=$&period
meas tran mid_start find v(xdut.xcore.xd2v.mid) at=0
meas tran mid_end find v(xdut.xcore.xd2v.mid) at=$&period
meas tran mid_avg avg v(xdut.xcore.xd2v.mid) from=0 to=$&period
meas tran vdim_avg avg v(xdut.xcore.vdim) from=0 to=$&period
let mid_lift_uv = (mid_start - mid_avg) * 1e6
let vdim_lift_uv = (vdim_start - vdim_avg) * 1e6
echo "mid_lift_uv = $&mid_lift_uv"
echo "vdim_lift_uv = $&vdim_lift_uv"
let vdim_drift_uv = (vdim_end - vdim_start) * 1e6
let mid_drift_uv = (mid_end - mid_start) * 1e6
let vdim_start_mv = vdim_start * 1000
echo "vdim_drift_uv = $&vdim_drift_uv"
echo "mid_drift_uv = $&mid_drift_uv"
echo "vdim_start_mv = $&vdim_start_mv"
.endc
