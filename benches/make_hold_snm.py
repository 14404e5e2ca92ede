#!/usr/bin/env python3
"""Types out benches/hold_snm.sp: its 16 columns and 512 checkerboard nodesets."""
from pathlib import Path

COLUMNS = 16
ROWS = 16
HIGH = "{vdd-0.35}"

HEAD = """* Napwell hold static noise margin on the retention rail
* Typed out by benches/make_hold_snm.py; edit the script, not this file.

* The whole array in RETAIN, its rail VDDA held by the retention switch's
* clamp, then two loop-broken sweeps of one separate bitcell on that VDDA.

.include $ROOT/circuits/napwell_column.spice

* The array is left out after the operating point (cell_alone = 1, then a
* reset), so each point of the sweeps solves the swept cell alone and not the
* 6400 equations of the array. Every instance keeps its mismatch draw across
* the reset. ngspice still expands the array inside the false .if, which costs
* about 1.4 s.
.param cell_alone=0 swept_rail=0 swept_bitline=0

.if (cell_alone == 0)
vvdd vdd 0 {vdd}

* Retention switch in RETAIN: ARRAY_SLEEP and PERIPH_SLEEP high, so both
* headers are off, the clamp alone holds VDDA and VDDP is pulled to VSS.
xswitch vdd vdda vddp 0 vdd vdd napwell_retention_switch

* 16 columns: wordlines clamped to VSS, PRE_N, WEN, SAE and D at VSS,
* periphery n-wells at VDD, bitlines left to settle.
* ports: BL BLB WL0..WL15 PRE_N WEN SAE D SAO SAOB VDDA VDDP VNW VSS
"""

MIDDLE = """
* Checkerboard: the cell at column c, row r stores (r + c) mod 2 on Q. A
* symmetric cell left to itself can settle at its saddle point and draw
* crowbar current from the clamp; the checks after the operating point
* fail the run if any cell does.
.nodeset v(vdda)={vdd-0.35} v(vddp)=0
"""

ARRAY_END = ".endif"

TAIL = """
* The bitcell swept for the butterfly, on its own rail: the sweeps' current
* must not load the array's VDDA. Its rail and bitlines are set to the
* operating point's VDDA and bitline level after the operating point.
* Wordline at VSS. Loop break as in read_snm.sp: a source forces one storage
* node of this one instance through a 1 mOhm switch resistor, 1 POhm when open.
xcell blh blbh 0 railh 0 napwell_bitcell
vrailh railh 0 {swept_rail}
vblh blh 0 {swept_bitline}
vblbh blbh 0 {swept_bitline}
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rbreak_q force_q xcell.q 1e-3
rbreak_qb force_qb xcell.qb 1e15

.control
set num_threads=1
"""

OPERATING_POINT = """
* Save only what the checks read. With every node of the array in the plot,
* each v() lookup in the loop below costs milliseconds.
"""

CHECKS = """op
let vdda_retention_v = v(vdda)
let vddp_retention_v = v(vddp)
print vdda_retention_v vddp_retention_v

* Every latch: its storage nodes apart by at least half of VDDA, the right
* way round. Cell (c, r) stores 1 when r + c is odd, so its signed
* separation is -cos(pi (r + c)) (V(Q) - V(QB)); a flipped cell is negative.
let least_separation_v = 1e3
let bitline_high_v = -1e3
let bitline_low_v = 1e3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = -cos(pi * ($c + $r)) * (v(xcol{$c}.xcell{$r}_q) - v(xcol{$c}.xcell{$r}_qb))
    if held < least_separation_v
      let least_separation_v = held
      set least_cell = "xcol{$c}.xcell{$r}"
    end
  end
  let bitline_high_v = max(bitline_high_v, max(v(bl{$c}), v(blb{$c})))
  let bitline_low_v = min(bitline_low_v, min(v(bl{$c}), v(blb{$c})))
end
print least_separation_v bitline_low_v bitline_high_v
echo "hold_snm: least separation at $least_cell"
if least_separation_v < 0.5 * vdda_retention_v
  echo "hold_snm: $least_cell holds no rail in retention (separation below VDDA / 2, or flipped)"
  quit 1
end
* the saves above name nodes that the reset removes
delete all

* The swept cell alone, on the retention rail, bitlines at the array's
* lowest level.
* 200 steps from 0 to the rail; 1 mV steps move the SNM by about 0.1 mV.
let step_v = vdda_retention_v / 200
set rail_v = "$&vdda_retention_v"
set step_v = "$&step_v"
alterparam swept_rail=$&vdda_retention_v
alterparam swept_bitline=$&bitline_low_v
alterparam cell_alone=1
reset
dc vforce_q 0 $rail_v $step_v
alter rbreak_q resistance=1e15
alter rbreak_qb resistance=1e-3
dc vforce_qb 0 $rail_v $step_v
* The columns that measure/snm.py reads: a pair (sweep, value) a vector.
let q_fwd = dc1.v(xcell.q)
let qb_fwd = dc1.v(xcell.qb)
let qb_rev = dc2.v(xcell.qb)
let q_rev = dc2.v(xcell.q)
let rail = dc2.v(railh)
set wr_vecnames
set wr_singlescale=false
wrdata butterfly.txt q_fwd qb_fwd qb_rev q_rev rail
.endc

.end
"""


def column(index):
    grounded = " ".join(["0"] * (ROWS + 5))
    return f"xcol{index} bl{index} blb{index} {grounded} sao{index} saob{index} vdda vddp vdd 0 napwell_column"


def saves(index):
    nodes = [f"xcol{index}.xcell{row}_{node}" for row in range(ROWS) for node in ("q", "qb")]
    return f"save bl{index} blb{index} " + " ".join(nodes)


def nodesets(index):
    lines = []
    for first in range(0, ROWS, 4):
        pairs = []
        for row in range(first, first + 4):
            one = (row + index) % 2
            q, qb = (HIGH, "0") if one else ("0", HIGH)
            pairs.append(f"v(xcol{index}.xcell{row}_q)={q} v(xcol{index}.xcell{row}_qb)={qb}")
        lines.append(".nodeset " + " ".join(pairs))
    return lines


lines = [HEAD.rstrip("\n")]
lines += [column(index) for index in range(COLUMNS)]
lines.append(MIDDLE.rstrip("\n"))
for index in range(COLUMNS):
    lines += nodesets(index)
lines.append(ARRAY_END)
lines.append(TAIL.rstrip("\n"))
lines.append(OPERATING_POINT.strip("\n"))
lines.append("save vdda vddp")
lines += [saves(index) for index in range(COLUMNS)]
lines.append(CHECKS.rstrip("\n"))
Path(__file__).with_name("hold_snm.sp").write_text("\n".join(lines) + "\n")
