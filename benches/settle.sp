integrator1 settling: a 0.4 V step in a p2 stretched to 1 us

.include ../spice/integrator1.sp
.include ../spice/integrator2.sp

* from the operating point, the states at vcm, settled by 1 us (0.5 us left 0.2 mV a cycle of drift
* at ss_hot): cycle a (1.0 us) takes y1 to -0.2 V, cycle b (1.1 us) steps it to +0.2 V; b's p2 lasts 1 us
.param ta=1u tb=1.1u tend=2.25u

vvdd vdd 0 {vdd}

* input: +0.3 V holds y1 while the bit is high, then -0.2 V for a and +0.7 V for b
vinp srcp 0 pwl(0 1.05 {ta-25n} 1.05 {ta-24n} 0.8 {tb-25n} 0.8 {tb-24n} 1.25)
vinn srcn 0 pwl(0 0.75 {ta-25n} 0.75 {ta-24n} 1.0 {tb-25n} 1.0 {tb-24n} 0.55)
rinp srcp inp 100
rinn srcn inn 100

vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

iib 0 ibias 10u

* bit from the bench: high until b's sampling phase, then low
vbit bits 0 pwl(0 {vdd} {tb+20n} {vdd} {tb+21n} 0)
rbit bits bit 1k

* 10 MHz clock held low through b's integrating phase
vclkn clkn 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
bclk clks 0 v = (time > {tb+75n} && time < {tb+1075n}) ? 0 : v(clkn)
rclk clks clk 50

xbias vdd 0 ibias vrefp vrefn vcm vcmi ibn1 ibp1 ibn2 ibp2 biasgen
xclk vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

* y2 held at vcm: the resonator adds nothing
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi vcm vcm y1p y1n ibn1 ibp1
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator1

* int2 as int1's load
xint2 vdd 0 y1p y1n vrefp vrefn vcm vcmi y2p y2n ibn2 ibp2
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator2

.ic v(y1p)=0.9 v(y1n)=0.9 v(y2p)=0.9 v(y2n)=0.9

.save v(y1p) v(y1n) v(p2)
* klu: the whole-modulator transient runs about a quarter faster than with sparse
.option klu
.tran 0.1n {tend} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run
let y1 = v(y1p) - v(y1n)
let p2 = v(p2)
wrdata settle.dat y1 p2
.endc
.end
