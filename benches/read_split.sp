Napwell bitline split at sense enable
* Typed out by benches/make_macro_benches.py; edit the script, not this file.

.include $ROOT/circuits/napwell_column.spice
.include $ROOT/circuits/napwell_sram.spice

* supplies: the macro's own and the host's
vmacro vddm 0 {vdd}
vbench vbench 0 {vdd}

* macro
xmacro vddm 0 clk rst_n sleep ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready napwell_sram

* host stimulus through kit buffers
vclk clk_h 0 pwl(0 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd} 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd} 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd} 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd} 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 270.00n 0 270.10n {vdd} 280.00n {vdd} 280.10n 0 290.00n 0 290.10n {vdd} 300.00n {vdd} 300.10n 0 310.00n 0 310.10n {vdd} 320.00n {vdd} 320.10n 0 330.00n 0 330.10n {vdd} 340.00n {vdd} 340.10n 0 350.00n 0 350.10n {vdd} 360.00n {vdd} 360.10n 0 370.00n 0 370.10n {vdd} 380.00n {vdd} 380.10n 0 390.00n 0 390.10n {vdd} 400.00n {vdd} 400.10n 0)
xbuf_clk clk clk_h vbench 0 sg13g2_buf_4
vrst_n rst_n_h 0 pwl(0.00n 0 130.50n 0 130.60n {vdd})
xbuf_rst_n rst_n rst_n_h vbench 0 sg13g2_buf_1
vsleep sleep_h 0 pwl(0.00n 0)
xbuf_sleep sleep sleep_h vbench 0 sg13g2_buf_1
vce ce_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 370.50n {vdd} 370.60n 0)
xbuf_ce ce ce_h vbench 0 sg13g2_buf_1
vwe we_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 310.50n {vdd} 310.60n 0)
xbuf_we we we_h vbench 0 sg13g2_buf_1
va0 a0_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0)
xbuf_a0 a0 a0_h vbench 0 sg13g2_buf_1
va1 a1_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0)
xbuf_a1 a1 a1_h vbench 0 sg13g2_buf_1
va2 a2_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0)
xbuf_a2 a2 a2_h vbench 0 sg13g2_buf_1
va3 a3_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0)
xbuf_a3 a3 a3_h vbench 0 sg13g2_buf_1
vd0 d0_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d0 d0 d0_h vbench 0 sg13g2_buf_1
vd1 d1_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d1 d1 d1_h vbench 0 sg13g2_buf_1
vd2 d2_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d2 d2 d2_h vbench 0 sg13g2_buf_1
vd3 d3_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d3 d3 d3_h vbench 0 sg13g2_buf_1
vd4 d4_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d4 d4 d4_h vbench 0 sg13g2_buf_1
vd5 d5_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d5 d5 d5_h vbench 0 sg13g2_buf_1
vd6 d6_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d6 d6 d6_h vbench 0 sg13g2_buf_1
vd7 d7_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d7 d7 d7_h vbench 0 sg13g2_buf_1
vd8 d8_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d8 d8 d8_h vbench 0 sg13g2_buf_1
vd9 d9_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d9 d9 d9_h vbench 0 sg13g2_buf_1
vd10 d10_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d10 d10 d10_h vbench 0 sg13g2_buf_1
vd11 d11_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d11 d11 d11_h vbench 0 sg13g2_buf_1
vd12 d12_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d12 d12 d12_h vbench 0 sg13g2_buf_1
vd13 d13_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
xbuf_d13 d13 d13_h vbench 0 sg13g2_buf_1
vd14 d14_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0)
xbuf_d14 d14 d14_h vbench 0 sg13g2_buf_1
vd15 d15_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd})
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

