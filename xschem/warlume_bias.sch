v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ib1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {enable inverter} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 150 60 170 {lab=enb}
C {lab_pin.sym} 60 170 0 1 {name=l1 lab=enb}
N 20 120 0 120 {lab=en}
C {lab_pin.sym} 0 120 0 0 {name=l2 lab=en}
N 60 90 60 70 {lab=vdd}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=vdd}
N 60 120 80 120 {lab=vdd}
C {lab_pin.sym} 80 120 0 1 {name=l4 lab=vdd}
T {minimum, static input} 0 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 90 340 70 {lab=enb}
C {lab_pin.sym} 340 70 0 1 {name=l5 lab=enb}
N 300 120 280 120 {lab=en}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=en}
N 340 150 340 170 {lab=vss}
C {lab_pin.sym} 340 170 0 1 {name=l7 lab=vss}
N 340 120 360 120 {lab=vss}
C {lab_pin.sym} 360 120 0 1 {name=l8 lab=vss}
T {minimum} 280 195 0 0 0.2 0.2 {}
T {beta multiplier core} 0 386 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 506 0 0 {name=M3 L=3 W=42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 536 60 556 {lab=pg}
C {lab_pin.sym} 60 556 0 1 {name=l9 lab=pg}
N 20 506 0 506 {lab=pg}
C {lab_pin.sym} 0 506 0 0 {name=l10 lab=pg}
N 60 476 60 456 {lab=vdd}
C {lab_pin.sym} 60 456 0 1 {name=l11 lab=vdd}
N 60 506 80 506 {lab=vdd}
C {lab_pin.sym} 80 506 0 1 {name=l12 lab=vdd}
T {long l, little dibl, gm r stays flat} 0 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 506 0 0 {name=M4 L=3 W=42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 536 340 556 {lab=ng}
C {lab_pin.sym} 340 556 0 1 {name=l13 lab=ng}
N 300 506 280 506 {lab=pg}
C {lab_pin.sym} 280 506 0 0 {name=l14 lab=pg}
N 340 476 340 456 {lab=s2}
C {lab_pin.sym} 340 456 0 1 {name=l15 lab=s2}
N 340 506 360 506 {lab=s2}
C {lab_pin.sym} 360 506 0 1 {name=l16 lab=s2}
T {k = 4, units of m3, own well} 280 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 506 0 0 {name=M5 L=3 W=42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 536 620 556 {lab=ng}
C {lab_pin.sym} 620 556 0 1 {name=l17 lab=ng}
N 580 506 560 506 {lab=pg}
C {lab_pin.sym} 560 506 0 0 {name=l18 lab=pg}
N 620 476 620 456 {lab=s2}
C {lab_pin.sym} 620 456 0 1 {name=l19 lab=s2}
N 620 506 640 506 {lab=s2}
C {lab_pin.sym} 640 506 0 1 {name=l20 lab=s2}
T {unit of m3} 560 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 506 0 0 {name=M6 L=3 W=42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 536 900 556 {lab=ng}
C {lab_pin.sym} 900 556 0 1 {name=l21 lab=ng}
N 860 506 840 506 {lab=pg}
C {lab_pin.sym} 840 506 0 0 {name=l22 lab=pg}
N 900 476 900 456 {lab=s2}
C {lab_pin.sym} 900 456 0 1 {name=l23 lab=s2}
N 900 506 920 506 {lab=s2}
C {lab_pin.sym} 920 506 0 1 {name=l24 lab=s2}
T {unit of m3} 840 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 506 0 0 {name=M7 L=3 W=42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 536 1180 556 {lab=ng}
C {lab_pin.sym} 1180 556 0 1 {name=l25 lab=ng}
N 1140 506 1120 506 {lab=pg}
C {lab_pin.sym} 1120 506 0 0 {name=l26 lab=pg}
N 1180 476 1180 456 {lab=s2}
C {lab_pin.sym} 1180 456 0 1 {name=l27 lab=s2}
N 1180 506 1200 506 {lab=s2}
C {lab_pin.sym} 1200 506 0 1 {name=l28 lab=s2}
T {unit of m3} 1120 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 506 0 0 {name=R1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
N 1440 476 1440 456 {lab=vdd}
C {lab_pin.sym} 1440 456 0 1 {name=l29 lab=vdd}
N 1440 536 1440 556 {lab=s2}
C {lab_pin.sym} 1440 556 0 1 {name=l30 lab=s2}
N 1420 506 1400 506 {lab=vss}
C {lab_pin.sym} 1400 506 0 0 {name=l31 lab=vss}
T {sets gm, same type as dac r} 1400 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 506 0 0 {name=M8 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 476 1740 456 {lab=pg}
C {lab_pin.sym} 1740 456 0 1 {name=l32 lab=pg}
N 1700 506 1680 506 {lab=ng}
C {lab_pin.sym} 1680 506 0 0 {name=l33 lab=ng}
N 1740 536 1740 556 {lab=vss}
C {lab_pin.sym} 1740 556 0 1 {name=l34 lab=vss}
N 1740 506 1760 506 {lab=vss}
C {lab_pin.sym} 1760 506 0 1 {name=l35 lab=vss}
T {long l, low clm error} 1680 581 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 506 0 0 {name=M9 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 476 2020 456 {lab=ng}
C {lab_pin.sym} 2020 456 0 1 {name=l36 lab=ng}
N 1980 506 1960 506 {lab=ng}
C {lab_pin.sym} 1960 506 0 0 {name=l37 lab=ng}
N 2020 536 2020 556 {lab=vss}
C {lab_pin.sym} 2020 556 0 1 {name=l38 lab=vss}
N 2020 506 2040 506 {lab=vss}
C {lab_pin.sym} 2040 506 0 1 {name=l39 lab=vss}
T {mirror diode, as m8} 1960 581 0 0 0.2 0.2 {}
T {outputs} 0 772 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 892 0 0 {name=M10 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 862 60 842 {lab=ib1}
C {lab_pin.sym} 60 842 0 1 {name=l40 lab=ib1}
N 20 892 0 892 {lab=ng}
C {lab_pin.sym} 0 892 0 0 {name=l41 lab=ng}
N 60 922 60 942 {lab=vss}
C {lab_pin.sym} 60 942 0 1 {name=l42 lab=vss}
N 60 892 80 892 {lab=vss}
C {lab_pin.sym} 80 892 0 1 {name=l43 lab=vss}
T {2x core, tail and sinks} 0 967 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 892 0 0 {name=M11 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 862 340 842 {lab=ib2}
C {lab_pin.sym} 340 842 0 1 {name=l44 lab=ib2}
N 300 892 280 892 {lab=ng}
C {lab_pin.sym} 280 892 0 0 {name=l45 lab=ng}
N 340 922 340 942 {lab=vss}
C {lab_pin.sym} 340 942 0 1 {name=l46 lab=vss}
N 340 892 360 892 {lab=vss}
C {lab_pin.sym} 360 892 0 1 {name=l47 lab=vss}
T {1x core, p cascode bias} 280 967 0 0 0.2 0.2 {}
T {start-up and disable} 0 1158 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1278 0 0 {name=M12 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 1308 60 1328 {lab=su}
C {lab_pin.sym} 60 1328 0 1 {name=l48 lab=su}
N 20 1278 0 1278 {lab=enb}
C {lab_pin.sym} 0 1278 0 0 {name=l49 lab=enb}
N 60 1248 60 1228 {lab=vdd}
C {lab_pin.sym} 60 1228 0 1 {name=l50 lab=vdd}
N 60 1278 80 1278 {lab=vdd}
C {lab_pin.sym} 80 1278 0 1 {name=l51 lab=vdd}
T {weak pull-up, long l} 0 1353 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1278 0 0 {name=M13 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 1308 340 1328 {lab=kick}
C {lab_pin.sym} 340 1328 0 1 {name=l52 lab=kick}
N 300 1278 280 1278 {lab=enb}
C {lab_pin.sym} 280 1278 0 0 {name=l53 lab=enb}
N 340 1248 340 1228 {lab=su}
C {lab_pin.sym} 340 1228 0 1 {name=l54 lab=su}
N 340 1278 360 1278 {lab=vdd}
C {lab_pin.sym} 360 1278 0 1 {name=l55 lab=vdd}
T {second half of pull-up} 280 1353 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1278 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 1248 620 1228 {lab=kick}
C {lab_pin.sym} 620 1228 0 1 {name=l56 lab=kick}
N 580 1278 560 1278 {lab=ng}
C {lab_pin.sym} 560 1278 0 0 {name=l57 lab=ng}
N 620 1308 620 1328 {lab=vss}
C {lab_pin.sym} 620 1328 0 1 {name=l58 lab=vss}
N 620 1278 640 1278 {lab=vss}
C {lab_pin.sym} 640 1278 0 1 {name=l59 lab=vss}
T {far stronger than pull-up} 560 1353 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1278 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 1248 900 1228 {lab=pg}
C {lab_pin.sym} 900 1228 0 1 {name=l60 lab=pg}
N 860 1278 840 1278 {lab=kick}
C {lab_pin.sym} 840 1278 0 0 {name=l61 lab=kick}
N 900 1308 900 1328 {lab=vss}
C {lab_pin.sym} 900 1328 0 1 {name=l62 lab=vss}
N 900 1278 920 1278 {lab=vss}
C {lab_pin.sym} 920 1278 0 1 {name=l63 lab=vss}
T {pulls core on from zero} 840 1353 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1278 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 1248 1180 1228 {lab=kick}
C {lab_pin.sym} 1180 1228 0 1 {name=l64 lab=kick}
N 1140 1278 1120 1278 {lab=enb}
C {lab_pin.sym} 1120 1278 0 0 {name=l65 lab=enb}
N 1180 1308 1180 1328 {lab=vss}
C {lab_pin.sym} 1180 1328 0 1 {name=l66 lab=vss}
N 1180 1278 1200 1278 {lab=vss}
C {lab_pin.sym} 1200 1278 0 1 {name=l67 lab=vss}
T {minimum, off state} 1120 1353 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1278 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1460 1308 1460 1328 {lab=pg}
C {lab_pin.sym} 1460 1328 0 1 {name=l68 lab=pg}
N 1420 1278 1400 1278 {lab=en}
C {lab_pin.sym} 1400 1278 0 0 {name=l69 lab=en}
N 1460 1248 1460 1228 {lab=vdd}
C {lab_pin.sym} 1460 1228 0 1 {name=l70 lab=vdd}
N 1460 1278 1480 1278 {lab=vdd}
C {lab_pin.sym} 1480 1278 0 1 {name=l71 lab=vdd}
T {minimum, off state} 1400 1353 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1278 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 1248 1740 1228 {lab=ng}
C {lab_pin.sym} 1740 1228 0 1 {name=l72 lab=ng}
N 1700 1278 1680 1278 {lab=enb}
C {lab_pin.sym} 1680 1278 0 0 {name=l73 lab=enb}
N 1740 1308 1740 1328 {lab=vss}
C {lab_pin.sym} 1740 1328 0 1 {name=l74 lab=vss}
N 1740 1278 1760 1278 {lab=vss}
C {lab_pin.sym} 1760 1278 0 1 {name=l75 lab=vss}
T {minimum, off state} 1680 1353 0 0 0.2 0.2 {}
