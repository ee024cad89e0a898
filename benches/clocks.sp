clocks: clkgen with the comparator on its bit input, phases loaded by the switches they drive

vdd vdd 0 {vdd}
vddff vddff 0 {vdd}

* bench clock: 10 MHz, 1 ns edges, 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clksrc clk 50

xclk vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

* switch gates: the cells that hang on each phase line in the modulator, analog ends held at mid-rail
vmid mid 0 0.9
vcmo cmo 0 0.7

* p1 and p2: first integrator's top-plate switches and cmfb, second integrator's the same
xt1cp mid mid p1 p1b vdd 0 tg_ota
xt1cn mid mid p1 p1b vdd 0 tg_ota
xt1sp mid mid p2 p2b vdd 0 tg_ota
xt1sn mid mid p2 p2b vdd 0 tg_ota
xcm1 vdd 0 mid mid cmo cmo mid p1 p1b p2 p2b cmfb
xt2cp mid mid p1 p1b vdd 0 tg_small
xt2cn mid mid p1 p1b vdd 0 tg_small
xt2sp mid mid p2 p2b vdd 0 tg_small
xt2sn mid mid p2 p2b vdd 0 tg_small
xcm2 vdd 0 mid mid cmo cmo mid p1 p1b p2 p2b cmfb

* p1d: both integrators' input switches and the resonator's sampling pair; p2d: the resonator's dump pair
xi1p mid mid p1d p1db vdd 0 tg_in
xi1n mid mid p1d p1db vdd 0 tg_in
xr1p mid mid p1d p1db vdd 0 tg_small
xr1n mid mid p1d p1db vdd 0 tg_small
xi2p mid mid p1d p1db vdd 0 tg_small
xi2n mid mid p1d p1db vdd 0 tg_small
xrcp mid mid p2d p2db vdd 0 tg_small
xrcn mid mid p2d p2db vdd 0 tg_small

* dac lines: two tg_in and two tg_small each
xdp1p mid mid dacp dacpb vdd 0 tg_in
xdp1n mid mid dacp dacpb vdd 0 tg_in
xdp2p mid mid dacp dacpb vdd 0 tg_small
xdp2n mid mid dacp dacpb vdd 0 tg_small
xdn1p mid mid dacn dacnb vdd 0 tg_in
xdn1n mid mid dacn dacnb vdd 0 tg_in
xdn2p mid mid dacn dacnb vdd 0 tg_small
xdn2n mid mid dacn dacnb vdd 0 tg_small

* routing to both integrators, about 500 um of metal 2 a line (estimate)
cr_p1 p1 0 40f
cr_p1b p1b 0 40f
cr_p1d p1d 0 40f
cr_p1db p1db 0 40f
cr_p2 p2 0 40f
cr_p2b p2b 0 40f
cr_p2d p2d 0 40f
cr_p2db p2db 0 40f
cr_dacp dacp 0 40f
cr_dacpb dacpb 0 40f
cr_dacn dacn 0 40f
cr_dacnb dacnb 0 40f

* comparator on strobe, input +-20 mV alternating each cycle so bit toggles
vin d 0 pulse(20m -20m 85n 1n 1n 99n 200n)
bsp srcp 0 v=0.9+0.5*v(d)
bsn srcn 0 v=0.9-0.5*v(d)
rsp srcp inp 1k
rsn srcn inn 1k
cinp inp 0 1p
cinn inn 0 1p
xcmp vdd 0 inp inn strobe bit bitb comparator
xff 0 bit 0 0 vddff vddff qff sky130_fd_sc_hd__dfxtp_1

* observers: a switch group conducts while its n gate is high or its p gate is low
bon1 on1 0 v=max(v(p1), v(vdd)-v(p1b))
bon1d on1d 0 v=max(v(p1d), v(vdd)-v(p1db))
bon2 on2 0 v=max(v(p2), v(vdd)-v(p2b))
bon2d on2d 0 v=max(max(max(v(p2d), v(vdd)-v(p2db)), max(v(dacp), v(vdd)-v(dacpb))), max(v(dacn), v(vdd)-v(dacnb)))

