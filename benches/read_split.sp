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

* supply charge meter: the charge delivered is 1 - v(meter), in coulombs
fmeter 0 meter vmacro 1
cmeter meter 0 1
.ic v(meter)=1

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

* time points through each read's wordline and SAE
vmark mark 0 pwl(330.450n 0 330.470n 0 330.490n 0 330.510n 0 330.530n 0 330.550n 0 330.570n 0 330.590n 0 330.610n 0 330.630n 0 330.650n 0 330.670n 0 330.690n 0 330.710n 0 330.730n 0 330.750n 0 330.770n 0 330.790n 0 330.810n 0 330.830n 0 330.850n 0 330.870n 0 330.890n 0 330.910n 0 330.930n 0 330.950n 0 330.970n 0 330.990n 0 331.010n 0 331.030n 0 331.050n 0 331.070n 0 331.090n 0 331.110n 0 331.130n 0 331.150n 0 331.170n 0 331.190n 0 331.210n 0 331.230n 0 331.250n 0 331.270n 0 331.290n 0 331.310n 0 331.330n 0 331.350n 0 331.370n 0 331.390n 0 331.410n 0 331.430n 0 331.450n 0 331.470n 0 331.490n 0 331.510n 0 331.530n 0 331.550n 0 331.570n 0 331.590n 0 331.610n 0 331.630n 0 331.650n 0 331.670n 0 331.690n 0 331.710n 0 331.730n 0 331.750n 0 350.450n 0 350.470n 0 350.490n 0 350.510n 0 350.530n 0 350.550n 0 350.570n 0 350.590n 0 350.610n 0 350.630n 0 350.650n 0 350.670n 0 350.690n 0 350.710n 0 350.730n 0 350.750n 0 350.770n 0 350.790n 0 350.810n 0 350.830n 0 350.850n 0 350.870n 0 350.890n 0 350.910n 0 350.930n 0 350.950n 0 350.970n 0 350.990n 0 351.010n 0 351.030n 0 351.050n 0 351.070n 0 351.090n 0 351.110n 0 351.130n 0 351.150n 0 351.170n 0 351.190n 0 351.210n 0 351.230n 0 351.250n 0 351.270n 0 351.290n 0 351.310n 0 351.330n 0 351.350n 0 351.370n 0 351.390n 0 351.410n 0 351.430n 0 351.450n 0 351.470n 0 351.490n 0 351.510n 0 351.530n 0 351.550n 0 351.570n 0 351.590n 0 351.610n 0 351.630n 0 351.650n 0 351.670n 0 351.690n 0 351.710n 0 351.730n 0 351.750n 0 370.450n 0 370.470n 0 370.490n 0 370.510n 0 370.530n 0 370.550n 0 370.570n 0 370.590n 0 370.610n 0 370.630n 0 370.650n 0 370.670n 0 370.690n 0 370.710n 0 370.730n 0 370.750n 0 370.770n 0 370.790n 0 370.810n 0 370.830n 0 370.850n 0 370.870n 0 370.890n 0 370.910n 0 370.930n 0 370.950n 0 370.970n 0 370.990n 0 371.010n 0 371.030n 0 371.050n 0 371.070n 0 371.090n 0 371.110n 0 371.130n 0 371.150n 0 371.170n 0 371.190n 0 371.210n 0 371.230n 0 371.250n 0 371.270n 0 371.290n 0 371.310n 0 371.330n 0 371.350n 0 371.370n 0 371.390n 0 371.410n 0 371.430n 0 371.450n 0 371.470n 0 371.490n 0 371.510n 0 371.530n 0 371.550n 0 371.570n 0 371.590n 0 371.610n 0 371.630n 0 371.650n 0 371.670n 0 371.690n 0 371.710n 0 371.730n 0 371.750n 0)
rmark mark 0 1meg

.control
set num_threads=1
save vbench vmacro#branch clk xmacro.sae xmacro.wl0 xmacro.wl15 xmacro.bl0 xmacro.blb0 xmacro.bl1 xmacro.blb1 xmacro.bl2 xmacro.blb2 xmacro.bl3 xmacro.blb3 xmacro.bl4 xmacro.blb4 xmacro.bl5 xmacro.blb5 xmacro.bl6 xmacro.blb6 xmacro.bl7 xmacro.blb7 xmacro.bl8 xmacro.blb8 xmacro.bl9 xmacro.blb9 xmacro.bl10 xmacro.blb10 xmacro.bl11 xmacro.blb11 xmacro.bl12 xmacro.blb12 xmacro.bl13 xmacro.blb13 xmacro.bl14 xmacro.blb14 xmacro.bl15 xmacro.blb15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save xmacro.sao0 xmacro.saob0 meter
tran 0.1n 391.0n 0 1n uic
let half = vecmax(v(vbench)) / 2

* Per read: the split of every column at SAE's half-supply crossing, its
* slope over the 20 ps before, the SAE margin to the 90 mV row, the lowest
* level of the high bitline while the wordline is open, the data and the
* access time. Then the least split, with the slope there, the least
* margin, the lowest high bitline and the longest access.
let split_mv = 1e3
let sae_margin_ps = 1e30
let high_bitline_least_v = 1e30
let access_ns = 0
let bit_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let difference{$bit} = v(xmacro.bl{$bit}) - v(xmacro.blb{$bit})
end

