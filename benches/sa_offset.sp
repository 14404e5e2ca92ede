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

* search state, in the const plot
* The bracket ends as tight as 13 halvings of the +/-60 mV range (15 uV).
setplot const
let resolution = 0.12 / 8192
let edge = 0.06 - resolution
let first_step = 0.004
let most = 16
let low = -0.06
let high = 0.06
let split_low = 0
let split_high = 0
let decided_low = 0
let decided_high = 0
let scale_low = 1
let scale_high = 1
let kept = 0
let request = 0
let previous = 0
let decided_previous = 0
let sign_previous = 0
let near_request = 0
let near_decided = 0
let near_sign = 0
let tau = 0
let second_request = 0
let second_decided = 0
let second_sign = 0
let width_3 = 0.12
let width_2 = 0.12
let width_1 = 0.12
let width = 0.12
let runs = 0
let nudged = 0
let searching = 1

* Each run gives a weight with the sign of its decision and the size
* exp(-t / tau), where t is the time at which the output difference reaches
* a tenth of the supply. Near the flip that difference grows as exp(t / tau)
* from a start set by the distance to the flip, so the weight is close to a
* straight line in the split, and a secant on it lands near the flip. Far
* from the flip the decision comes with the SAE edge and the weight says
* little, so tau is taken from the run nearest the flip. The bracket moves on
* the decisions alone.

* The tail node floats at a level set by the input pair's thresholds while
* SAE is low. We read it at dv = 0 in the first run and again in a closing
* run, and stop if the two differ, because the search must see one sample.
while searching > 0
  setplot const
  set request = "$&request"
  alterparam dv = $request
  reset
  tran 10p 6.5n
  set run = "$curplot"
  let last = length(time) - 1
  let outcome = v(sao)[last] - v(saob)[last]
  let tail = v(xcol.xsa_ntail)[0]
  meas tran bl_split find v(bl) at=$tsplit
  meas tran blb_split find v(blb) at=$tsplit
  let split = bl_split - blb_split
  * A request that lands on the flip itself can leave the amplifier
  * undecided past the window (seen at ss, 85 C, 1.08 V). It is run once more
  * half a resolution higher, which the final bracket cannot tell apart.
  if abs(outcome) < 0.8 * v(vdd)[last]
    setplot const
    if nudged > 0
      echo "sa_offset: no decision at dv = $request"
      quit 1
    end
    let nudged = 1
    let request = request + 0.5 * resolution
    continue
  end
  setplot const
  let nudged = 0
  setplot $run
  if $?first = 0
    set first = "$curplot"
  end

  * decision time and growth rate
  let sign = outcome / abs(outcome)
  let growing = sign * (v(sao) - v(saob))
  let level = 0.1 * v(vdd)[last]
  let level_low = 0.05 * v(vdd)[last]
  let level_high = 0.2 * v(vdd)[last]
  set level = "$&level"
  set level_low = "$&level_low"
  set level_high = "$&level_high"
  meas tran decided when growing=$level rise=last
  meas tran growth_start when growing=$level_low rise=last
  meas tran growth_end when growing=$level_high rise=last
  let tau_run = (growth_end - growth_start) / ln(4)
  if tau_run <= 0
    echo "sa_offset: the output difference does not grow"
    quit 1
  end

  * bracket, with Illinois halving once an end is kept twice
  setplot const
  let runs = runs + 1
  let decided_run = {$run}.decided
  let sign_run = {$run}.sign
  let bracketed = 0
  if low > -0.06
    if high < 0.06
      let bracketed = 1
    end
  end
  if sign_run > 0
    if kept > 0
      let scale_low = scale_low / 2
    end
    let high = request
    let split_high = {$run}.split
    let decided_high = decided_run
    let scale_high = 1
    let kept = 1
  else
    if kept < 0
      let scale_high = scale_high / 2
    end
    let low = request
    let split_low = {$run}.split
    let decided_low = decided_run
    let scale_low = 1
    let kept = -1
  end
  if bracketed = 0
    let kept = 0
  end
  let width_3 = width_2
  let width_2 = width_1
  let width_1 = width
  let width = high - low

  * the two runs nearest the flip, those that decide last
  if runs = 1 | decided_run > near_decided
    let second_request = near_request
    let second_decided = near_decided
    let second_sign = near_sign
    let near_request = request
    let near_decided = decided_run
    let near_sign = sign_run
    let tau = {$run}.tau_run
  else
    if runs = 2 | decided_run > second_decided
      let second_request = request
      let second_decided = decided_run
      let second_sign = sign_run
    end
  end

  * next request, two sides
  if low > -0.06 & high < 0.06
    if high - low <= resolution
      let searching = 0
    else
      let weight_low = -scale_low * exp((near_decided - decided_low) / tau)
      let weight_high = scale_high * exp((near_decided - decided_high) / tau)
      let next = (low * weight_high - high * weight_low) / (weight_high - weight_low)
      let near_weight = near_sign
      let second_weight = second_sign * exp((near_decided - second_decided) / tau)
      let slope = (near_weight - second_weight) / (near_request - second_request)
      if slope > 0
        let secant = near_request - near_weight / slope
        if secant > low & secant < high
          let next = secant
        end
      end

      * An estimate within a resolution of an end goes past the flip, so the
      * next run closes the bracket if the estimate holds.
      let past = 0.45 * resolution
      if next - low < resolution
        let next = next + past
        if next - low > 0.95 * resolution
          let next = low + 0.95 * resolution
        end
      else
        if high - next < resolution
          let next = next - past
          if high - next > 0.95 * resolution
            let next = high - 0.95 * resolution
          end
        end
      end

      * Bisect when three runs have not halved the bracket.
      if width > width_3 / 2
        let next = (low + high) / 2
      end
    end
  else
    * one side, a step and then a secant toward the other
    let direction = 1
    if high < 0.06
      let direction = -1
    end
    if runs = 1
      let next = request + direction * first_step
    else
      let next = request + direction * 2 * abs(request - previous)
      let weight_run = sign_run
      let weight_previous = sign_previous * exp((decided_run - decided_previous) / tau)
      let slope = (weight_run - weight_previous) / (request - previous)
      if slope > 0
        let root = request - weight_run / slope
        if (root - request) * direction > 0
          let next = root + direction * (0.1 * abs(root - request) + 2 * resolution)
        end
      end
    end
    if next * direction > edge
      if request * direction >= edge
        echo "sa_offset: offset outside +/-60 mV"
        quit 1
      end
      let next = direction * edge
    end
  end

  let previous = request
  let decided_previous = decided_run
  let sign_previous = sign_run
  if searching > 0
    if runs >= most
      echo "sa_offset: no bracket of 15 uV in $&most runs"
      quit 1
    end
    let request = next
  end
end
let search_runs = runs
print search_runs

* closing run at the first run's split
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