.control
set num_threads=1
save vbench clk xmacro.sae xmacro.wl0 xmacro.wl15 xmacro.bl0 xmacro.blb0 xmacro.bl1 xmacro.blb1 xmacro.bl2 xmacro.blb2 xmacro.bl3 xmacro.blb3 xmacro.bl4 xmacro.blb4 xmacro.bl5 xmacro.blb5 xmacro.bl6 xmacro.blb6 xmacro.bl7 xmacro.blb7 xmacro.bl8 xmacro.blb8 xmacro.bl9 xmacro.blb9 xmacro.bl10 xmacro.blb10 xmacro.bl11 xmacro.blb11 xmacro.bl12 xmacro.blb12 xmacro.bl13 xmacro.blb13 xmacro.bl14 xmacro.blb14 xmacro.bl15 xmacro.blb15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
* A 1 ns step limit here: with SAE fired from WLEN (the planted fault) the
* periphery's first power-up stalled the step at ss, -40 C with 2 ns.
tran 0.1n 390.0n 0 1n uic
let half = vecmax(v(vbench)) / 2

* split of every column at SAE's half-supply crossing
let difference0 = v(xmacro.bl0) - v(xmacro.blb0)
let difference1 = v(xmacro.bl1) - v(xmacro.blb1)
let difference2 = v(xmacro.bl2) - v(xmacro.blb2)
let difference3 = v(xmacro.bl3) - v(xmacro.blb3)
let difference4 = v(xmacro.bl4) - v(xmacro.blb4)
let difference5 = v(xmacro.bl5) - v(xmacro.blb5)
let difference6 = v(xmacro.bl6) - v(xmacro.blb6)
let difference7 = v(xmacro.bl7) - v(xmacro.blb7)
let difference8 = v(xmacro.bl8) - v(xmacro.blb8)
let difference9 = v(xmacro.bl9) - v(xmacro.blb9)
let difference10 = v(xmacro.bl10) - v(xmacro.blb10)
let difference11 = v(xmacro.bl11) - v(xmacro.blb11)
let difference12 = v(xmacro.bl12) - v(xmacro.blb12)
let difference13 = v(xmacro.bl13) - v(xmacro.blb13)
let difference14 = v(xmacro.bl14) - v(xmacro.blb14)
let difference15 = v(xmacro.bl15) - v(xmacro.blb15)

* read 1, row 0
meas tran wordline1 when v(xmacro.wl0)=half rise=1 td=330.0n
meas tran sae1 when v(xmacro.sae)=half rise=1 td=330.0n
let wordline_to_sae1_ps = (sae1 - wordline1) * 1e12
meas tran split1_0 find difference0 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_1 find difference1 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_2 find difference2 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_3 find difference3 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_4 find difference4 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_5 find difference5 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_6 find difference6 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_7 find difference7 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_8 find difference8 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_9 find difference9 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_10 find difference10 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_11 find difference11 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_12 find difference12 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_13 find difference13 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_14 find difference14 when v(xmacro.sae)=half rise=1 td=330.0n
meas tran split1_15 find difference15 when v(xmacro.sae)=half rise=1 td=330.0n
let read1_errors = 0
meas tran data1_0 find v(q0) at=349.0n
let read1_errors = read1_errors + (data1_0 lt half)
meas tran data1_1 find v(q1) at=349.0n
let read1_errors = read1_errors + (data1_1 gt half)
meas tran data1_2 find v(q2) at=349.0n
let read1_errors = read1_errors + (data1_2 lt half)
meas tran data1_3 find v(q3) at=349.0n
let read1_errors = read1_errors + (data1_3 gt half)
meas tran data1_4 find v(q4) at=349.0n
let read1_errors = read1_errors + (data1_4 lt half)
meas tran data1_5 find v(q5) at=349.0n
let read1_errors = read1_errors + (data1_5 gt half)
meas tran data1_6 find v(q6) at=349.0n
let read1_errors = read1_errors + (data1_6 lt half)
meas tran data1_7 find v(q7) at=349.0n
let read1_errors = read1_errors + (data1_7 gt half)
meas tran data1_8 find v(q8) at=349.0n
let read1_errors = read1_errors + (data1_8 lt half)
meas tran data1_9 find v(q9) at=349.0n
let read1_errors = read1_errors + (data1_9 gt half)
meas tran data1_10 find v(q10) at=349.0n
let read1_errors = read1_errors + (data1_10 lt half)
meas tran data1_11 find v(q11) at=349.0n
let read1_errors = read1_errors + (data1_11 gt half)
meas tran data1_12 find v(q12) at=349.0n
let read1_errors = read1_errors + (data1_12 lt half)
meas tran data1_13 find v(q13) at=349.0n
let read1_errors = read1_errors + (data1_13 gt half)
meas tran data1_14 find v(q14) at=349.0n
let read1_errors = read1_errors + (data1_14 lt half)
meas tran data1_15 find v(q15) at=349.0n
let read1_errors = read1_errors + (data1_15 gt half)

