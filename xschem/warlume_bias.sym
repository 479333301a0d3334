v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} 0 65 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -85 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 4 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib1 dir=inout}
L 4 80 -40 100 -40 {}
T {ib1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib2 dir=inout}
L 4 80 0 100 0 {}
T {ib2} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
