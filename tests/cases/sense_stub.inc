* stand-in sense node: kh steps between two levels, 1 mV apart, at 20 kHz
* before the last period it sits 50 mV away, which the window must leave out
.param duty = 0.5
.csparam duty = {duty}
.subckt stand_in_core ground
vkh kh ground pwl(0 {kh_level + 0.05} 49.9u {kh_level + 0.05} 50u {kh_level} 75u {kh_level} 75.01u {kh_level + 0.001} 100u {kh_level + 0.001})
rkh kh ground 1meg
.ends
.subckt stand_in_top ground
xcore ground stand_in_core
.ends
xdut 0 stand_in_top
vrefn vrefn 0 0.001
vref vref vrefn 0.2
.control
tran 10n 100u
let t_from = 50u
let t_stop = 100u
.endc
.include ../../benches/sense.ctl