* read 2, row 15
meas tran wordline2 when v(xmacro.wl15)=half rise=1 td=350.0n
meas tran sae2 when v(xmacro.sae)=half rise=1 td=350.0n
let wordline_to_sae2_ps = (sae2 - wordline2) * 1e12
meas tran split2_0 find difference0 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_1 find difference1 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_2 find difference2 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_3 find difference3 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_4 find difference4 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_5 find difference5 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_6 find difference6 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_7 find difference7 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_8 find difference8 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_9 find difference9 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_10 find difference10 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_11 find difference11 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_12 find difference12 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_13 find difference13 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_14 find difference14 when v(xmacro.sae)=half rise=1 td=350.0n
meas tran split2_15 find difference15 when v(xmacro.sae)=half rise=1 td=350.0n
let read2_errors = 0
meas tran data2_0 find v(q0) at=369.0n
let read2_errors = read2_errors + (data2_0 gt half)
meas tran data2_1 find v(q1) at=369.0n
let read2_errors = read2_errors + (data2_1 lt half)
meas tran data2_2 find v(q2) at=369.0n
let read2_errors = read2_errors + (data2_2 gt half)
meas tran data2_3 find v(q3) at=369.0n
let read2_errors = read2_errors + (data2_3 lt half)
meas tran data2_4 find v(q4) at=369.0n
let read2_errors = read2_errors + (data2_4 gt half)
meas tran data2_5 find v(q5) at=369.0n
let read2_errors = read2_errors + (data2_5 lt half)
meas tran data2_6 find v(q6) at=369.0n
let read2_errors = read2_errors + (data2_6 gt half)
meas tran data2_7 find v(q7) at=369.0n
let read2_errors = read2_errors + (data2_7 lt half)
meas tran data2_8 find v(q8) at=369.0n
let read2_errors = read2_errors + (data2_8 gt half)
meas tran data2_9 find v(q9) at=369.0n
let read2_errors = read2_errors + (data2_9 lt half)
meas tran data2_10 find v(q10) at=369.0n
let read2_errors = read2_errors + (data2_10 gt half)
meas tran data2_11 find v(q11) at=369.0n
let read2_errors = read2_errors + (data2_11 lt half)
meas tran data2_12 find v(q12) at=369.0n
let read2_errors = read2_errors + (data2_12 gt half)
meas tran data2_13 find v(q13) at=369.0n
let read2_errors = read2_errors + (data2_13 lt half)
meas tran data2_14 find v(q14) at=369.0n
let read2_errors = read2_errors + (data2_14 gt half)
meas tran data2_15 find v(q15) at=369.0n
let read2_errors = read2_errors + (data2_15 lt half)
meas tran clock2 when v(clk)=half rise=1 td=349.0n
meas tran access2_q0 when v(q0)=half cross=1 td=350.00n
meas tran access2_q1 when v(q1)=half cross=1 td=350.00n
meas tran access2_q2 when v(q2)=half cross=1 td=350.00n
meas tran access2_q3 when v(q3)=half cross=1 td=350.00n
meas tran access2_q4 when v(q4)=half cross=1 td=350.00n
meas tran access2_q5 when v(q5)=half cross=1 td=350.00n
meas tran access2_q6 when v(q6)=half cross=1 td=350.00n
meas tran access2_q7 when v(q7)=half cross=1 td=350.00n
meas tran access2_q8 when v(q8)=half cross=1 td=350.00n
meas tran access2_q9 when v(q9)=half cross=1 td=350.00n
meas tran access2_q10 when v(q10)=half cross=1 td=350.00n
meas tran access2_q11 when v(q11)=half cross=1 td=350.00n
meas tran access2_q12 when v(q12)=half cross=1 td=350.00n
meas tran access2_q13 when v(q13)=half cross=1 td=350.00n
meas tran access2_q14 when v(q14)=half cross=1 td=350.00n
meas tran access2_q15 when v(q15)=half cross=1 td=350.00n
let access2_last = access2_q0
if access2_q1 gt access2_last
  let access2_last = access2_q1
