* netlist for the inner-loop cut: a few devices of warlume_ea around each cut, and a cell that must stay as it is
.subckt other_cell pm gbl fl vss
XM1 pm gbl fl vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
.ends

.subckt warlume_ea inp inn out cmp vdd vss
XM34 pm gbl fl vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XM36 gbl fl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1
XM38 gbl ib1 vdd vdd sky130_fd_pr__pfet_01v8
+ L=16 W=1 nf=1
XC1 gbl vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
X1 dg vx vr vss sky130_fd_pr__nfet_01v8_lvt ad=1
+ w=5 l=0.5
X2 vr vx dg vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=5 l=0.5
X3 cmp gbr fr vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
X4 fr gcl cmp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
X5 cs ing fr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5
X6 fr ing cs vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5
X7 fl inp cs vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5
C7 gbl vss 3f
.ends
