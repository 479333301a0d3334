* offset: +5.3 mV with 0.5 mV steps flips at code 11 with pol high, and the half step leaves +0.05 mV
* expect held_code -11 0.001
* expect raw_offset_mv 5.3 0.001
* expect residual_signed_mv 0.05 0.001
* expect residual_offset_mv 0.05 0.001
.param offset_mv = 5.3 lsb_mv = 0.5
.include $ROOT/tests/cases/offset_stub.inc
bdet det 0 v = (v(cmp) > 0.9 && v(cal) > 0.9) ? 0 : 1.8
bkh kh 0 v = (v(cal) > 0.9 || v(hold) > 0.9) ? 0 : v(vdim) + v(effective) / 1000
.include $ROOT/benches/offset.ctl
.end