end
if access2_q2 gt access2_last
  let access2_last = access2_q2
end
if access2_q3 gt access2_last
  let access2_last = access2_q3
end
if access2_q4 gt access2_last
  let access2_last = access2_q4
end
if access2_q5 gt access2_last
  let access2_last = access2_q5
end
if access2_q6 gt access2_last
  let access2_last = access2_q6
end
if access2_q7 gt access2_last
  let access2_last = access2_q7
end
if access2_q8 gt access2_last
  let access2_last = access2_q8
end
if access2_q9 gt access2_last
  let access2_last = access2_q9
end
if access2_q10 gt access2_last
  let access2_last = access2_q10
end
if access2_q11 gt access2_last
  let access2_last = access2_q11
end
if access2_q12 gt access2_last
  let access2_last = access2_q12
end
if access2_q13 gt access2_last
  let access2_last = access2_q13
end
if access2_q14 gt access2_last
  let access2_last = access2_q14
end
if access2_q15 gt access2_last
  let access2_last = access2_q15
end
let access2_ns = (access2_last - clock2) * 1e9

* read 3, row 0
meas tran wordline3 when v(xmacro.wl0)=half rise=1 td=370.0n
meas tran sae3 when v(xmacro.sae)=half rise=1 td=370.0n
let wordline_to_sae3_ps = (sae3 - wordline3) * 1e12
meas tran split3_0 find difference0 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_1 find difference1 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_2 find difference2 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_3 find difference3 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_4 find difference4 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_5 find difference5 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_6 find difference6 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_7 find difference7 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_8 find difference8 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_9 find difference9 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_10 find difference10 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_11 find difference11 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_12 find difference12 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_13 find difference13 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_14 find difference14 when v(xmacro.sae)=half rise=1 td=370.0n
meas tran split3_15 find difference15 when v(xmacro.sae)=half rise=1 td=370.0n
let read3_errors = 0
meas tran data3_0 find v(q0) at=389.0n
let read3_errors = read3_errors + (data3_0 lt half)
meas tran data3_1 find v(q1) at=389.0n
let read3_errors = read3_errors + (data3_1 gt half)
meas tran data3_2 find v(q2) at=389.0n
let read3_errors = read3_errors + (data3_2 lt half)
meas tran data3_3 find v(q3) at=389.0n
let read3_errors = read3_errors + (data3_3 gt half)
meas tran data3_4 find v(q4) at=389.0n
let read3_errors = read3_errors + (data3_4 lt half)
meas tran data3_5 find v(q5) at=389.0n
let read3_errors = read3_errors + (data3_5 gt half)
meas tran data3_6 find v(q6) at=389.0n
let read3_errors = read3_errors + (data3_6 lt half)
meas tran data3_7 find v(q7) at=389.0n
let read3_errors = read3_errors + (data3_7 gt half)
meas tran data3_8 find v(q8) at=389.0n
let read3_errors = read3_errors + (data3_8 lt half)
meas tran data3_9 find v(q9) at=389.0n
let read3_errors = read3_errors + (data3_9 gt half)
meas tran data3_10 find v(q10) at=389.0n
let read3_errors = read3_errors + (data3_10 lt half)
meas tran data3_11 find v(q11) at=389.0n
let read3_errors = read3_errors + (data3_11 gt half)
meas tran data3_12 find v(q12) at=389.0n
let read3_errors = read3_errors + (data3_12 lt half)
meas tran data3_13 find v(q13) at=389.0n
let read3_errors = read3_errors + (data3_13 gt half)
meas tran data3_14 find v(q14) at=389.0n
let read3_errors = read3_errors + (data3_14 lt half)
meas tran data3_15 find v(q15) at=389.0n
let read3_errors = read3_errors + (data3_15 gt half)
meas tran clock3 when v(clk)=half rise=1 td=369.0n
meas tran access3_q0 when v(q0)=half cross=1 td=370.00n
meas tran access3_q1 when v(q1)=half cross=1 td=370.00n
meas tran access3_q2 when v(q2)=half cross=1 td=370.00n
meas tran access3_q3 when v(q3)=half cross=1 td=370.00n
meas tran access3_q4 when v(q4)=half cross=1 td=370.00n
meas tran access3_q5 when v(q5)=half cross=1 td=370.00n
meas tran access3_q6 when v(q6)=half cross=1 td=370.00n
meas tran access3_q7 when v(q7)=half cross=1 td=370.00n
meas tran access3_q8 when v(q8)=half cross=1 td=370.00n
meas tran access3_q9 when v(q9)=half cross=1 td=370.00n
meas tran access3_q10 when v(q10)=half cross=1 td=370.00n
meas tran access3_q11 when v(q11)=half cross=1 td=370.00n
meas tran access3_q12 when v(q12)=half cross=1 td=370.00n
meas tran access3_q13 when v(q13)=half cross=1 td=370.00n
meas tran access3_q14 when v(q14)=half cross=1 td=370.00n
meas tran access3_q15 when v(q15)=half cross=1 td=370.00n
let access3_last = access3_q0
if access3_q1 gt access3_last
  let access3_last = access3_q1
