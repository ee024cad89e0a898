model_int2: int2 with the comparator as its load, clkgen and biasgen, the bit from the bench alternating, for a2, its dac and int2's settling

.include ../spice/integrator2.sp

* supply and bias on from the operating point, the state at vcm; settled by 1 us, then two
* segments of 8 cycles: a: x2 = +u2, b: x2 = -u2
.param tstart=1u tseg=0.8u u2=0.1
.param ta={tstart} tb={tstart+tseg} tend={tstart+2*tseg+0.1u}

vvdd vdd 0 {vdd}

* int2's input: +-u2 in a and b, through 100 ohm
vx2p x2ps 0 pwl(0 0.9 {ta+5n} 0.9 {ta+6n} {0.9+u2/2} {tb+5n} {0.9+u2/2} {tb+6n} {0.9-u2/2})
vx2n x2ns 0 pwl(0 0.9 {ta+5n} 0.9 {ta+6n} {0.9-u2/2} {tb+5n} {0.9-u2/2} {tb+6n} {0.9+u2/2})
rx2p x2ps x2p 100
rx2n x2ns x2n 100

vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

* one biasgen, int2's outputs feeding it; its int1 outputs into diodes, so that its mirrors sit as
* in the modulator
iib vdd ibias 10u
dib ibias vdd dclamp
.model dclamp d
rib vdd ibias 50meg
xbias vdd 0 ibias vrefp vrefn vcm vcmi ubn1 ubp1 jbn2 jbp2 biasgen
xdn1 ubn1 ubn1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
xdp1 ubp1 ubp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2

* bit alternating each cycle, changing in the sampling phase as the comparator's does
vbit bits 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rbit bits bit 1k

vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50

xclk vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

xint2 vdd 0 x2p x2n vrefp vrefn vcm vcmi z2p z2n jbn2 jbp2
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb integrator2
xcmp vdd 0 z2p z2n strobe q qb comparator

* state from vcm, and the comparator's latch from a defined side
.ic v(z2p)=0.9 v(z2n)=0.9 v(q)=0 v(qb)={vdd}

.save v(z2p) v(z2n) v(p1) v(p2) v(bit) v(x2ps) v(x2ns)
.option klu
.tran 0.2n {tend} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let p1 = v(p1)
let p2 = v(p2)
let bit = v(bit)
let y2 = v(z2p) - v(z2n)
let x2 = v(x2ps) - v(x2ns)
wrdata model_int2.dat p1 p2 bit y2 x2
.endc
.end
