* offset: +20 mV is beyond 31 steps of 0.5 mV, so code 31 is held and the half step goes with it
* expect held_code -31 0.001
* expect residual_signed_mv 4.25 0.001
* expect residual_offset_mv 4.25 0.001
.param offset_mv = 20 lsb_mv = 0.5
.include $ROOT/tests/cases/offset_stub.inc
bdet det 0 v = (v(cmp) > 0.9 && v(cal) > 0.9) ? 0 : 1.8
bkh kh 0 v = (v(cal) > 0.9 || v(hold) > 0.9) ? 0 : v(vdim) + v(effective) / 1000
.include $ROOT/benches/offset.ctl
.end
