* settled start at duty 1.0: one period from the start returns to the start, 75 pA through 20 Mohm included
* expect vdim_start_mv 198.5 0.002
* expect vdim_drift_uv 0 0.5
* expect mid_drift_uv 0 2
.param duty = 1.0
.include $ROOT/tests/cases/settled_stub.inc
.end
