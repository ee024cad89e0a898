bias generator: start-up from a supply ramp, output currents and voltages, vcmi kick
.param tramp=1u tkick=4u
* restart = 1: supply and ibias already up, internal nodes forced to the wrong rails at t = 0
.param restart=0

* supply ramp and references
vsup vsrc 0 pwl(0 {restart*vdd} {tramp} {vdd})
rsup vsrc vdd 1
vdut vdd vddb 0
vrp vrp0 0 1.05
rrp vrp0 vrefp 10
vrn vrn0 0 0.75
rrn vrn0 vrefn 10

* bias current: ramps with the supply, 50 Mohm output resistance
ib vdd ibias pwl(0 {restart*10u} {tramp} 10u)
* the reference's own compliance: its pin stops near vdd when biasgen takes nothing
dib ibias vdd dclamp
.model dclamp d
rib vdd ibias 50meg
cib ibias 0 0.2p

* wrong start for the restart run: mirrors and cascodes off, vcmi buffer at the rails
.ic v(xdut.vcn)=0 v(xdut.vcp)={restart*vdd} v(xdut.pa)={restart*vdd} v(xdut.pb)={restart*vdd}
+ v(xdut.bl)={restart*vdd} v(xdut.bt)=0 v(vcmi)={restart*vdd} v(xdut.ra)=0 v(xdut.rb)={restart*vdd}

xdut vddb 0 ibias vrefp vrefn vcm vcmi ibn1 ibp1 ibn2 ibp2 biasgen

* loads: the two otas through 100 ohm current sense, cm control on their own reference
vin vin0 0 0.9
rin vin0 vin 1k
rm1 ibn1 ln1 100
rm3 lp1 ibp1 100
xota1 vdd 0 vin vin o1p o1n vb1 vb1 ln1 lp1 ota
rm2 ibn2 ln2 100
rm4 lp2 ibp2 100
xota2 vdd 0 vin vin o2p o2n vb2 vb2 ln2 lp2 ota
co1p o1p 0 1p
co1n o1n 0 1p
co2p o2p 0 1p
co2n o2n 0 1p

* top plates at 10 MHz: 5 pF between vcmi (p1) and 10 mV above it (p2)
vq1 q1 0 pulse(0 {vdd} {tkick} 1n 1n 47n 100n)
vq1b q1b 0 pulse({vdd} 0 {tkick} 1n 1n 47n 100n)
vq2 q2 0 pulse(0 {vdd} {tkick-50n} 1n 1n 47n 100n)
vq2b q2b 0 pulse({vdd} 0 {tkick-50n} 1n 1n 47n 100n)
* the p2 side stands for the summing nodes: it follows vcmi, 10 mV up
esum sum0 0 vcmi 0 1
vsumoff sum0 sum1 -10m
rsum sum1 sum 1k
xsw1n vcmi q1 top 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xsw1p vcmi q1b top vsrc sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xsw2n sum q2 top 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xsw2p sum q2b top vsrc sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xctop top 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

.save v(top) v(vcm) v(vcmi) v(ibn1) v(ln1) v(ibn2) v(ln2) v(ibp1) v(lp1) v(ibp2) v(lp2) i(vdut) v(xdut.ra) v(xdut.rb) v(vdd)
.control
tran 2n 6u
let ibn1 = (v(ibn1) - v(ln1)) / 100
let ibn2 = (v(ibn2) - v(ln2)) / 100
let ibp1 = (v(lp1) - v(ibp1)) / 100
let ibp2 = (v(lp2) - v(ibp2)) / 100
let idd = i(vdut)

meas tran m_vcm_v avg v(vcm) from=3.4u to=3.9u
meas tran m_vcmi_v avg v(vcmi) from=3.4u to=3.9u
meas tran m_ibn1 avg ibn1 from=3.4u to=3.9u
meas tran m_ibp1 avg ibp1 from=3.4u to=3.9u
meas tran m_ibn2 avg ibn2 from=3.4u to=3.9u
meas tran m_ibp2 avg ibp2 from=3.4u to=3.9u
meas tran m_idd avg idd from=3.4u to=3.9u
meas tran m_vgs_n avg v(xdut.ra) from=3.4u to=3.9u
meas tran m_vg_p avg v(xdut.rb) from=3.4u to=3.9u

