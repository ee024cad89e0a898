caelum_mod start-up: from a supply ramp with the clock running, then with a late clock and a late bias current

.include ../spice/caelum_mod.sp

* tclk: clock held low until then; tbias, tbrise: the bias current's arrival and rise
.param tramp=1u tclk=0 tbias=0 tbrise=1u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})

vinp srcp 0 0.9
vinn srcn 0 0.9
rinp srcp inp 100
rinn srcn inn 100

vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

* bias reference on vdd, its pin clamped near vdd; in the first run it comes up with the supply
iib vdd ibias pwl(0 0 {tbias+1n} 0 {tbias+1n+tbrise} 10u)
dib ibias vdd dclamp
.model dclamp d
rib vdd ibias 50meg

vclk clks 0 pulse(0 {vdd} {tclk} 1n 1n 49n 100n)
rclk clks clk 50

xdut vdd 0 inp inn vrefp vrefn ibias clk bit caelum_mod
xff clk bit 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vrefp) v(vrefn) v(xdut.p1) v(xdut.p2)
* klu: the whole-modulator transient runs about a quarter faster than with sparse
.option klu

.control
set wr_singlescale
set wr_vecnames
* supply ramp, clock running
tran 0.5n 7u 0 2n
let target = (v(vrefp) + v(vrefn)) / 2
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let cm1 = (v(xdut.y1p) + v(xdut.y1n)) / 2 - target
let cm2 = (v(xdut.y2p) + v(xdut.y2n)) / 2 - target
wrdata startup.dat p1 p2 cm1 cm2

* clock held low for 10 us
alterparam tclk=10u
reset
tran 0.5n 14u 0 2n
let target = (v(vrefp) + v(vrefn)) / 2
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let cm1 = (v(xdut.y1p) + v(xdut.y1n)) / 2 - target
let cm2 = (v(xdut.y2p) + v(xdut.y2n)) / 2 - target
wrdata late_clock.dat p1 p2 cm1 cm2
meas tran hold1 find cm1 at=9.99u
meas tran hold2 find cm2 at=9.99u
let h1 = abs(hold1)
let h2 = abs(hold2)
let late_clock_hold_mv = 1e3 * (h1 * (h1 ge h2) + h2 * (h2 gt h1))
print late_clock_hold_mv

* bias current arriving at 5 us, in 100 ns; the record runs 8 us past it, so that a start-up
* slower than the 5 us row still reads as a number
alterparam tclk=0
alterparam tbias=5u
alterparam tbrise=100n
reset
tran 0.5n 13u 0 2n
let target = (v(vrefp) + v(vrefn)) / 2
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let cm1 = (v(xdut.y1p) + v(xdut.y1n)) / 2 - target
let cm2 = (v(xdut.y2p) + v(xdut.y2n)) / 2 - target
wrdata late_bias.dat p1 p2 cm1 cm2
.endc
.end
