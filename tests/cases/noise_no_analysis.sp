* noise: a deck that runs no noise analysis must stop the run
* expect error
.param decision_time = 1u
.csparam decision_time = {decision_time}
vdimsrc vdim 0 dc 0 ac 1
rtop vdim out 1k
rbottom out 0 1k
.control
op
.endc
.include $ROOT/benches/noise.ctl
.end
