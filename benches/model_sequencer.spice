* the sequencer's place in the channel model's block runs: the switch drivers' inputs come from
* sources that the control lines set. It holds no device with mismatch, so the channel's mismatch
* draws stay those of the calibration, which are taken in the order of the instances.

.subckt warlume_seq clk en rst_n det test_mode test_force
+ test_code5 test_code4 test_code3 test_code2 test_code1 test_code0
+ bias_en cal hold pol mag4 mag3 mag2 mag1 mag0 half hpol done
+ code5 code4 code3 code2 code1 code0 vdd vss

* switch drivers' inputs through 50 ohm
vbias bias_s vss 0
rbias bias_s bias_en 50
vcal cal_s vss 0
rcal cal_s cal 50
vhold hold_s vss 0
rhold hold_s hold 50
vpol pol_s vss 0
rpol pol_s pol 50
vmag4 mag4_s vss 0
rmag4 mag4_s mag4 50
vmag3 mag3_s vss 0
rmag3 mag3_s mag3 50
vmag2 mag2_s vss 0
rmag2 mag2_s mag2 50
vmag1 mag1_s vss 0
rmag1 mag1_s mag1 50
vmag0 mag0_s vss 0
rmag0 mag0_s mag0 50
vhalf half_s vss 0
rhalf half_s half 50
vhpol hpol_s vss 0
rhpol hpol_s hpol 50

* pin buffers' inputs held low
rdone done vss 50
rcode5 code5 vss 50
rcode4 code4 vss 50
rcode3 code3 vss 50
rcode2 code2 vss 50
rcode1 code1 vss 50
rcode0 code0 vss 50
.ends warlume_seq
