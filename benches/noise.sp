noise: int1 in its integrating phase, ota noise referred to a source in series with its input

vdd vdd 0 {vdd}
vss vss 0 0

* bias from biasgen, fed as in the modulator
iibias vdd ibias 10u
ribias vdd ibias 20meg
vrefp refp 0 1.05
rrefp refp vrefp 10
vrefn refn 0 0.75
rrefn refn vrefn 10
xbias vdd vss ibias vrefp vrefn vcm vcmi ibn1 ibp1 ibn2 ibp2 biasgen

* phases: p2 integrates (dacp active), p1 samples; switch gates from the bench through 50 ohm
.param ph2=1
vp1 p1s 0 {vdd*(1-ph2)}
vp1b p1bs 0 {vdd*ph2}
vp2 p2s 0 {vdd*ph2}
vp2b p2bs 0 {vdd*(1-ph2)}
rp1 p1s p1 50
rp1d p1s p1d 50
rp1b p1bs p1b 50
rp1db p1bs p1db 50
rp2 p2s p2 50
rp2d p2s p2d 50
rp2b p2bs p2b 50
rp2db p2bs p2db 50
vlo lo 0 0
vhi hi 0 {vdd}

* neighbours seen through real source impedances: the input, y2 for cg, y1 for cs2
vin inpsrc 0 0.9
rinp inpsrc insp 100
rinn inpsrc insn 100
vy2 y2s 0 0.9
ry2p y2s y2sp 1k
ry2n y2s y2sn 1k
vy1 y1s 0 0.9
ry1p y1s y1sp 100
ry1n y1s y1sn 100
* int1: ota, cf1 20 units, cs1 8 units, cg, switches; main probe between o1 and y1
vnoise s1n s1nota dc 0 ac 0
xo1 vdd vss s1nota s1p o1p o1n cmc1 vbcm1 ibn1 ibp1 ota
vm1p y1p o1p 0
vm1n y1n o1n 0
xcf1p1 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p2 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p3 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p4 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p5 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p6 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p7 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p8 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p9 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p10 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p11 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p12 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p13 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p14 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p15 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p16 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p17 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p18 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p19 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1p20 s1p y1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n1 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n2 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n3 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n4 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n5 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n6 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n7 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n8 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n9 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n10 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n11 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n12 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n13 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n14 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n15 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n16 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n17 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n18 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n19 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf1n20 s1n y1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p1 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p2 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p3 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p4 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p5 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p6 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p7 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1p8 t1p b1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n1 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n2 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n3 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n4 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n5 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n6 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n7 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs1n8 t1n b1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcgp s1p g1p sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 MF=1
xcgn s1n g1n sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 MF=1
xtot1p t1p s1p p2 p2b vdd vss tg_ota
xtot1n t1n s1n p2 p2b vdd vss tg_ota
xtos1p t1p vcmi p1 p1b vdd vss tg_ota
xtos1n t1n vcmi p1 p1b vdd vss tg_ota
xtis1p b1p insp p1d p1db vdd vss tg_in
xtis1n b1n insn p1d p1db vdd vss tg_in
xtdp1p b1p vrefp p2d p2db vdd vss tg_in
xtdp1n b1n vrefn p2d p2db vdd vss tg_in
xtdn1p b1p vrefn lo hi vdd vss tg_in
xtdn1n b1n vrefp lo hi vdd vss tg_in
xtgv1p g1p vcm p2d p2db vdd vss tg_small
xtgv1n g1n vcm p2d p2db vdd vss tg_small
xtgs1p g1p y2sn p1 p1b vdd vss tg_small
xtgs1n g1n y2sp p1 p1b vdd vss tg_small
* int2's sampling capacitor on y1 in p1
xtl1p y1p l1p p1d p1db vdd vss tg_small
xtl1n y1n l1n p1d p1db vdd vss tg_small
xcl1p1 l1t l1p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl1n1 l1tn l1n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xtlt1p l1t vcmi p1 p1b vdd vss tg_small
xtlt1n l1tn vcmi p1 p1b vdd vss tg_small
xtlr1p l1p vrefp p2d p2db vdd vss tg_small
xtlr1n l1n vrefn p2d p2db vdd vss tg_small
* cmfb cell; its cmc output (cms1) is probed before the ota's cmc pin, dc held by a servo through a large inductor
xcmfb1 vdd vss y1p y1n cms1 vbcm1 vcm p1 p1b p2 p2b cmfb
bcmdc1 cmd1 0 v=v(vbcm1)+10*((v(y1p)+v(y1n))/2-v(vcm))
lcm1 cmd1 cms1 1e15
vc1 cmc1 cms1 dc 0 ac 0
ic1 0 cmc1 dc 0 ac 0
* dc path of the summing nodes, open above 1 kHz
bdc1p d1p 0 v=v(vcmi)+(v(y1p)-v(y1n))/2
bdc1n d1n 0 v=v(vcmi)-(v(y1p)-v(y1n))/2
ldc1p d1p s1p 1e15
ldc1n d1n s1n 1e15

* cs1 of one side, read by an ac current probe on its bottom plate
xcs vdd vss csum csn cso1 cso2 csc csv csibn csibp csum csn csbp csbn csgp csgn csum csn cso1 cso2 int1_core
icsn vdd csibn 10u
icsp csibp 0 10u
vcsc csc 0 0.75
vcss csum 0 dc 0.9 ac 1
vcsa csbp 0 0
vcsb csn 0 0.9
vcsbn csbn 0 0.9
vcsgp csgp 0 0.9
vcsgn csgn 0 0.9

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cs1_pf = 1e12 * abs(i(vcsa)) / (2 * pi * 1e6)
echo "cs1_pf = $&cs1_pf"
noise v(y1p, y1n) vnoise dec 20 1 10g
setplot noise1
wrdata noise_in.dat inoise_spectrum
let en10 = 1e9 * inoise_spectrum[20]
let en1k = 1e9 * inoise_spectrum[60]
let en100k = 1e9 * inoise_spectrum[100]
let en10m = 1e9 * inoise_spectrum[140]
echo "ota input noise nV/rtHz: 10 Hz $&en10, 1 kHz $&en1k, 100 kHz $&en100k, 10 MHz $&en10m"
alter @vnoise[acmag] = 1
ac dec 20 1 10g
let h = v(y1p) - v(y1n)
wrdata noise_cl.dat h
let hdb = db(h)
let hmid = hdb[80]
let h3 = hmid - 3
meas ac fcl when hdb=h3 cross=last
echo "noise gain at 10 kHz $&hmid dB, closed-loop bandwidth $&fcl Hz"
.endc
.end
