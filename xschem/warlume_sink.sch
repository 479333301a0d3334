v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gate}
C {iopin.sym} -400 40 0 0 {name=p2 lab=cath}
C {iopin.sym} -400 80 0 0 {name=p3 lab=src}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {sink, 10 units of 1000/0.5 in one isolated p-well, body on src} 0 0 0 0 0.3 0.3 {}
T {10000 um total, sized for the 20 mA gate at ss, -40 C, 1.62 V with the sense resistor at its high
corner.} 0 40 0 0 0.2 0.2 {}
T {One unit per instance because the model bins stop at w = 1010 um.} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 180 0 0 {name=M1 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 150 60 130 {lab=cath}
C {lab_pin.sym} 60 130 0 1 {name=l1 lab=cath}
N 20 180 0 180 {lab=gate}
C {lab_pin.sym} 0 180 0 0 {name=l2 lab=gate}
N 60 210 60 230 {lab=src}
C {lab_pin.sym} 60 230 0 1 {name=l3 lab=src}
N 60 180 80 180 {lab=src}
C {lab_pin.sym} 80 180 0 1 {name=l4 lab=src}
T {40 fingers of 25 um} 0 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 180 0 0 {name=M2 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 150 340 130 {lab=cath}
C {lab_pin.sym} 340 130 0 1 {name=l5 lab=cath}
N 300 180 280 180 {lab=gate}
C {lab_pin.sym} 280 180 0 0 {name=l6 lab=gate}
N 340 210 340 230 {lab=src}
C {lab_pin.sym} 340 230 0 1 {name=l7 lab=src}
N 340 180 360 180 {lab=src}
C {lab_pin.sym} 360 180 0 1 {name=l8 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 180 0 0 {name=M3 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 150 620 130 {lab=cath}
C {lab_pin.sym} 620 130 0 1 {name=l9 lab=cath}
N 580 180 560 180 {lab=gate}
C {lab_pin.sym} 560 180 0 0 {name=l10 lab=gate}
N 620 210 620 230 {lab=src}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=src}
N 620 180 640 180 {lab=src}
C {lab_pin.sym} 640 180 0 1 {name=l12 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 180 0 0 {name=M4 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 150 900 130 {lab=cath}
C {lab_pin.sym} 900 130 0 1 {name=l13 lab=cath}
N 860 180 840 180 {lab=gate}
C {lab_pin.sym} 840 180 0 0 {name=l14 lab=gate}
N 900 210 900 230 {lab=src}
C {lab_pin.sym} 900 230 0 1 {name=l15 lab=src}
N 900 180 920 180 {lab=src}
C {lab_pin.sym} 920 180 0 1 {name=l16 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 180 0 0 {name=M5 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 150 1180 130 {lab=cath}
C {lab_pin.sym} 1180 130 0 1 {name=l17 lab=cath}
N 1140 180 1120 180 {lab=gate}
C {lab_pin.sym} 1120 180 0 0 {name=l18 lab=gate}
N 1180 210 1180 230 {lab=src}
C {lab_pin.sym} 1180 230 0 1 {name=l19 lab=src}
N 1180 180 1200 180 {lab=src}
C {lab_pin.sym} 1200 180 0 1 {name=l20 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 386 0 0 {name=M6 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 356 60 336 {lab=cath}
C {lab_pin.sym} 60 336 0 1 {name=l21 lab=cath}
N 20 386 0 386 {lab=gate}
C {lab_pin.sym} 0 386 0 0 {name=l22 lab=gate}
N 60 416 60 436 {lab=src}
C {lab_pin.sym} 60 436 0 1 {name=l23 lab=src}
N 60 386 80 386 {lab=src}
C {lab_pin.sym} 80 386 0 1 {name=l24 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 386 0 0 {name=M7 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 356 340 336 {lab=cath}
C {lab_pin.sym} 340 336 0 1 {name=l25 lab=cath}
N 300 386 280 386 {lab=gate}
C {lab_pin.sym} 280 386 0 0 {name=l26 lab=gate}
N 340 416 340 436 {lab=src}
C {lab_pin.sym} 340 436 0 1 {name=l27 lab=src}
N 340 386 360 386 {lab=src}
C {lab_pin.sym} 360 386 0 1 {name=l28 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 386 0 0 {name=M8 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 356 620 336 {lab=cath}
C {lab_pin.sym} 620 336 0 1 {name=l29 lab=cath}
N 580 386 560 386 {lab=gate}
C {lab_pin.sym} 560 386 0 0 {name=l30 lab=gate}
N 620 416 620 436 {lab=src}
C {lab_pin.sym} 620 436 0 1 {name=l31 lab=src}
N 620 386 640 386 {lab=src}
C {lab_pin.sym} 640 386 0 1 {name=l32 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 386 0 0 {name=M9 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 356 900 336 {lab=cath}
C {lab_pin.sym} 900 336 0 1 {name=l33 lab=cath}
N 860 386 840 386 {lab=gate}
C {lab_pin.sym} 840 386 0 0 {name=l34 lab=gate}
N 900 416 900 436 {lab=src}
C {lab_pin.sym} 900 436 0 1 {name=l35 lab=src}
N 900 386 920 386 {lab=src}
C {lab_pin.sym} 920 386 0 1 {name=l36 lab=src}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 386 0 0 {name=M10 L=0.5 W=1000 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 356 1180 336 {lab=cath}
C {lab_pin.sym} 1180 336 0 1 {name=l37 lab=cath}
N 1140 386 1120 386 {lab=gate}
C {lab_pin.sym} 1120 386 0 0 {name=l38 lab=gate}
N 1180 416 1180 436 {lab=src}
C {lab_pin.sym} 1180 436 0 1 {name=l39 lab=src}
N 1180 386 1200 386 {lab=src}
C {lab_pin.sym} 1200 386 0 1 {name=l40 lab=src}
T {isolation junctions, areas estimated for a 2 x 5 unit floorplan} 0 636 0 0 0.3 0.3 {}
T {The p-well to deep n-well junction (18600 um2, 4 to 6 pF, 0.3 nA at 85 C) is left out of the
netlist. The kit diode has almost no series resistance, so ngspice loses about 1e-3 of the current
on its anode node, which put cath 2% apart from the sense current. D1 below is safe while vss is at
0 V.} 0 676 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 40 836 0 0 {name=D1 model=model__parasitic__diode_ps2dn area=20300 perim=574 spiceprefix=X}
N 40 866 40 886 {lab=vss}
C {lab_pin.sym} 40 886 0 1 {name=l41 lab=vss}
N 40 806 40 786 {lab=vdd}
C {lab_pin.sym} 40 786 0 1 {name=l42 lab=vdd}
T {substrate to deep n-well} 0 911 0 0 0.2 0.2 {}
T {gate pull-down} 0 1102 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1222 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 1192 60 1172 {lab=gate}
C {lab_pin.sym} 60 1172 0 1 {name=l43 lab=gate}
N 20 1222 0 1222 {lab=hold}
C {lab_pin.sym} 0 1222 0 0 {name=l44 lab=hold}
N 60 1252 60 1272 {lab=vss}
C {lab_pin.sym} 60 1272 0 1 {name=l45 lab=vss}
N 60 1222 80 1222 {lab=vss}
C {lab_pin.sym} 80 1222 0 1 {name=l46 lab=vss}
T {about 30 ns on 15 pF, l=0.5 for low leakage} 0 1297 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1488 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 40 1608 0 0 {name=C1 gnd=vss value=100f m=1}
N 40 1598 40 1578 {lab=gate}
C {lab_pin.sym} 40 1578 0 1 {name=l47 lab=gate}
T {gate bus across the array} 0 1683 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 1608 0 0 {name=C2 gnd=vss value=100f m=1}
N 320 1598 320 1578 {lab=cath}
C {lab_pin.sym} 320 1578 0 1 {name=l48 lab=cath}
T {drain bus across the array} 280 1683 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 1608 0 0 {name=C3 gnd=vss value=100f m=1}
N 600 1598 600 1578 {lab=src}
C {lab_pin.sym} 600 1578 0 1 {name=l49 lab=src}
T {source bus to the sense resistor} 560 1683 0 0 0.2 0.2 {}
