.control
* calibration time and the code read at the pins when the run ends
meas tran done_at when v(done)=logic_half rise=1
let cal_time_us = (done_at - t_en) * 1e6
echo "cal_time_us = $&cal_time_us"
meas tran code_pol find v(code5) at=$&t_read
meas tran code_b4 find v(code4) at=$&t_read
meas tran code_b3 find v(code3) at=$&t_read
meas tran code_b2 find v(code2) at=$&t_read
meas tran code_b1 find v(code1) at=$&t_read
meas tran code_b0 find v(code0) at=$&t_read
let code_magnitude = 16 * (code_b4 gt logic_half) + 8 * (code_b3 gt logic_half) + 4 * (code_b2 gt logic_half) + 2 * (code_b1 gt logic_half) + (code_b0 gt logic_half)
let code_signed = (1 - 2 * (code_pol gt logic_half)) * code_magnitude
echo "code = $&code_signed"
.endc
