v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 40 -10 40 350 {}
L 4 40 350 -40 350 {}
L 4 -40 350 -40 -10 {}
T {@symname} -35 -30 0 0 0.25 0.25 {}
T {@name} -35 360 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=clk dir=in}
L 4 -60 50 -40 50 {}
T {clk} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=bit dir=in}
L 4 -60 70 -40 70 {}
T {bit} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=p1 dir=out}
L 4 -60 90 -40 90 {}
T {p1} -35 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=p1b dir=out}
L 4 -60 110 -40 110 {}
T {p1b} -35 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=p1d dir=out}
L 4 -60 130 -40 130 {}
T {p1d} -35 124 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=p1db dir=out}
L 4 -60 150 -40 150 {}
T {p1db} -35 144 0 0 0.15 0.15 {}
B 5 -62.5 167.5 -57.5 172.5 {name=p2 dir=out}
L 4 -60 170 -40 170 {}
T {p2} -35 164 0 0 0.15 0.15 {}
B 5 -62.5 187.5 -57.5 192.5 {name=p2b dir=out}
L 4 -60 190 -40 190 {}
T {p2b} -35 184 0 0 0.15 0.15 {}
B 5 -62.5 207.5 -57.5 212.5 {name=p2d dir=out}
L 4 -60 210 -40 210 {}
T {p2d} -35 204 0 0 0.15 0.15 {}
B 5 -62.5 227.5 -57.5 232.5 {name=p2db dir=out}
L 4 -60 230 -40 230 {}
T {p2db} -35 224 0 0 0.15 0.15 {}
B 5 -62.5 247.5 -57.5 252.5 {name=strobe dir=out}
L 4 -60 250 -40 250 {}
T {strobe} -35 244 0 0 0.15 0.15 {}
B 5 -62.5 267.5 -57.5 272.5 {name=dacp dir=out}
L 4 -60 270 -40 270 {}
T {dacp} -35 264 0 0 0.15 0.15 {}
B 5 -62.5 287.5 -57.5 292.5 {name=dacpb dir=out}
L 4 -60 290 -40 290 {}
T {dacpb} -35 284 0 0 0.15 0.15 {}
B 5 -62.5 307.5 -57.5 312.5 {name=dacn dir=out}
L 4 -60 310 -40 310 {}
T {dacn} -35 304 0 0 0.15 0.15 {}
B 5 -62.5 327.5 -57.5 332.5 {name=dacnb dir=out}
L 4 -60 330 -40 330 {}
T {dacnb} -35 324 0 0 0.15 0.15 {}
