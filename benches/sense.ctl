.control
* sense voltage against duty times the reference, averaged over one pwm period
meas tran sense_avg avg v(xdut.xcore.kh) from=$&t_from to=$&t_stop
meas tran kl_avg avg v(vrefn) from=$&t_from to=$&t_stop
meas tran ref_avg avg v(vref) from=$&t_from to=$&t_stop
let error_signed = (sense_avg - kl_avg) - duty * (ref_avg - kl_avg)
let sense_error_signed_mv = error_signed * 1000
let sense_error_mv = abs(error_signed) * 1000
echo "sense_error_mv = $&sense_error_mv"
echo "sense_error_signed_mv = $&sense_error_signed_mv"
.endc
