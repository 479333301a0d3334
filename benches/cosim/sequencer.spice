* calibration sequencer, co-simulated in Icarus
* the deck defines the .param vdd and the model warlume_cal_model (d_cosim, ivlng).

.subckt warlume_seq clk en rst_n det test_mode test_force
+ test_code5 test_code4 test_code3 test_code2 test_code1 test_code0
+ bias_en cal hold pol mag4 mag3 mag2 mag1 mag0 half hpol done
+ code5 code4 code3 code2 code1 code0 vdd vss

* inputs, referred to vss
* one threshold at half the supply, so no edge passes through unknown, which
* Icarus would take as an extra clock edge.
ainputs [%vd(clk vss) %vd(en vss) %vd(rst_n vss) %vd(det vss)
+ %vd(test_mode vss) %vd(test_force vss)
+ %vd(test_code5 vss) %vd(test_code4 vss) %vd(test_code3 vss)
+ %vd(test_code2 vss) %vd(test_code1 vss) %vd(test_code0 vss)]
+ [d_clk d_en d_rst_n d_det d_test_mode d_test_force
+ d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0]
+ warlume_seq_in

* sequencer
* hold crosses inverted, so it is already high at the operating point, before
* Icarus reports its first values.
acore [d_clk d_en d_rst_n d_det d_test_mode d_test_force
+ d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0]
+ [d_bias_en d_cal ~d_hold d_pol d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half d_hpol d_done
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ warlume_cal_model

* outputs
aoutputs [d_bias_en d_cal d_hold d_pol d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half d_hpol d_done
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [%vd(bias_en vss) %vd(cal vss) %vd(hold vss) %vd(pol vss)
+ %vd(mag4 vss) %vd(mag3 vss) %vd(mag2 vss) %vd(mag1 vss) %vd(mag0 vss)
+ %vd(half vss) %vd(hpol vss) %vd(done vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ warlume_seq_out

.model warlume_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model warlume_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

.ends warlume_seq
