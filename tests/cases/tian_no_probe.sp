* tian: a loop without the injection sources must stop the run
* expect error
ra out 0 1meg
ca out 0 6p
rjoin out gate 1m
cl gate 0 4p
gloop out 0 gate 0 1m
.control
* the two injections: vprobe runs from out to gate, iinj feeds gate
alter @vprobe[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 10g
set first_plot = $curplot
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 10g
let v_first = {$first_plot}.v(gate)
let i_first = {$first_plot}.i(vprobe)
let v_second = v(gate)
let i_second = i(vprobe)
.endc
.include $ROOT/benches/tian.ctl
.end
