* hold search: a stage that never reaches its level must stop the run
* expect error
vsource ing 0 dc 0
bstage out 0 v = 0.3 + 0.1 * tanh(2e5 * v(ing))
rload out 0 1meg
.control
setplot const
set hold_source = vsource
set hold_node = out
let hold_level = 0.8
let source_low = -0.04
let source_high = 0.04
.endc
.include $ROOT/benches/hold_search.ctl
.end
