v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=src}
C {opin.sym} -400 40 0 0 {name=p2 lab=kh}
C {opin.sym} -400 80 0 0 {name=p3 lab=kl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=pgnd}
T {force path straps, estimated} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m4.sym} 40 120 0 0 {name=R1 W=40 L=80 model=res_generic_m4 spiceprefix=X mult=1}
N 40 90 40 70 {lab=src}
C {lab_pin.sym} 40 70 0 1 {name=l1 lab=src}
N 40 150 40 170 {lab=top}
C {lab_pin.sym} 40 170 0 1 {name=l2 lab=top}
T {m4 from the sink source bus} 0 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 320 120 0 0 {name=R2 W=40 L=80 model=res_generic_m4 spiceprefix=X mult=1}
N 320 90 320 70 {lab=bot}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=bot}
N 320 150 320 170 {lab=pgnd}
C {lab_pin.sym} 320 170 0 1 {name=l4 lab=pgnd}
T {m4 to the pgnd pad} 280 195 0 0 0.2 0.2 {}
T {body, 10 x 100 ohm in parallel, 0.1 mA per um of width at 20 mA} 0 386 0 0 0.3 0.3 {}
T {100 ohm unit, w=20 for 2 mA at 0.1 mA/um} 0 426 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 40 526 0 0 {name=R3 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 40 496 40 476 {lab=top}
C {lab_pin.sym} 40 476 0 1 {name=l5 lab=top}
N 40 556 40 576 {lab=bot}
C {lab_pin.sym} 40 576 0 1 {name=l6 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 320 526 0 0 {name=R4 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 320 496 320 476 {lab=top}
C {lab_pin.sym} 320 476 0 1 {name=l7 lab=top}
N 320 556 320 576 {lab=bot}
C {lab_pin.sym} 320 576 0 1 {name=l8 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 600 526 0 0 {name=R5 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 600 496 600 476 {lab=top}
C {lab_pin.sym} 600 476 0 1 {name=l9 lab=top}
N 600 556 600 576 {lab=bot}
C {lab_pin.sym} 600 576 0 1 {name=l10 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 880 526 0 0 {name=R6 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 880 496 880 476 {lab=top}
C {lab_pin.sym} 880 476 0 1 {name=l11 lab=top}
N 880 556 880 576 {lab=bot}
C {lab_pin.sym} 880 576 0 1 {name=l12 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 1160 526 0 0 {name=R7 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 1160 496 1160 476 {lab=top}
C {lab_pin.sym} 1160 476 0 1 {name=l13 lab=top}
N 1160 556 1160 576 {lab=bot}
C {lab_pin.sym} 1160 576 0 1 {name=l14 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 1440 526 0 0 {name=R8 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 1440 496 1440 476 {lab=top}
C {lab_pin.sym} 1440 476 0 1 {name=l15 lab=top}
N 1440 556 1440 576 {lab=bot}
C {lab_pin.sym} 1440 576 0 1 {name=l16 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 1720 526 0 0 {name=R9 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 1720 496 1720 476 {lab=top}
C {lab_pin.sym} 1720 476 0 1 {name=l17 lab=top}
N 1720 556 1720 576 {lab=bot}
C {lab_pin.sym} 1720 576 0 1 {name=l18 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 2000 526 0 0 {name=R10 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 2000 496 2000 476 {lab=top}
C {lab_pin.sym} 2000 476 0 1 {name=l19 lab=top}
N 2000 556 2000 576 {lab=bot}
C {lab_pin.sym} 2000 576 0 1 {name=l20 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 40 716 0 0 {name=R11 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 40 686 40 666 {lab=top}
C {lab_pin.sym} 40 666 0 1 {name=l21 lab=top}
N 40 746 40 766 {lab=bot}
C {lab_pin.sym} 40 766 0 1 {name=l22 lab=bot}
C {sky130_fd_pr/res_generic_po.sym} 320 716 0 0 {name=R12 W=20 L=41.38 model=res_generic_po spiceprefix=X mult=1}
N 320 686 320 666 {lab=top}
C {lab_pin.sym} 320 666 0 1 {name=l23 lab=top}
N 320 746 320 766 {lab=bot}
C {lab_pin.sym} 320 766 0 1 {name=l24 lab=bot}
T {kelvin taps, no current} 0 966 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 40 1086 0 0 {name=R13 W=0.5 L=100 model=res_generic_m1 spiceprefix=X mult=1}
N 40 1056 40 1036 {lab=kh}
C {lab_pin.sym} 40 1036 0 1 {name=l25 lab=kh}
N 40 1116 40 1136 {lab=top}
C {lab_pin.sym} 40 1136 0 1 {name=l26 lab=top}
T {taken at the strap, inside the force path} 0 1161 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 320 1086 0 0 {name=R14 W=0.5 L=100 model=res_generic_m1 spiceprefix=X mult=1}
N 320 1056 320 1036 {lab=bot}
C {lab_pin.sym} 320 1036 0 1 {name=l27 lab=bot}
N 320 1116 320 1136 {lab=kl}
C {lab_pin.sym} 320 1136 0 1 {name=l28 lab=kl}
T {same as R13} 280 1161 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1352 0 0 0.3 0.3 {}
T {referred to pgnd, the only ground this block has} 0 1392 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 40 1492 0 0 {name=C1 gnd=pgnd value=20f m=1}
N 40 1482 40 1462 {lab=kh}
C {lab_pin.sym} 40 1462 0 1 {name=l29 lab=kh}
T {kelvin route to the amplifier} 0 1567 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 1492 0 0 {name=C2 gnd=pgnd value=20f m=1}
N 320 1482 320 1462 {lab=kl}
C {lab_pin.sym} 320 1462 0 1 {name=l30 lab=kl}
T {kelvin route to the filter and dac} 280 1567 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 1492 0 0 {name=C3 gnd=pgnd value=100f m=1}
N 600 1482 600 1462 {lab=top}
C {lab_pin.sym} 600 1462 0 1 {name=l31 lab=top}
T {strap and tap junction} 560 1567 0 0 0.2 0.2 {}
