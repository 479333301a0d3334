v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -300 80 -300 {}
L 4 -80 300 80 300 {}
L 4 -80 -300 -80 300 {}
L 4 80 -300 80 300 {}
T {@symname} 0 305 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -325 0 0 0.2 0.2 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=inp dir=in}
L 4 -100 -280 -80 -280 {}
T {inp} -75 -286 0 0 0.2 0.2 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=inn dir=in}
L 4 -100 -240 -80 -240 {}
T {inn} -75 -246 0 0 0.2 0.2 {}
B 5 97.5 -282.5 102.5 -277.5 {name=out dir=out}
L 4 80 -280 100 -280 {}
T {out} 75 -286 0 1 0.2 0.2 {}
B 5 97.5 -242.5 102.5 -237.5 {name=cmp dir=out}
L 4 80 -240 100 -240 {}
T {cmp} 75 -246 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vth dir=in}
L 4 80 0 100 0 {}
T {vth} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=cal dir=in}
L 4 -100 -200 -80 -200 {}
T {cal} -75 -206 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=pol dir=in}
L 4 -100 -160 -80 -160 {}
T {pol} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=mag4 dir=in}
L 4 -100 -120 -80 -120 {}
T {mag4} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=mag3 dir=in}
L 4 -100 -80 -80 -80 {}
T {mag3} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=mag2 dir=in}
L 4 -100 -40 -80 -40 {}
T {mag2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=mag1 dir=in}
L 4 -100 0 -80 0 {}
T {mag1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=mag0 dir=in}
L 4 -100 40 -80 40 {}
T {mag0} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=half dir=in}
L 4 -100 80 -80 80 {}
T {half} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=hpol dir=in}
L 4 -100 120 -80 120 {}
T {hpol} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=tst dir=in}
L 4 -100 160 -80 160 {}
T {tst} -75 154 0 0 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=atest dir=inout}
L 4 80 -200 100 -200 {}
T {atest} 75 -206 0 1 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vref dir=in}
L 4 -100 200 -80 200 {}
T {vref} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vrefn dir=inout}
L 4 -100 240 -80 240 {}
T {vrefn} -75 234 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ib1 dir=inout}
L 4 80 -160 100 -160 {}
T {ib1} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ib2 dir=inout}
L 4 80 -120 100 -120 {}
T {ib2} 75 -126 0 1 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=en dir=in}
L 4 -100 280 -80 280 {}
T {en} -75 274 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vdd dir=inout}
L 4 80 -80 100 -80 {}
T {vdd} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 80 -40 100 -40 {}
T {vss} 75 -46 0 1 0.2 0.2 {}
