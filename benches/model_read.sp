Napwell reads for the read-path model
* Typed out by benches/make_macro_benches.py; edit the script, not this file.

.include $ROOT/circuits/napwell_column.spice
.include $ROOT/circuits/napwell_sram.spice

* supplies: the macro's own and the host's
vmacro vddm 0 {vdd}
vbench vbench 0 {vdd}

* macro
xmacro vddm 0 clk rst_n sleep ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready napwell_sram

* host stimulus through kit buffers
vclk clk_h 0 pwl(0 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd} 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd} 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd} 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd} 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 270.00n 0 270.10n {vdd} 280.00n {vdd} 280.10n 0 290.00n 0 290.10n {vdd} 300.00n {vdd} 300.10n 0 310.00n 0 310.10n {vdd} 320.00n {vdd} 320.10n 0)
xbuf_clk clk clk_h vbench 0 sg13g2_buf_4
vrst_n rst_n_h 0 pwl(0.00n 0 130.50n 0 130.60n {vdd})
xbuf_rst_n rst_n rst_n_h vbench 0 sg13g2_buf_1
vsleep sleep_h 0 pwl(0.00n 0)
xbuf_sleep sleep sleep_h vbench 0 sg13g2_buf_1
vce ce_h 0 pwl(0.00n 0 230.50n 0 230.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_ce ce ce_h vbench 0 sg13g2_buf_1
vwe we_h 0 pwl(0.00n 0)
xbuf_we we we_h vbench 0 sg13g2_buf_1
va0 a0_h 0 pwl(0.00n 0 230.50n 0 230.60n {vdd})
xbuf_a0 a0 a0_h vbench 0 sg13g2_buf_1
va1 a1_h 0 pwl(0.00n 0 230.50n 0 230.60n {vdd})
xbuf_a1 a1 a1_h vbench 0 sg13g2_buf_1
va2 a2_h 0 pwl(0.00n 0 230.50n 0 230.60n {vdd})
xbuf_a2 a2 a2_h vbench 0 sg13g2_buf_1
va3 a3_h 0 pwl(0.00n 0 230.50n 0 230.60n {vdd})
xbuf_a3 a3 a3_h vbench 0 sg13g2_buf_1
vd0 d0_h 0 pwl(0.00n 0)
xbuf_d0 d0 d0_h vbench 0 sg13g2_buf_1
vd1 d1_h 0 pwl(0.00n 0)
xbuf_d1 d1 d1_h vbench 0 sg13g2_buf_1
vd2 d2_h 0 pwl(0.00n 0)
xbuf_d2 d2 d2_h vbench 0 sg13g2_buf_1
vd3 d3_h 0 pwl(0.00n 0)
xbuf_d3 d3 d3_h vbench 0 sg13g2_buf_1
vd4 d4_h 0 pwl(0.00n 0)
xbuf_d4 d4 d4_h vbench 0 sg13g2_buf_1
vd5 d5_h 0 pwl(0.00n 0)
xbuf_d5 d5 d5_h vbench 0 sg13g2_buf_1
vd6 d6_h 0 pwl(0.00n 0)
xbuf_d6 d6 d6_h vbench 0 sg13g2_buf_1
vd7 d7_h 0 pwl(0.00n 0)
xbuf_d7 d7 d7_h vbench 0 sg13g2_buf_1
vd8 d8_h 0 pwl(0.00n 0)
xbuf_d8 d8 d8_h vbench 0 sg13g2_buf_1
vd9 d9_h 0 pwl(0.00n 0)
xbuf_d9 d9 d9_h vbench 0 sg13g2_buf_1
vd10 d10_h 0 pwl(0.00n 0)
xbuf_d10 d10 d10_h vbench 0 sg13g2_buf_1
vd11 d11_h 0 pwl(0.00n 0)
xbuf_d11 d11 d11_h vbench 0 sg13g2_buf_1
vd12 d12_h 0 pwl(0.00n 0)
xbuf_d12 d12 d12_h vbench 0 sg13g2_buf_1
vd13 d13_h 0 pwl(0.00n 0)
xbuf_d13 d13 d13_h vbench 0 sg13g2_buf_1
vd14 d14_h 0 pwl(0.00n 0)
xbuf_d14 d14 d14_h vbench 0 sg13g2_buf_1
vd15 d15_h 0 pwl(0.00n 0)
xbuf_d15 d15 d15_h vbench 0 sg13g2_buf_1

* Q and READY loads
xload_q0 qo0 q0 vbench 0 sg13g2_buf_1
xload_q1 qo1 q1 vbench 0 sg13g2_buf_1
xload_q2 qo2 q2 vbench 0 sg13g2_buf_1
xload_q3 qo3 q3 vbench 0 sg13g2_buf_1
xload_q4 qo4 q4 vbench 0 sg13g2_buf_1
xload_q5 qo5 q5 vbench 0 sg13g2_buf_1
xload_q6 qo6 q6 vbench 0 sg13g2_buf_1
xload_q7 qo7 q7 vbench 0 sg13g2_buf_1
xload_q8 qo8 q8 vbench 0 sg13g2_buf_1
xload_q9 qo9 q9 vbench 0 sg13g2_buf_1
xload_q10 qo10 q10 vbench 0 sg13g2_buf_1
xload_q11 qo11 q11 vbench 0 sg13g2_buf_1
xload_q12 qo12 q12 vbench 0 sg13g2_buf_1
xload_q13 qo13 q13 vbench 0 sg13g2_buf_1
xload_q14 qo14 q14 vbench 0 sg13g2_buf_1
xload_q15 qo15 q15 vbench 0 sg13g2_buf_1
xload_ready readyo ready vbench 0 sg13g2_buf_1

* power-up state: cells, output latches and the array rail
.ic v(xmacro.vdda)={vdd}
.ic v(xmacro.xcol0.xcell0_q)={vdd} v(xmacro.xcol0.xcell0_qb)=0 v(xmacro.xcol0.xcell1_q)={vdd} v(xmacro.xcol0.xcell1_qb)=0 v(xmacro.xcol0.xcell2_q)=0 v(xmacro.xcol0.xcell2_qb)={vdd} v(xmacro.xcol0.xcell3_q)={vdd} v(xmacro.xcol0.xcell3_qb)=0 v(xmacro.xcol0.xcell4_q)=0 v(xmacro.xcol0.xcell4_qb)={vdd} v(xmacro.xcol0.xcell5_q)={vdd} v(xmacro.xcol0.xcell5_qb)=0 v(xmacro.xcol0.xcell6_q)={vdd} v(xmacro.xcol0.xcell6_qb)=0 v(xmacro.xcol0.xcell7_q)=0 v(xmacro.xcol0.xcell7_qb)={vdd} v(xmacro.xcol0.xcell8_q)={vdd} v(xmacro.xcol0.xcell8_qb)=0 v(xmacro.xcol0.xcell9_q)={vdd} v(xmacro.xcol0.xcell9_qb)=0 v(xmacro.xcol0.xcell10_q)={vdd} v(xmacro.xcol0.xcell10_qb)=0 v(xmacro.xcol0.xcell11_q)={vdd} v(xmacro.xcol0.xcell11_qb)=0 v(xmacro.xcol0.xcell12_q)={vdd} v(xmacro.xcol0.xcell12_qb)=0 v(xmacro.xcol0.xcell13_q)=0 v(xmacro.xcol0.xcell13_qb)={vdd} v(xmacro.xcol0.xcell14_q)={vdd} v(xmacro.xcol0.xcell14_qb)=0 v(xmacro.xcol0.xcell15_q)={vdd} v(xmacro.xcol0.xcell15_qb)=0
.ic v(xmacro.xcol1.xcell0_q)=0 v(xmacro.xcol1.xcell0_qb)={vdd} v(xmacro.xcol1.xcell1_q)=0 v(xmacro.xcol1.xcell1_qb)={vdd} v(xmacro.xcol1.xcell2_q)=0 v(xmacro.xcol1.xcell2_qb)={vdd} v(xmacro.xcol1.xcell3_q)={vdd} v(xmacro.xcol1.xcell3_qb)=0 v(xmacro.xcol1.xcell4_q)=0 v(xmacro.xcol1.xcell4_qb)={vdd} v(xmacro.xcol1.xcell5_q)={vdd} v(xmacro.xcol1.xcell5_qb)=0 v(xmacro.xcol1.xcell6_q)=0 v(xmacro.xcol1.xcell6_qb)={vdd} v(xmacro.xcol1.xcell7_q)={vdd} v(xmacro.xcol1.xcell7_qb)=0 v(xmacro.xcol1.xcell8_q)={vdd} v(xmacro.xcol1.xcell8_qb)=0 v(xmacro.xcol1.xcell9_q)={vdd} v(xmacro.xcol1.xcell9_qb)=0 v(xmacro.xcol1.xcell10_q)={vdd} v(xmacro.xcol1.xcell10_qb)=0 v(xmacro.xcol1.xcell11_q)=0 v(xmacro.xcol1.xcell11_qb)={vdd} v(xmacro.xcol1.xcell12_q)={vdd} v(xmacro.xcol1.xcell12_qb)=0 v(xmacro.xcol1.xcell13_q)=0 v(xmacro.xcol1.xcell13_qb)={vdd} v(xmacro.xcol1.xcell14_q)=0 v(xmacro.xcol1.xcell14_qb)={vdd} v(xmacro.xcol1.xcell15_q)={vdd} v(xmacro.xcol1.xcell15_qb)=0
.ic v(xmacro.xcol2.xcell0_q)=0 v(xmacro.xcol2.xcell0_qb)={vdd} v(xmacro.xcol2.xcell1_q)={vdd} v(xmacro.xcol2.xcell1_qb)=0 v(xmacro.xcol2.xcell2_q)={vdd} v(xmacro.xcol2.xcell2_qb)=0 v(xmacro.xcol2.xcell3_q)={vdd} v(xmacro.xcol2.xcell3_qb)=0 v(xmacro.xcol2.xcell4_q)=0 v(xmacro.xcol2.xcell4_qb)={vdd} v(xmacro.xcol2.xcell5_q)={vdd} v(xmacro.xcol2.xcell5_qb)=0 v(xmacro.xcol2.xcell6_q)={vdd} v(xmacro.xcol2.xcell6_qb)=0 v(xmacro.xcol2.xcell7_q)=0 v(xmacro.xcol2.xcell7_qb)={vdd} v(xmacro.xcol2.xcell8_q)={vdd} v(xmacro.xcol2.xcell8_qb)=0 v(xmacro.xcol2.xcell9_q)={vdd} v(xmacro.xcol2.xcell9_qb)=0 v(xmacro.xcol2.xcell10_q)=0 v(xmacro.xcol2.xcell10_qb)={vdd} v(xmacro.xcol2.xcell11_q)=0 v(xmacro.xcol2.xcell11_qb)={vdd} v(xmacro.xcol2.xcell12_q)={vdd} v(xmacro.xcol2.xcell12_qb)=0 v(xmacro.xcol2.xcell13_q)=0 v(xmacro.xcol2.xcell13_qb)={vdd} v(xmacro.xcol2.xcell14_q)=0 v(xmacro.xcol2.xcell14_qb)={vdd} v(xmacro.xcol2.xcell15_q)=0 v(xmacro.xcol2.xcell15_qb)={vdd}
.ic v(xmacro.xcol3.xcell0_q)=0 v(xmacro.xcol3.xcell0_qb)={vdd} v(xmacro.xcol3.xcell1_q)={vdd} v(xmacro.xcol3.xcell1_qb)=0 v(xmacro.xcol3.xcell2_q)=0 v(xmacro.xcol3.xcell2_qb)={vdd} v(xmacro.xcol3.xcell3_q)={vdd} v(xmacro.xcol3.xcell3_qb)=0 v(xmacro.xcol3.xcell4_q)={vdd} v(xmacro.xcol3.xcell4_qb)=0 v(xmacro.xcol3.xcell5_q)=0 v(xmacro.xcol3.xcell5_qb)={vdd} v(xmacro.xcol3.xcell6_q)={vdd} v(xmacro.xcol3.xcell6_qb)=0 v(xmacro.xcol3.xcell7_q)={vdd} v(xmacro.xcol3.xcell7_qb)=0 v(xmacro.xcol3.xcell8_q)={vdd} v(xmacro.xcol3.xcell8_qb)=0 v(xmacro.xcol3.xcell9_q)=0 v(xmacro.xcol3.xcell9_qb)={vdd} v(xmacro.xcol3.xcell10_q)=0 v(xmacro.xcol3.xcell10_qb)={vdd} v(xmacro.xcol3.xcell11_q)=0 v(xmacro.xcol3.xcell11_qb)={vdd} v(xmacro.xcol3.xcell12_q)=0 v(xmacro.xcol3.xcell12_qb)={vdd} v(xmacro.xcol3.xcell13_q)={vdd} v(xmacro.xcol3.xcell13_qb)=0 v(xmacro.xcol3.xcell14_q)=0 v(xmacro.xcol3.xcell14_qb)={vdd} v(xmacro.xcol3.xcell15_q)=0 v(xmacro.xcol3.xcell15_qb)={vdd}
.ic v(xmacro.xcol4.xcell0_q)=0 v(xmacro.xcol4.xcell0_qb)={vdd} v(xmacro.xcol4.xcell1_q)={vdd} v(xmacro.xcol4.xcell1_qb)=0 v(xmacro.xcol4.xcell2_q)=0 v(xmacro.xcol4.xcell2_qb)={vdd} v(xmacro.xcol4.xcell3_q)=0 v(xmacro.xcol4.xcell3_qb)={vdd} v(xmacro.xcol4.xcell4_q)={vdd} v(xmacro.xcol4.xcell4_qb)=0 v(xmacro.xcol4.xcell5_q)=0 v(xmacro.xcol4.xcell5_qb)={vdd} v(xmacro.xcol4.xcell6_q)={vdd} v(xmacro.xcol4.xcell6_qb)=0 v(xmacro.xcol4.xcell7_q)=0 v(xmacro.xcol4.xcell7_qb)={vdd} v(xmacro.xcol4.xcell8_q)=0 v(xmacro.xcol4.xcell8_qb)={vdd} v(xmacro.xcol4.xcell9_q)=0 v(xmacro.xcol4.xcell9_qb)={vdd} v(xmacro.xcol4.xcell10_q)=0 v(xmacro.xcol4.xcell10_qb)={vdd} v(xmacro.xcol4.xcell11_q)={vdd} v(xmacro.xcol4.xcell11_qb)=0 v(xmacro.xcol4.xcell12_q)={vdd} v(xmacro.xcol4.xcell12_qb)=0 v(xmacro.xcol4.xcell13_q)=0 v(xmacro.xcol4.xcell13_qb)={vdd} v(xmacro.xcol4.xcell14_q)={vdd} v(xmacro.xcol4.xcell14_qb)=0 v(xmacro.xcol4.xcell15_q)={vdd} v(xmacro.xcol4.xcell15_qb)=0
.ic v(xmacro.xcol5.xcell0_q)={vdd} v(xmacro.xcol5.xcell0_qb)=0 v(xmacro.xcol5.xcell1_q)={vdd} v(xmacro.xcol5.xcell1_qb)=0 v(xmacro.xcol5.xcell2_q)={vdd} v(xmacro.xcol5.xcell2_qb)=0 v(xmacro.xcol5.xcell3_q)=0 v(xmacro.xcol5.xcell3_qb)={vdd} v(xmacro.xcol5.xcell4_q)={vdd} v(xmacro.xcol5.xcell4_qb)=0 v(xmacro.xcol5.xcell5_q)={vdd} v(xmacro.xcol5.xcell5_qb)=0 v(xmacro.xcol5.xcell6_q)={vdd} v(xmacro.xcol5.xcell6_qb)=0 v(xmacro.xcol5.xcell7_q)=0 v(xmacro.xcol5.xcell7_qb)={vdd} v(xmacro.xcol5.xcell8_q)={vdd} v(xmacro.xcol5.xcell8_qb)=0 v(xmacro.xcol5.xcell9_q)={vdd} v(xmacro.xcol5.xcell9_qb)=0 v(xmacro.xcol5.xcell10_q)=0 v(xmacro.xcol5.xcell10_qb)={vdd} v(xmacro.xcol5.xcell11_q)=0 v(xmacro.xcol5.xcell11_qb)={vdd} v(xmacro.xcol5.xcell12_q)=0 v(xmacro.xcol5.xcell12_qb)={vdd} v(xmacro.xcol5.xcell13_q)=0 v(xmacro.xcol5.xcell13_qb)={vdd} v(xmacro.xcol5.xcell14_q)={vdd} v(xmacro.xcol5.xcell14_qb)=0 v(xmacro.xcol5.xcell15_q)={vdd} v(xmacro.xcol5.xcell15_qb)=0
.ic v(xmacro.xcol6.xcell0_q)={vdd} v(xmacro.xcol6.xcell0_qb)=0 v(xmacro.xcol6.xcell1_q)=0 v(xmacro.xcol6.xcell1_qb)={vdd} v(xmacro.xcol6.xcell2_q)=0 v(xmacro.xcol6.xcell2_qb)={vdd} v(xmacro.xcol6.xcell3_q)={vdd} v(xmacro.xcol6.xcell3_qb)=0 v(xmacro.xcol6.xcell4_q)={vdd} v(xmacro.xcol6.xcell4_qb)=0 v(xmacro.xcol6.xcell5_q)={vdd} v(xmacro.xcol6.xcell5_qb)=0 v(xmacro.xcol6.xcell6_q)={vdd} v(xmacro.xcol6.xcell6_qb)=0 v(xmacro.xcol6.xcell7_q)={vdd} v(xmacro.xcol6.xcell7_qb)=0 v(xmacro.xcol6.xcell8_q)=0 v(xmacro.xcol6.xcell8_qb)={vdd} v(xmacro.xcol6.xcell9_q)={vdd} v(xmacro.xcol6.xcell9_qb)=0 v(xmacro.xcol6.xcell10_q)={vdd} v(xmacro.xcol6.xcell10_qb)=0 v(xmacro.xcol6.xcell11_q)={vdd} v(xmacro.xcol6.xcell11_qb)=0 v(xmacro.xcol6.xcell12_q)={vdd} v(xmacro.xcol6.xcell12_qb)=0 v(xmacro.xcol6.xcell13_q)=0 v(xmacro.xcol6.xcell13_qb)={vdd} v(xmacro.xcol6.xcell14_q)=0 v(xmacro.xcol6.xcell14_qb)={vdd} v(xmacro.xcol6.xcell15_q)=0 v(xmacro.xcol6.xcell15_qb)={vdd}
.ic v(xmacro.xcol7.xcell0_q)=0 v(xmacro.xcol7.xcell0_qb)={vdd} v(xmacro.xcol7.xcell1_q)=0 v(xmacro.xcol7.xcell1_qb)={vdd} v(xmacro.xcol7.xcell2_q)=0 v(xmacro.xcol7.xcell2_qb)={vdd} v(xmacro.xcol7.xcell3_q)={vdd} v(xmacro.xcol7.xcell3_qb)=0 v(xmacro.xcol7.xcell4_q)=0 v(xmacro.xcol7.xcell4_qb)={vdd} v(xmacro.xcol7.xcell5_q)=0 v(xmacro.xcol7.xcell5_qb)={vdd} v(xmacro.xcol7.xcell6_q)=0 v(xmacro.xcol7.xcell6_qb)={vdd} v(xmacro.xcol7.xcell7_q)=0 v(xmacro.xcol7.xcell7_qb)={vdd} v(xmacro.xcol7.xcell8_q)={vdd} v(xmacro.xcol7.xcell8_qb)=0 v(xmacro.xcol7.xcell9_q)={vdd} v(xmacro.xcol7.xcell9_qb)=0 v(xmacro.xcol7.xcell10_q)={vdd} v(xmacro.xcol7.xcell10_qb)=0 v(xmacro.xcol7.xcell11_q)=0 v(xmacro.xcol7.xcell11_qb)={vdd} v(xmacro.xcol7.xcell12_q)={vdd} v(xmacro.xcol7.xcell12_qb)=0 v(xmacro.xcol7.xcell13_q)={vdd} v(xmacro.xcol7.xcell13_qb)=0 v(xmacro.xcol7.xcell14_q)={vdd} v(xmacro.xcol7.xcell14_qb)=0 v(xmacro.xcol7.xcell15_q)={vdd} v(xmacro.xcol7.xcell15_qb)=0
.ic v(xmacro.xcol8.xcell0_q)={vdd} v(xmacro.xcol8.xcell0_qb)=0 v(xmacro.xcol8.xcell1_q)={vdd} v(xmacro.xcol8.xcell1_qb)=0 v(xmacro.xcol8.xcell2_q)={vdd} v(xmacro.xcol8.xcell2_qb)=0 v(xmacro.xcol8.xcell3_q)={vdd} v(xmacro.xcol8.xcell3_qb)=0 v(xmacro.xcol8.xcell4_q)={vdd} v(xmacro.xcol8.xcell4_qb)=0 v(xmacro.xcol8.xcell5_q)={vdd} v(xmacro.xcol8.xcell5_qb)=0 v(xmacro.xcol8.xcell6_q)={vdd} v(xmacro.xcol8.xcell6_qb)=0 v(xmacro.xcol8.xcell7_q)=0 v(xmacro.xcol8.xcell7_qb)={vdd} v(xmacro.xcol8.xcell8_q)=0 v(xmacro.xcol8.xcell8_qb)={vdd} v(xmacro.xcol8.xcell9_q)={vdd} v(xmacro.xcol8.xcell9_qb)=0 v(xmacro.xcol8.xcell10_q)={vdd} v(xmacro.xcol8.xcell10_qb)=0 v(xmacro.xcol8.xcell11_q)={vdd} v(xmacro.xcol8.xcell11_qb)=0 v(xmacro.xcol8.xcell12_q)={vdd} v(xmacro.xcol8.xcell12_qb)=0 v(xmacro.xcol8.xcell13_q)={vdd} v(xmacro.xcol8.xcell13_qb)=0 v(xmacro.xcol8.xcell14_q)=0 v(xmacro.xcol8.xcell14_qb)={vdd} v(xmacro.xcol8.xcell15_q)=0 v(xmacro.xcol8.xcell15_qb)={vdd}
.ic v(xmacro.xcol9.xcell0_q)={vdd} v(xmacro.xcol9.xcell0_qb)=0 v(xmacro.xcol9.xcell1_q)={vdd} v(xmacro.xcol9.xcell1_qb)=0 v(xmacro.xcol9.xcell2_q)={vdd} v(xmacro.xcol9.xcell2_qb)=0 v(xmacro.xcol9.xcell3_q)={vdd} v(xmacro.xcol9.xcell3_qb)=0 v(xmacro.xcol9.xcell4_q)={vdd} v(xmacro.xcol9.xcell4_qb)=0 v(xmacro.xcol9.xcell5_q)={vdd} v(xmacro.xcol9.xcell5_qb)=0 v(xmacro.xcol9.xcell6_q)=0 v(xmacro.xcol9.xcell6_qb)={vdd} v(xmacro.xcol9.xcell7_q)={vdd} v(xmacro.xcol9.xcell7_qb)=0 v(xmacro.xcol9.xcell8_q)={vdd} v(xmacro.xcol9.xcell8_qb)=0 v(xmacro.xcol9.xcell9_q)=0 v(xmacro.xcol9.xcell9_qb)={vdd} v(xmacro.xcol9.xcell10_q)=0 v(xmacro.xcol9.xcell10_qb)={vdd} v(xmacro.xcol9.xcell11_q)={vdd} v(xmacro.xcol9.xcell11_qb)=0 v(xmacro.xcol9.xcell12_q)=0 v(xmacro.xcol9.xcell12_qb)={vdd} v(xmacro.xcol9.xcell13_q)={vdd} v(xmacro.xcol9.xcell13_qb)=0 v(xmacro.xcol9.xcell14_q)=0 v(xmacro.xcol9.xcell14_qb)={vdd} v(xmacro.xcol9.xcell15_q)=0 v(xmacro.xcol9.xcell15_qb)={vdd}
.ic v(xmacro.xcol10.xcell0_q)=0 v(xmacro.xcol10.xcell0_qb)={vdd} v(xmacro.xcol10.xcell1_q)=0 v(xmacro.xcol10.xcell1_qb)={vdd} v(xmacro.xcol10.xcell2_q)={vdd} v(xmacro.xcol10.xcell2_qb)=0 v(xmacro.xcol10.xcell3_q)={vdd} v(xmacro.xcol10.xcell3_qb)=0 v(xmacro.xcol10.xcell4_q)={vdd} v(xmacro.xcol10.xcell4_qb)=0 v(xmacro.xcol10.xcell5_q)=0 v(xmacro.xcol10.xcell5_qb)={vdd} v(xmacro.xcol10.xcell6_q)=0 v(xmacro.xcol10.xcell6_qb)={vdd} v(xmacro.xcol10.xcell7_q)=0 v(xmacro.xcol10.xcell7_qb)={vdd} v(xmacro.xcol10.xcell8_q)={vdd} v(xmacro.xcol10.xcell8_qb)=0 v(xmacro.xcol10.xcell9_q)={vdd} v(xmacro.xcol10.xcell9_qb)=0 v(xmacro.xcol10.xcell10_q)=0 v(xmacro.xcol10.xcell10_qb)={vdd} v(xmacro.xcol10.xcell11_q)=0 v(xmacro.xcol10.xcell11_qb)={vdd} v(xmacro.xcol10.xcell12_q)=0 v(xmacro.xcol10.xcell12_qb)={vdd} v(xmacro.xcol10.xcell13_q)=0 v(xmacro.xcol10.xcell13_qb)={vdd} v(xmacro.xcol10.xcell14_q)=0 v(xmacro.xcol10.xcell14_qb)={vdd} v(xmacro.xcol10.xcell15_q)=0 v(xmacro.xcol10.xcell15_qb)={vdd}
.ic v(xmacro.xcol11.xcell0_q)={vdd} v(xmacro.xcol11.xcell0_qb)=0 v(xmacro.xcol11.xcell1_q)=0 v(xmacro.xcol11.xcell1_qb)={vdd} v(xmacro.xcol11.xcell2_q)={vdd} v(xmacro.xcol11.xcell2_qb)=0 v(xmacro.xcol11.xcell3_q)={vdd} v(xmacro.xcol11.xcell3_qb)=0 v(xmacro.xcol11.xcell4_q)={vdd} v(xmacro.xcol11.xcell4_qb)=0 v(xmacro.xcol11.xcell5_q)={vdd} v(xmacro.xcol11.xcell5_qb)=0 v(xmacro.xcol11.xcell6_q)={vdd} v(xmacro.xcol11.xcell6_qb)=0 v(xmacro.xcol11.xcell7_q)=0 v(xmacro.xcol11.xcell7_qb)={vdd} v(xmacro.xcol11.xcell8_q)=0 v(xmacro.xcol11.xcell8_qb)={vdd} v(xmacro.xcol11.xcell9_q)={vdd} v(xmacro.xcol11.xcell9_qb)=0 v(xmacro.xcol11.xcell10_q)=0 v(xmacro.xcol11.xcell10_qb)={vdd} v(xmacro.xcol11.xcell11_q)=0 v(xmacro.xcol11.xcell11_qb)={vdd} v(xmacro.xcol11.xcell12_q)=0 v(xmacro.xcol11.xcell12_qb)={vdd} v(xmacro.xcol11.xcell13_q)={vdd} v(xmacro.xcol11.xcell13_qb)=0 v(xmacro.xcol11.xcell14_q)={vdd} v(xmacro.xcol11.xcell14_qb)=0 v(xmacro.xcol11.xcell15_q)={vdd} v(xmacro.xcol11.xcell15_qb)=0
.ic v(xmacro.xcol12.xcell0_q)={vdd} v(xmacro.xcol12.xcell0_qb)=0 v(xmacro.xcol12.xcell1_q)={vdd} v(xmacro.xcol12.xcell1_qb)=0 v(xmacro.xcol12.xcell2_q)=0 v(xmacro.xcol12.xcell2_qb)={vdd} v(xmacro.xcol12.xcell3_q)=0 v(xmacro.xcol12.xcell3_qb)={vdd} v(xmacro.xcol12.xcell4_q)=0 v(xmacro.xcol12.xcell4_qb)={vdd} v(xmacro.xcol12.xcell5_q)={vdd} v(xmacro.xcol12.xcell5_qb)=0 v(xmacro.xcol12.xcell6_q)=0 v(xmacro.xcol12.xcell6_qb)={vdd} v(xmacro.xcol12.xcell7_q)=0 v(xmacro.xcol12.xcell7_qb)={vdd} v(xmacro.xcol12.xcell8_q)={vdd} v(xmacro.xcol12.xcell8_qb)=0 v(xmacro.xcol12.xcell9_q)=0 v(xmacro.xcol12.xcell9_qb)={vdd} v(xmacro.xcol12.xcell10_q)=0 v(xmacro.xcol12.xcell10_qb)={vdd} v(xmacro.xcol12.xcell11_q)=0 v(xmacro.xcol12.xcell11_qb)={vdd} v(xmacro.xcol12.xcell12_q)=0 v(xmacro.xcol12.xcell12_qb)={vdd} v(xmacro.xcol12.xcell13_q)={vdd} v(xmacro.xcol12.xcell13_qb)=0 v(xmacro.xcol12.xcell14_q)={vdd} v(xmacro.xcol12.xcell14_qb)=0 v(xmacro.xcol12.xcell15_q)=0 v(xmacro.xcol12.xcell15_qb)={vdd}
.ic v(xmacro.xcol13.xcell0_q)={vdd} v(xmacro.xcol13.xcell0_qb)=0 v(xmacro.xcol13.xcell1_q)=0 v(xmacro.xcol13.xcell1_qb)={vdd} v(xmacro.xcol13.xcell2_q)=0 v(xmacro.xcol13.xcell2_qb)={vdd} v(xmacro.xcol13.xcell3_q)={vdd} v(xmacro.xcol13.xcell3_qb)=0 v(xmacro.xcol13.xcell4_q)={vdd} v(xmacro.xcol13.xcell4_qb)=0 v(xmacro.xcol13.xcell5_q)=0 v(xmacro.xcol13.xcell5_qb)={vdd} v(xmacro.xcol13.xcell6_q)=0 v(xmacro.xcol13.xcell6_qb)={vdd} v(xmacro.xcol13.xcell7_q)={vdd} v(xmacro.xcol13.xcell7_qb)=0 v(xmacro.xcol13.xcell8_q)={vdd} v(xmacro.xcol13.xcell8_qb)=0 v(xmacro.xcol13.xcell9_q)={vdd} v(xmacro.xcol13.xcell9_qb)=0 v(xmacro.xcol13.xcell10_q)=0 v(xmacro.xcol13.xcell10_qb)={vdd} v(xmacro.xcol13.xcell11_q)=0 v(xmacro.xcol13.xcell11_qb)={vdd} v(xmacro.xcol13.xcell12_q)={vdd} v(xmacro.xcol13.xcell12_qb)=0 v(xmacro.xcol13.xcell13_q)=0 v(xmacro.xcol13.xcell13_qb)={vdd} v(xmacro.xcol13.xcell14_q)=0 v(xmacro.xcol13.xcell14_qb)={vdd} v(xmacro.xcol13.xcell15_q)=0 v(xmacro.xcol13.xcell15_qb)={vdd}
.ic v(xmacro.xcol14.xcell0_q)={vdd} v(xmacro.xcol14.xcell0_qb)=0 v(xmacro.xcol14.xcell1_q)=0 v(xmacro.xcol14.xcell1_qb)={vdd} v(xmacro.xcol14.xcell2_q)={vdd} v(xmacro.xcol14.xcell2_qb)=0 v(xmacro.xcol14.xcell3_q)={vdd} v(xmacro.xcol14.xcell3_qb)=0 v(xmacro.xcol14.xcell4_q)=0 v(xmacro.xcol14.xcell4_qb)={vdd} v(xmacro.xcol14.xcell5_q)=0 v(xmacro.xcol14.xcell5_qb)={vdd} v(xmacro.xcol14.xcell6_q)=0 v(xmacro.xcol14.xcell6_qb)={vdd} v(xmacro.xcol14.xcell7_q)=0 v(xmacro.xcol14.xcell7_qb)={vdd} v(xmacro.xcol14.xcell8_q)={vdd} v(xmacro.xcol14.xcell8_qb)=0 v(xmacro.xcol14.xcell9_q)=0 v(xmacro.xcol14.xcell9_qb)={vdd} v(xmacro.xcol14.xcell10_q)=0 v(xmacro.xcol14.xcell10_qb)={vdd} v(xmacro.xcol14.xcell11_q)={vdd} v(xmacro.xcol14.xcell11_qb)=0 v(xmacro.xcol14.xcell12_q)={vdd} v(xmacro.xcol14.xcell12_qb)=0 v(xmacro.xcol14.xcell13_q)={vdd} v(xmacro.xcol14.xcell13_qb)=0 v(xmacro.xcol14.xcell14_q)={vdd} v(xmacro.xcol14.xcell14_qb)=0 v(xmacro.xcol14.xcell15_q)=0 v(xmacro.xcol14.xcell15_qb)={vdd}
.ic v(xmacro.xcol15.xcell0_q)={vdd} v(xmacro.xcol15.xcell0_qb)=0 v(xmacro.xcol15.xcell1_q)={vdd} v(xmacro.xcol15.xcell1_qb)=0 v(xmacro.xcol15.xcell2_q)={vdd} v(xmacro.xcol15.xcell2_qb)=0 v(xmacro.xcol15.xcell3_q)=0 v(xmacro.xcol15.xcell3_qb)={vdd} v(xmacro.xcol15.xcell4_q)={vdd} v(xmacro.xcol15.xcell4_qb)=0 v(xmacro.xcol15.xcell5_q)={vdd} v(xmacro.xcol15.xcell5_qb)=0 v(xmacro.xcol15.xcell6_q)=0 v(xmacro.xcol15.xcell6_qb)={vdd} v(xmacro.xcol15.xcell7_q)=0 v(xmacro.xcol15.xcell7_qb)={vdd} v(xmacro.xcol15.xcell8_q)={vdd} v(xmacro.xcol15.xcell8_qb)=0 v(xmacro.xcol15.xcell9_q)=0 v(xmacro.xcol15.xcell9_qb)={vdd} v(xmacro.xcol15.xcell10_q)=0 v(xmacro.xcol15.xcell10_qb)={vdd} v(xmacro.xcol15.xcell11_q)=0 v(xmacro.xcol15.xcell11_qb)={vdd} v(xmacro.xcol15.xcell12_q)=0 v(xmacro.xcol15.xcell12_qb)={vdd} v(xmacro.xcol15.xcell13_q)={vdd} v(xmacro.xcol15.xcell13_qb)=0 v(xmacro.xcol15.xcell14_q)={vdd} v(xmacro.xcol15.xcell14_qb)=0 v(xmacro.xcol15.xcell15_q)={vdd} v(xmacro.xcol15.xcell15_qb)=0
.ic v(xmacro.xout0.qi)={vdd} v(xmacro.xout0.qb)=0 v(xmacro.xout1.qi)=0 v(xmacro.xout1.qb)={vdd} v(xmacro.xout2.qi)={vdd} v(xmacro.xout2.qb)=0 v(xmacro.xout3.qi)={vdd} v(xmacro.xout3.qb)=0 v(xmacro.xout4.qi)=0 v(xmacro.xout4.qb)={vdd} v(xmacro.xout5.qi)=0 v(xmacro.xout5.qb)={vdd} v(xmacro.xout6.qi)={vdd} v(xmacro.xout6.qb)=0 v(xmacro.xout7.qi)=0 v(xmacro.xout7.qb)={vdd} v(xmacro.xout8.qi)=0 v(xmacro.xout8.qb)={vdd} v(xmacro.xout9.qi)=0 v(xmacro.xout9.qb)={vdd} v(xmacro.xout10.qi)={vdd} v(xmacro.xout10.qb)=0 v(xmacro.xout11.qi)=0 v(xmacro.xout11.qb)={vdd} v(xmacro.xout12.qi)={vdd} v(xmacro.xout12.qb)=0 v(xmacro.xout13.qi)={vdd} v(xmacro.xout13.qb)=0 v(xmacro.xout14.qi)=0 v(xmacro.xout14.qb)={vdd} v(xmacro.xout15.qi)=0 v(xmacro.xout15.qb)={vdd}

* KLU gets the first wake at ss, -40 C through at the default tolerance,
* where Sparse stalls as the periphery and array rails come up together.
.option klu

* time points through the timed reads
vmark mark 0 pwl(270.450n 0 270.460n 0 270.470n 0 270.480n 0 270.490n 0 270.500n 0 270.510n 0 270.520n 0 270.530n 0 270.540n 0 270.550n 0 270.560n 0 270.570n 0 270.580n 0 270.590n 0 270.600n 0 270.610n 0 270.620n 0 270.630n 0 270.640n 0 270.650n 0 270.660n 0 270.670n 0 270.680n 0 270.690n 0 270.700n 0 270.710n 0 270.720n 0 270.730n 0 270.740n 0 270.750n 0 270.760n 0 270.770n 0 270.780n 0 270.790n 0 270.800n 0 270.810n 0 270.820n 0 270.830n 0 270.840n 0 270.850n 0 270.860n 0 270.870n 0 270.880n 0 270.890n 0 270.900n 0 270.910n 0 270.920n 0 270.930n 0 270.940n 0 270.950n 0 270.960n 0 270.970n 0 270.980n 0 270.990n 0 271.000n 0 271.010n 0 271.020n 0 271.030n 0 271.040n 0 271.050n 0 271.060n 0 271.070n 0 271.080n 0 271.090n 0 271.100n 0 271.110n 0 271.120n 0 271.130n 0 271.140n 0 271.150n 0 271.160n 0 271.170n 0 271.180n 0 271.190n 0 271.200n 0 271.210n 0 271.220n 0 271.230n 0 271.240n 0 271.250n 0 271.260n 0 271.270n 0 271.280n 0 271.290n 0 271.300n 0 271.310n 0 271.320n 0 271.330n 0 271.340n 0 271.350n 0 271.360n 0 271.370n 0 271.380n 0 271.390n 0 271.400n 0 271.410n 0 271.420n 0 271.430n 0 271.440n 0 271.450n 0 271.460n 0 271.470n 0 271.480n 0 271.490n 0 271.500n 0 271.510n 0 271.520n 0 271.530n 0 271.540n 0 271.550n 0 271.560n 0 271.570n 0 271.580n 0 271.590n 0 271.600n 0 271.610n 0 271.620n 0 271.630n 0 271.640n 0 271.650n 0 271.660n 0 271.670n 0 271.680n 0 271.690n 0 271.700n 0 271.710n 0 271.720n 0 271.730n 0 271.740n 0 271.750n 0 290.450n 0 290.460n 0 290.470n 0 290.480n 0 290.490n 0 290.500n 0 290.510n 0 290.520n 0 290.530n 0 290.540n 0 290.550n 0 290.560n 0 290.570n 0 290.580n 0 290.590n 0 290.600n 0 290.610n 0 290.620n 0 290.630n 0 290.640n 0 290.650n 0 290.660n 0 290.670n 0 290.680n 0 290.690n 0 290.700n 0 290.710n 0 290.720n 0 290.730n 0 290.740n 0 290.750n 0 290.760n 0 290.770n 0 290.780n 0 290.790n 0 290.800n 0 290.810n 0 290.820n 0 290.830n 0 290.840n 0 290.850n 0 290.860n 0 290.870n 0 290.880n 0 290.890n 0 290.900n 0 290.910n 0 290.920n 0 290.930n 0 290.940n 0 290.950n 0 290.960n 0 290.970n 0 290.980n 0 290.990n 0 291.000n 0 291.010n 0 291.020n 0 291.030n 0 291.040n 0 291.050n 0 291.060n 0 291.070n 0 291.080n 0 291.090n 0 291.100n 0 291.110n 0 291.120n 0 291.130n 0 291.140n 0 291.150n 0 291.160n 0 291.170n 0 291.180n 0 291.190n 0 291.200n 0 291.210n 0 291.220n 0 291.230n 0 291.240n 0 291.250n 0 291.260n 0 291.270n 0 291.280n 0 291.290n 0 291.300n 0 291.310n 0 291.320n 0 291.330n 0 291.340n 0 291.350n 0 291.360n 0 291.370n 0 291.380n 0 291.390n 0 291.400n 0 291.410n 0 291.420n 0 291.430n 0 291.440n 0 291.450n 0 291.460n 0 291.470n 0 291.480n 0 291.490n 0 291.500n 0 291.510n 0 291.520n 0 291.530n 0 291.540n 0 291.550n 0 291.560n 0 291.570n 0 291.580n 0 291.590n 0 291.600n 0 291.610n 0 291.620n 0 291.630n 0 291.640n 0 291.650n 0 291.660n 0 291.670n 0 291.680n 0 291.690n 0 291.700n 0 291.710n 0 291.720n 0 291.730n 0 291.740n 0 291.750n 0)
rmark mark 0 1meg

.control
set num_threads=1
save vbench clk xmacro.sae xmacro.wl15 xmacro.vdda xmacro.vddp xmacro.bl0 xmacro.blb0 xmacro.bl1 xmacro.blb1 xmacro.bl2 xmacro.blb2 xmacro.bl3 xmacro.blb3 xmacro.bl4 xmacro.blb4 xmacro.bl5 xmacro.blb5 xmacro.bl6 xmacro.blb6 xmacro.bl7 xmacro.blb7 xmacro.bl8 xmacro.blb8 xmacro.bl9 xmacro.blb9 xmacro.bl10 xmacro.blb10 xmacro.bl11 xmacro.blb11 xmacro.bl12 xmacro.blb12 xmacro.bl13 xmacro.blb13 xmacro.bl14 xmacro.blb14 xmacro.bl15 xmacro.blb15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 0.1n 310.0n 0 1n uic
let half = vecmax(v(vbench)) / 2
let start_level = 0.02 * vecmax(v(vbench))
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let difference{$bit} = v(xmacro.bl{$bit}) - v(xmacro.blb{$bit})
end

* timed read 1, row 15
meas tran wordline_half1 when v(xmacro.wl15)=half rise=1 td=270.0n
meas tran wordline_start1 when v(xmacro.wl15)=start_level rise=1 td=270.0n
meas tran sae_half1 when v(xmacro.sae)=half rise=1 td=270.0n
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran split1_{$bit} find difference{$bit} at=sae_half1
end
meas tran vdda_read find v(xmacro.vdda) at=sae_half1
meas tran vddp_least min v(xmacro.vddp) from=wordline_start1 to=sae_half1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran start_bl{$bit} find v(xmacro.bl{$bit}) at=wordline_start1
  meas tran start_blb{$bit} find v(xmacro.blb{$bit}) at=wordline_start1
end

* timed read 2, row 15
meas tran wordline_half2 when v(xmacro.wl15)=half rise=1 td=290.0n
meas tran wordline_start2 when v(xmacro.wl15)=start_level rise=1 td=290.0n
meas tran sae_half2 when v(xmacro.sae)=half rise=1 td=290.0n
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran split2_{$bit} find difference{$bit} at=sae_half2
end

compose expected_words values 34995 34995 34995
let read_number = 0
let bit_errors = 0
foreach strobe 269.0n 289.0n 309.0n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q{$bit}) at={$strobe}
    let expected = floor(expected_words[read_number] / 2^{$bit}) - 2 * floor(expected_words[read_number] / 2^({$bit} + 1))
    let bit_errors = bit_errors + ((level gt half) ne expected)
  end
  let read_number = read_number + 1
end
print bit_errors
wrdata wordline.txt v(xmacro.wl15)
.endc
.end
