ota_dc: int1's ota, gain over +-0.5 V differential output with the clocked cmfb and with a stand-in cm servo, tail headroom

.include ../spice/int1_core.sp

vdd vdd 0 {vdd}
vss vss 0 0

* bias from biasgen, fed as in the modulator
iibias vdd ibias 10u
ribias vdd ibias 20meg
vrefp refp 0 1.05
rrefp refp vrefp 10
vrefn refn 0 0.75
rrefn refn vrefn 10
xbias vdd vss ibias vrefp vrefn vcm vcmi ibn ibp ibn2 ibp2 biasgen
* int2's bias outputs into diodes the size of the second ota's bias inputs
xdn2 ibn2 ibn2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
xdp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2

* int1 held in its integrating-phase load: p2 switches on, cs1 on the bench's ramp, cg on vcm
xdut vdd vss sump sumn outp outn cmc vbcm ibn ibp stp stn sbp sbn gbp gbn int1_core
von ons 0 {vdd}
voff offs 0 0
ron ons on 50
roff offs off 50
xtsp stp sump on off vdd vss tg_ota
xtsn stn sumn on off vdd vss tg_ota
xtbp sbp rampp on off vdd vss tg_in
xtbn sbn rampn on off vdd vss tg_in
xtgp gbp vcm on off vdd vss tg_small
xtgn gbn vcm on off vdd vss tg_small

* cs1's bottom plates swing 2.8 V differential about 0.9 V from 4 us on, through 10 ohm: with a1 = 0.4
* that walks vod from -0.56 to +0.56 V at 5 mV a cycle through cf1, the integrator's own feedback
vrampp rampps 0 pwl(0 1.6 4u 1.6 26.4u 0.2)
vrampn rampns 0 pwl(0 0.2 4u 0.2 26.4u 1.6)
rrampp rampps rampp 10
rrampn rampns rampn 10

* the cmfb cell clocked at 10 MHz, 1 ns edges through 50 ohm; p2 ends at each multiple of 100 ns
vp1 p1s 0 pulse(0 {vdd} 4n 1n 1n 46n 100n)
vp1b p1bs 0 pulse({vdd} 0 4n 1n 1n 46n 100n)
vp2 p2s 0 pulse(0 {vdd} 54n 1n 1n 46n 100n)
vp2b p2bs 0 pulse({vdd} 0 54n 1n 1n 46n 100n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
xcm vdd vss outp outn cmc vbcm vcm p1 p1b p2 p2b cmfb

* stand-in for the cmfb at dc, a servo on cmc: on at every .op and .ac point, and off from the
* transient's third nanosecond, before the first clock edge, so that the clocked cmfb acts alone
bcm 0 cmc i = 1m * max(0, min(1, (3n - time) / 1n)) * (v(vbcm) + 10 * ((v(outp) + v(outn)) / 2 - v(vcm)) - v(cmc))

* dc fixture: the summing nodes are held through 1 mohm so that vod sits at vtarget + vramp at dc
* (the .op and .ac points); in the transient its time constant is 7 us, and the ramp above
* moves vod while the target follows, so the fixture carries no current
.param kfix=0.05
vtarget vt0 0 0
vramp vt vt0 pwl(0 0 4u 0 26.4u 1.12)
eloopp fbp vcmi outn outp {kfix/2}
eloopn fbn vcmi outp outn {kfix/2}
etgtp fbp2 fbp vt 0 {kfix/2}
etgtn fbn2 fbn vt 0 {-kfix/2}
vacp fbp2 acp dc 0 ac 0.5
vacn fbn2 acn dc 0 ac -0.5
rfbp acp sumn 1meg
rfbn acn sump 1meg
* one floor conductance in every bench: 1 pA a volt, about a tenth of the smallest diffusion's
* junction leakage at 125 C
.option rshunt=1e12

.control
set wr_singlescale

* stand-in: .op and .ac at 21 output levels, 1% past each nominal level so the ends cover +-0.5 V
let gain_standin = 1000
let vlist = 1.01 * (vector(21) / 20 - 0.5)
let k = 0
while k < 21
  alter vtarget dc = vlist[k]
  op
  let vod_op = v(outp) - v(outn)
  echo "standin vod $&vod_op"
  ac lin 1 0.1 0.1
  let adb = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
  echo "standin gain_db $&adb"
  if adb < gain_standin
    let gain_standin = adb
  end
  let k = k + 1
end
set gain_standin = "$&gain_standin"

* operating point at vod = 0, bias from biasgen: both tails' headroom, and the offset
alter vtarget dc = 0
op
let offset = 1000 * (v(sumn) - v(sump))
let head_n = v(xdut.x1.tn)
let head_p = v(vdd) - v(xdut.x1.tp)
let headroom = 1000 * head_n
if head_p < head_n
  let headroom = 1000 * head_p
end
echo "vcmi $&v(vcmi) vcm $&v(vcm) cmc $&v(cmc) vbcm $&v(vbcm) head_n $&head_n head_p $&head_p"
set offset = "$&offset"
set headroom = "$&headroom"

* clocked cmfb: vod ramps from -0.56 to +0.56 V, 5 mV a cycle, read at the end of each p2, where
* the integrator's result is taken (the cmfb's p1 kick leaves a tail at the end of p1 at ss_cold)
alter vtarget dc = -0.56
tran 100n 26.4u 0 0.5n
linearize v(outp) v(outn) v(sump) v(sumn)
let vod = v(outp) - v(outn)
let vid = v(sumn) - v(sump)
let cm_out = (v(outp) + v(outn)) / 2
wrdata ota_dc_ramp.dat vod vid cm_out
* gain from a least-squares slope of vid against vod over 11 cycles (+-25 mV) about each level
let gain_real = 1000
let k = 45
while k < 260
  let x = vod[k-5,k+5]
  let y = vid[k-5,k+5]
  let dx = x - mean(x)
  let dy = y - mean(y)
  let adb = db(mean(dx * dx) / mean(dx * dy))
  if abs(vod[k]) le 0.505
    if adb < gain_real
      let gain_real = adb
    end
  end
  let k = k + 1
end
let gain_diff = gain_real - $gain_standin

echo "gain_min_db = $&gain_real"
echo "gain_standin_db = $gain_standin"
echo "gain_cmfb_diff_db = $&gain_diff"
echo "tail_headroom_mv = $headroom"
echo "offset_mv = $offset"
.endc
.end
