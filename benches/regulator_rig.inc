* regulation-loop rig: the loop at a fixed trim code, its input held by a dimming source
* behind the filter's output section

vsupply vdd 0 {vdd}
vled cath_s 0 {vcath}
rled cath_s cath {r_led}
rpgnd pgnd 0 0.05

* reference and dimming level, both floating on vrefn (kl)
vrefsrc vref_s vrefn 0.2
rrefsrc vref_s vref 100
vdimsrc vdim_s vrefn {vdim_volts}
rdimsrc vdim_s vdim 10meg
cdim vdim vrefn 50p

* trim code: sign and magnitude, half cell in the code's own direction where the code is not 0
.param magnitude = {abs(code)}
.param bit4 = {floor(magnitude / 16)}
.param bit3 = {floor(magnitude / 8) - 2 * floor(magnitude / 16)}
.param bit2 = {floor(magnitude / 4) - 2 * floor(magnitude / 8)}
.param bit1 = {floor(magnitude / 2) - 2 * floor(magnitude / 4)}
.param bit0 = {magnitude - 2 * floor(magnitude / 2)}
.param sign = {code < 0 ? 1 : 0}
.param half_set = {code == 0 ? 0 : 1}

* logic pins through 50 ohm: bias on, loop closed
vbias bias_s 0 {vdd}
rbias bias_s l_bias_en 50
vcal cal_s 0 0
rcal cal_s l_cal 50
vhold hold_s 0 0
rhold hold_s l_hold 50
vpol pol_s 0 {vdd * sign}
rpol pol_s l_pol 50
vmag4 mag4_s 0 {vdd * bit4}
rmag4 mag4_s l_mag4 50
vmag3 mag3_s 0 {vdd * bit3}
rmag3 mag3_s l_mag3 50
vmag2 mag2_s 0 {vdd * bit2}
rmag2 mag2_s l_mag2 50
vmag1 mag1_s 0 {vdd * bit1}
rmag1 mag1_s l_mag1 50
vmag0 mag0_s 0 {vdd * bit0}
rmag0 mag0_s l_mag0 50
vhalf half_s 0 {vdd * half_set}
rhalf half_s l_half 50
vhpol hpol_s 0 {vdd * sign}
rhpol hpol_s l_hpol 50
vtst tst_s 0 0
rtst tst_s tst 50

xreg vdd 0 pgnd cath vdim kh vref vrefn atest tst out gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det warlume_regulator

* next stages: pin load and the sequencer input
catest atest 0 2p
cdet det 0 2f
