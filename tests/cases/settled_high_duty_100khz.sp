* settled start at duty 0.95 and 100 kHz: one period from the start returns to the start, 75 pA through 20 Mohm included
* expect vdim_start_mv 188.4998 0.002
* expect vdim_drift_uv 0 0.5
* expect mid_drift_uv 0 2
* expect mid_lift_uv -0.17 1
* expect vdim_lift_uv -0.17 1
.param pwm_khz = 100
.param duty = 0.95
.include $ROOT/tests/cases/settled_stub.inc
.end
