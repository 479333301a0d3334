* settled start at duty 0.05 and 100 kHz: one period from the start returns to the start, 75 pA through 20 Mohm included
* expect vdim_start_mv 8.4997 0.002
* expect vdim_drift_uv 0 0.5
* expect mid_drift_uv 0 2
* expect mid_lift_uv -0.31 1
* expect vdim_lift_uv -0.31 1
.param pwm_khz = 100
.param duty = 0.05
.include $ROOT/tests/cases/settled_stub.inc
.end