end
if access3_q2 gt access3_last
  let access3_last = access3_q2
end
if access3_q3 gt access3_last
  let access3_last = access3_q3
end
if access3_q4 gt access3_last
  let access3_last = access3_q4
end
if access3_q5 gt access3_last
  let access3_last = access3_q5
end
if access3_q6 gt access3_last
  let access3_last = access3_q6
end
if access3_q7 gt access3_last
  let access3_last = access3_q7
end
if access3_q8 gt access3_last
  let access3_last = access3_q8
end
if access3_q9 gt access3_last
  let access3_last = access3_q9
end
if access3_q10 gt access3_last
  let access3_last = access3_q10
end
if access3_q11 gt access3_last
  let access3_last = access3_q11
end
if access3_q12 gt access3_last
  let access3_last = access3_q12
end
if access3_q13 gt access3_last
  let access3_last = access3_q13
end
if access3_q14 gt access3_last
  let access3_last = access3_q14
end
if access3_q15 gt access3_last
  let access3_last = access3_q15
end
let access3_ns = (access3_last - clock3) * 1e9

* least split, longest access
let split_mv = abs(split1_0)
if abs(split1_1) lt split_mv
  let split_mv = abs(split1_1)
end
if abs(split1_2) lt split_mv
  let split_mv = abs(split1_2)
end
if abs(split1_3) lt split_mv
  let split_mv = abs(split1_3)
end
if abs(split1_4) lt split_mv
  let split_mv = abs(split1_4)
end
if abs(split1_5) lt split_mv
  let split_mv = abs(split1_5)
end
if abs(split1_6) lt split_mv
  let split_mv = abs(split1_6)
