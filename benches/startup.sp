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

iib 0 ibias 10u

vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 50

xdut vdd 0 inp inn vrefp vrefn ibias clk bit caelum_mod
xff clk bit 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vrefp) v(vrefn)
.tran 0.5n {tend} 0 2n

.control
run
let target = (v(vrefp) + v(vrefn)) / 2
let err1 = abs((v(xdut.y1p) + v(xdut.y1n)) / 2 - target)
let err2 = abs((v(xdut.y2p) + v(xdut.y2n)) / 2 - target)
let err = err1 * (err1 > err2) + err2 * (err2 >= err1)
meas tran t_last when err=0.02 cross=last
meas tran err_end_mv max err from=6.5u to=7u
let err_end_mv = err_end_mv * 1e3
let t_us = (t_last - 1u) * 1e6
if t_us < 0
  let t_us = 0
end
if err_end_mv > 20
  let t_us = 6
end
print t_us err_end_mv
.endc
.end
