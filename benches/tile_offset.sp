* Napwell tile: sense-amplifier offset of the three columns, floating bitlines

.include $ROOT/circuits/napwell_tile.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Requested split of each column (V), positive for BL high, pulled as in
* sa_offset.sp. The three searches run side by side in the same transients.
.param dv0=0 dv1=0 dv2=0
.param cbitline=18f
.param tpull=200p

* supplies
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* tile, wordlines low, write drivers off
xtile bl0 blb0 bl1 blb1 bl2 blb2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 sae 0 0 0
+ sao0 saob0 sao1 saob1 sao2 saob2 vdd vdd vdd 0 napwell_tile

* stored data, alternating down each column
.ic v(xtile.xcol0_xcell0_q)=0 v(xtile.xcol0_xcell1_q)={vdd} v(xtile.xcol0_xcell2_q)=0 v(xtile.xcol0_xcell3_q)={vdd}
.ic v(xtile.xcol0_xcell4_q)=0 v(xtile.xcol0_xcell5_q)={vdd} v(xtile.xcol0_xcell6_q)=0 v(xtile.xcol0_xcell7_q)={vdd}
.ic v(xtile.xcol0_xcell8_q)=0 v(xtile.xcol0_xcell9_q)={vdd} v(xtile.xcol0_xcell10_q)=0 v(xtile.xcol0_xcell11_q)={vdd}
.ic v(xtile.xcol0_xcell12_q)=0 v(xtile.xcol0_xcell13_q)={vdd} v(xtile.xcol0_xcell14_q)=0 v(xtile.xcol0_xcell15_q)={vdd}
.ic v(xtile.xcol0_xcell0_qb)={vdd} v(xtile.xcol0_xcell1_qb)=0 v(xtile.xcol0_xcell2_qb)={vdd} v(xtile.xcol0_xcell3_qb)=0
.ic v(xtile.xcol0_xcell4_qb)={vdd} v(xtile.xcol0_xcell5_qb)=0 v(xtile.xcol0_xcell6_qb)={vdd} v(xtile.xcol0_xcell7_qb)=0
.ic v(xtile.xcol0_xcell8_qb)={vdd} v(xtile.xcol0_xcell9_qb)=0 v(xtile.xcol0_xcell10_qb)={vdd} v(xtile.xcol0_xcell11_qb)=0
.ic v(xtile.xcol0_xcell12_qb)={vdd} v(xtile.xcol0_xcell13_qb)=0 v(xtile.xcol0_xcell14_qb)={vdd} v(xtile.xcol0_xcell15_qb)=0
.ic v(xtile.xcol1_xcell0_q)=0 v(xtile.xcol1_xcell1_q)={vdd} v(xtile.xcol1_xcell2_q)=0 v(xtile.xcol1_xcell3_q)={vdd}
.ic v(xtile.xcol1_xcell4_q)=0 v(xtile.xcol1_xcell5_q)={vdd} v(xtile.xcol1_xcell6_q)=0 v(xtile.xcol1_xcell7_q)={vdd}
.ic v(xtile.xcol1_xcell8_q)=0 v(xtile.xcol1_xcell9_q)={vdd} v(xtile.xcol1_xcell10_q)=0 v(xtile.xcol1_xcell11_q)={vdd}
.ic v(xtile.xcol1_xcell12_q)=0 v(xtile.xcol1_xcell13_q)={vdd} v(xtile.xcol1_xcell14_q)=0 v(xtile.xcol1_xcell15_q)={vdd}
.ic v(xtile.xcol1_xcell0_qb)={vdd} v(xtile.xcol1_xcell1_qb)=0 v(xtile.xcol1_xcell2_qb)={vdd} v(xtile.xcol1_xcell3_qb)=0
.ic v(xtile.xcol1_xcell4_qb)={vdd} v(xtile.xcol1_xcell5_qb)=0 v(xtile.xcol1_xcell6_qb)={vdd} v(xtile.xcol1_xcell7_qb)=0
.ic v(xtile.xcol1_xcell8_qb)={vdd} v(xtile.xcol1_xcell9_qb)=0 v(xtile.xcol1_xcell10_qb)={vdd} v(xtile.xcol1_xcell11_qb)=0
.ic v(xtile.xcol1_xcell12_qb)={vdd} v(xtile.xcol1_xcell13_qb)=0 v(xtile.xcol1_xcell14_qb)={vdd} v(xtile.xcol1_xcell15_qb)=0
.ic v(xtile.xcol2_xcell0_q)=0 v(xtile.xcol2_xcell1_q)={vdd} v(xtile.xcol2_xcell2_q)=0 v(xtile.xcol2_xcell3_q)={vdd}
.ic v(xtile.xcol2_xcell4_q)=0 v(xtile.xcol2_xcell5_q)={vdd} v(xtile.xcol2_xcell6_q)=0 v(xtile.xcol2_xcell7_q)={vdd}
.ic v(xtile.xcol2_xcell8_q)=0 v(xtile.xcol2_xcell9_q)={vdd} v(xtile.xcol2_xcell10_q)=0 v(xtile.xcol2_xcell11_q)={vdd}
.ic v(xtile.xcol2_xcell12_q)=0 v(xtile.xcol2_xcell13_q)={vdd} v(xtile.xcol2_xcell14_q)=0 v(xtile.xcol2_xcell15_q)={vdd}
.ic v(xtile.xcol2_xcell0_qb)={vdd} v(xtile.xcol2_xcell1_qb)=0 v(xtile.xcol2_xcell2_qb)={vdd} v(xtile.xcol2_xcell3_qb)=0
.ic v(xtile.xcol2_xcell4_qb)={vdd} v(xtile.xcol2_xcell5_qb)=0 v(xtile.xcol2_xcell6_qb)={vdd} v(xtile.xcol2_xcell7_qb)=0
.ic v(xtile.xcol2_xcell8_qb)={vdd} v(xtile.xcol2_xcell9_qb)=0 v(xtile.xcol2_xcell10_qb)={vdd} v(xtile.xcol2_xcell11_qb)=0
.ic v(xtile.xcol2_xcell12_qb)={vdd} v(xtile.xcol2_xcell13_qb)=0 v(xtile.xcol2_xcell14_qb)={vdd} v(xtile.xcol2_xcell15_qb)=0

