loop: loop gains of both integrators in both phases, their gain boosters and cm loops

.include ../spice/integrator1.sp
.include ../spice/integrator2.sp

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

* input through its 100 ohm source; each integrator is the other's neighbour, as in the modulator
vin inpsrc 0 0.9
rinp inpsrc insp 100
rinn inpsrc insn 100

* int1 as in the modulator, its loop opened between int1_core's two drawn leaves at the ota's
* outputs: main probe between o1 and y1, cm probe between the cmfb's output (cms1) and the ota's
* cmc pin (cmc1)
xo1 vdd vss s1n s1p o1p o1n cmc1 vbcm1 ibn1 ibp1 ota
xa1 vss s1p s1n y1p y1n st1p st1n sb1p sb1n gb1p gb1n int1_array
xi1 vdd vss insp insn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db lo hi s1p s1n st1p st1n sb1p sb1n gb1p gb1n cms1 vbcm1 integrator1_switches
vm1p y1p o1p dc 0 ac 0
vm1n y1n o1n dc 0 ac 0 180
im1p 0 y1p dc 0 ac 0
im1n 0 y1n dc 0 ac 0 180
vc1 cmc1 cms1 dc 0 ac 0
ic1 0 cmc1 dc 0 ac 0
* the cmfb has no dc path: a servo through a large inductor holds the cm at dc only
bcmdc1 cmd1 0 v=v(vbcm1)+10*((v(y1p)+v(y1n))/2-v(vcm))
lcm1 cmd1 cms1 1g
* dc path of the summing nodes, open above 1 kHz
bdc1p d1p 0 v=v(vcmi)+(v(y1p)-v(y1n))/2
bdc1n d1n 0 v=v(vcmi)-(v(y1p)-v(y1n))/2
ldc1p d1p s1p 1g
ldc1n d1n s1n 1g

* int2 on y1, likewise opened; its load: cl2 in its core, the comparator, int1's cg in p1
xi2 vdd vss y1p y1n vrefp vrefn vcm vcmi y2p y2n ibn2 ibp2
+ p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db lo hi s2p s2n s2p s2n o2p o2n cms2 cmc2 integrator2_open
vm2p y2p o2p dc 0 ac 0
vm2n y2n o2n dc 0 ac 0 180
im2p 0 y2p dc 0 ac 0
im2n 0 y2n dc 0 ac 0 180
vc2 cmc2 cms2 dc 0 ac 0
ic2 0 cmc2 dc 0 ac 0
bcmdc2 cmd2 0 v=v(xi2.vbcm)+10*((v(y2p)+v(y2n))/2-v(vcm))
lcm2 cmd2 cms2 1g
bdc2p d2p 0 v=v(vcmi)+(v(y2p)-v(y2n))/2
bdc2n d2n 0 v=v(vcmi)-(v(y2p)-v(y2n))/2
ldc2p d2p s2p 1g
ldc2n d2n s2n 1g
* comparator in reset
xcmp vdd vss y2p y2n lo q qb comparator

* booster probes: the ota's gate stoppers split each booster from its cascode gate
ibvn1 xo1.gnbp xo1.gnp dc 0 ac 0
iban1 0 xo1.gnbp dc 0 ac 0
ibvp1 xo1.gpbp xo1.gpp dc 0 ac 0
ibap1 0 xo1.gpbp dc 0 ac 0
ibvn2 xi2.xcore.xota.gnbp xi2.xcore.xota.gnp dc 0 ac 0
iban2 0 xi2.xcore.xota.gnbp dc 0 ac 0
ibvp2 xi2.xcore.xota.gpbp xi2.xcore.xota.gpp dc 0 ac 0
ibap2 0 xi2.xcore.xota.gpbp dc 0 ac 0
* replica of the gate stopper, for the probe's current
vrr rr 0 dc 0 ac 1
xrr rr 0 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 mult=1


* one floor conductance in every bench: 1 pA a volt, about a tenth of the smallest diffusion's
* junction leakage at 125 C
.option rshunt=1e12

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
let tv = -{$pv}.v(xi2.xcore.xota.gnbp) / ({$pv}.v(xi2.xcore.xota.gnbp) + rst)
let iload = (v(xi2.xcore.xota.gnbp) - v(xi2.xcore.xota.gnp)) / rst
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
let tv = -{$pv}.v(xi2.xcore.xota.gpbp) / ({$pv}.v(xi2.xcore.xota.gpbp) + rst)
let iload = (v(xi2.xcore.xota.gpbp) - v(xi2.xcore.xota.gpp)) / rst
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
let tv = -{$pv}.v(xi2.xcore.xota.gnbp) / ({$pv}.v(xi2.xcore.xota.gnbp) + rst)
let iload = (v(xi2.xcore.xota.gnbp) - v(xi2.xcore.xota.gnp)) / rst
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
let tv = -{$pv}.v(xi2.xcore.xota.gpbp) / ({$pv}.v(xi2.xcore.xota.gpbp) + rst)
let iload = (v(xi2.xcore.xota.gpbp) - v(xi2.xcore.xota.gpp)) / rst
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
