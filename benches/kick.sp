kick: int1's output common mode kicked by 20 uA for 10 ns into each output, clocks running

.include ../spice/integrator1.sp
.include ../spice/integrator2.sp

* tkick: early in a p2, where the cm loop has least margin, once the start from the operating point has settled
.param ik=20u tkick=3.56u tend=5.6u

vvdd vdd 0 {vdd}

* input +0.3 V with the bit held high: the dac takes back what the input brings, y1 rests
vinp srcp 0 1.05
vinn srcn 0 0.75
rinp srcp inp 100
rinn srcn inn 100

vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

iib vdd ibias 10u
rib vdd ibias 20meg

vbit bits 0 {vdd}
rbit bits bit 1k

* 10 MHz clock from the operating point on: high is p1, low p2
vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50

xbias vdd 0 ibias vrefp vrefn vcm vcmi ibn1 ibp1 ibn2 ibp2 biasgen
xclk vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

* y2 held at vcm: the resonator adds nothing
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi vcm vcm y1p y1n ibn1 ibp1
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator1

* int2 samples y1 in p1, as in the modulator
xint2 vdd 0 y1p y1n vrefp vrefn vcm vcmi y2p y2n ibn2 ibp2
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator2

* the kick: the same charge into both outputs, common mode only
ikp 0 y1p pulse(0 {ik} {tkick} 0.1n 0.1n 10n 1)
ikn 0 y1n pulse(0 {ik} {tkick} 0.1n 0.1n 10n 1)

* one floor conductance in every bench: 1 pA a volt, about a tenth of the smallest diffusion's
* junction leakage at 125 C
.option rshunt=1e12
.save v(y1p) v(y1n) v(vcm) v(p1)
.option klu
.tran 0.2n {tend} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let cm = (v(y1p) + v(y1n)) / 2 - v(vcm)
let p1 = v(p1)
wrdata kick.dat cm p1
.endc
.end
