* sense: kh averages 0.3 mV above duty times the reference over the last period
* expect sense_error_mv 0.3 0.001
* expect sense_error_signed_mv 0.3 0.001
.param kh_level = {0.001 + 0.5 * 0.2 + 0.0003 - 0.0005}
.include $ROOT/tests/cases/sense_stub.inc
.end
