v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pwm}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vrefn}
C {opin.sym} -400 120 0 0 {name=p4 lab=vdim}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {input buffer} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 150 60 170 {lab=pwmb}
C {lab_pin.sym} 60 170 0 1 {name=l1 lab=pwmb}
N 20 120 0 120 {lab=pwm}
C {lab_pin.sym} 0 120 0 0 {name=l2 lab=pwm}
N 60 90 60 70 {lab=vdd}
C {lab_pin.sym} 60 70 0 1 {name=l3 lab=vdd}
N 60 120 80 120 {lab=vdd}
C {lab_pin.sym} 80 120 0 1 {name=l4 lab=vdd}
T {threshold near vdd/2, 5 ns pin edges} 0 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 90 340 70 {lab=pwmb}
C {lab_pin.sym} 340 70 0 1 {name=l5 lab=pwmb}
N 300 120 280 120 {lab=pwm}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=pwm}
N 340 150 340 170 {lab=vss}
C {lab_pin.sym} 340 170 0 1 {name=l7 lab=vss}
N 340 120 360 120 {lab=vss}
C {lab_pin.sym} 360 120 0 1 {name=l8 lab=vss}
T {3:1 with M1 for a mid-rail threshold} 280 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 150 620 170 {lab=pwmt}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=pwmt}
N 580 120 560 120 {lab=pwmb}
C {lab_pin.sym} 560 120 0 0 {name=l10 lab=pwmb}
N 620 90 620 70 {lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l11 lab=vdd}
N 620 120 640 120 {lab=vdd}
C {lab_pin.sym} 640 120 0 1 {name=l12 lab=vdd}
T {min logic, light load} 560 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 90 900 70 {lab=pwmt}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=pwmt}
N 860 120 840 120 {lab=pwmb}
C {lab_pin.sym} 840 120 0 0 {name=l14 lab=pwmb}
N 900 150 900 170 {lab=vss}
C {lab_pin.sym} 900 170 0 1 {name=l15 lab=vss}
N 900 120 920 120 {lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l16 lab=vss}
T {min logic} 840 195 0 0 0.2 0.2 {}
T {non-overlap phases} 0 386 0 0 0.3 0.3 {}
T {ph drives the vref switch and pl the vrefn switch.} 0 426 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 526 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 556 60 576 {lab=nh}
C {lab_pin.sym} 60 576 0 1 {name=l17 lab=nh}
N 20 526 0 526 {lab=pwmb}
C {lab_pin.sym} 0 526 0 0 {name=l18 lab=pwmb}
N 60 496 60 476 {lab=vdd}
C {lab_pin.sym} 60 476 0 1 {name=l19 lab=vdd}
N 60 526 80 526 {lab=vdd}
C {lab_pin.sym} 80 526 0 1 {name=l20 lab=vdd}
T {series pair, 2x width} 0 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 526 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 556 340 576 {lab=ph}
C {lab_pin.sym} 340 576 0 1 {name=l21 lab=ph}
N 300 526 280 526 {lab=pld}
C {lab_pin.sym} 280 526 0 0 {name=l22 lab=pld}
N 340 496 340 476 {lab=nh}
C {lab_pin.sym} 340 476 0 1 {name=l23 lab=nh}
N 340 526 360 526 {lab=vdd}
C {lab_pin.sym} 360 526 0 1 {name=l24 lab=vdd}
T {series pair, 2x width} 280 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 526 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 496 620 476 {lab=ph}
C {lab_pin.sym} 620 476 0 1 {name=l25 lab=ph}
N 580 526 560 526 {lab=pwmb}
C {lab_pin.sym} 560 526 0 0 {name=l26 lab=pwmb}
N 620 556 620 576 {lab=vss}
C {lab_pin.sym} 620 576 0 1 {name=l27 lab=vss}
N 620 526 640 526 {lab=vss}
C {lab_pin.sym} 640 526 0 1 {name=l28 lab=vss}
T {min logic} 560 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 526 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 496 900 476 {lab=ph}
C {lab_pin.sym} 900 476 0 1 {name=l29 lab=ph}
N 860 526 840 526 {lab=pld}
C {lab_pin.sym} 840 526 0 0 {name=l30 lab=pld}
N 900 556 900 576 {lab=vss}
C {lab_pin.sym} 900 576 0 1 {name=l31 lab=vss}
N 900 526 920 526 {lab=vss}
C {lab_pin.sym} 920 526 0 1 {name=l32 lab=vss}
T {min logic} 840 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 526 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 556 1180 576 {lab=nl}
C {lab_pin.sym} 1180 576 0 1 {name=l33 lab=nl}
N 1140 526 1120 526 {lab=pwmt}
C {lab_pin.sym} 1120 526 0 0 {name=l34 lab=pwmt}
N 1180 496 1180 476 {lab=vdd}
C {lab_pin.sym} 1180 476 0 1 {name=l35 lab=vdd}
N 1180 526 1200 526 {lab=vdd}
C {lab_pin.sym} 1200 526 0 1 {name=l36 lab=vdd}
T {series pair, 2x width} 1120 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 526 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1460 556 1460 576 {lab=pl}
C {lab_pin.sym} 1460 576 0 1 {name=l37 lab=pl}
N 1420 526 1400 526 {lab=phd}
C {lab_pin.sym} 1400 526 0 0 {name=l38 lab=phd}
N 1460 496 1460 476 {lab=nl}
C {lab_pin.sym} 1460 476 0 1 {name=l39 lab=nl}
N 1460 526 1480 526 {lab=vdd}
C {lab_pin.sym} 1480 526 0 1 {name=l40 lab=vdd}
T {series pair, 2x width} 1400 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 526 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 496 1740 476 {lab=pl}
C {lab_pin.sym} 1740 476 0 1 {name=l41 lab=pl}
N 1700 526 1680 526 {lab=pwmt}
C {lab_pin.sym} 1680 526 0 0 {name=l42 lab=pwmt}
N 1740 556 1740 576 {lab=vss}
C {lab_pin.sym} 1740 576 0 1 {name=l43 lab=vss}
N 1740 526 1760 526 {lab=vss}
C {lab_pin.sym} 1760 526 0 1 {name=l44 lab=vss}
T {min logic} 1680 601 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 526 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 496 2020 476 {lab=pl}
C {lab_pin.sym} 2020 476 0 1 {name=l45 lab=pl}
N 1980 526 1960 526 {lab=phd}
C {lab_pin.sym} 1960 526 0 0 {name=l46 lab=phd}
N 2020 556 2020 576 {lab=vss}
C {lab_pin.sym} 2020 576 0 1 {name=l47 lab=vss}
N 2020 526 2040 526 {lab=vss}
C {lab_pin.sym} 2040 526 0 1 {name=l48 lab=vss}
T {min logic} 1960 601 0 0 0.2 0.2 {}
T {feedback delay sets the dead time} 0 792 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 912 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 942 60 962 {lab=phx}
C {lab_pin.sym} 60 962 0 1 {name=l49 lab=phx}
N 20 912 0 912 {lab=ph}
C {lab_pin.sym} 0 912 0 0 {name=l50 lab=ph}
N 60 882 60 862 {lab=vdd}
C {lab_pin.sym} 60 862 0 1 {name=l51 lab=vdd}
N 60 912 80 912 {lab=vdd}
C {lab_pin.sym} 80 912 0 1 {name=l52 lab=vdd}
T {min logic} 0 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 912 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 882 340 862 {lab=phx}
C {lab_pin.sym} 340 862 0 1 {name=l53 lab=phx}
N 300 912 280 912 {lab=ph}
C {lab_pin.sym} 280 912 0 0 {name=l54 lab=ph}
N 340 942 340 962 {lab=vss}
C {lab_pin.sym} 340 962 0 1 {name=l55 lab=vss}
N 340 912 360 912 {lab=vss}
C {lab_pin.sym} 360 912 0 1 {name=l56 lab=vss}
T {min logic} 280 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 912 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 620 942 620 962 {lab=phd}
C {lab_pin.sym} 620 962 0 1 {name=l57 lab=phd}
N 580 912 560 912 {lab=phx}
C {lab_pin.sym} 560 912 0 0 {name=l58 lab=phx}
N 620 882 620 862 {lab=vdd}
C {lab_pin.sym} 620 862 0 1 {name=l59 lab=vdd}
N 620 912 640 912 {lab=vdd}
C {lab_pin.sym} 640 912 0 1 {name=l60 lab=vdd}
T {min logic} 560 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 912 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 882 900 862 {lab=phd}
C {lab_pin.sym} 900 862 0 1 {name=l61 lab=phd}
N 860 912 840 912 {lab=phx}
C {lab_pin.sym} 840 912 0 0 {name=l62 lab=phx}
N 900 942 900 962 {lab=vss}
C {lab_pin.sym} 900 962 0 1 {name=l63 lab=vss}
N 900 912 920 912 {lab=vss}
C {lab_pin.sym} 920 912 0 1 {name=l64 lab=vss}
T {min logic} 840 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 912 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1180 942 1180 962 {lab=plx}
C {lab_pin.sym} 1180 962 0 1 {name=l65 lab=plx}
N 1140 912 1120 912 {lab=pl}
C {lab_pin.sym} 1120 912 0 0 {name=l66 lab=pl}
N 1180 882 1180 862 {lab=vdd}
C {lab_pin.sym} 1180 862 0 1 {name=l67 lab=vdd}
N 1180 912 1200 912 {lab=vdd}
C {lab_pin.sym} 1200 912 0 1 {name=l68 lab=vdd}
T {min logic} 1120 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 912 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1460 882 1460 862 {lab=plx}
C {lab_pin.sym} 1460 862 0 1 {name=l69 lab=plx}
N 1420 912 1400 912 {lab=pl}
C {lab_pin.sym} 1400 912 0 0 {name=l70 lab=pl}
N 1460 942 1460 962 {lab=vss}
C {lab_pin.sym} 1460 962 0 1 {name=l71 lab=vss}
N 1460 912 1480 912 {lab=vss}
C {lab_pin.sym} 1480 912 0 1 {name=l72 lab=vss}
T {min logic} 1400 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 912 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 942 1740 962 {lab=pld}
C {lab_pin.sym} 1740 962 0 1 {name=l73 lab=pld}
N 1700 912 1680 912 {lab=plx}
C {lab_pin.sym} 1680 912 0 0 {name=l74 lab=plx}
N 1740 882 1740 862 {lab=vdd}
C {lab_pin.sym} 1740 862 0 1 {name=l75 lab=vdd}
N 1740 912 1760 912 {lab=vdd}
C {lab_pin.sym} 1760 912 0 1 {name=l76 lab=vdd}
T {min logic} 1680 987 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 912 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 882 2020 862 {lab=pld}
C {lab_pin.sym} 2020 862 0 1 {name=l77 lab=pld}
N 1980 912 1960 912 {lab=plx}
C {lab_pin.sym} 1960 912 0 0 {name=l78 lab=plx}
N 2020 942 2020 962 {lab=vss}
C {lab_pin.sym} 2020 962 0 1 {name=l79 lab=vss}
N 2020 912 2040 912 {lab=vss}
C {lab_pin.sym} 2040 912 0 1 {name=l80 lab=vss}
T {min logic} 1960 987 0 0 0.2 0.2 {}
T {gate switches} 0 1178 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1298 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 60 1268 60 1248 {lab=n0}
C {lab_pin.sym} 60 1248 0 1 {name=l81 lab=n0}
N 20 1298 0 1298 {lab=ph}
C {lab_pin.sym} 0 1298 0 0 {name=l82 lab=ph}
N 60 1328 60 1348 {lab=vref}
C {lab_pin.sym} 60 1348 0 1 {name=l83 lab=vref}
N 60 1298 80 1298 {lab=vss}
C {lab_pin.sym} 80 1298 0 1 {name=l84 lab=vss}
T {ron near 1.3k against 10M, l=0.5 for low
leakage} 0 1373 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1298 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 340 1268 340 1248 {lab=n0}
C {lab_pin.sym} 340 1248 0 1 {name=l85 lab=n0}
N 300 1298 280 1298 {lab=pl}
C {lab_pin.sym} 280 1298 0 0 {name=l86 lab=pl}
N 340 1328 340 1348 {lab=vrefn}
C {lab_pin.sym} 340 1348 0 1 {name=l87 lab=vrefn}
N 340 1298 360 1298 {lab=vss}
C {lab_pin.sym} 360 1298 0 1 {name=l88 lab=vss}
T {same as M21 so the ron terms cancel} 280 1373 0 0 0.2 0.2 {}
T {first section, 10 x 1 Mohm} 0 1580 0 0 0.3 0.3 {}
T {w=0.35 is the narrowest xhigh_po, least area for 10 Mohm. The 1 Mohm unit length is from the kit
equation.} 0 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 40 1740 0 0 {name=R1 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 40 1710 40 1690 {lab=n0}
C {lab_pin.sym} 40 1690 0 1 {name=l89 lab=n0}
N 40 1770 40 1790 {lab=ra1}
C {lab_pin.sym} 40 1790 0 1 {name=l90 lab=ra1}
N 20 1740 0 1740 {lab=vss}
C {lab_pin.sym} 0 1740 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 320 1740 0 0 {name=R2 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 320 1710 320 1690 {lab=ra1}
C {lab_pin.sym} 320 1690 0 1 {name=l92 lab=ra1}
N 320 1770 320 1790 {lab=ra2}
C {lab_pin.sym} 320 1790 0 1 {name=l93 lab=ra2}
N 300 1740 280 1740 {lab=vss}
C {lab_pin.sym} 280 1740 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1740 0 0 {name=R3 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 600 1710 600 1690 {lab=ra2}
C {lab_pin.sym} 600 1690 0 1 {name=l95 lab=ra2}
N 600 1770 600 1790 {lab=ra3}
C {lab_pin.sym} 600 1790 0 1 {name=l96 lab=ra3}
N 580 1740 560 1740 {lab=vss}
C {lab_pin.sym} 560 1740 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 880 1740 0 0 {name=R4 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 880 1710 880 1690 {lab=ra3}
C {lab_pin.sym} 880 1690 0 1 {name=l98 lab=ra3}
N 880 1770 880 1790 {lab=ra4}
C {lab_pin.sym} 880 1790 0 1 {name=l99 lab=ra4}
N 860 1740 840 1740 {lab=vss}
C {lab_pin.sym} 840 1740 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 1740 0 0 {name=R5 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 1160 1710 1160 1690 {lab=ra4}
C {lab_pin.sym} 1160 1690 0 1 {name=l101 lab=ra4}
N 1160 1770 1160 1790 {lab=ra5}
C {lab_pin.sym} 1160 1790 0 1 {name=l102 lab=ra5}
N 1140 1740 1120 1740 {lab=vss}
C {lab_pin.sym} 1120 1740 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 1740 0 0 {name=R6 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 1440 1710 1440 1690 {lab=ra5}
C {lab_pin.sym} 1440 1690 0 1 {name=l104 lab=ra5}
N 1440 1770 1440 1790 {lab=ra6}
C {lab_pin.sym} 1440 1790 0 1 {name=l105 lab=ra6}
N 1420 1740 1400 1740 {lab=vss}
C {lab_pin.sym} 1400 1740 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1720 1740 0 0 {name=R7 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 1720 1710 1720 1690 {lab=ra6}
C {lab_pin.sym} 1720 1690 0 1 {name=l107 lab=ra6}
N 1720 1770 1720 1790 {lab=ra7}
C {lab_pin.sym} 1720 1790 0 1 {name=l108 lab=ra7}
N 1700 1740 1680 1740 {lab=vss}
C {lab_pin.sym} 1680 1740 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 1740 0 0 {name=R8 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 2000 1710 2000 1690 {lab=ra7}
C {lab_pin.sym} 2000 1690 0 1 {name=l110 lab=ra7}
N 2000 1770 2000 1790 {lab=ra8}
C {lab_pin.sym} 2000 1790 0 1 {name=l111 lab=ra8}
N 1980 1740 1960 1740 {lab=vss}
C {lab_pin.sym} 1960 1740 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 1740 0 0 {name=R9 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 2280 1710 2280 1690 {lab=ra8}
C {lab_pin.sym} 2280 1690 0 1 {name=l113 lab=ra8}
N 2280 1770 2280 1790 {lab=ra9}
C {lab_pin.sym} 2280 1790 0 1 {name=l114 lab=ra9}
N 2260 1740 2240 1740 {lab=vss}
C {lab_pin.sym} 2240 1740 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 1740 0 0 {name=R10 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 1710 2560 1690 {lab=ra9}
C {lab_pin.sym} 2560 1690 0 1 {name=l116 lab=ra9}
N 2560 1770 2560 1790 {lab=mid}
C {lab_pin.sym} 2560 1790 0 1 {name=l117 lab=mid}
N 2540 1740 2520 1740 {lab=vss}
C {lab_pin.sym} 2520 1740 0 0 {name=l118 lab=vss}
T {second section, 10 x 1 Mohm} 0 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 40 2110 0 0 {name=R11 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 40 2080 40 2060 {lab=mid}
C {lab_pin.sym} 40 2060 0 1 {name=l119 lab=mid}
N 40 2140 40 2160 {lab=rb1}
C {lab_pin.sym} 40 2160 0 1 {name=l120 lab=rb1}
N 20 2110 0 2110 {lab=vss}
C {lab_pin.sym} 0 2110 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 320 2110 0 0 {name=R12 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 320 2080 320 2060 {lab=rb1}
C {lab_pin.sym} 320 2060 0 1 {name=l122 lab=rb1}
N 320 2140 320 2160 {lab=rb2}
C {lab_pin.sym} 320 2160 0 1 {name=l123 lab=rb2}
N 300 2110 280 2110 {lab=vss}
C {lab_pin.sym} 280 2110 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2110 0 0 {name=R13 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 600 2080 600 2060 {lab=rb2}
C {lab_pin.sym} 600 2060 0 1 {name=l125 lab=rb2}
N 600 2140 600 2160 {lab=rb3}
C {lab_pin.sym} 600 2160 0 1 {name=l126 lab=rb3}
N 580 2110 560 2110 {lab=vss}
C {lab_pin.sym} 560 2110 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 880 2110 0 0 {name=R14 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 880 2080 880 2060 {lab=rb3}
C {lab_pin.sym} 880 2060 0 1 {name=l128 lab=rb3}
N 880 2140 880 2160 {lab=rb4}
C {lab_pin.sym} 880 2160 0 1 {name=l129 lab=rb4}
N 860 2110 840 2110 {lab=vss}
C {lab_pin.sym} 840 2110 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 2110 0 0 {name=R15 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 1160 2080 1160 2060 {lab=rb4}
C {lab_pin.sym} 1160 2060 0 1 {name=l131 lab=rb4}
N 1160 2140 1160 2160 {lab=rb5}
C {lab_pin.sym} 1160 2160 0 1 {name=l132 lab=rb5}
N 1140 2110 1120 2110 {lab=vss}
C {lab_pin.sym} 1120 2110 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 2110 0 0 {name=R16 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 1440 2080 1440 2060 {lab=rb5}
C {lab_pin.sym} 1440 2060 0 1 {name=l134 lab=rb5}
N 1440 2140 1440 2160 {lab=rb6}
C {lab_pin.sym} 1440 2160 0 1 {name=l135 lab=rb6}
N 1420 2110 1400 2110 {lab=vss}
C {lab_pin.sym} 1400 2110 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1720 2110 0 0 {name=R17 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 1720 2080 1720 2060 {lab=rb6}
C {lab_pin.sym} 1720 2060 0 1 {name=l137 lab=rb6}
N 1720 2140 1720 2160 {lab=rb7}
C {lab_pin.sym} 1720 2160 0 1 {name=l138 lab=rb7}
N 1700 2110 1680 2110 {lab=vss}
C {lab_pin.sym} 1680 2110 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 2110 0 0 {name=R18 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 2000 2080 2000 2060 {lab=rb7}
C {lab_pin.sym} 2000 2060 0 1 {name=l140 lab=rb7}
N 2000 2140 2000 2160 {lab=rb8}
C {lab_pin.sym} 2000 2160 0 1 {name=l141 lab=rb8}
N 1980 2110 1960 2110 {lab=vss}
C {lab_pin.sym} 1960 2110 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 2110 0 0 {name=R19 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 2280 2080 2280 2060 {lab=rb8}
C {lab_pin.sym} 2280 2060 0 1 {name=l143 lab=rb8}
N 2280 2140 2280 2160 {lab=rb9}
C {lab_pin.sym} 2280 2160 0 1 {name=l144 lab=rb9}
N 2260 2110 2240 2110 {lab=vss}
C {lab_pin.sym} 2240 2110 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2560 2110 0 0 {name=R20 W=0.35 L=135.6 model=res_xhigh_po spiceprefix=X mult=1}
N 2560 2080 2560 2060 {lab=rb9}
C {lab_pin.sym} 2560 2060 0 1 {name=l146 lab=rb9}
N 2560 2140 2560 2160 {lab=vdim}
C {lab_pin.sym} 2560 2160 0 1 {name=l147 lab=vdim}
N 2540 2110 2520 2110 {lab=vss}
C {lab_pin.sym} 2520 2110 0 0 {name=l148 lab=vss}
T {capacitors, 14 stacked 30x30 pairs a node, about 50 pF} 0 2360 0 0 0.3 0.3 {}
T {30x30 is the largest mim unit. m3_1 top and m3_2 bottom share m4 on the node, so m3 and m5 on vrefn
shield it.} 0 2400 0 0 0.2 0.2 {}
T {The caps return to vrefn, not vss, so that the filter holds its voltage against kl when the led
current lifts kl by a few mV at enable.} 0 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2560 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 40 2530 40 2510 {lab=mid}
C {lab_pin.sym} 40 2510 0 1 {name=l149 lab=mid}
N 40 2590 40 2610 {lab=vrefn}
C {lab_pin.sym} 40 2610 0 1 {name=l150 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2560 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 320 2530 320 2510 {lab=mid}
C {lab_pin.sym} 320 2510 0 1 {name=l151 lab=mid}
N 320 2590 320 2610 {lab=vrefn}
C {lab_pin.sym} 320 2610 0 1 {name=l152 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2560 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 2530 600 2510 {lab=mid}
C {lab_pin.sym} 600 2510 0 1 {name=l153 lab=mid}
N 600 2590 600 2610 {lab=vrefn}
C {lab_pin.sym} 600 2610 0 1 {name=l154 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2560 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 2530 880 2510 {lab=mid}
C {lab_pin.sym} 880 2510 0 1 {name=l155 lab=mid}
N 880 2590 880 2610 {lab=vrefn}
C {lab_pin.sym} 880 2610 0 1 {name=l156 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2560 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1160 2530 1160 2510 {lab=mid}
C {lab_pin.sym} 1160 2510 0 1 {name=l157 lab=mid}
N 1160 2590 1160 2610 {lab=vrefn}
C {lab_pin.sym} 1160 2610 0 1 {name=l158 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2560 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1440 2530 1440 2510 {lab=mid}
C {lab_pin.sym} 1440 2510 0 1 {name=l159 lab=mid}
N 1440 2590 1440 2610 {lab=vrefn}
C {lab_pin.sym} 1440 2610 0 1 {name=l160 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 2560 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1720 2530 1720 2510 {lab=mid}
C {lab_pin.sym} 1720 2510 0 1 {name=l161 lab=mid}
N 1720 2590 1720 2610 {lab=vrefn}
C {lab_pin.sym} 1720 2610 0 1 {name=l162 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2750 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 40 2720 40 2700 {lab=mid}
C {lab_pin.sym} 40 2700 0 1 {name=l163 lab=mid}
N 40 2780 40 2800 {lab=vrefn}
C {lab_pin.sym} 40 2800 0 1 {name=l164 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2750 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 320 2720 320 2700 {lab=mid}
C {lab_pin.sym} 320 2700 0 1 {name=l165 lab=mid}
N 320 2780 320 2800 {lab=vrefn}
C {lab_pin.sym} 320 2800 0 1 {name=l166 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2750 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 2720 600 2700 {lab=mid}
C {lab_pin.sym} 600 2700 0 1 {name=l167 lab=mid}
N 600 2780 600 2800 {lab=vrefn}
C {lab_pin.sym} 600 2800 0 1 {name=l168 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2750 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 2720 880 2700 {lab=mid}
C {lab_pin.sym} 880 2700 0 1 {name=l169 lab=mid}
N 880 2780 880 2800 {lab=vrefn}
C {lab_pin.sym} 880 2800 0 1 {name=l170 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2750 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1160 2720 1160 2700 {lab=mid}
C {lab_pin.sym} 1160 2700 0 1 {name=l171 lab=mid}
N 1160 2780 1160 2800 {lab=vrefn}
C {lab_pin.sym} 1160 2800 0 1 {name=l172 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2750 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1440 2720 1440 2700 {lab=mid}
C {lab_pin.sym} 1440 2700 0 1 {name=l173 lab=mid}
N 1440 2780 1440 2800 {lab=vrefn}
C {lab_pin.sym} 1440 2800 0 1 {name=l174 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 2750 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1720 2720 1720 2700 {lab=mid}
C {lab_pin.sym} 1720 2700 0 1 {name=l175 lab=mid}
N 1720 2780 1720 2800 {lab=vrefn}
C {lab_pin.sym} 1720 2800 0 1 {name=l176 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 2940 0 0 {name=C15 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 40 2910 40 2890 {lab=vrefn}
C {lab_pin.sym} 40 2890 0 1 {name=l177 lab=vrefn}
N 40 2970 40 2990 {lab=mid}
C {lab_pin.sym} 40 2990 0 1 {name=l178 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 2940 0 0 {name=C16 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 320 2910 320 2890 {lab=vrefn}
C {lab_pin.sym} 320 2890 0 1 {name=l179 lab=vrefn}
N 320 2970 320 2990 {lab=mid}
C {lab_pin.sym} 320 2990 0 1 {name=l180 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 2940 0 0 {name=C17 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 600 2910 600 2890 {lab=vrefn}
C {lab_pin.sym} 600 2890 0 1 {name=l181 lab=vrefn}
N 600 2970 600 2990 {lab=mid}
C {lab_pin.sym} 600 2990 0 1 {name=l182 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 880 2940 0 0 {name=C18 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 880 2910 880 2890 {lab=vrefn}
C {lab_pin.sym} 880 2890 0 1 {name=l183 lab=vrefn}
N 880 2970 880 2990 {lab=mid}
C {lab_pin.sym} 880 2990 0 1 {name=l184 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1160 2940 0 0 {name=C19 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1160 2910 1160 2890 {lab=vrefn}
C {lab_pin.sym} 1160 2890 0 1 {name=l185 lab=vrefn}
N 1160 2970 1160 2990 {lab=mid}
C {lab_pin.sym} 1160 2990 0 1 {name=l186 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1440 2940 0 0 {name=C20 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1440 2910 1440 2890 {lab=vrefn}
C {lab_pin.sym} 1440 2890 0 1 {name=l187 lab=vrefn}
N 1440 2970 1440 2990 {lab=mid}
C {lab_pin.sym} 1440 2990 0 1 {name=l188 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 2940 0 0 {name=C21 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1720 2910 1720 2890 {lab=vrefn}
C {lab_pin.sym} 1720 2890 0 1 {name=l189 lab=vrefn}
N 1720 2970 1720 2990 {lab=mid}
C {lab_pin.sym} 1720 2990 0 1 {name=l190 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 3130 0 0 {name=C22 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 40 3100 40 3080 {lab=vrefn}
C {lab_pin.sym} 40 3080 0 1 {name=l191 lab=vrefn}
N 40 3160 40 3180 {lab=mid}
C {lab_pin.sym} 40 3180 0 1 {name=l192 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 3130 0 0 {name=C23 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 320 3100 320 3080 {lab=vrefn}
C {lab_pin.sym} 320 3080 0 1 {name=l193 lab=vrefn}
N 320 3160 320 3180 {lab=mid}
C {lab_pin.sym} 320 3180 0 1 {name=l194 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 3130 0 0 {name=C24 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 600 3100 600 3080 {lab=vrefn}
C {lab_pin.sym} 600 3080 0 1 {name=l195 lab=vrefn}
N 600 3160 600 3180 {lab=mid}
C {lab_pin.sym} 600 3180 0 1 {name=l196 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 880 3130 0 0 {name=C25 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 880 3100 880 3080 {lab=vrefn}
C {lab_pin.sym} 880 3080 0 1 {name=l197 lab=vrefn}
N 880 3160 880 3180 {lab=mid}
C {lab_pin.sym} 880 3180 0 1 {name=l198 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1160 3130 0 0 {name=C26 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1160 3100 1160 3080 {lab=vrefn}
C {lab_pin.sym} 1160 3080 0 1 {name=l199 lab=vrefn}
N 1160 3160 1160 3180 {lab=mid}
C {lab_pin.sym} 1160 3180 0 1 {name=l200 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1440 3130 0 0 {name=C27 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1440 3100 1440 3080 {lab=vrefn}
C {lab_pin.sym} 1440 3080 0 1 {name=l201 lab=vrefn}
N 1440 3160 1440 3180 {lab=mid}
C {lab_pin.sym} 1440 3180 0 1 {name=l202 lab=mid}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 3130 0 0 {name=C28 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1720 3100 1720 3080 {lab=vrefn}
C {lab_pin.sym} 1720 3080 0 1 {name=l203 lab=vrefn}
N 1720 3160 1720 3180 {lab=mid}
C {lab_pin.sym} 1720 3180 0 1 {name=l204 lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 3320 0 0 {name=C29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 40 3290 40 3270 {lab=vdim}
C {lab_pin.sym} 40 3270 0 1 {name=l205 lab=vdim}
N 40 3350 40 3370 {lab=vrefn}
C {lab_pin.sym} 40 3370 0 1 {name=l206 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 3320 0 0 {name=C30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 320 3290 320 3270 {lab=vdim}
C {lab_pin.sym} 320 3270 0 1 {name=l207 lab=vdim}
N 320 3350 320 3370 {lab=vrefn}
C {lab_pin.sym} 320 3370 0 1 {name=l208 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3320 0 0 {name=C31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 3290 600 3270 {lab=vdim}
C {lab_pin.sym} 600 3270 0 1 {name=l209 lab=vdim}
N 600 3350 600 3370 {lab=vrefn}
C {lab_pin.sym} 600 3370 0 1 {name=l210 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 3320 0 0 {name=C32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 3290 880 3270 {lab=vdim}
C {lab_pin.sym} 880 3270 0 1 {name=l211 lab=vdim}
N 880 3350 880 3370 {lab=vrefn}
C {lab_pin.sym} 880 3370 0 1 {name=l212 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3320 0 0 {name=C33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1160 3290 1160 3270 {lab=vdim}
C {lab_pin.sym} 1160 3270 0 1 {name=l213 lab=vdim}
N 1160 3350 1160 3370 {lab=vrefn}
C {lab_pin.sym} 1160 3370 0 1 {name=l214 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 3320 0 0 {name=C34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1440 3290 1440 3270 {lab=vdim}
C {lab_pin.sym} 1440 3270 0 1 {name=l215 lab=vdim}
N 1440 3350 1440 3370 {lab=vrefn}
C {lab_pin.sym} 1440 3370 0 1 {name=l216 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 3320 0 0 {name=C35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1720 3290 1720 3270 {lab=vdim}
C {lab_pin.sym} 1720 3270 0 1 {name=l217 lab=vdim}
N 1720 3350 1720 3370 {lab=vrefn}
C {lab_pin.sym} 1720 3370 0 1 {name=l218 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 3510 0 0 {name=C36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 40 3480 40 3460 {lab=vdim}
C {lab_pin.sym} 40 3460 0 1 {name=l219 lab=vdim}
N 40 3540 40 3560 {lab=vrefn}
C {lab_pin.sym} 40 3560 0 1 {name=l220 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 3510 0 0 {name=C37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 320 3480 320 3460 {lab=vdim}
C {lab_pin.sym} 320 3460 0 1 {name=l221 lab=vdim}
N 320 3540 320 3560 {lab=vrefn}
C {lab_pin.sym} 320 3560 0 1 {name=l222 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3510 0 0 {name=C38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 3480 600 3460 {lab=vdim}
C {lab_pin.sym} 600 3460 0 1 {name=l223 lab=vdim}
N 600 3540 600 3560 {lab=vrefn}
C {lab_pin.sym} 600 3560 0 1 {name=l224 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 3510 0 0 {name=C39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 880 3480 880 3460 {lab=vdim}
C {lab_pin.sym} 880 3460 0 1 {name=l225 lab=vdim}
N 880 3540 880 3560 {lab=vrefn}
C {lab_pin.sym} 880 3560 0 1 {name=l226 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3510 0 0 {name=C40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1160 3480 1160 3460 {lab=vdim}
C {lab_pin.sym} 1160 3460 0 1 {name=l227 lab=vdim}
N 1160 3540 1160 3560 {lab=vrefn}
C {lab_pin.sym} 1160 3560 0 1 {name=l228 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 3510 0 0 {name=C41 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1440 3480 1440 3460 {lab=vdim}
C {lab_pin.sym} 1440 3460 0 1 {name=l229 lab=vdim}
N 1440 3540 1440 3560 {lab=vrefn}
C {lab_pin.sym} 1440 3560 0 1 {name=l230 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 3510 0 0 {name=C42 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1720 3480 1720 3460 {lab=vdim}
C {lab_pin.sym} 1720 3460 0 1 {name=l231 lab=vdim}
N 1720 3540 1720 3560 {lab=vrefn}
C {lab_pin.sym} 1720 3560 0 1 {name=l232 lab=vrefn}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 3700 0 0 {name=C43 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 40 3670 40 3650 {lab=vrefn}
C {lab_pin.sym} 40 3650 0 1 {name=l233 lab=vrefn}
N 40 3730 40 3750 {lab=vdim}
C {lab_pin.sym} 40 3750 0 1 {name=l234 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 3700 0 0 {name=C44 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 320 3670 320 3650 {lab=vrefn}
C {lab_pin.sym} 320 3650 0 1 {name=l235 lab=vrefn}
N 320 3730 320 3750 {lab=vdim}
C {lab_pin.sym} 320 3750 0 1 {name=l236 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 3700 0 0 {name=C45 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 600 3670 600 3650 {lab=vrefn}
C {lab_pin.sym} 600 3650 0 1 {name=l237 lab=vrefn}
N 600 3730 600 3750 {lab=vdim}
C {lab_pin.sym} 600 3750 0 1 {name=l238 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 880 3700 0 0 {name=C46 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 880 3670 880 3650 {lab=vrefn}
C {lab_pin.sym} 880 3650 0 1 {name=l239 lab=vrefn}
N 880 3730 880 3750 {lab=vdim}
C {lab_pin.sym} 880 3750 0 1 {name=l240 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1160 3700 0 0 {name=C47 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1160 3670 1160 3650 {lab=vrefn}
C {lab_pin.sym} 1160 3650 0 1 {name=l241 lab=vrefn}
N 1160 3730 1160 3750 {lab=vdim}
C {lab_pin.sym} 1160 3750 0 1 {name=l242 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1440 3700 0 0 {name=C48 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1440 3670 1440 3650 {lab=vrefn}
C {lab_pin.sym} 1440 3650 0 1 {name=l243 lab=vrefn}
N 1440 3730 1440 3750 {lab=vdim}
C {lab_pin.sym} 1440 3750 0 1 {name=l244 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 3700 0 0 {name=C49 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1720 3670 1720 3650 {lab=vrefn}
C {lab_pin.sym} 1720 3650 0 1 {name=l245 lab=vrefn}
N 1720 3730 1720 3750 {lab=vdim}
C {lab_pin.sym} 1720 3750 0 1 {name=l246 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 40 3890 0 0 {name=C50 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 40 3860 40 3840 {lab=vrefn}
C {lab_pin.sym} 40 3840 0 1 {name=l247 lab=vrefn}
N 40 3920 40 3940 {lab=vdim}
C {lab_pin.sym} 40 3940 0 1 {name=l248 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 3890 0 0 {name=C51 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 320 3860 320 3840 {lab=vrefn}
C {lab_pin.sym} 320 3840 0 1 {name=l249 lab=vrefn}
N 320 3920 320 3940 {lab=vdim}
C {lab_pin.sym} 320 3940 0 1 {name=l250 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 3890 0 0 {name=C52 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 600 3860 600 3840 {lab=vrefn}
C {lab_pin.sym} 600 3840 0 1 {name=l251 lab=vrefn}
N 600 3920 600 3940 {lab=vdim}
C {lab_pin.sym} 600 3940 0 1 {name=l252 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 880 3890 0 0 {name=C53 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 880 3860 880 3840 {lab=vrefn}
C {lab_pin.sym} 880 3840 0 1 {name=l253 lab=vrefn}
N 880 3920 880 3940 {lab=vdim}
C {lab_pin.sym} 880 3940 0 1 {name=l254 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1160 3890 0 0 {name=C54 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1160 3860 1160 3840 {lab=vrefn}
C {lab_pin.sym} 1160 3840 0 1 {name=l255 lab=vrefn}
N 1160 3920 1160 3940 {lab=vdim}
C {lab_pin.sym} 1160 3940 0 1 {name=l256 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1440 3890 0 0 {name=C55 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1440 3860 1440 3840 {lab=vrefn}
C {lab_pin.sym} 1440 3840 0 1 {name=l257 lab=vrefn}
N 1440 3920 1440 3940 {lab=vdim}
C {lab_pin.sym} 1440 3940 0 1 {name=l258 lab=vdim}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1720 3890 0 0 {name=C56 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
N 1720 3860 1720 3840 {lab=vrefn}
C {lab_pin.sym} 1720 3840 0 1 {name=l259 lab=vrefn}
N 1720 3920 1720 3940 {lab=vdim}
C {lab_pin.sym} 1720 3940 0 1 {name=l260 lab=vdim}
T {estimated wire loads} 0 4140 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} 40 4260 0 0 {name=C100 gnd=vss value=10f m=1}
N 40 4250 40 4230 {lab=n0}
C {lab_pin.sym} 40 4230 0 1 {name=l261 lab=n0}
T {switch node wiring} 0 4335 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 4260 0 0 {name=C101 gnd=vss value=50f m=1}
N 320 4250 320 4230 {lab=mid}
C {lab_pin.sym} 320 4230 0 1 {name=l262 lab=mid}
T {across both arrays} 280 4335 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 4260 0 0 {name=C102 gnd=vss value=50f m=1}
N 600 4250 600 4230 {lab=vdim}
C {lab_pin.sym} 600 4230 0 1 {name=l263 lab=vdim}
T {to the amplifier} 560 4335 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 880 4260 0 0 {name=C103 gnd=vss value=20f m=1}
N 880 4250 880 4230 {lab=pwm}
C {lab_pin.sym} 880 4230 0 1 {name=l264 lab=pwm}
T {pwm pin route} 840 4335 0 0 0.2 0.2 {}