* read 1, row 0, word 21845
meas tran wordline1 when v(xmacro.wl0)=half rise=1 td=330.0n
meas tran wordline_fall1 when v(xmacro.wl0)=half fall=1 td=330.0n
meas tran sae1 when v(xmacro.sae)=half rise=1 td=330.0n
let wordline_to_sae1_ps = (sae1 - wordline1) * 1e12
let before_sae1 = sae1 - 20e-12
let word = 21845
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran split find difference{$bit} when v(xmacro.sae)=half rise=1 td=330.0n
  meas tran early find difference{$bit} at=before_sae1
  let slope = (abs(split) - abs(early)) / 20 * 1e3
  let margin = (abs(split) * 1e3 - 90) / slope
  let stored = floor(word / 2^{$bit}) - 2 * floor(word / 2^({$bit} + 1))
  if stored gt 0.5
    meas tran high min v(xmacro.bl{$bit}) from=wordline1 to=wordline_fall1
  else
    meas tran high min v(xmacro.blb{$bit}) from=wordline1 to=wordline_fall1
  end
  meas tran data find v(q{$bit}) at=349.0n
  let bit_errors = bit_errors + ((data gt half) ne stored)
  if abs(split) lt split_mv
    let split_mv = abs(split)
    let split_slope_mv_per_ps = slope
  end
  let sae_margin_ps = min(sae_margin_ps, margin)
  let high_bitline_least_v = min(high_bitline_least_v, high)
end

* read 2, row 15, word 43690
meas tran wordline2 when v(xmacro.wl15)=half rise=1 td=350.0n
meas tran wordline_fall2 when v(xmacro.wl15)=half fall=1 td=350.0n
meas tran sae2 when v(xmacro.sae)=half rise=1 td=350.0n
let wordline_to_sae2_ps = (sae2 - wordline2) * 1e12
let before_sae2 = sae2 - 20e-12
let word = 43690
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran split find difference{$bit} when v(xmacro.sae)=half rise=1 td=350.0n
  meas tran early find difference{$bit} at=before_sae2
  let slope = (abs(split) - abs(early)) / 20 * 1e3
  let margin = (abs(split) * 1e3 - 90) / slope
  let stored = floor(word / 2^{$bit}) - 2 * floor(word / 2^({$bit} + 1))
  if stored gt 0.5
    meas tran high min v(xmacro.bl{$bit}) from=wordline2 to=wordline_fall2
  else
    meas tran high min v(xmacro.blb{$bit}) from=wordline2 to=wordline_fall2
  end
  meas tran data find v(q{$bit}) at=369.0n
  let bit_errors = bit_errors + ((data gt half) ne stored)
  if abs(split) lt split_mv
    let split_mv = abs(split)
    let split_slope_mv_per_ps = slope
  end
  let sae_margin_ps = min(sae_margin_ps, margin)
  let high_bitline_least_v = min(high_bitline_least_v, high)
end

* read 3, row 0, word 21845
meas tran wordline3 when v(xmacro.wl0)=half rise=1 td=370.0n
meas tran wordline_fall3 when v(xmacro.wl0)=half fall=1 td=370.0n
meas tran sae3 when v(xmacro.sae)=half rise=1 td=370.0n
let wordline_to_sae3_ps = (sae3 - wordline3) * 1e12
let before_sae3 = sae3 - 20e-12
let word = 21845
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran split find difference{$bit} when v(xmacro.sae)=half rise=1 td=370.0n
  meas tran early find difference{$bit} at=before_sae3
  let slope = (abs(split) - abs(early)) / 20 * 1e3
  let margin = (abs(split) * 1e3 - 90) / slope
  let stored = floor(word / 2^{$bit}) - 2 * floor(word / 2^({$bit} + 1))
  if stored gt 0.5
    meas tran high min v(xmacro.bl{$bit}) from=wordline3 to=wordline_fall3
  else
    meas tran high min v(xmacro.blb{$bit}) from=wordline3 to=wordline_fall3
  end
  meas tran data find v(q{$bit}) at=389.0n
  let bit_errors = bit_errors + ((data gt half) ne stored)
  if abs(split) lt split_mv
    let split_mv = abs(split)
    let split_slope_mv_per_ps = slope
  end
  let sae_margin_ps = min(sae_margin_ps, margin)
  let high_bitline_least_v = min(high_bitline_least_v, high)
end

* access time, the second and third reads flip every Q bit
if bit_errors lt 0.5
  meas tran clock2 when v(clk)=half rise=1 td=349.0n
  let access2_last = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran crossing when v(q{$bit})=half cross=1 td=350.00n
    let access2_last = max(access2_last, crossing)
  end
  let access_ns = max(access_ns, (access2_last - clock2) * 1e9)
  meas tran clock3 when v(clk)=half rise=1 td=369.0n
  let access3_last = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran crossing when v(q{$bit})=half cross=1 td=370.00n
    let access3_last = max(access3_last, crossing)
  end
  let access_ns = max(access_ns, (access3_last - clock3) * 1e9)
  print access_ns
else
  echo read_split: reads came out wrong, so no access time
end
let split_mv = split_mv * 1e3

* supply current of the three reads
let delivered = 1 - v(meter)
meas tran read_current_ua_from find delivered at=330.0n
meas tran read_current_ua_to find delivered at=390.0n
let read_current_ua = (read_current_ua_to - read_current_ua_from) / 60.0e-9 * 1e6
print split_mv wordline_to_sae1_ps wordline_to_sae2_ps wordline_to_sae3_ps bit_errors
print split_slope_mv_per_ps sae_margin_ps high_bitline_least_v read_current_ua
.endc
.end
