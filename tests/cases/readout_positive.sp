* readout: code pins at +22 (pol low, magnitude 10110); the bit read late must be the one that counts
* expect code 22 0.01
* expect cal_time_us 48 0.01
.param vdd = 1.62
.csparam logic_half = {vdd / 2}
.csparam t_en = 5u
vdone done 0 pwl(0 0 52.99u 0 53.01u {vdd})
vc5 code5 0 0
vc4 code4 0 {vdd}
vc3 code3 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 0
.control
tran 10n 60u
let t_read = 59u
.endc
.include $ROOT/benches/readout.ctl
.end
