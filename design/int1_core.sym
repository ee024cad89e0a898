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
L 4 -60 310 60 310 {}
L 4 -60 -110 -60 310 {}
L 4 60 -110 60 310 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
L 4 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sump dir=inout}
L 4 -80 -60 -60 -60 {}
T {sump} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sumn dir=inout}
L 4 -80 -40 -60 -40 {}
T {sumn} -55 -46 0 0 0.2 0.2 {}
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
B 5 -82.5 97.5 -77.5 102.5 {name=stp dir=inout}
L 4 -80 100 -60 100 {}
T {stp} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=stn dir=inout}
L 4 -80 120 -60 120 {}
T {stn} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sbp dir=inout}
L 4 -80 140 -60 140 {}
T {sbp} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sbn dir=inout}
L 4 -80 160 -60 160 {}
T {sbn} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=gbp dir=inout}
L 4 -80 180 -60 180 {}
T {gbp} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=gbn dir=inout}
L 4 -80 200 -60 200 {}
T {gbn} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=osump dir=inout}
L 4 -80 220 -60 220 {}
T {osump} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=osumn dir=inout}
L 4 -80 240 -60 240 {}
T {osumn} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=ooutp dir=inout}
L 4 -80 260 -60 260 {}
T {ooutp} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=ooutn dir=inout}
L 4 -80 280 -60 280 {}
T {ooutn} -55 274 0 0 0.2 0.2 {}
T {@symname} -40 320 0 0 0.25 0.25 {}
T {@name} -40 -130 0 0 0.25 0.25 {}