* precharge, released at 0.2 ns
* One kit buffer drives the three columns' PRE_N and another their SAE, so
* each edge is about as slow as the macro's.
vpre pre_source 0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
xpre_buffer pre_n pre_source vbench 0 sg13g2_buf_4

* split, one bitline of each column pulled for 200 ps
ipull_bl0 bl0 0 pulse(0 {max(-dv0, 0) * cbitline / tpull} 0.5n 20p 20p 180p 40n)
ipull_blb0 blb0 0 pulse(0 {max(dv0, 0) * cbitline / tpull} 0.5n 20p 20p 180p 40n)
ipull_bl1 bl1 0 pulse(0 {max(-dv1, 0) * cbitline / tpull} 0.5n 20p 20p 180p 40n)
ipull_blb1 blb1 0 pulse(0 {max(dv1, 0) * cbitline / tpull} 0.5n 20p 20p 180p 40n)
ipull_bl2 bl2 0 pulse(0 {max(-dv2, 0) * cbitline / tpull} 0.5n 20p 20p 180p 40n)
ipull_blb2 blb2 0 pulse(0 {max(dv2, 0) * cbitline / tpull} 0.5n 20p 20p 180p 40n)

* sense enable, its source starts at 0.8 ns where the splits are read
vsae sae_source 0 pulse(0 {vdd} 0.8n 100p 100p 20n 40n)
xsae_buffer sae sae_source vbench 0 sg13g2_buf_4
xwire_sae sae 0 cparasitic c=3f

* next stage of each column, the output latch's input inverters on VDD
* The latch itself has no layout, so only the load that SAO and SAOB see is
* drawn here, as in napwell_output_latch.spice.
xone_p0 one0 saob0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xone_n0 one0 saob0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xzero_p0 zero0 sao0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xzero_n0 zero0 sao0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xone_p1 one1 saob1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xone_n1 one1 saob1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xzero_p1 zero1 sao1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xzero_n1 zero1 sao1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xone_p2 one2 saob2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xone_n2 one2 saob2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xzero_p2 zero2 sao2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xzero_n2 zero2 sao2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xwire_sao0 sao0 0 cparasitic c=1f
xwire_saob0 saob0 0 cparasitic c=1f
xwire_sao1 sao1 0 cparasitic c=1f
xwire_saob1 saob1 0 cparasitic c=1f
xwire_sao2 sao2 0 cparasitic c=1f
xwire_saob2 saob2 0 cparasitic c=1f

.save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(sao0) v(saob0) v(sao1) v(saob1) v(sao2) v(saob2) v(vdd)
.save v(xtile.xcol0_xsa_ntail) v(xtile.xcol1_xsa_ntail) v(xtile.xcol2_xsa_ntail)

