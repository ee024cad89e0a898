core_dc: int1_core alone, its ota's gain over +-0.5 V differential output and its input offset, bias from the bench

.include core_fixture.sp

.control
* .op and .ac at 21 output levels, 1% past each nominal level so the ends cover +-0.5 V
let gain_min = 1000
let vlist = 1.01 * (vector(21) / 20 - 0.5)
let k = 0
while k < 21
  alter vtarget dc = vlist[k]
  op
  let vod_op = v(outp) - v(outn)
  echo "vod $&vod_op"
  ac lin 1 0.1 0.1
  let adb = db((v(outp) - v(outn)) / (v(sumn) - v(sump)))
  echo "gain_db $&adb"
  if adb < gain_min
    let gain_min = adb
  end
  let k = k + 1
end
set gain_min = "$&gain_min"

* input offset at vod = 0
alter vtarget dc = 0
op
let offset = 1000 * (v(sumn) - v(sump))
let head_n = v(xdut.x1.tn)
let head_p = v(vdd) - v(xdut.x1.tp)
echo "vcmi $&v(vcmi) head_n $&head_n head_p $&head_p"

echo "gain_min_db = $gain_min"
echo "offset_mv = $&offset"
.endc
.end
