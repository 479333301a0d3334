* offset: an amplifier whose output never rises leaves kh at ground, 100 mV below vdim
* expect residual_offset_mv 100 0.001
* expect raw_offset_mv -100 0.001
* expect held_code 31 0.001
.param offset_mv = 0 lsb_mv = 0.5
.include $ROOT/tests/cases/offset_stub.inc
bdet det 0 v = 1.8
rkh kh 0 1k
.include $ROOT/benches/offset.ctl
.end
