* analog-core rig: static logic pins, pwm held high so that vdim follows vref

vsupply vdd 0 {vdd}
vled cath_s 0 {vcath}
rled cath_s cath {r_led}
rpgnd pgnd 0 0.05
vrefsrc vref_s vrefn {vref_volts}
rrefsrc vref_s vref 100

* logic levels through 50 ohm: bias on, loop closed, code 0
vhigh logic_high 0 {vdd}
rpwm logic_high pwm 50
rbias logic_high l_bias_en 50
rlow0 0 l_cal 50
rlow1 0 l_hold 50
rlow2 0 l_pol 50
rlow3 0 l_mag4 50
rlow4 0 l_mag3 50
rlow5 0 l_mag2 50
rlow6 0 l_mag1 50
rlow7 0 l_mag0 50
rlow8 0 l_half 50
rlow9 0 l_hpol 50
rlow10 0 tst 50

xcore vdd 0 pgnd cath vref vrefn pwm atest tst out gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det warlume_core

* next stages: pin load and the sequencer input
catest atest 0 2p
cdet det 0 2f
