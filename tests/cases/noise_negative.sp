* noise: a negative resistance in the path gives a negative noise power, which must stop the run
* expect error
.param decision_time = 1u
.csparam decision_time = {decision_time}
vdimsrc vdim 0 dc 0 ac 1
rtop vdim out 1k
rnegative out 0 -500
.control
noise v(out) vdimsrc dec 20 1 1meg
.endc
.include $ROOT/benches/noise.ctl
.end
