bias bench skeleton
vd vdd 0 {vdd}
r1 vdd 0 1k
.control
tran 1n 10n
meas tran idd_ua find i(vd) at=5n
.endc
.end
