* warlume channel top

* regulation loop: bias, amplifier, sink, sense resistor, detector and switch drivers
* out and gate are the two sides of the amplifier-to-sink joint, so that a loop probe can be placed there
.subckt warlume_regulator vdd vss pgnd cath vdim kh vref vrefn atest tst out gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det

xbias bias_en ib1 ib2 vdd vss warlume_bias
xea vdim kh out cmp vth cal pol mag4 mag3 mag2 mag1 mag0 half hpol tst atest vref vrefn ib1 ib2 bias_en vdd vss warlume_ea
xsink gate cath src hold vdd vss warlume_sink
xrsense src kh vrefn pgnd warlume_rsense

* flip detector, quiet outside calibration
xdet cmp cal vss vss vdd vdd det sky130_fd_sc_hd__nand2_1

* switch drivers
xb_bias l_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xb_cal l_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xb_hold l_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xb_pol l_pol vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
xb_mag4 l_mag4 vss vss vdd vdd mag4 sky130_fd_sc_hd__buf_2
xb_mag3 l_mag3 vss vss vdd vdd mag3 sky130_fd_sc_hd__buf_2
xb_mag2 l_mag2 vss vss vdd vdd mag2 sky130_fd_sc_hd__buf_2
xb_mag1 l_mag1 vss vss vdd vdd mag1 sky130_fd_sc_hd__buf_2
xb_mag0 l_mag0 vss vss vdd vdd mag0 sky130_fd_sc_hd__buf_2
xb_half l_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xb_hpol l_hpol vss vss vdd vdd hpol sky130_fd_sc_hd__buf_2

* replica of the detector, input on output, which centres the calibration clamps on its threshold
xrep vth cal vss vss vdd vdd vth sky130_fd_sc_hd__nand2_1
.ends warlume_regulator

* analog core: dimming filter and regulation loop
.subckt warlume_core vdd vss pgnd cath vref vrefn pwm atest tst out gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det

xd2v pwm vref vrefn vdim vdd vss warlume_d2v
xreg vdd vss pgnd cath vdim kh vref vrefn atest tst out gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det warlume_regulator
.ends warlume_core

* whole channel: core, pin buffers and the sequencer
.subckt warlume vdd vss pgnd cath vref vrefn pwm en rst_n clk done
+ test_mode test_force test_code5 test_code4 test_code3 test_code2 test_code1 test_code0
+ code5 code4 code3 code2 code1 code0 atest

xcore vdd vss pgnd cath vref vrefn pwm atest tst gate gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det warlume_core

* input pins
xi_clk clk vss vss vdd vdd i_clk sky130_fd_sc_hd__buf_1
xi_en en vss vss vdd vdd i_en sky130_fd_sc_hd__buf_1
xi_rst rst_n vss vss vdd vdd i_rst_n sky130_fd_sc_hd__buf_1
xi_tm test_mode vss vss vdd vdd tst sky130_fd_sc_hd__buf_1
xi_tf test_force vss vss vdd vdd i_tf sky130_fd_sc_hd__buf_1
xi_tc5 test_code5 vss vss vdd vdd i_tc5 sky130_fd_sc_hd__buf_1
xi_tc4 test_code4 vss vss vdd vdd i_tc4 sky130_fd_sc_hd__buf_1
xi_tc3 test_code3 vss vss vdd vdd i_tc3 sky130_fd_sc_hd__buf_1
xi_tc2 test_code2 vss vss vdd vdd i_tc2 sky130_fd_sc_hd__buf_1
xi_tc1 test_code1 vss vss vdd vdd i_tc1 sky130_fd_sc_hd__buf_1
xi_tc0 test_code0 vss vss vdd vdd i_tc0 sky130_fd_sc_hd__buf_1

xseq i_clk i_en i_rst_n det tst i_tf i_tc5 i_tc4 i_tc3 i_tc2 i_tc1 i_tc0
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol
+ l_done l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 vdd vss warlume_seq

* output pins
xo_done l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xo_c5 l_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xo_c4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xo_c3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xo_c2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xo_c1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xo_c0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
.ends warlume
