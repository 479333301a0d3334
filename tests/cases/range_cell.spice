* extracted-style and schematic-style pair fingers, for the range bench's finger search
.subckt warlume_bias en ib1 ib2 vdd vss
X9 fl inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5
.ends
.subckt warlume_ea inp inn out cmp cal vdd vss
X42 fl inp cs vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.5
X21 cs ing fr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.5
X4 ing cal inp vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X7 cs inp
+ fl vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 pd=7.28 as=0.98 ps=7.28 w=7 l=0.5
X8 fr ing cs vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5
X30 inp inp inp vdd sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5
.ends
