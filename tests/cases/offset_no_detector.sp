* offset: a circuit without the detector output must stop the run
* expect error
.param offset_mv = 1 lsb_mv = 0.5
.include $ROOT/tests/cases/offset_stub.inc
bkh kh 0 v = (v(cal) > 0.9 || v(hold) > 0.9) ? 0 : v(vdim) + v(effective) / 1000
.include $ROOT/benches/offset.ctl
.end
