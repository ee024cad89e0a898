model_ota: both integrators' otas in their integrating-phase loads, dc transfer over +-1.3 V target

.include model_ota_fixture.sp

* the target runs 0 to +1.3 V, then down to -1.3 V, in 25 mV steps: the one fresh operating point is
* the balanced one at 0 V, and each other point starts from its neighbour's solution. At 100 mV steps
* the otas' gain-boost loops lost that start at several points, whose fresh operating points then
* failed at ss_cold (transient op, timestep too small). At 25 mV the first steps away from 0 V still
* need more than the default 50 iterations at ss 1.6 V -40 C, so the sweep's limit is 300
.option itl2=300
vs s 0 0
bvt vt 0 v = v(s) <= 52.5 ? 0.025 * v(s) : 0.025 * (104 - v(s))

.control
set wr_singlescale
set wr_vecnames
dc vs 0 156 1
* every node at every point, from which model_ota_gain starts each level's operating point
set filetype=ascii
write model_ota_nodes.raw
* the way down, -1.3 to +1.3 V, as the transfer
let target = v(vt)[52,156]
let vod1 = v(out1p)[52,156] - v(out1n)[52,156]
let vod2 = v(out2p)[52,156] - v(out2n)[52,156]
setscale target
wrdata model_ota.dat vod1 vod2
.endc
.end
