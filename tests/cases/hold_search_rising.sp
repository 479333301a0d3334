* hold search: a rising stage held at 1.1 V, its crossing on the negative side
* expect hold_source_v -7.647123e-3 2e-8
* expect hold_error_mv 0 0.2
vsource ing 0 dc 0
bstage out 0 v = 1.0 + 0.7 * tanh(5e4 * (v(ing) + 7.65e-3))
rload out 0 1meg
.control
setplot const
set hold_source = vsource
set hold_node = out
let hold_level = 1.1
let source_low = -0.04
let source_high = 0.04
.endc
.include $ROOT/benches/hold_search.ctl
.end
