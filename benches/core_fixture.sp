* int1_core alone, biased from the bench, vod held at vtarget by a 1 mohm fixture

.include ../spice/int1_core.sp

vdd vdd 0 {vdd}
vss vss 0 0

* bias currents as biasgen gives them: 10 uA into ibn, 10 uA out of ibp, each with a source's 20 mohm
iibn vdd ibn 10u
ribn vdd ibn 20meg
iibp ibp 0 10u
ribp ibp 0 20meg

* references, vcm and the ota's input common mode from the bench; vcmi tracks the supply as the
* replica in biasgen does (0.98 V at 1.8 V)
vrefp refp 0 1.05
rrefp refp vrefp 10
vrefn refn 0 0.75
rrefn refn vrefn 10
vvcm vcms 0 0.9
rvcm vcms vcm 10k
rcmi1 vdd vcmi 45.6k
rcmi2 vcmi 0 54.4k

* integrating-phase connections: cs1's top plates on the summing nodes, its bottom plates on the
* references, cg's bottom plates on vcm
xdut vdd vss sump sumn outp outn cmc vbcm ibn ibp sump sumn vrefp vrefn vcm vcm int1_core

* stand-in for the switched-capacitor cmfb, which has no dc path: the ota_dc bench shows the two
* give the same gain
bcm 0 cmc i = 1m * (v(vbcm) + 10 * ((v(outp) + v(outn)) / 2 - v(vcm)) - v(cmc))

* dc fixture: the summing nodes are held through 1 mohm so that vod sits at vtarget
.param kfix=0.05
vtarget vt 0 0
eloopp fbp vcmi outn outp {kfix/2}
eloopn fbn vcmi outp outn {kfix/2}
etgtp fbp2 fbp vt 0 {kfix/2}
etgtn fbn2 fbn vt 0 {-kfix/2}
vacp fbp2 acp dc 0 ac 0.5
vacn fbn2 acn dc 0 ac -0.5
rfbp acp sumn 1meg
rfbn acn sump 1meg
* one floor conductance in every bench: 1 pA a volt, about a tenth of the smallest diffusion's
* junction leakage at 125 C
.option rshunt=1e12
