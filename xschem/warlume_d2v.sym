v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} 0 105 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -125 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pwm dir=in}
L 4 -100 -80 -80 -80 {}
T {pwm} -75 -86 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vref dir=inout}
L 4 80 -80 100 -80 {}
T {vref} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vrefn dir=inout}
L 4 80 -40 100 -40 {}
T {vrefn} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdim dir=out}
L 4 80 0 100 0 {}
T {vdim} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
