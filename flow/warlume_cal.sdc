# at_mean_arrival, for port delays that count from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl

set period 1000.0
set input_max_fraction 0.2
set output_max_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# pins are driven and loaded by the core's pin buffers
set_input_transition 0.3 [all_inputs]
set_load 0.02 $outputs

# external registers on the same clock, which may launch or sample right at the edge
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period * $input_max_fraction}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$period * $output_max_fraction}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
