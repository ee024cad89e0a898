core_dc: int1_core alone, the ota's gain over the output range, bias from bench sources

vdd vdd 0 {vdd}
vss vss 0 0

* bias as biasgen gives it at tt, each through a source impedance
iibn vdd ibn 10u
ribn vdd ibn 20meg
iibp ibp vss 10u
ribp ibp vss 20meg
vvcmi vcmis 0 0.98
rvcmi vcmis vcmi 10k
vvcm vcms 0 0.9
rvcm vcms vcm 10k
vrefp refp 0 1.05
rrefp refp vrefp 10
vrefn refn 0 0.75
rrefn refn vrefn 10

* int1 in its integrating-phase load: cs1 bottom plates on the references, cg on vcm
xdut vdd vss sump sumn outp outn cmc vbcm ibn ibp stp stn sbp sbn gbp gbn sump sumn outp outn int1_core
* cs1 and cg top plates joined to the summing nodes through the p2 switch's on resistance
rstp stp sump 300
rstn stn sumn 300
rsbp sbp vrefp 200
rsbn sbn vrefn 200
rgbp gbp vcm 500
rgbn gbn vcm 500
ccmfb1 outp vss 0.3p
ccmfb2 outn vss 0.3p

* high-gain loop: the output difference is held at vtarget by feeding it back, inverted, to the inputs
* through 1 kohm; the gain is read as vod/vid at the ota pins
vtarget vt 0 0
eloopp fbp vcmi outn outp 0.5
eloopn fbn vcmi outp outn 0.5
etgtp fbp2 fbp vt 0 0.5
etgtn fbn2 fbn vt 0 -0.5
vacp fbp2 acp dc 0 ac 0.5
vacn fbn2 acn dc 0 ac -0.5
rfbp acp sumn 1k
rfbn acn sump 1k

* the switched-capacitor cmfb has no dc path: this servo is the bench's stand-in for it at dc
bcmfb cmc 0 v=v(vbcm)+10*((v(outp)+v(outn))/2-v(vcm))

.control
let gmin_db = 1000
let vlist = vector(21)/20 - 0.5
let k = 0
while k < 21
  alter vtarget dc = vlist[k]
  op
  ac lin 1 0.1 0.1
  let adb = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
  if adb < gmin_db
    let gmin_db = adb
  end
  let k = k + 1
end
alter vtarget dc = 0
op
let head_n = v(xdut.x1.tn)
let head_p = v(vdd) - v(xdut.x1.tp)
let tail_headroom_mv = 1000*head_n
if head_p < head_n
  let tail_headroom_mv = 1000*head_p
end
echo "gain_min_db = $&gmin_db"
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
