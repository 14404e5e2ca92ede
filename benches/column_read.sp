Napwell column write and read through one cell

.include $ROOT/circuits/napwell_column.spice
.include $ROOT/circuits/napwell_output_latch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* column, rows 4 and 5 driven, the other wordlines and DWL low
xcol bl blb 0 0 0 0 wl4 wl5 0 0 0 0 0 0 0 0 0 0 0 pre_n wen sae d sao saob vdd vdd vdd 0 napwell_column

* stored data, alternating, row 5 at 0 and its neighbours at 1
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell1_q)=0 v(xcol.xcell2_q)={vdd} v(xcol.xcell3_q)=0
.ic v(xcol.xcell4_q)={vdd} v(xcol.xcell5_q)=0 v(xcol.xcell6_q)={vdd} v(xcol.xcell7_q)=0
.ic v(xcol.xcell8_q)={vdd} v(xcol.xcell9_q)=0 v(xcol.xcell10_q)={vdd} v(xcol.xcell11_q)=0
.ic v(xcol.xcell12_q)={vdd} v(xcol.xcell13_q)=0 v(xcol.xcell14_q)={vdd} v(xcol.xcell15_q)=0
.ic v(xcol.xcell0_qb)=0 v(xcol.xcell1_qb)={vdd} v(xcol.xcell2_qb)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_qb)=0 v(xcol.xcell5_qb)={vdd} v(xcol.xcell6_qb)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_qb)=0 v(xcol.xcell9_qb)={vdd} v(xcol.xcell10_qb)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_qb)=0 v(xcol.xcell13_qb)={vdd} v(xcol.xcell14_qb)=0 v(xcol.xcell15_qb)={vdd}

* Five 20 ns cycles: write 1 to row 5, read it, write 0, read it, then read
* row 4. Each access runs in the first half of its cycle and precharge in the
* second, as in the macro.

* precharge, released at 0.5 ns and set again at 11 ns of each cycle
vpre pre_source 0 pwl(0 0
+ 0.5n 0 0.6n {vdd} 11.0n {vdd} 11.1n 0
+ 20.5n 0 20.6n {vdd} 31.0n {vdd} 31.1n 0
+ 40.5n 0 40.6n {vdd} 51.0n {vdd} 51.1n 0
+ 60.5n 0 60.6n {vdd} 71.0n {vdd} 71.1n 0
+ 80.5n 0 80.6n {vdd} 91.0n {vdd} 91.1n 0)
xpre_buffer pre_n pre_source vbench 0 sg13g2_buf_1

* wordlines, open from 1 ns to 10 ns of their cycles
vwl5 wl5_source 0 pwl(0 0
+ 1.0n 0 1.1n {vdd} 10.0n {vdd} 10.1n 0
+ 21.0n 0 21.1n {vdd} 30.0n {vdd} 30.1n 0
+ 41.0n 0 41.1n {vdd} 50.0n {vdd} 50.1n 0
+ 61.0n 0 61.1n {vdd} 70.0n {vdd} 70.1n 0)
xwl5_buffer wl5 wl5_source vbench 0 sg13g2_buf_1
vwl4 wl4_source 0 pwl(0 0 81.0n 0 81.1n {vdd} 90.0n {vdd} 90.1n 0)
xwl4_buffer wl4 wl4_source vbench 0 sg13g2_buf_1

* write data and enable, WEN around the whole wordline pulse
vd d_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 40.2n {vdd} 40.3n 0)
xd_buffer d d_source vbench 0 sg13g2_buf_1
vwen wen_source 0 pwl(0 0
+ 0.8n 0 0.9n {vdd} 10.2n {vdd} 10.3n 0
+ 40.8n 0 40.9n {vdd} 50.2n {vdd} 50.3n 0)
xwen_buffer wen wen_source vbench 0 sg13g2_buf_1

* sense enable, falling with the wordline
* SAE's source starts 110 ps after the wordline's at every corner, about the
* macro's wordline-to-SAE interval at tt. The slow corners then read with less
* time than the dummy wordline gives them in the macro.
vsae sae_source 0 pwl(0 0
+ 21.11n 0 21.21n {vdd} 30.0n {vdd} 30.1n 0
+ 61.11n 0 61.21n {vdd} 70.0n {vdd} 70.1n 0
+ 81.11n 0 81.21n {vdd} 90.0n {vdd} 90.1n 0)
xsae_buffer sae sae_source vbench 0 sg13g2_buf_1

* output latch as in the macro, Q starting at 0
xlatch sao saob sae 0 q vdd 0 napwell_output_latch
.ic v(xlatch.qi)=0 v(xlatch.qb)={vdd}
xq_load q_load q vbench 0 sg13g2_buf_1

.save v(bl) v(blb) v(wl5) v(sae) v(q) v(vbench)

.control
set num_threads=1
tran 10p 100n
let half = vecmax(v(vbench)) / 2
let difference = v(bl) - v(blb)

* Every figure is a single expression over its measures, so a failed measure
* leaves the figure undefined instead of zero. For the same reason the least
* split is written as (a + b - |a - b|) / 2 and not with if blocks.

* split at SAE, read 2 expecting BLB high
meas tran split1 find difference when v(sae)=half rise=1 td=20n
meas tran split2 find difference when v(sae)=half rise=1 td=60n
meas tran split3 find difference when v(sae)=half rise=1 td=80n
let split12 = (split1 - split2 - abs(split1 + split2)) / 2
let split_mv = 500 * (split12 + split3 - abs(split12 - split3))

* wordline to SAE at the column
meas tran wordline1 when v(wl5)=half rise=1 td=20n
meas tran sae1 when v(sae)=half rise=1 td=20n
let wordline_to_sae_ps = (sae1 - wordline1) * 1e12

* Q strobed late in each read cycle, expected 1, 0, 1
meas tran read1 find v(q) at=39n
meas tran read2 find v(q) at=79n
meas tran read3 find v(q) at=99n
let bit_errors = (read1 lt half) + (read2 gt half) + (read3 lt half)

print bit_errors split_mv wordline_to_sae_ps
.endc

.end
