loop: loop gains of both integrators in both phases, their gain boosters and cm loops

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
xo1 vdd vss s1n s1p o1p o1n cmc1 vbcm1 ibn1 ibp1 ota
vm1p y1p o1p dc 0 ac 0
vm1n y1n o1n dc 0 ac 0 180
im1p 0 y1p dc 0 ac 0
im1n 0 y1n dc 0 ac 0 180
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
lcm1 cmd1 cms1 1g
vc1 cmc1 cms1 dc 0 ac 0
ic1 0 cmc1 dc 0 ac 0
* dc path of the summing nodes, open above 1 kHz
bdc1p d1p 0 v=v(vcmi)+(v(y1p)-v(y1n))/2
bdc1n d1n 0 v=v(vcmi)-(v(y1p)-v(y1n))/2
ldc1p d1p s1p 1g
ldc1n d1n s1n 1g
* int2: the same ota at half bias, cf2 4 units, cs2 1 unit, cl2 3 units a side and the comparator
xo2 vdd vss s2n s2p o2p o2n cmc2 vbcm2 ibn2 ibp2 ota
vm2p y2p o2p dc 0 ac 0
vm2n y2n o2n dc 0 ac 0 180
im2p 0 y2p dc 0 ac 0
im2n 0 y2n dc 0 ac 0 180
xcf2p1 s2p y2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2p2 s2p y2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2p3 s2p y2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2p4 s2p y2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2n1 s2n y2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2n2 s2n y2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2n3 s2n y2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcf2n4 s2n y2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs2p1 t2p b2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcs2n1 t2n b2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl2p1 y2p vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl2p2 y2p vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl2p3 y2p vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl2n1 y2n vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl2n2 y2n vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xcl2n3 y2n vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xtot2p t2p s2p p2 p2b vdd vss tg_small
xtot2n t2n s2n p2 p2b vdd vss tg_small
xtos2p t2p vcmi p1 p1b vdd vss tg_small
xtos2n t2n vcmi p1 p1b vdd vss tg_small
xtis2p b2p y1sp p1d p1db vdd vss tg_small
xtis2n b2n y1sn p1d p1db vdd vss tg_small
xtdp2p b2p vrefp p2d p2db vdd vss tg_small
xtdp2n b2n vrefn p2d p2db vdd vss tg_small
xtdn2p b2p vrefn lo hi vdd vss tg_small
xtdn2n b2n vrefp lo hi vdd vss tg_small
* comparator in reset, and int1's cg sampling y2 in p1
xcmp vdd vss y2p y2n lo q qb comparator
xtg2p y2n g2p p1 p1b vdd vss tg_small
xtg2n y2p g2n p1 p1b vdd vss tg_small
xcg2p g2p vcmi sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 MF=1
xcg2n g2n vcmi sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 MF=1
* cmfb cell; its cmc output (cms2) is probed before the ota's cmc pin, dc held by a servo through a large inductor
xcmfb2 vdd vss y2p y2n cms2 vbcm2 vcm p1 p1b p2 p2b cmfb
bcmdc2 cmd2 0 v=v(vbcm2)+10*((v(y2p)+v(y2n))/2-v(vcm))
lcm2 cmd2 cms2 1g
vc2 cmc2 cms2 dc 0 ac 0
ic2 0 cmc2 dc 0 ac 0
* dc path of the summing nodes, open above 1 kHz
bdc2p d2p 0 v=v(vcmi)+(v(y2p)-v(y2n))/2
bdc2n d2n 0 v=v(vcmi)-(v(y2p)-v(y2n))/2
ldc2p d2p s2p 1g
ldc2n d2n s2n 1g
* booster probes: the ota's gate stoppers split each booster from its cascode gate
ibvn1 xo1.gnbp xo1.gnp dc 0 ac 0
iban1 0 xo1.gnbp dc 0 ac 0
ibvp1 xo1.gpbp xo1.gpp dc 0 ac 0
ibap1 0 xo1.gpbp dc 0 ac 0
* booster probes: the ota's gate stoppers split each booster from its cascode gate
ibvn2 xo2.gnbp xo2.gnp dc 0 ac 0
iban2 0 xo2.gnbp dc 0 ac 0
ibvp2 xo2.gpbp xo2.gpp dc 0 ac 0
ibap2 0 xo2.gpbp dc 0 ac 0
* replica of the gate stopper, for the probe's current
vrr rr 0 dc 0 ac 1
xrr rr 0 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 mult=1


