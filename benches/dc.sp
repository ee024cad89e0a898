caelum_mod dc: start-up, then +150 mV and -150 mV held

.include ../spice/caelum_mod.sp

* vdc: the held differential input, first positive then negative (make dc-sweep moves it)
.param tramp=1u tstart=5u tseg=14.4u tend=33.9u vdc=0.15

* supply ramp, then settled by 5 us
vvdd vdd 0 pwl(0 0 {tramp} {vdd})

* input: 100 ohm a leg around 0.9 V
vinp srcp 0 pwl(0 0.9 {tstart} 0.9 {tstart+50n} {0.9+vdc/2} {tstart+tseg} {0.9+vdc/2} {tstart+tseg+50n} {0.9-vdc/2})
vinn srcn 0 pwl(0 0.9 {tstart} 0.9 {tstart+50n} {0.9-vdc/2} {tstart+tseg} {0.9-vdc/2} {tstart+tseg+50n} {0.9+vdc/2})
rinp srcp inp 100
rinn srcn inn 100

* references through 10 ohm
vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

* bias reference on vdd: its current comes up with the supply, its pin clamped near vdd
iib vdd ibias pwl(0 0 {tramp} 10u)
dib ibias vdd dclamp
.model dclamp d
rib vdd ibias 50meg

* 10 MHz clock, 1 ns edges, 50 ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50

xdut vdd 0 inp inn vrefp vrefn ibias clk bit caelum_mod

* decimator's first flop as the bit's load
xff clk bit 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(bit) v(xdut.p1) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(srcp) v(srcn) v(vdd) i(vvdd)
+ i(vrp) i(vrn) i(vinp) i(vinn)
* klu: the whole-modulator transient runs about a quarter faster than with sparse
.option klu
.tran 0.5n {tend} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let p1 = v(xdut.p1)
let bit = v(bit)
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let vin = v(srcp) - v(srcn)
wrdata dc.dat p1 bit y1 y2 vin
let pwr = -v(vdd) * i(vvdd)
meas tran pavg avg pwr from=5u to=33.8u
let power_mw = pavg * 1e3
print power_mw
* average currents drawn from the references and the input pins, over the +vdc segment's held
* cycles (tstart + 16 cycles to tstart + tseg)
meas tran irp avg i(vrp) from=6.6u to=19.4u
meas tran irn avg i(vrn) from=6.6u to=19.4u
meas tran iip avg i(vinp) from=6.6u to=19.4u
meas tran iin avg i(vinn) from=6.6u to=19.4u
let vrefp_ua = -1e6 * irp
let vrefn_ua = -1e6 * irn
let inp_ua = -1e6 * iip
let inn_ua = -1e6 * iin
print vrefp_ua vrefn_ua inp_ua inn_ua
.endc
.end
