model_coef: int1 with int2 as its load, clkgen and biasgen, the bit from the bench alternating, for a1, the dac and g

.include ../spice/integrator1.sp
.include ../spice/integrator2.sp

* supply and bias on from the operating point, the states at vcm; settled by 1 us, then four
* segments of 8 cycles: a: u = +ua, b: u = -ua (a1); c: y2 = +v2, d: y2 = -v2 (g)
.param tstart=1u tseg=0.8u ua=0.05 v2=0.3
.param ta={tstart} tb={tstart+tseg} tc={tstart+2*tseg} td={tstart+3*tseg} tend={tstart+4*tseg+0.1u}

vvdd vdd 0 {vdd}

* input: 100 ohm a leg around 0.9 V, steps in the sampling phase's first ns
vinp srcp 0 pwl(0 0.9 {ta+5n} 0.9 {ta+6n} {0.9+ua/2} {tb+5n} {0.9+ua/2} {tb+6n} {0.9-ua/2} {tc+5n} {0.9-ua/2} {tc+6n} 0.9)
vinn srcn 0 pwl(0 0.9 {ta+5n} 0.9 {ta+6n} {0.9-ua/2} {tb+5n} {0.9-ua/2} {tb+6n} {0.9+ua/2} {tc+5n} {0.9+ua/2} {tc+6n} 0.9)
rinp srcp inp 100
rinn srcn inn 100

* y2 into the resonator: vcm's level through 100 ohm, +-v2 in c and d
vy2p y2ps 0 pwl(0 0.9 {tc+5n} 0.9 {tc+6n} {0.9+v2/2} {td+5n} {0.9+v2/2} {td+6n} {0.9-v2/2} {tend} {0.9-v2/2})
vy2n y2ns 0 pwl(0 0.9 {tc+5n} 0.9 {tc+6n} {0.9-v2/2} {td+5n} {0.9-v2/2} {td+6n} {0.9+v2/2} {tend} {0.9+v2/2})
ry2p y2ps y2p 100
ry2n y2ns y2n 100

vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

* one biasgen for int1 and its load
iib vdd ibias 10u
dib ibias vdd dclamp
.model dclamp d
rib vdd ibias 50meg

* bit alternating each cycle, changing in the sampling phase as the comparator's does
vbit bits 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rbit bits bit 1k

vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50

xbias vdd 0 ibias vrefp vrefn vcm vcmi ibn1 ibp1 ibn2 ibp2 biasgen
xclk vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

xint1 vdd 0 inp inn vrefp vrefn vcm vcmi y2p y2n y1p y1n ibn1 ibp1
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator1

* int1's own load: a second integrator2 on y1, as in the modulator
xload vdd 0 y1p y1n vrefp vrefn vcm vcmi l2p l2n ibn2 ibp2
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator2

* states from vcm: the operating point's open-loop otas would start them anywhere
.ic v(y1p)=0.9 v(y1n)=0.9 v(l2p)=0.9 v(l2n)=0.9

.save v(y1p) v(y1n) v(p1) v(bit) v(srcp) v(srcn) v(y2ps) v(y2ns)
.option klu
.tran 0.2n {tend} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let p1 = v(p1)
let bit = v(bit)
let y1 = v(y1p) - v(y1n)
let u = v(srcp) - v(srcn)
let r2 = v(y2ps) - v(y2ns)
wrdata model_coef.dat p1 bit y1 u r2
.endc
.end
