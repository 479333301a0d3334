* tian: two-pole loop of known phase margin
* expect phase_margin_deg 51.90 0.3
* expect crossover_hz 12.51e6 0.1e6
* expect low_gain_db 60 0.1
ra out 0 1meg
ca out 0 6p
cl gate 0 4p
vprobe gate out dc 0 ac 1
iinj 0 gate dc 0 ac 0
ebuffer buffered 0 gate 0 1
r2 buffered pole 1k
c2 pole 0 10p
gloop out 0 pole 0 1m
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
