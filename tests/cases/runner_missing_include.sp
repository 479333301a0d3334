runner test: a deck whose netlist is missing
* expect error
.include runner_no_such_netlist.spice
.control
set num_threads=1
op
.endc
.end