* start-up: last time before the kicks that any output is more than 1 % off its final value
let tb = time le 3.9u
let bad = abs(v(vcm) / m_vcm_v - 1) gt 0.01
let bad = bad + (abs(v(vcmi) / m_vcmi_v - 1) gt 0.01)
let bad = bad + (abs(ibn1 / m_ibn1 - 1) gt 0.01)
let bad = bad + (abs(ibp1 / m_ibp1 - 1) gt 0.01)
let bad = bad + (abs(ibn2 / m_ibn2 - 1) gt 0.01)
let bad = bad + (abs(ibp2 / m_ibp2 - 1) gt 0.01)
let tlast = vecmax(time * tb * (bad gt 0))
let t_start_us = (tlast - 1u) * 1e6
if t_start_us < 0
  let t_start_us = 0
end

* kick: vcmi at the end of p1 (the sampling instant) and its peak, against its value before
meas tran m_vcmi_end find v(vcmi) at=5.948u
let vcmi_kick_mv = (m_vcmi_end - m_vcmi_v) * 1e3
meas tran m_vcmi_max max v(vcmi) from=4u to=6u
meas tran m_vcmi_min min v(vcmi) from=4u to=6u
let vcmi_kick_peak_mv = max(m_vcmi_max - m_vcmi_v, m_vcmi_v - m_vcmi_min) * 1e3

let vcm_v = m_vcm_v
let vcmi_v = m_vcmi_v
let ibn1_ua = m_ibn1 * 1e6
let ibp1_ua = m_ibp1 * 1e6
let ibn2_ua = m_ibn2 * 1e6
let ibp2_ua = m_ibp2 * 1e6
let idd_ua = m_idd * 1e6
let vcmi_headroom_n_mv = (vcmi_v - m_vgs_n) * 1e3
let vcmi_headroom_p_mv = (m_vg_p - vcmi_v) * 1e3
echo "vcm_v = $&vcm_v"
echo "vcmi_v = $&vcmi_v"
echo "ibn1_ua = $&ibn1_ua"
echo "ibp1_ua = $&ibp1_ua"
echo "ibn2_ua = $&ibn2_ua"
echo "ibp2_ua = $&ibp2_ua"
echo "idd_ua = $&idd_ua"
echo "t_start_us = $&t_start_us"
echo "vcmi_headroom_n_mv = $&vcmi_headroom_n_mv"
echo "vcmi_headroom_p_mv = $&vcmi_headroom_p_mv"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "vcmi_kick_peak_mv = $&vcmi_kick_peak_mv"

* restart from the wrong state: the same outputs, or a second stable state
set s_vcm = $&vcm_v
set s_vcmi = $&vcmi_v
set s_ibn1 = $&m_ibn1
set s_ibp1 = $&m_ibp1
set s_ibn2 = $&m_ibn2
set s_ibp2 = $&m_ibp2
alterparam restart = 1
reset
tran 2n 4u
let ibn1 = (v(ibn1) - v(ln1)) / 100
let ibp1 = (v(lp1) - v(ibp1)) / 100
let ibn2 = (v(ibn2) - v(ln2)) / 100
let ibp2 = (v(lp2) - v(ibp2)) / 100
meas tran r_vcm avg v(vcm) from=3.4u to=3.9u
meas tran r_vcmi avg v(vcmi) from=3.4u to=3.9u
meas tran r_ibn1 avg ibn1 from=3.4u to=3.9u
meas tran r_ibp1 avg ibp1 from=3.4u to=3.9u
meas tran r_ibn2 avg ibn2 from=3.4u to=3.9u
meas tran r_ibp2 avg ibp2 from=3.4u to=3.9u
let dev = abs(r_vcm / $s_vcm - 1)
let dev = max(dev, abs(r_vcmi / $s_vcmi - 1))
let dev = max(dev, abs(r_ibn1 / $s_ibn1 - 1))
let dev = max(dev, abs(r_ibp1 / $s_ibp1 - 1))
let dev = max(dev, abs(r_ibn2 / $s_ibn2 - 1))
let dev = max(dev, abs(r_ibp2 / $s_ibp2 - 1))
let restart_dev_pct = dev * 100
echo "restart_dev_pct = $&restart_dev_pct"
.endc
.end
