* The cells of bench cal
* warlume_ea, extracted by Magic
.subckt warlume_ea inp inn out
.ends
* sky130_fd_sc_hd__buf_1
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
* warlume_d2v
.subckt warlume_d2v pwm vref vrefn vdim vdd vss
.ends
* warlume_bias
.subckt warlume_bias en ib1 ib2 vdd vss
.ends
