* Napwell sense-amplifier input offset, column bench with floating bitlines

.include $ROOT/circuits/napwell_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Requested split dv (V), positive for BL high. The pull current is sized from
* a bitline estimate, so the split that counts is the one measured.
.param dv=0
.param cbitline=18f
.param tpull=200p
.param ipull_bl={max(-dv, 0) * cbitline / tpull}
.param ipull_blb={max(dv, 0) * cbitline / tpull}

* supplies
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* column, wordlines low, write driver off
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 sae_column 0 sao saob vdd vdd vdd 0 napwell_column

* stored data, alternating down the column
.ic v(xcol.xcell0_q)=0 v(xcol.xcell1_q)={vdd} v(xcol.xcell2_q)=0 v(xcol.xcell3_q)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell5_q)={vdd} v(xcol.xcell6_q)=0 v(xcol.xcell7_q)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell9_q)={vdd} v(xcol.xcell10_q)=0 v(xcol.xcell11_q)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell13_q)={vdd} v(xcol.xcell14_q)=0 v(xcol.xcell15_q)={vdd}
.ic v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_qb)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_qb)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_qb)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_qb)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_qb)=0

* precharge, released at 0.2 ns
vpre pre_source 0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
xpre_buffer pre_n pre_source vbench 0 sg13g2_buf_1

* split, one bitline pulled for 200 ps as a read discharges one side
ipull_bl bl 0 pulse(0 {ipull_bl} 0.5n 20p 20p 180p 40n)
ipull_blb blb 0 pulse(0 {ipull_blb} 0.5n 20p 20p 180p 40n)

* sense enable, its source starts at 0.8 ns where the split is read
vsae sae_source 0 pulse(0 {vdd} 0.8n 100p 100p 20n 40n)
xsae_buffer sae sae_source vbench 0 sg13g2_buf_1
xwire_sae sae 0 cparasitic c=1f

* SAE current of the amplifier alone, for its load
vsae_column sae sae_column 0

* next stage, the output latch
xlatch sao saob sae 0 q vdd 0 napwell_output_latch

* Start the latch at a rail, since its operating point sits at mid-supply.
.ic v(xlatch.qi)=0 v(xlatch.qb)={vdd}
xq_load q_load q vbench 0 sg13g2_buf_1
xwire_sao sao 0 cparasitic c=1f
xwire_saob saob 0 cparasitic c=1f

.save v(bl) v(blb) v(sao) v(saob) v(sae) v(vdd) v(xcol.xsa_ntail) i(vsae_column) @ipull_blb[current]

.control
set num_threads=1

* The split is v(bl) - v(blb) at 0.8 ns, after the pull current has stopped
* (0.72 ns) and before the SAE buffer's input starts to move.
set tsplit = 0.8n

* A 10 ps step moved the offset of two mismatch samples by at most 5 uV
* against a 2 ps step, and halves the run time of 5 ps.

* search range of the requested split, 13 halvings to 15 uV
setplot const
let low = -0.06
let high = 0.06
let split_low = 0
let split_high = 0

* The tail node floats at a level set by the input pair's thresholds while
* SAE is low. We read it at dv = 0 in the first step and again in a closing
* run, and stop if the two differ, because the search must see one sample.
repeat 13
  setplot const
  let middle = (low + high) / 2
  set middle = "$&middle"
  let middle = $middle
  alterparam dv = $middle
  reset
  tran 10p 6.5n
  set run = "$curplot"
  let last = length(time) - 1
  let outcome = v(sao)[last] - v(saob)[last]
  let tail = v(xcol.xsa_ntail)[0]
  meas tran bl_split find v(bl) at=$tsplit
  meas tran blb_split find v(blb) at=$tsplit
  let split = bl_split - blb_split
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
    let split_high = {$run}.split
  else
    setplot const
    let low = middle
    let split_low = {$run}.split
  end
end

* closing run at the first step's split
alterparam dv = 0
reset
tran 10p 6.5n
let last = length(time) - 1
let outcome = v(sao)[last] - v(saob)[last]
let outcome_first = {$first}.outcome
let tail_first_v = {$first}.tail
let tail_last_v = v(xcol.xsa_ntail)[0]
print tail_first_v tail_last_v
if tail_first_v <> tail_last_v
  echo "sa_offset: the sample changed during the search"
  quit 1
end
if outcome * outcome_first <= 0
  echo "sa_offset: the decision at dv = 0 changed during the search"
  quit 1
end

* A bound that never moved means the offset lies outside the range.
setplot const
if low <= -0.06 | high >= 0.06
  echo "sa_offset: offset outside +/-60 mV"
  quit 1
end
if split_low >= split_high
  echo "sa_offset: measured split does not follow the requested one"
  quit 1
end
let offset_mv = 1000 * (split_low + split_high) / 2
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv

* kick, BL high by about 180 mV
alterparam dv = 0.18
reset
tran 10p 6.5n
let last = length(time) - 1
meas tran bl_before find v(bl) at=$tsplit
meas tran blb_before find v(blb) at=$tsplit
meas tran bl_least min v(bl) from=$tsplit to=6.5n
meas tran blb_least min v(blb) from=$tsplit to=6.5n
let sae_low = 0.1 * v(vdd)[last]
let sae_high = 0.9 * v(vdd)[last]
set sae_low = "$&sae_low"
set sae_high = "$&sae_high"
meas tran sae_start when v(sae)=$sae_low rise=1
meas tran sae_end when v(sae)=$sae_high rise=1
if v(sao)[last] - v(saob)[last] < 0.8 * v(vdd)[last]
  echo "sa_offset: SAO not high with BL the high side"
  quit 1
end
let kick_split_mv = 1000 * (bl_before - blb_before)
let kick_mv = 1000 * (bl_before - bl_least)
let kick_low_mv = 1000 * (blb_before - blb_least)
let sae_rise_ps = 1e12 * (sae_end - sae_start)
print kick_split_mv kick_mv kick_low_mv sae_rise_ps

* loads, from the pull charge over the split and the SAE charge over the swing
meas tran pull_charge integ @ipull_blb[current] from=0 to=$tsplit
meas tran sae_charge integ i(vsae_column) from=$tsplit to=2n
let bitline_ff = 1e15 * pull_charge / (bl_before - blb_before)
let sae_load_ff = 1e15 * sae_charge / v(vdd)[last]
print bitline_ff sae_load_ff
.endc

.end
