* Napwell bitline write margin: one bitcell, both sides, one DC sweep

* The cell in a write: wordline at the supply as the wordline driver gives it,
* VDDA at the supply as through the array header when awake.
vvdd vdd 0 {vdd}
xcell bl blb vdd vdd 0 napwell_bitcell

* One sweep, in three legs, writes the cell both ways. t is a control level:
*   t 0 to 1: BL falls from VDD to 0, BLB held at VDD: writes Q from 1 to 0
*   t 1 to 2: BL rises back to VDD, BLB at VDD: the cell holds Q = 0
*   t 2 to 3: BLB falls from VDD to 0, BL held at VDD: writes Q from 0 to 1
* The DC sweep starts each point from the one before, so the cell keeps its
* state until the state it holds stops existing: that bitline level is the
* write margin of that side (the larger, the easier to write).
vt t 0 0
bbl bl 0 v = {vdd} * min(1, abs(v(t) - 1))
bblb blb 0 v = {vdd} * min(1, max(0, 3 - v(t)))

* The state to overwrite at the first point: Q = 1.
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
* 1000 steps a leg, about 1.2 mV of bitline a step
dc vt 0 3 0.001
meas dc flip_q_t when v(xcell.q)=v(xcell.qb) fall=1
meas dc flip_qb_t when v(xcell.q)=v(xcell.qb) rise=1
* Each side must flip in its own leg and hold through the next, else no figure.
let leg2 = (v(t) gt 1.5) and (v(t) lt 2)
let leg3_end = length(v(t)) - 1
let held_q0 = vecmax(leg2 * (v(xcell.q) - v(xcell.qb)) - (1 - leg2))
let end_q1 = v(xcell.q)[leg3_end] - v(xcell.qb)[leg3_end]
if (flip_q_t le 0) or (flip_q_t ge 1) or (flip_qb_t le 2) or (flip_qb_t ge 3) or (held_q0 ge 0) or (end_q1 le 0)
  echo "write_margin: the cell did not flip once each way in its own leg"
  quit 1
end
let write_margin_bl_mv = 1000 * v(vdd)[0] * (1 - flip_q_t)
let write_margin_blb_mv = 1000 * v(vdd)[0] * (3 - flip_qb_t)
let write_margin_mv = min(write_margin_bl_mv, write_margin_blb_mv)
print write_margin_bl_mv write_margin_blb_mv write_margin_mv
.endc

.end
