* hold search as the detector threshold reading: a forced input swept from 0 to the supply,
* the output held at half the supply by a curve that is not symmetric about its crossing
* expect hold_source_v 0.584745 3e-5
* expect hold_error_mv 0 0.2
vforce in 0 dc 0
bdet det 0 v = 1.62 / (1 + exp(25 * (v(in) - 0.62)))^2
rload det 0 1meg
.control
setplot const
set hold_source = vforce
set hold_node = det
let hold_level = 0.81
let source_low = 0
let source_high = 1.62
.endc
.include $ROOT/benches/hold_search.ctl
.end
