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
L 4 -60 120 60 120 {}
L 4 -60 -110 -60 120 {}
L 4 60 -110 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vss dir=inout}
L 4 -80 -100 -60 -100 {}
T {vss} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=sump dir=inout}
L 4 -80 -80 -60 -80 {}
T {sump} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sumn dir=inout}
L 4 -80 -60 -60 -60 {}
T {sumn} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=inout}
L 4 -80 -40 -60 -40 {}
T {outp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn dir=inout}
L 4 -80 -20 -60 -20 {}
T {outn} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=stp dir=inout}
L 4 -80 0 -60 0 {}
T {stp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=stn dir=inout}
L 4 -80 20 -60 20 {}
T {stn} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sbp dir=inout}
L 4 -80 40 -60 40 {}
T {sbp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sbn dir=inout}
L 4 -80 60 -60 60 {}
T {sbn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=gbp dir=inout}
L 4 -80 80 -60 80 {}
T {gbp} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=gbn dir=inout}
L 4 -80 100 -60 100 {}
T {gbn} -55 94 0 0 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -130 0 0 0.25 0.25 {}
