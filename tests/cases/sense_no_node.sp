* sense: a circuit without the sense node must stop the run
* expect error
.param duty = 0.5
.csparam duty = {duty}
vrefn vrefn 0 0.001
vref vref vrefn 0.2
rload vref 0 1k
.control
tran 10n 100u
let t_from = 50u
let t_stop = 100u
.endc
.include $ROOT/benches/sense.ctl
.end
