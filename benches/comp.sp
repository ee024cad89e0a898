comparator: offset by a slow ramp, decision time and kickback at 1 mV overdrive

.param ramp=1 vos=0 od=0 center=0 span=20m tramp=2u

vdd vdd 0 {vdd}

* strobe as clkgen makes it: rises at the start of p1, 1 ns edges
vstb stbsrc 0 pulse(0 {vdd} 20n 1n 1n 48n 100n)
rstb stbsrc strobe 50

* differential input: slow ramp about center, then vos +- od alternating each cycle (steps 75 ns after the strobe)
vramp d1 0 pwl(0 {center-span*ramp} 10n {center-span*ramp} {10n+tramp} {center+span*ramp} {10n+2*tramp} {center-span*ramp})
vstep d2 d1 pulse({vos+od} {vos-od} 95n 1n 1n 99n 200n)
bsp srcp 0 v=0.9+0.5*v(d2)
bsn srcn 0 v=0.9-0.5*v(d2)

* y2 as the source: cf2 + cl2, 1.8 pF a side. int2 drives it in p2 (about 2 kohm closed loop)
* and holds it in p1 through its open-loop output resistance, so the strobe's kick stays on it
vdrive drive 0 pulse(1 0 18n 0.2n 0.2n 54n 100n)
bdp srcp inp i=(v(srcp) - v(inp)) * (1/1meg + v(drive)/2k)
bdn srcn inn i=(v(srcn) - v(inn)) * (1/1meg + v(drive)/2k)
cinp inp 0 1.8p
cinn inn 0 1.8p

* comparator supply on its own, for its current
vidd vdd vddc 0
xdut vddc 0 inp inn strobe q qb comparator

* decimator's first flop on the bit line
xff 0 q 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1

.ic v(q)=0 v(qb)={vdd}
* the decision turns on mV at the latch: default reltol (1e-3 of 1.7 V) moves it by about 1 mV
.option reltol=1e-5
.save v(q) v(inp) v(inn) v(d2) v(strobe) v(vdd) i(vidd)

.control
set noaskquit

* coarse ramp, 2 mV a cycle: the flip lies within 2 mV below v_coarse
tran 1n 2.03u 0 0.05n
let half = v(vdd)[0] / 2
meas tran t_coarse when v(q)=$&half rise=1
meas tran v_coarse find v(d2) at=t_coarse
let centerv = v_coarse - 1m
alterparam center=$&centerv
alterparam span=2.4m
alterparam tramp=3.2u
reset

* fine ramp up and down, 0.15 mV a cycle
tran 1n 6.43u 0 0.05n
let half = v(vdd)[0] / 2
meas tran t_up when v(q)=$&half rise=1
meas tran t_dn when v(q)=$&half fall=1
meas tran v_up find v(d2) at=t_up
meas tran v_dn find v(d2) at=t_dn
let offset_mv = 1000 * (v_up + v_dn) / 2
let hyst_mv = 1000 * (v_up - v_dn)
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"

let vosv = (v_up + v_dn) / 2
alterparam ramp=0
alterparam center=0
alterparam od=1m
alterparam vos=$&vosv
reset
tran 0.01n 620n 0 0.02n
let half = v(vdd)[0] / 2
meas tran td2 trig v(strobe) val=$&half rise=2 targ v(q) val=$&half cross=2
meas tran td3 trig v(strobe) val=$&half rise=3 targ v(q) val=$&half cross=3
meas tran td4 trig v(strobe) val=$&half rise=4 targ v(q) val=$&half cross=4
meas tran td5 trig v(strobe) val=$&half rise=5 targ v(q) val=$&half cross=5
let t_decide_ns = td2
if td3 > t_decide_ns
  let t_decide_ns = td3
end
if td4 > t_decide_ns
  let t_decide_ns = td4
end
if td5 > t_decide_ns
  let t_decide_ns = td5
end
let t_decide_ns = 1e9 * t_decide_ns
echo "t_decide_ns = $&t_decide_ns"
let kd = abs(v(inp) - v(inn) - v(d2))
let kc = abs(v(inp) + v(inn) - 1.8)
meas tran k2 max kd from=115n to=185n
meas tran k3 max kd from=215n to=285n
meas tran k4 max kd from=315n to=385n
meas tran k5 max kd from=415n to=485n
meas tran c2 max kc from=115n to=185n
meas tran c3 max kc from=215n to=285n
let kickback_mv = k2
if k3 > kickback_mv
  let kickback_mv = k3
end
if k4 > kickback_mv
  let kickback_mv = k4
end
if k5 > kickback_mv
  let kickback_mv = k5
end
let kickback_mv = 1000 * kickback_mv
let kickback_cm_mv = c2
if c3 > kickback_cm_mv
  let kickback_cm_mv = c3
end
let kickback_cm_mv = 500 * kickback_cm_mv
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
meas tran iavg avg i(vidd) from=120n to=520n
let idd_ua = 1e6 * iavg
echo "idd_ua = $&idd_ua"
.endc
.end
