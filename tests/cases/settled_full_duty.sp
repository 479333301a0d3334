* settled start at duty 1.0 and 20 kHz: one period from the start returns to the start, 75 pA through 20 Mohm included
* expect vdim_start_mv 198.5 0.002
* expect vdim_drift_uv 0 0.5
* expect mid_drift_uv 0 2
* expect mid_lift_uv 0.0 1
* expect vdim_lift_uv 0.0 1
.param pwm_khz = 20
.param duty = 1.0
.include $ROOT/tests/cases/settled_stub.inc
.end
