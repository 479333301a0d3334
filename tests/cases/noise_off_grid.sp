* noise: a sweep of 10 points a decade does not hold 1 kHz at the index read, which must stop the run
* expect error
.param decision_time = 1u
.csparam decision_time = {decision_time}
vdimsrc vdim 0 dc 0 ac 1
rtop vdim out 1k
rbottom out 0 1k
.control
noise v(out) vdimsrc dec 10 1 1meg
.endc
.include $ROOT/benches/noise.ctl
.end
