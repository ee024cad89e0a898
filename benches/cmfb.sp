cmfb: first integrator output common mode from 0.3 V above and below vcm, switched-capacitor cmfb
.param tper=100n

vsup vdd 0 {vdd}

* bias generator for vcm, vcmi and the ota bias
ib vdd ibias 10u
rib vdd ibias 50meg
vrp vrp0 0 1.05
rrp vrp0 vrefp 10
vrn vrn0 0 0.75
rrn vrn0 vrefn 10
xbias vdd 0 ibias vrefp vrefn vcm vcmi ibn ibp ibn2 ibp2 biasgen
rl2n ibn2 0 10k
rl2p vdd ibp2 10k


* two-phase non-overlapping clocks, 1 ns edges, 50 ohm source
vp1 p1s 0 pulse(0 {vdd} 0 1n 1n 46n {tper})
vp1b p1bs 0 pulse({vdd} 0 0 1n 1n 46n {tper})
vp1d p1ds 0 pulse(0 {vdd} 0.5n 1n 1n 46n {tper})
vp1db p1dbs 0 pulse({vdd} 0 0.5n 1n 1n 46n {tper})
vp2 p2s 0 pulse(0 {vdd} 50n 1n 1n 46n {tper})
vp2b p2bs 0 pulse({vdd} 0 50n 1n 1n 46n {tper})
vp2d p2ds 0 pulse(0 {vdd} 50.5n 1n 1n 46n {tper})
vp2db p2dbs 0 pulse({vdd} 0 50.5n 1n 1n 46n {tper})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1d p1ds p1d 50
rp1db p1dbs p1db 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2d p2ds p2d 50
rp2db p2dbs p2db 50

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

.param vstart=0.3
* outputs start off vcm; the run repeats from below
.ic v(outp)={0.9+vstart} v(outn)={0.9+vstart}
.save v(outp) v(outn) v(vcm) v(cmc) v(vbcm)
.control
set run = 0
foreach start 0.3 -0.3
  alterparam vstart = $start
  reset
  tran 0.2n 4u
  let r = $run + 1
  set run = $&r
  let cm = (v(outp) + v(outn)) / 2 - v(vcm)
  let cmc_offset = v(cmc) - v(vbcm)
  meas tran m_cm_final avg cm from=3.5u to=4u
  meas tran m_cm_max max cm from=3.5u to=4u
  meas tran m_cm_min min cm from=3.5u to=4u
  meas tran m_cmc_offset avg cmc_offset from=3.5u to=4u
  let v3 = m_cm_final * 1e3
  let v4 = (m_cm_max - m_cm_min) * 1e3
  let v5 = m_cmc_offset * 1e3
  set error_$run = $&v3
  set ripple_$run = $&v4
  set offset_$run = $&v5
  set final = $&m_cm_final

* output cm at the end of each phase: last cycle off vcm, and off its own final value
* (40 means not settled within the run)
  linearize cm
  let k = 0
  let lastbad = -1
  let lastbad_final = -1
  while k < 40
    let e1 = cm[floor((k * 100n + 45n) / 0.2n + 0.5)]
    let e2 = cm[floor((k * 100n + 95n) / 0.2n + 0.5)]
    if abs(e1) > 5m or abs(e2) > 5m
      let lastbad = k
    end
    if abs(e1 - $final) > 5m or abs(e2 - $final) > 5m
      let lastbad_final = k
    end
    let k = k + 1
  end
  let v1 = lastbad + 1
  let v2 = lastbad_final + 1
  set cycles_$run = $&v1
  set final_cycles_$run = $&v2
end
let cm_settle_cycles = max($cycles_1, $cycles_2)
let cm_settle_final_cycles = max($final_cycles_1, $final_cycles_2)
let cm_error_mv = $error_2
if abs($error_1) > abs($error_2)
  let cm_error_mv = $error_1
end
let cm_ripple_mv = max($ripple_1, $ripple_2)
let cmc_offset_mv = $offset_2
echo "cm_settle_cycles = $&cm_settle_cycles"
echo "cm_settle_final_cycles = $&cm_settle_final_cycles"
echo "cm_error_mv = $&cm_error_mv"
echo "cm_ripple_mv = $&cm_ripple_mv"
echo "cmc_offset_mv = $&cmc_offset_mv"
.endc
.end
