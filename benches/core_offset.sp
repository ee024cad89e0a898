core_offset: int1_core alone, its ota's input offset at vod = 0, bias from the bench

.include core_fixture.sp

.control
alter vtarget dc = 0
op
let offset = 1000 * (v(sumn) - v(sump))
echo "offset_mv = $&offset"
.endc
.end
