switches: on-resistance, off leakage and charge injection of tg_in, tg_ota and tg_small

vdd vdd 0 {vdd}
vx x 0 0.9
vmid mid 0 0.9

* on: b held 1 mV above a, so the probe current gives Ron
xin x bi vdd 0 vdd 0 tg_in
vdi bi x 1m
xota x bo vdd 0 vdd 0 tg_ota
vdo bo x 1m
xsmall x bs vdd 0 vdd 0 tg_small
vds bs x 1m

* off: a swept, b at mid-rail
xin_off x li 0 vdd vdd 0 tg_in
vli li mid 0
xota_off x lo 0 vdd vdd 0 tg_ota
vlo lo mid 0
xsmall_off x ls 0 vdd vdd 0 tg_small
vls ls mid 0

* charge injection: each switch opens with 1 ns complementary edges from its node voltage onto its capacitor,
* on the side the integrators put it (tg_in: b)
ven en 0 pwl(0 {vdd} 20n {vdd} 21n 0)
venb enb 0 pwl(0 0 20n 0 21n {vdd})
xqin qsi ci en enb vdd 0 tg_in
vqsi qsi 0 0.9
cci ci 0 2p
xqota co qso en enb vdd 0 tg_ota
vqso qso 0 0.8
cco co 0 2p
xqsmall cs qss en enb vdd 0 tg_small
vqss qss 0 0.9
ccs cs 0 0.25p

* floating plates: int1's sampling capacitor as the modulator clocks it, from clkgen with its real loads.
* Between the bottom plate's opening and the next phase's closing both plates float, and whatever
* tg_in leaves on them is shared into the summing node when p2 closes (or into vcmi when p1 closes).
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clksrc clk 50
xclk vdd 0 clk 0 p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen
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

vfin fsrc 0 0.9
rfin fsrc finp 100
vfrn frn0 0 0.75
rfrn frn0 frn 10
vfrp frp0 0 1.05
rfrp frp0 frp 10
xfin finp fsb p1d p1db vdd 0 tg_in
xfdp frp fsb dacp dacpb vdd 0 tg_in
xfdn frn fsb dacn dacnb vdd 0 tg_in
xfcs fst fsb sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
vfcmi fcmi 0 0.95
xftc fcmi fst p1 p1b vdd 0 tg_ota
vfsum fsum 0 0.95
xfts fst fsum p2 p2b vdd 0 tg_ota

.control
set noaskquit
dc vx 0.7 1.1 0.01
let ron_in_max_ohm = vecmax(1m / abs(i(vdi)))
echo "ron_in_max_ohm = $&ron_in_max_ohm"
dc vx 0.7 1.0 0.01
let ron_ota_max_ohm = vecmax(1m / abs(i(vdo)))
echo "ron_ota_max_ohm = $&ron_ota_max_ohm"
dc vx 0.6 1.2 0.01
let ron_small_max_ohm = vecmax(1m / abs(i(vds)))
let tau_small_ns = ron_small_max_ohm * 0.25e-12 * 1e9
let leak_in_pa = vecmax(abs(i(vli))) * 1e12
let leak_ota_pa = vecmax(abs(i(vlo))) * 1e12
let leak_small_pa = vecmax(abs(i(vls))) * 1e12
echo "ron_small_max_ohm = $&ron_small_max_ohm"
echo "tau_small_ns = $&tau_small_ns"
echo "leak_in_pa = $&leak_in_pa"
echo "leak_ota_pa = $&leak_ota_pa"
echo "leak_small_pa = $&leak_small_pa"

tran 0.01n 60n
meas tran vi0 find v(ci) at=19n
meas tran vi1 find v(ci) at=59n
meas tran vo0 find v(co) at=19n
meas tran vo1 find v(co) at=59n
meas tran vs0 find v(cs) at=19n
meas tran vs1 find v(cs) at=59n
let qinj_in_fc = 2000 * (vi1 - vi0)
let qinj_ota_fc = 2000 * (vo1 - vo0)
let qinj_small_fc = 250 * (vs1 - vs0)
echo "qinj_in_fc = $&qinj_in_fc"
echo "qinj_ota_fc = $&qinj_ota_fc"
echo "qinj_small_fc = $&qinj_small_fc"

* floating plates: bottom plate just before each closing, against its source in the phase before
tran 0.01n 216n 0 0.02n
let half = v(vdd)[0] / 2
meas tran t_in_open when v(p1d)=$&half fall=2
meas tran t_p2_close when v(p2)=$&half rise=2
meas tran t_dac_open when v(dacn)=$&half fall=2
meas tran t_p1_close when v(p1)=$&half rise=3
let t_a = t_in_open - 1n
let t_b = t_p2_close - 0.05n
let t_c = t_dac_open - 1n
let t_d = t_p1_close - 0.05n
meas tran fa find v(fsb) at=t_a
meas tran fb find v(fsb) at=t_b
meas tran fc find v(fsb) at=t_c
meas tran fd find v(fsb) at=t_d
let float_in_mv = 1000 * (fb - fa)
let float_dac_mv = 1000 * (fd - fc)
let float_cm_mv = abs(float_in_mv)
if abs(float_dac_mv) > float_cm_mv
  let float_cm_mv = abs(float_dac_mv)
end
echo "float_in_mv = $&float_in_mv"
echo "float_dac_mv = $&float_dac_mv"
echo "float_cm_mv = $&float_cm_mv"
.endc
.end
