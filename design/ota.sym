v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
L 4 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outp dir=out}
L 4 -80 -20 -60 -20 {}
T {outp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outn dir=out}
L 4 -80 0 -60 0 {}
T {outn} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=cmc dir=in}
L 4 -80 20 -60 20 {}
T {cmc} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbcm dir=out}
L 4 -80 40 -60 40 {}
T {vbcm} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ibn dir=inout}
L 4 -80 60 -60 60 {}
T {ibn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibp dir=inout}
L 4 -80 80 -60 80 {}
T {ibp} -55 74 0 0 0.2 0.2 {}
T {@symname} -40 120 0 0 0.25 0.25 {}
T {@name} -40 -130 0 0 0.25 0.25 {}
