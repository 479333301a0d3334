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
B 5 97.5 -62.5 102.5 -57.5 {name=src dir=inout}
L 4 80 -60 100 -60 {}
T {src} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=kh dir=out}
L 4 80 -20 100 -20 {}
T {kh} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=kl dir=out}
L 4 80 20 100 20 {}
T {kl} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=pgnd dir=inout}
L 4 80 60 100 60 {}
T {pgnd} 75 54 0 1 0.2 0.2 {}
