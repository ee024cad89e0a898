model_ota_gain: both otas' small-signal gain at 27 levels of model_ota's transfer, -1.3 to +1.3 V target

.include model_ota_fixture.sp

.param vt_level=0
vtarget vt 0 {vt_level}

* each ac finds its own operating point from junction guesses, which the otas' gain-boost loops made
* fail at ss_cold. Ahead of this deck meas.blocks.level_nodesets writes, from model_ota's sweep, a
* parameter nsI and a .nodeset v(node)={nsI} for each node I, a vector atI of that node's voltage at
* the levels, their count ns_count, and the levels as the vector ns_levels (meas.blocks.gain_levels);
* each level sets every node's nodeset to its swept value

.control
let k = 0
while k < length(ns_levels)
  let level = ns_levels[k]
  alterparam vt_level = $&level
  let i = 0
  while i < ns_count
    let row = at$&i
    let value = row[k]
    alterparam ns$&i = $&value
    let i = i + 1
  end
  reset
  ac lin 1 0.1 0.1
  let g1 = abs((v(out1p) - v(out1n)) / (v(sum1n) - v(sum1p)))
  let g2 = abs((v(out2p) - v(out2n)) / (v(sum2n) - v(sum2p)))
  echo "gain $&level $&g1 $&g2"
  let k = k + 1
end
.endc
.end
