* Napwell read static noise margin: one bitcell, loop broken, two DC sweeps

* The cell in read: wordline and both bitlines at the supply, VDDA at the
* supply as through the array header when awake.
vvdd vdd 0 {vdd}
xcell vdd vdd vdd vdd 0 napwell_bitcell

* Loop break. A sweep source forces one storage node of this very instance
* through a switch resistor: 1 mOhm when it drives (under 1 uV of drop at the
* cell's currents), 1 POhm when it is open. Sweep 1 forces Q and reads QB, the
* output of the QB-side inverter (xpu_qb, xpd_qb, xpg_qb); sweep 2 forces QB
* and reads Q, the Q-side inverter. Both halves are the same instance, so the
* sample's mismatch draw holds for both curves; alter changes no draw.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rbreak_q force_q xcell.q 1e-3
rbreak_qb force_qb xcell.qb 1e15

* the sweeps' end, for the control section
.csparam rail_v={vdd}

.control
set num_threads=1
dc vforce_q 0 $&rail_v 1m
alter rbreak_q resistance=1e15
alter rbreak_qb resistance=1e-3
dc vforce_qb 0 $&rail_v 1m
* The columns that measure/snm.py reads: a pair (sweep, value) a vector.
let q_fwd = dc1.v(xcell.q)
let qb_fwd = dc1.v(xcell.qb)
let qb_rev = dc2.v(xcell.qb)
let q_rev = dc2.v(xcell.q)
let rail = dc2.v(vdd)
set wr_vecnames
set wr_singlescale=false
wrdata butterfly.txt q_fwd qb_fwd qb_rev q_rev rail
.endc

.end
