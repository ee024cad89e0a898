noise: int1 in its integrating phase, ota noise referred to a source in series with its input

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

* input through its 100 ohm source; int2 on y1 as in the modulator
vin inpsrc 0 0.9
rinp inpsrc insp 100
rinn inpsrc insn 100

* int1 as in the modulator, int1_core's two drawn leaves with vnoise between them in series with
* the ota's input on the n side
xo1 vdd vss s1nota s1p y1p y1n cmc1 vbcm1 ibn1 ibp1 ota
xa1 vss s1p s1n y1p y1n st1p st1n sb1p sb1n gb1p gb1n int1_array
xi1 vdd vss insp insn vrefp vrefn vcm vcmi y2p y2n y1p y1n
+ p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db lo hi s1p s1n st1p st1n sb1p sb1n gb1p gb1n cmc1 vbcm1 integrator1_switches
vnoise s1n s1nota dc 0 ac 0
* the cmfb has no dc path: a servo through a large inductor holds the cm at dc only
bcmdc1 cmd1 0 v=v(vbcm1)+10*((v(y1p)+v(y1n))/2-v(vcm))
lcm1 cmd1 cmc1 1e15
* dc path of the summing nodes, open above 1 kHz
bdc1p d1p 0 v=v(vcmi)+(v(y1p)-v(y1n))/2
bdc1n d1n 0 v=v(vcmi)-(v(y1p)-v(y1n))/2
ldc1p d1p s1p 1e15
ldc1n d1n s1n 1e15

xi2 vdd vss y1p y1n vrefp vrefn vcm vcmi y2p y2n ibn2 ibp2
+ p1 p1b p1d p1db p2 p2b p2d p2db p2d p2db lo hi s2p s2n s2p s2n y2p y2n cmc2 cmc2 integrator2_open
bcmdc2 cmd2 0 v=v(xi2.vbcm)+10*((v(y2p)+v(y2n))/2-v(vcm))
lcm2 cmd2 cmc2 1e15
bdc2p d2p 0 v=v(vcmi)+(v(y2p)-v(y2n))/2
bdc2n d2n 0 v=v(vcmi)-(v(y2p)-v(y2n))/2
ldc2p d2p s2p 1e15
ldc2n d2n s2n 1e15
xcmp vdd vss y2p y2n lo q qb comparator

* cs1 of one side, read by an ac current probe on its bottom plate
xcs vdd vss csum csn cso1 cso2 csc csv csibn csibp csum csn csbp csbn csgp csgn int1_core
icsn vdd csibn 10u
icsp csibp 0 10u
vcsc csc 0 0.75
vcss csum 0 dc 0.9 ac 1
vcsa csbp 0 0
vcsb csn 0 0.9
vcsbn csbn 0 0.9
vcsgp csgp 0 0.9
vcsgn csgn 0 0.9

* one floor conductance in every bench: 1 pA a volt, about a tenth of the smallest diffusion's
* junction leakage at 125 C
.option rshunt=1e12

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