.control
* the margins are taken from these files by meas.loopgain
set wr_singlescale
set wr_vecnames
alterparam ph2=1
reset
* int1 in p2: voltage run, then current run
alter @vm1p[acmag] = 1
alter @vm1n[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vm1p[acmag] = 0
alter @vm1n[acmag] = 0
alter @im1p[acmag] = 1
alter @im1n[acmag] = 1
ac dec 20 10k 10g
alter @im1p[acmag] = 0
alter @im1n[acmag] = 0
let tv = -({$pv}.v(o1p) - {$pv}.v(o1n)) / ({$pv}.v(y1p) - {$pv}.v(y1n))
let idrv = (i(vm1n) - i(vm1p)) / 2
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_int1_p2.dat t
* int2 in p2: voltage run, then current run
alter @vm2p[acmag] = 1
alter @vm2n[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vm2p[acmag] = 0
alter @vm2n[acmag] = 0
alter @im2p[acmag] = 1
alter @im2n[acmag] = 1
ac dec 20 10k 10g
alter @im2p[acmag] = 0
alter @im2n[acmag] = 0
let tv = -({$pv}.v(o2p) - {$pv}.v(o2n)) / ({$pv}.v(y2p) - {$pv}.v(y2n))
let idrv = (i(vm2n) - i(vm2p)) / 2
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_int2_p2.dat t
* boost_n_int1 in p2: voltage run, then current run
alter @ibvn1[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvn1[acmag] = 0
alter @iban1[acmag] = 1
ac dec 20 10k 10g
alter @iban1[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo1.gnbp) / ({$pv}.v(xo1.gnbp) + rst)
let iload = (v(xo1.gnbp) - v(xo1.gnp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_n_int1_p2.dat t
* boost_p_int1 in p2: voltage run, then current run
alter @ibvp1[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvp1[acmag] = 0
alter @ibap1[acmag] = 1
ac dec 20 10k 10g
alter @ibap1[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo1.gpbp) / ({$pv}.v(xo1.gpbp) + rst)
let iload = (v(xo1.gpbp) - v(xo1.gpp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_p_int1_p2.dat t
* boost_n_int2 in p2: voltage run, then current run
alter @ibvn2[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvn2[acmag] = 0
alter @iban2[acmag] = 1
ac dec 20 10k 10g
alter @iban2[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo2.gnbp) / ({$pv}.v(xo2.gnbp) + rst)
let iload = (v(xo2.gnbp) - v(xo2.gnp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_n_int2_p2.dat t
* boost_p_int2 in p2: voltage run, then current run
alter @ibvp2[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvp2[acmag] = 0
alter @ibap2[acmag] = 1
ac dec 20 10k 10g
alter @ibap2[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo2.gpbp) / ({$pv}.v(xo2.gpbp) + rst)
let iload = (v(xo2.gpbp) - v(xo2.gpp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_p_int2_p2.dat t
* cm_int1 in p2: voltage run, then current run
alter @vc1[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 20 10k 10g
alter @ic1[acmag] = 0
let tv = -{$pv}.v(cms1) / {$pv}.v(cmc1)
let idrv = -i(vc1)
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_cm_int1_p2.dat t
* cm_int2 in p2: voltage run, then current run
alter @vc2[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 20 10k 10g
alter @ic2[acmag] = 0
let tv = -{$pv}.v(cms2) / {$pv}.v(cmc2)
let idrv = -i(vc2)
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_cm_int2_p2.dat t
alterparam ph2=0
reset
* int1 in p1: voltage run, then current run
alter @vm1p[acmag] = 1
alter @vm1n[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vm1p[acmag] = 0
alter @vm1n[acmag] = 0
alter @im1p[acmag] = 1
alter @im1n[acmag] = 1
ac dec 20 10k 10g
alter @im1p[acmag] = 0
alter @im1n[acmag] = 0
let tv = -({$pv}.v(o1p) - {$pv}.v(o1n)) / ({$pv}.v(y1p) - {$pv}.v(y1n))
let idrv = (i(vm1n) - i(vm1p)) / 2
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_int1_p1.dat t
* int2 in p1: voltage run, then current run
alter @vm2p[acmag] = 1
alter @vm2n[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vm2p[acmag] = 0
alter @vm2n[acmag] = 0
alter @im2p[acmag] = 1
alter @im2n[acmag] = 1
ac dec 20 10k 10g
alter @im2p[acmag] = 0
alter @im2n[acmag] = 0
let tv = -({$pv}.v(o2p) - {$pv}.v(o2n)) / ({$pv}.v(y2p) - {$pv}.v(y2n))
let idrv = (i(vm2n) - i(vm2p)) / 2
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_int2_p1.dat t
* boost_n_int1 in p1: voltage run, then current run
alter @ibvn1[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvn1[acmag] = 0
alter @iban1[acmag] = 1
ac dec 20 10k 10g
alter @iban1[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo1.gnbp) / ({$pv}.v(xo1.gnbp) + rst)
let iload = (v(xo1.gnbp) - v(xo1.gnp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_n_int1_p1.dat t
* boost_p_int1 in p1: voltage run, then current run
alter @ibvp1[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvp1[acmag] = 0
alter @ibap1[acmag] = 1
ac dec 20 10k 10g
alter @ibap1[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo1.gpbp) / ({$pv}.v(xo1.gpbp) + rst)
let iload = (v(xo1.gpbp) - v(xo1.gpp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_p_int1_p1.dat t
* boost_n_int2 in p1: voltage run, then current run
alter @ibvn2[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvn2[acmag] = 0
alter @iban2[acmag] = 1
ac dec 20 10k 10g
alter @iban2[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo2.gnbp) / ({$pv}.v(xo2.gnbp) + rst)
let iload = (v(xo2.gnbp) - v(xo2.gnp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_n_int2_p1.dat t
* boost_p_int2 in p1: voltage run, then current run
alter @ibvp2[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @ibvp2[acmag] = 0
alter @ibap2[acmag] = 1
ac dec 20 10k 10g
alter @ibap2[acmag] = 0
let rst = -1 / i(vrr)
let tv = -{$pv}.v(xo2.gpbp) / ({$pv}.v(xo2.gpbp) + rst)
let iload = (v(xo2.gpbp) - v(xo2.gpp)) / rst
let ti = -(iload - 1) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_boost_p_int2_p1.dat t
* cm_int1 in p1: voltage run, then current run
alter @vc1[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 20 10k 10g
alter @ic1[acmag] = 0
let tv = -{$pv}.v(cms1) / {$pv}.v(cmc1)
let idrv = -i(vc1)
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_cm_int1_p1.dat t
* cm_int2 in p1: voltage run, then current run
alter @vc2[acmag] = 1
ac dec 20 10k 10g
set pv = $curplot
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 20 10k 10g
alter @ic2[acmag] = 0
let tv = -{$pv}.v(cms2) / {$pv}.v(cmc2)
let idrv = -i(vc2)
let ti = -idrv / (idrv + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata lg_cm_int2_p1.dat t
.endc
.end
