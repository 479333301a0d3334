* hold search: a steep falling stage with flat tails, held at 0.8 V
* expect hold_source_v 12.300591e-3 2e-8
* expect hold_error_mv 0 0.2
vsource ing 0 dc 0
bstage out 0 v = 0.9 - 0.85 * tanh(2e5 * (v(ing) - 12.3e-3))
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