.ic v(bit)=0 v(bitb)={vdd}
.save v(on1) v(on1d) v(on2) v(on2d) v(p1) v(p2) v(strobe) v(vdd) i(vdd) v(bit)

.control
set noaskquit
tran 0.01n 610n 0 0.05n
let half = v(vdd)[0] / 2
let nonoverlap_min_ns = 100
let nonoverlap_max_ns = 0
let delay_min_ns = 100
let delay_max_ns = 0
let delay_margin_ns = 100
let p1_high_ns = 100
let p2_high_ns = 100
let order_errors = 0
foreach k 2 3 4 5
  meas tran t_off2 when v(on2)=$&half fall=$k
  meas tran t_off2d when v(on2d)=$&half fall=$k
  meas tran t_on1 when v(on1)=$&half rise=$k
  meas tran t_on1d when v(on1d)=$&half rise=$k
  meas tran t_off1 when v(on1)=$&half fall=$k
  meas tran t_off1d when v(on1d)=$&half fall=$k
  meas tran t_on2 when v(on2)=$&half rise=$k
  meas tran t_on2d when v(on2d)=$&half rise=$k
  meas tran stb when v(strobe)=$&half rise=$k
  meas tran p1r when v(p1)=$&half rise=$k
  meas tran p1f when v(p1)=$&half fall=$k
  meas tran p2r when v(p2)=$&half rise=$k
  meas tran p2f when v(p2)=$&half fall=$k+1
  if t_off2d <= t_off2
    let order_errors = order_errors + 1
  end
  if t_on1 <= t_off2d
    let order_errors = order_errors + 1
  end
  if t_on1d <= t_on1
    let order_errors = order_errors + 1
  end
  if t_off1 <= t_on1d
    let order_errors = order_errors + 1
  end
  if t_off1d <= t_off1
    let order_errors = order_errors + 1
  end
  if t_on2 <= t_off1d
    let order_errors = order_errors + 1
  end
  if t_on2d <= t_on2
    let order_errors = order_errors + 1
  end
  if stb <= t_off2d
    let order_errors = order_errors + 1
  end
  let nova = 1e9 * (t_on1 - t_off2d)
  let novb = 1e9 * (t_on2 - t_off1d)
  let dla = 1e9 * (t_off1d - t_off1)
  let dlb = 1e9 * (t_off2d - t_off2)
  let h1 = 1e9 * (p1f - p1r)
  let h2 = 1e9 * (p2f - p2r)
  if nova < nonoverlap_min_ns
    let nonoverlap_min_ns = nova
  end
  if novb < nonoverlap_min_ns
    let nonoverlap_min_ns = novb
  end
  if nova > nonoverlap_max_ns
    let nonoverlap_max_ns = nova
  end
  if novb > nonoverlap_max_ns
    let nonoverlap_max_ns = novb
  end
  if dla < delay_min_ns
    let delay_min_ns = dla
  end
  if dlb < delay_min_ns
    let delay_min_ns = dlb
  end
  if dla > delay_max_ns
    let delay_max_ns = dla
  end
  if dlb > delay_max_ns
    let delay_max_ns = dlb
  end
  if nova - dla < delay_margin_ns
    let delay_margin_ns = nova - dla
  end
  if novb - dlb < delay_margin_ns
    let delay_margin_ns = novb - dlb
  end
  if h1 < p1_high_ns
    let p1_high_ns = h1
  end
  if h2 < p2_high_ns
    let p2_high_ns = h2
  end
end
meas tran iavg avg i(vdd) from=110n to=510n
let idd_ua = -1e6 * iavg
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "delay_margin_ns = $&delay_margin_ns"
echo "order_errors = $&order_errors"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
