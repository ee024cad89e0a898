v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 230 100 230 {}
L 4 -100 -10 -100 230 {}
L 4 100 -10 100 230 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=outp dir=in}
L 7 -120 50 -100 50 {}
T {outp} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=outn dir=in}
L 7 -120 70 -100 70 {}
T {outn} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=cmc dir=out}
L 7 -120 90 -100 90 {}
T {cmc} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vbcm dir=in}
L 7 -120 110 -100 110 {}
T {vbcm} -95 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vcm dir=in}
L 7 -120 130 -100 130 {}
T {vcm} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=p1 dir=in}
L 7 -120 150 -100 150 {}
T {p1} -95 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=p1b dir=in}
L 7 -120 170 -100 170 {}
T {p1b} -95 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=p2 dir=in}
L 7 -120 190 -100 190 {}
T {p2} -95 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=p2b dir=in}
L 7 -120 210 -100 210 {}
T {p2b} -95 204 0 0 0.2 0.2 {}
T {@symname} -40 240 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
