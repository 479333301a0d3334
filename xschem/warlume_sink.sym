v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} 0 85 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -105 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=gate dir=in}
L 4 -100 -60 -80 -60 {}
T {gate} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=cath dir=inout}
L 4 80 -60 100 -60 {}
T {cath} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=src dir=inout}
L 4 80 -20 100 -20 {}
T {src} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=hold dir=in}
L 4 -100 -20 -80 -20 {}
T {hold} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
