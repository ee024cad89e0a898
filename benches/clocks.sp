clocks: clkgen with the comparator on its bit input, phases loaded by switch gates

vdd vdd 0 {vdd}
vddff vddff 0 {vdd}

* bench clock: 10 MHz, 1 ns edges, 50 ohm
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clksrc clk 50

xclk vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

* switch gates: about 1 pF on each phase line, 0.6 pF on each reference line
cp1 p1 0 1p
cp1b p1b 0 1p
cp1d p1d 0 1p
cp1db p1db 0 1p
cp2 p2 0 1p
cp2b p2b 0 1p
cp2d p2d 0 1p
cp2db p2db 0 1p
cdacp dacp 0 0.6p
cdacpb dacpb 0 0.6p
cdacn dacn 0 0.6p
cdacnb dacnb 0 0.6p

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
echo "order_errors = $&order_errors"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
