caelum_mod start-up: supply ramp with the clock running

.include ../spice/caelum_mod.sp

.param tramp=1u tend=7u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})

vinp srcp 0 0.9
vinn srcn 0 0.9
rinp srcp inp 100
rinn srcn inn 100

vrp refp 0 1.05
vrn refn 0 0.75
rrp refp vrefp 10
rrn refn vrefn 10

* the bias reference comes up with the supply: an ideal 10 uA at 0 V supply has nowhere to go
iib 0 ibias pwl(0 0 {tramp} 10u)

vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50

xdut vdd 0 inp inn vrefp vrefn ibias clk bit caelum_mod
xff clk bit 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vrefp) v(vrefn)
* klu: the whole-modulator transient runs about a quarter faster than with sparse
.option klu
.tran 0.5n {tend} 0 2n

.control
run
let target = (v(vrefp) + v(vrefn)) / 2
let err1 = abs((v(xdut.y1p) + v(xdut.y1n)) / 2 - target)
let err2 = abs((v(xdut.y2p) + v(xdut.y2n)) / 2 - target)
let err = err1 * (err1 gt err2) + err2 * (err2 ge err1)
meas tran err_end max err from=6.5u to=7u
let err_end_mv = err_end * 1e3
print err_end_mv
* t_us only when both common modes end inside the band; otherwise no figure, and the row fails
if err_end lt 0.02
  meas tran t_last when err=0.02 fall=last
  let t_us = (t_last - 1e-6) * 1e6
  print t_us
else
  echo "startup: a common mode is still outside 20 mV at the end of the run"
end
.endc
.end
