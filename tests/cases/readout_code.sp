* readout: code pins at -13 (pol high, magnitude 01101), done rising 48.3 us after enable
* expect code -13 0.01
* expect cal_time_us 48.3 0.01
.param vdd = 1.8
.csparam logic_half = {vdd / 2}
.csparam t_en = 2u
vdone done 0 pwl(0 0 50.29u 0 50.31u {vdd})
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 {vdd}
vc1 code1 0 0
vc0 code0 0 pwl(0 0 40u 0 40.01u {vdd})
.control
tran 10n 60u
let t_read = 59u
.endc
.include $ROOT/benches/readout.ctl
.end
