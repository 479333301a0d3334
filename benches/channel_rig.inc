* whole-channel rig: pins driven as on the board

* nominal filter of warlume_d2v, used only for the small ripple-phase terms of the start
.param filter_r = 10meg
.param filter_c = 50p
.include settled_start.inc
.csparam logic_half = {vdd/2}
.csparam duty = {duty}
.csparam period = {period}

* a guess for the first operating point, because res_xhigh_po can settle at a false one of hundreds of volts
.nodeset v(xdut.xcore.xd2v.mid)={duty * vref_volts} v(xdut.xcore.vdim)={duty * vref_volts}

* supply, with an optional ramp from zero
vsupply vdd_s 0 pwl(0 {vdd*supply_start} {t_ramp} {vdd})
rsupply vdd_s vdd 0.1

* cathode through the led string's dynamic resistance
vled cath_s 0 {vcath}
rled cath_s cath 5
rpgnd pgnd 0 0.05

* dimming reference, floating on vrefn (tied to kl inside)
vrefsrc vref_s vrefn pwl(0 {duty * vref_volts + lift} 1n {vref_volts})
rrefsrc vref_s vref 100

* logic drivers: unit pulses scaled to the present supply, 50 ohm, 5 ns edges
* the clock is a pulse train of a set count, so that a stopped clock leaves no breakpoints behind
.param clock_pulses = {t_clk_stop > 0.5 ? 0 : ceil((t_clk_stop - t_clk) / 1u)}
vpwm_u pwm_u 0 pulse(1 {pwm_low} {duty * period - start_offset} 5n 5n {max((1 - duty) * period - 5n, 1n)} {period})
vclk_u clk_u 0 pulse(0 1 {t_clk} 5n 5n 495n 1u {clock_pulses})
ven_u en_u 0 pulse(0 1 {t_en} 5n 5n 1 2)
vrst_u rst_u 0 pulse(0 1 {t_rst} 5n 5n 1 2)
vtest_u test_u 0 pulse(0 1 {t_test} 5n 5n 1 2)
bpwm pwm_d 0 v = v(pwm_u) * v(vdd_s)
bclk clk_d 0 v = v(clk_u) * v(vdd_s)
ben en_d 0 v = v(en_u) * v(vdd_s)
brst rst_d 0 v = v(rst_u) * v(vdd_s)
btest test_d 0 v = v(test_u) * v(vdd_s)
btc5 tc5_d 0 v = {code_force5} * v(vdd_s)
btc4 tc4_d 0 v = {code_force4} * v(vdd_s)
btc3 tc3_d 0 v = {code_force3} * v(vdd_s)
btc2 tc2_d 0 v = {code_force2} * v(vdd_s)
btc1 tc1_d 0 v = {code_force1} * v(vdd_s)
btc0 tc0_d 0 v = {code_force0} * v(vdd_s)
rpwm pwm_d pwm 50
rclk clk_d clk 50
ren en_d en 50
rrst rst_d rst_n 50
rtm test_d test_mode 50
rtf test_d test_force 50
rtc5 tc5_d test_code5 50
rtc4 tc4_d test_code4 50
rtc3 tc3_d test_code3 50
rtc2 tc2_d test_code2 50
rtc1 tc1_d test_code1 50
rtc0 tc0_d test_code0 50

xdut vdd 0 pgnd cath vref vrefn pwm en rst_n clk done
+ test_mode test_force test_code5 test_code4 test_code3 test_code2 test_code1 test_code0
+ code5 code4 code3 code2 code1 code0 atest warlume

* pin loads
cdone done 0 2p
cc5 code5 0 2p
cc4 code4 0 2p
cc3 code3 0 2p
cc2 code2 0 2p
cc1 code1 0 2p
cc0 code0 0 2p
catest atest 0 2p
