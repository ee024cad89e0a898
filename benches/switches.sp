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

* charge injection: each switch opens with 1 ns complementary edges from its node voltage onto its capacitor
ven en 0 pwl(0 {vdd} 20n {vdd} 21n 0)
venb enb 0 pwl(0 0 20n 0 21n {vdd})
xqin ci qsi en enb vdd 0 tg_in
vqsi qsi 0 0.9
cci ci 0 2p
xqota co qso en enb vdd 0 tg_ota
vqso qso 0 0.8
cco co 0 2p
xqsmall cs qss en enb vdd 0 tg_small
vqss qss 0 0.9
ccs cs 0 0.25p

.control
set noaskquit
dc vx 0.7 1.1 0.005
let ron_in_max_ohm = vecmax(1m / abs(i(vdi)))
echo "ron_in_max_ohm = $&ron_in_max_ohm"
dc vx 0.7 1.0 0.005
let ron_ota_max_ohm = vecmax(1m / abs(i(vdo)))
echo "ron_ota_max_ohm = $&ron_ota_max_ohm"
dc vx 0.6 1.2 0.005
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
.endc
.end
