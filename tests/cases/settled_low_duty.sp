* settled start at duty 0.05: one period from the start returns to the start, 75 pA through 20 Mohm included
* expect vdim_start_mv 8.4923 0.002
* expect vdim_drift_uv 0 0.5
* expect mid_drift_uv 0 2
.param duty = 0.05
.include $ROOT/tests/cases/settled_stub.inc
.end
