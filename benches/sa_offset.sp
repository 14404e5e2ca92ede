* Napwell sense-amplifier input offset, column bench

.include $ROOT/circuits/napwell_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param dv=0
.param rsource=2k

* supplies
vvdd vdd 0 {vdd}

* column, wordlines low, precharge and write driver off
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sae 0 sao saob vdd vdd vdd 0 napwell_column

* stored data, alternating down the column
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell3.q)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell7.q)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell11.q)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell15.q)={vdd}
.ic v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.qb)=0

* bitline split, a common level and two half-splits
vcommon common 0 {vdd}
vsplit_bl bl_source common {dv/2}
vsplit_blb blb_source common {-dv/2}
rsource_bl bl_source bl {rsource}
rsource_blb blb_source blb {rsource}

* sense enable through a kit buffer
vsae sae_source 0 pulse(0 {vdd} 0.5n 100p 100p 8n 20n)
xsae_buffer sae sae_source vdd 0 sg13g2_buf_2

* output latch inputs
xload_sao sao_load sao vdd 0 sg13g2_inv_1
xload_saob saob_load saob vdd 0 sg13g2_inv_1
xwire_sao sao 0 cparasitic c=1f
xwire_saob saob 0 cparasitic c=1f

.control
set num_threads=1

* search range, 13 halvings to 15 uV
setplot const
let low = -0.06
let high = 0.06

* The tail node floats at a level set by the input pair's thresholds while
* SAE is low. We read it at dV = 0 in the first step and again in a closing
* run, and stop if the two differ, because the search must see one sample.
repeat 13
  setplot const
  let middle = (low + high) / 2
  set middle = "$&middle"
  let middle = $middle
  alterparam dv = $middle
  reset
  tran 5p 6n
  let last = length(time) - 1
  let outcome = v(sao)[last] - v(saob)[last]
  let tail = v(xcol.xsa.ntail)[0]
  if abs(outcome) < 0.8 * v(vdd)[last]
    echo "sa_offset: no decision at dv = $middle"
    quit 1
  end
  if $?first = 0
    set first = "$curplot"
  end
  if outcome > 0
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
end

* closing run at the first step's split
alterparam dv = 0
reset
tran 5p 6n
let last = length(time) - 1
let outcome = v(sao)[last] - v(saob)[last]
let outcome_first = {$first}.outcome
let tail_first_v = {$first}.tail
let tail_last_v = v(xcol.xsa.ntail)[0]
print tail_first_v tail_last_v
if tail_first_v <> tail_last_v
  echo "sa_offset: the sample changed during the search"
  quit 1
end
if outcome * outcome_first <= 0
  echo "sa_offset: the decision at dV = 0 changed during the search"
  quit 1
end

* A bound that never moved means the offset lies outside the range.
if low <= -0.06 | high >= 0.06
  echo "sa_offset: offset outside +/-60 mV"
  quit 1
end
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc

.end