.control
set num_threads=1
set tsplit = 0.8n

* search range of each requested split, 13 halvings to 15 uV
setplot const
let low = vector(3) * 0 - 0.06
let high = vector(3) * 0 + 0.06
let split_low = vector(3) * 0
let split_high = vector(3) * 0
let tail_first = vector(3) * 0
let outcome_first = vector(3) * 0
let step = 0

repeat 13
  setplot const
  let middle = (low + high) / 2
  let middle0 = middle[0]
  let middle1 = middle[1]
  let middle2 = middle[2]
  set middle0 = "$&middle0"
  set middle1 = "$&middle1"
  set middle2 = "$&middle2"
  alterparam dv0 = $middle0
  alterparam dv1 = $middle1
  alterparam dv2 = $middle2
  reset
  tran 10p 6.5n
  set run = "$curplot"
  let last = length(time) - 1
  let outcome = vector(3)
  let outcome[0] = v(sao0)[last] - v(saob0)[last]
  let outcome[1] = v(sao1)[last] - v(saob1)[last]
  let outcome[2] = v(sao2)[last] - v(saob2)[last]
  let tail = vector(3)
  let tail[0] = v(xtile.xcol0_xsa_ntail)[0]
  let tail[1] = v(xtile.xcol1_xsa_ntail)[0]
  let tail[2] = v(xtile.xcol2_xsa_ntail)[0]
  meas tran bl0_split find v(bl0) at=$tsplit
  meas tran blb0_split find v(blb0) at=$tsplit
  meas tran bl1_split find v(bl1) at=$tsplit
  meas tran blb1_split find v(blb1) at=$tsplit
  meas tran bl2_split find v(bl2) at=$tsplit
  meas tran blb2_split find v(blb2) at=$tsplit
  let split = vector(3)
  let split[0] = bl0_split - blb0_split
  let split[1] = bl1_split - blb1_split
  let split[2] = bl2_split - blb2_split
  if vecmin(abs(outcome)) < 0.8 * v(vdd)[last]
    echo "tile_offset: a column made no decision"
    quit 1
  end
  setplot const
  if step = 0
    let tail_first = {$run}.tail
    let outcome_first = {$run}.outcome
  end
  let decided_high = {$run}.outcome gt 0
  let high = decided_high * middle + (1 - decided_high) * high
  let low = decided_high * low + (1 - decided_high) * middle
  let split_high = decided_high * {$run}.split + (1 - decided_high) * split_high
  let split_low = decided_high * split_low + (1 - decided_high) * {$run}.split
  let step = step + 1
end

* closing run at the first step's splits, which must decide as before
alterparam dv0 = 0
alterparam dv1 = 0
alterparam dv2 = 0
reset
tran 10p 6.5n
let last = length(time) - 1
let outcome_last = vector(3)
let outcome_last[0] = v(sao0)[last] - v(saob0)[last]
let outcome_last[1] = v(sao1)[last] - v(saob1)[last]
let outcome_last[2] = v(sao2)[last] - v(saob2)[last]
let tail_last = vector(3)
let tail_last[0] = v(xtile.xcol0_xsa_ntail)[0]
let tail_last[1] = v(xtile.xcol1_xsa_ntail)[0]
let tail_last[2] = v(xtile.xcol2_xsa_ntail)[0]
if vecmax(abs(tail_last - const.tail_first)) > 0
  echo "tile_offset: the tail node's start changed during the search"
  quit 1
end
if vecmax(-(outcome_last * const.outcome_first)) >= 0
  echo "tile_offset: a decision at zero split changed during the search"
  quit 1
end

* A bound that never moved means the offset lies outside the range.
setplot const
if vecmin(low) <= -0.06 | vecmax(high) >= 0.06
  echo "tile_offset: an offset outside +/-60 mV"
  quit 1
end
if vecmax(split_low - split_high) >= 0
  echo "tile_offset: a measured split does not follow the requested one"
  quit 1
end
let offset_mv = 1000 * (split_low + split_high) / 2
let left_offset_mv = offset_mv[0]
let middle_offset_mv = offset_mv[1]
let right_offset_mv = offset_mv[2]
let left_offset_abs_mv = abs(left_offset_mv)
let middle_offset_abs_mv = abs(middle_offset_mv)
let right_offset_abs_mv = abs(right_offset_mv)
print left_offset_mv middle_offset_mv right_offset_mv
print left_offset_abs_mv middle_offset_abs_mv right_offset_abs_mv
.endc

.end
