* model_ota's fixture: both integrators' otas in their integrating-phase loads, the level set by the target on node vt

.include ../spice/int1_core.sp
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

* p2 switches on, from the bench through 50 ohm
von ons 0 {vdd}
voff offs 0 0
ron ons on 50
roff offs off 50

* int1: int1_core, cs1 bottom plates and cg on vcm
xdut1 vdd vss sum1p sum1n out1p out1n cmc1 vbcm1 ibn1 ibp1 st1p st1n sb1p sb1n gb1p gb1n int1_core
xts1p st1p sum1p on off vdd vss tg_ota
xts1n st1n sum1n on off vdd vss tg_ota
xtb1p sb1p vcm on off vdd vss tg_in
xtb1n sb1n vcm on off vdd vss tg_in
xtg1p gb1p vcm on off vdd vss tg_small
xtg1n gb1n vcm on off vdd vss tg_small

* int2: the ota at half bias with cs2, cf2 and cl2, as in integrator2
xdut2 vdd vss sum2p sum2n out2p out2n cmc2 vbcm2 ibn2 ibp2 st2p st2n sb2p sb2n sum2p sum2n out2p out2n int2_core
xts2p st2p sum2p on off vdd vss tg_small
xts2n st2n sum2n on off vdd vss tg_small
xtb2p sb2p vcm on off vdd vss tg_small
xtb2n sb2n vcm on off vdd vss tg_small

* at dc the clocked cmfb is capacitors on the outputs, and its floating plates cost each dc point
* gmin stepping (about 3 s a point): a servo on each cm control stands in for it here. ota_dc's
* gain_cmfb_diff_db row holds the two within 0.5 dB over +-0.5 V; past that they are not compared

bcm1 0 cmc1 i = 1m * (v(vbcm1) + 10 * ((v(out1p) + v(out1n)) / 2 - v(vcm)) - v(cmc1))
bcm2 0 cmc2 i = 1m * (v(vbcm2) + 10 * ((v(out2p) + v(out2n)) / 2 - v(vcm)) - v(cmc2))

* dc fixture: summing nodes through 1 mohm, so vod follows the target v(vt), which each bench drives,
* while the ota has gain, and the input grows once it saturates
.param kfix=0.05
e1p f1p vcmi out1n out1p {kfix/2}
e1n f1n vcmi out1p out1n {kfix/2}
et1p f1p2 f1p vt 0 {kfix/2}
et1n f1n2 f1n vt 0 {-kfix/2}
va1p f1p2 a1p dc 0 ac 0.5
va1n f1n2 a1n dc 0 ac -0.5
rf1p a1p sum1n 1meg
rf1n a1n sum1p 1meg
e2p f2p vcmi out2n out2p {kfix/2}
e2n f2n vcmi out2p out2n {kfix/2}
et2p f2p2 f2p vt 0 {kfix/2}
et2n f2n2 f2n vt 0 {-kfix/2}
va2p f2p2 a2p dc 0 ac 0.5
va2n f2n2 a2n dc 0 ac -0.5
rf2p a2p sum2n 1meg
rf2n a2n sum2p 1meg
* the floor of every bench, 1 Tohm
.option rshunt=1e12
