cmfb: first integrator output common mode from 0.3 V above and below vcm, and with a late clock
.param vstart=0.3 vic=1.2 cmc0=0.7 sup0={vdd} ib0=10u tramp=1n tclk=0

* supply and bias reference: flat for the runs from a given start; ramped in 1 us for the late clock
vsup vdd 0 pwl(0 {sup0} {tramp} {vdd})
ib 0 ibias pwl(0 {ib0} {tramp} 10u)
rib vdd ibias 50meg
vrp vrp0 0 1.05
rrp vrp0 vrefp 10
vrn vrn0 0 0.75
rrn vrn0 vrefn 10
xbias vdd 0 ibias vrefp vrefn vcm vcmi ibn ibp ibn2 ibp2 biasgen
rl2n ibn2 0 10k
rl2p vdd ibp2 10k

* clock 10 MHz, 1 ns edges, 50 ohm, held low until tclk (clkgen then rests in p2, as in the modulator)
vclk clks 0 pulse(0 {vdd} {tclk} 1n 1n 49n 100n)
rclk clks clk 50
xclk vdd 0 clk 0 p1 p1b p1d p1db p2 p2b p2d p2db strobe dacp dacpb dacn dacnb clkgen

* input at 0.9 V through 100 ohm, plates returned to 0.9 V in p2 (no dac charge)
vin vin0 0 0.9
rinp vin0 inp 100
rinn vin0 inn 100
vret vret 0 0.9

* first integrator: ota, cs1 2 pF, cf1 5 pF, the second integrator's 0.25 pF sampling load
xota vdd 0 sumn sump outp outn cmc vbcm ibn ibp ota
xcsp stp sbp sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xcsn stn sbn sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xcfp sump outp sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcfn sumn outn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcl2p outp 0 sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1 m=1
xcl2n outn 0 sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1 m=1
xsip inp sbp p1d p1db vdd 0 tg_in
xsin inn sbn p1d p1db vdd 0 tg_in
xsrp vret sbp p2d p2db vdd 0 tg_in
xsrn vret sbn p2d p2db vdd 0 tg_in
xstcp vcmi stp p1 p1b vdd 0 tg_ota
xstcn vcmi stn p1 p1b vdd 0 tg_ota
xstsp stp sump p2 p2b vdd 0 tg_ota
xstsn stn sumn p2 p2b vdd 0 tg_ota
* dc paths for the operating point only: millisecond time constants
rdcp sump vcmi 1g
rdcn sumn vcmi 1g
rdcc cmc vbcm 1g

xdut vdd 0 outp outn cmc vbcm vcm p1 p1b p2 p2b cmfb

* outputs start off vcm and cmc at 0.7 V, within 0.15 V of its operating point at the four corners
* (0.65-0.85 V); the late-clock run starts from nothing
.ic v(outp)={vic} v(outn)={vic} v(cmc)={cmc0}
* one floor conductance in every bench: 1 pA a volt, about a tenth of the smallest diffusion's
* junction leakage at 125 C
.option rshunt=1e12
.save v(outp) v(outn) v(vcm) v(cmc) v(vbcm) v(clk) v(vdd)
.control
set run = 0
set lost = 0
foreach start 0.3 -0.3
  let vicv = 0.9 + $start
  alterparam vstart = $start
  alterparam vic = $&vicv
  reset
  tran 0.2n 4u
  let r = $run + 1
  set run = $&r
  let cm = (v(outp) + v(outn)) / 2 - v(vcm)
  let cmc_offset = v(cmc) - v(vbcm)
  let half = v(vdd)[0] / 2
  meas tran m_cm_mean avg cm from=3.5u to=4u
  meas tran m_cm_max max cm from=3.5u to=4u
  meas tran m_cm_min min cm from=3.5u to=4u
  meas tran m_cmc_offset avg cmc_offset from=3.5u to=4u

* output cm where each phase ends and the next stage has sampled: at the clock's edges, before any switch moves
  let k = 1
  let lastbad = 0
  let s_worst = 0
  let s_max = -1
  let s_min = 1
  let s_final = 0
  while k le 40
    let tf1 = -1
    let tf2 = -1
    meas tran tf1 when v(clk)=$&half fall=$&k
    meas tran tf2 when v(clk)=$&half rise=$&k
    if tf1 lt 0 or tf2 lt 0
      set lost = 1
    end
    let ta = tf1
    let tb = tf2
    meas tran e1 find cm at=$&ta
    meas tran e2 find cm at=$&tb
    if abs(e1) gt 5m or abs(e2) gt 5m
      let lastbad = k
    end
    if ta gt 3.5u
      if abs(e1) gt abs(s_worst)
        let s_worst = e1
      end
      if abs(e2) gt abs(s_worst)
        let s_worst = e2
      end
      let s_max = max(s_max, max(e1, e2))
      let s_min = min(s_min, min(e1, e2))
    end
    let k = k + 1
  end
  let v1 = lastbad
  let v3 = s_worst * 1e3
  let v4 = (m_cm_max - m_cm_min) * 1e3
  let v5 = m_cmc_offset * 1e3
  let v6 = (s_max - s_min) * 1e3
  let v7 = m_cm_mean * 1e3
  set cycles_$run = $&v1
  set error_$run = $&v3
  set ripple_$run = $&v4
  set offset_$run = $&v5
  set sripple_$run = $&v6
  set mean_$run = $&v7
end

* late clock: supply up in 1 us, clock held low until 11 us, then 4 us of clock
* (the ramp starts at 0.1 V: at 0 V the kit's models give no operating point at -40 C)
alterparam vic = 0
alterparam cmc0 = 0
alterparam sup0 = 0.1
alterparam ib0 = 0
alterparam tramp = 1u
alterparam tclk = 11u
reset
tran 0.2n 15u
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran cm_hold find cm at=11u
let k = 1
let lastbad = 0
while k le 40
  let tf1 = -1
  let tf2 = -1
  meas tran tf1 when v(clk)=$&half fall=$&k
  meas tran tf2 when v(clk)=$&half rise=$&k
  if tf1 lt 0 or tf2 lt 0
    set lost = 1
  end
  let ta = tf1
  let tb = tf2
  meas tran e1 find cm at=$&ta
  meas tran e2 find cm at=$&tb
  if abs(e1) gt 20m or abs(e2) gt 20m
    let lastbad = k
  end
  let k = k + 1
end

if $lost eq 1
  echo "cmfb: a phase edge was not found; no figures"
else
  let cm_settle_cycles = max($cycles_1, $cycles_2)
  let cm_error_mv = $error_2
  if abs($error_1) gt abs($error_2)
    let cm_error_mv = $error_1
  end
  let cm_mean_mv = $mean_2
  if abs($mean_1) gt abs($mean_2)
    let cm_mean_mv = $mean_1
  end
  let cm_ripple_mv = max($ripple_1, $ripple_2)
  let cm_ripple_sampled_mv = max($sripple_1, $sripple_2)
  let cmc_offset_mv = $offset_2
  let cm_hold_mv = cm_hold * 1e3
  let late_clock_cycles = lastbad
  echo "cm_settle_cycles = $&cm_settle_cycles"
  echo "cm_error_mv = $&cm_error_mv"
  echo "cm_mean_mv = $&cm_mean_mv"
  echo "cm_ripple_mv = $&cm_ripple_mv"
  echo "cm_ripple_sampled_mv = $&cm_ripple_sampled_mv"
  echo "cmc_offset_mv = $&cmc_offset_mv"
  echo "cm_hold_mv = $&cm_hold_mv"
  echo "late_clock_cycles = $&late_clock_cycles"
end
.endc
.end