end
if abs(split1_7) lt split_mv
  let split_mv = abs(split1_7)
end
if abs(split1_8) lt split_mv
  let split_mv = abs(split1_8)
end
if abs(split1_9) lt split_mv
  let split_mv = abs(split1_9)
end
if abs(split1_10) lt split_mv
  let split_mv = abs(split1_10)
end
if abs(split1_11) lt split_mv
  let split_mv = abs(split1_11)
end
if abs(split1_12) lt split_mv
  let split_mv = abs(split1_12)
end
if abs(split1_13) lt split_mv
  let split_mv = abs(split1_13)
end
if abs(split1_14) lt split_mv
  let split_mv = abs(split1_14)
end
if abs(split1_15) lt split_mv
  let split_mv = abs(split1_15)
end
if abs(split2_0) lt split_mv
  let split_mv = abs(split2_0)
end
if abs(split2_1) lt split_mv
  let split_mv = abs(split2_1)
end
if abs(split2_2) lt split_mv
  let split_mv = abs(split2_2)
end
if abs(split2_3) lt split_mv
  let split_mv = abs(split2_3)
end
if abs(split2_4) lt split_mv
  let split_mv = abs(split2_4)
end
if abs(split2_5) lt split_mv
  let split_mv = abs(split2_5)
end
if abs(split2_6) lt split_mv
  let split_mv = abs(split2_6)
end
if abs(split2_7) lt split_mv
  let split_mv = abs(split2_7)
end
if abs(split2_8) lt split_mv
  let split_mv = abs(split2_8)
end
if abs(split2_9) lt split_mv
  let split_mv = abs(split2_9)
end
if abs(split2_10) lt split_mv
  let split_mv = abs(split2_10)
end
if abs(split2_11) lt split_mv
  let split_mv = abs(split2_11)
end
if abs(split2_12) lt split_mv
  let split_mv = abs(split2_12)
end
if abs(split2_13) lt split_mv
  let split_mv = abs(split2_13)
end
if abs(split2_14) lt split_mv
  let split_mv = abs(split2_14)
end
if abs(split2_15) lt split_mv
  let split_mv = abs(split2_15)
end
if abs(split3_0) lt split_mv
  let split_mv = abs(split3_0)
end
if abs(split3_1) lt split_mv
  let split_mv = abs(split3_1)
end
if abs(split3_2) lt split_mv
  let split_mv = abs(split3_2)
end
if abs(split3_3) lt split_mv
  let split_mv = abs(split3_3)
end
if abs(split3_4) lt split_mv
  let split_mv = abs(split3_4)
end
if abs(split3_5) lt split_mv
  let split_mv = abs(split3_5)
end
if abs(split3_6) lt split_mv
  let split_mv = abs(split3_6)
end
if abs(split3_7) lt split_mv
  let split_mv = abs(split3_7)
end
if abs(split3_8) lt split_mv
  let split_mv = abs(split3_8)
end
if abs(split3_9) lt split_mv
  let split_mv = abs(split3_9)
end
if abs(split3_10) lt split_mv
  let split_mv = abs(split3_10)
end
if abs(split3_11) lt split_mv
  let split_mv = abs(split3_11)
end
if abs(split3_12) lt split_mv
  let split_mv = abs(split3_12)
end
if abs(split3_13) lt split_mv
  let split_mv = abs(split3_13)
end
if abs(split3_14) lt split_mv
  let split_mv = abs(split3_14)
end
if abs(split3_15) lt split_mv
  let split_mv = abs(split3_15)
end
let split_mv = split_mv * 1e3
let bit_errors = read1_errors + read2_errors + read3_errors
let access_ns = access2_ns
if access3_ns gt access_ns
  let access_ns = access3_ns
end
print split_mv wordline_to_sae1_ps wordline_to_sae2_ps wordline_to_sae3_ps access_ns bit_errors
.endc
.end
