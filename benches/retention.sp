Napwell retention current with CLK stopped
* Typed out by benches/make_macro_benches.py; edit the script, not this file.

.include $ROOT/circuits/napwell_column.spice
.include $ROOT/circuits/napwell_sram.spice

* supplies: the macro's own and the host's
vmacro vddm 0 {vdd}
vbench vbench 0 {vdd}

* macro
xmacro vddm 0 clk rst_n sleep ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready napwell_sram

* host stimulus through kit buffers
vclk clk_h 0 pwl(0 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd} 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd} 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd} 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd} 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 270.00n 0 270.10n {vdd} 280.00n {vdd} 280.10n 0 290.00n 0 290.10n {vdd} 300.00n {vdd} 300.10n 0 310.00n 0 310.10n {vdd} 320.00n {vdd} 320.10n 0 330.00n 0 330.10n {vdd} 340.00n {vdd} 340.10n 0 350.00n 0 350.10n {vdd} 360.00n {vdd} 360.10n 0 370.00n 0 370.10n {vdd} 380.00n {vdd} 380.10n 0 390.00n 0 390.10n {vdd} 400.00n {vdd} 400.10n 0 410.00n 0 410.10n {vdd} 420.00n {vdd} 420.10n 0 430.00n 0 430.10n {vdd} 440.00n {vdd} 440.10n 0 450.00n 0 450.10n {vdd} 460.00n {vdd} 460.10n 0 470.00n 0 470.10n {vdd} 480.00n {vdd} 480.10n 0 490.00n 0 490.10n {vdd} 500.00n {vdd} 500.10n 0 510.00n 0 510.10n {vdd} 520.00n {vdd} 520.10n 0 530.00n 0 530.10n {vdd} 540.00n {vdd} 540.10n 0 550.00n 0 550.10n {vdd} 560.00n {vdd} 560.10n 0 570.00n 0 570.10n {vdd} 580.00n {vdd} 580.10n 0 590.00n 0 590.10n {vdd} 600.00n {vdd} 600.10n 0 610.00n 0 610.10n {vdd} 620.00n {vdd} 620.10n 0 630.00n 0 630.10n {vdd} 640.00n {vdd} 640.10n 0 650.00n 0 650.10n {vdd} 660.00n {vdd} 660.10n 0 670.00n 0 670.10n {vdd} 680.00n {vdd} 680.10n 0 20710.00n 0 20710.10n {vdd} 20720.00n {vdd} 20720.10n 0 20730.00n 0 20730.10n {vdd} 20740.00n {vdd} 20740.10n 0 20750.00n 0 20750.10n {vdd} 20760.00n {vdd} 20760.10n 0 20770.00n 0 20770.10n {vdd} 20780.00n {vdd} 20780.10n 0 20790.00n 0 20790.10n {vdd} 20800.00n {vdd} 20800.10n 0 20810.00n 0 20810.10n {vdd} 20820.00n {vdd} 20820.10n 0)
xbuf_clk clk clk_h vbench 0 sg13g2_buf_4
vrst_n rst_n_h 0 pwl(0.00n 0 130.50n 0 130.60n {vdd})
xbuf_rst_n rst_n rst_n_h vbench 0 sg13g2_buf_1
vsleep sleep_h 0 pwl(0.00n 0 590.50n 0 590.60n {vdd} 20710.50n {vdd} 20710.60n 0 20730.50n 0 20730.60n {vdd})
xbuf_sleep sleep sleep_h vbench 0 sg13g2_buf_1
vce ce_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 570.50n {vdd} 570.60n 0 570.50n 0 570.60n {vdd})
xbuf_ce ce ce_h vbench 0 sg13g2_buf_1
vwe we_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd})
xbuf_we we we_h vbench 0 sg13g2_buf_1
va0 a0_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_a0 a0 a0_h vbench 0 sg13g2_buf_1
va1 a1_h 0 pwl(0.00n 0 310.50n 0 310.60n {vdd} 350.50n {vdd} 350.60n 0 390.50n 0 390.60n {vdd} 430.50n {vdd} 430.60n 0 470.50n 0 470.60n {vdd} 510.50n {vdd} 510.60n 0 550.50n 0 550.60n {vdd})
xbuf_a1 a1 a1_h vbench 0 sg13g2_buf_1
va2 a2_h 0 pwl(0.00n 0 350.50n 0 350.60n {vdd} 430.50n {vdd} 430.60n 0 510.50n 0 510.60n {vdd})
xbuf_a2 a2 a2_h vbench 0 sg13g2_buf_1
va3 a3_h 0 pwl(0.00n 0 430.50n 0 430.60n {vdd})
xbuf_a3 a3 a3_h vbench 0 sg13g2_buf_1
vd0 d0_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d0 d0 d0_h vbench 0 sg13g2_buf_1
vd1 d1_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d1 d1 d1_h vbench 0 sg13g2_buf_1
vd2 d2_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d2 d2 d2_h vbench 0 sg13g2_buf_1
vd3 d3_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d3 d3 d3_h vbench 0 sg13g2_buf_1
vd4 d4_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d4 d4 d4_h vbench 0 sg13g2_buf_1
vd5 d5_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d5 d5 d5_h vbench 0 sg13g2_buf_1
vd6 d6_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d6 d6 d6_h vbench 0 sg13g2_buf_1
vd7 d7_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d7 d7 d7_h vbench 0 sg13g2_buf_1
vd8 d8_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d8 d8 d8_h vbench 0 sg13g2_buf_1
vd9 d9_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d9 d9 d9_h vbench 0 sg13g2_buf_1
vd10 d10_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d10 d10 d10_h vbench 0 sg13g2_buf_1
vd11 d11_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d11 d11 d11_h vbench 0 sg13g2_buf_1
vd12 d12_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d12 d12 d12_h vbench 0 sg13g2_buf_1
vd13 d13_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
xbuf_d13 d13 d13_h vbench 0 sg13g2_buf_1
vd14 d14_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0)
xbuf_d14 d14 d14_h vbench 0 sg13g2_buf_1
vd15 d15_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd})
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
save vbench vmacro#branch xmacro.vdda xmacro.vddp @n.xmacro.xswitch.xhead_a.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xclamp.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xhead_p.nsg13_lv_pmos[ids]
tran 1n 40840.0n 0 20n uic

* the wake between the windows must bring VDDP up, or the second entry is no test
meas tran rewake_vddp_peak max v(xmacro.vddp) from=20680.0n to=20820.0n

* entry window, the last 1000 ns of the settling time
meas tran entry_vdda_start find v(xmacro.vdda) at=19680.0n
meas tran entry_vdda_end find v(xmacro.vdda) at=20680.0n
meas tran entry_vddp_start find v(xmacro.vddp) at=19680.0n
meas tran entry_vddp_end find v(xmacro.vddp) at=20680.0n
let entry_vdda_slope = abs(entry_vdda_end - entry_vdda_start) / 1.000 * 1e3
let entry_vddp_slope = abs(entry_vddp_end - entry_vddp_start) / 1.000 * 1e3
meas tran entry_supply avg vmacro#branch from=19680.0n to=20680.0n
let entry_current_ua = -entry_supply * 1e6
meas tran entry_head_a avg @n.xmacro.xswitch.xhead_a.nsg13_lv_pmos[ids] from=19680.0n to=20680.0n
meas tran entry_clamp avg @n.xmacro.xswitch.xclamp.nsg13_lv_pmos[ids] from=19680.0n to=20680.0n
meas tran entry_head_p avg @n.xmacro.xswitch.xhead_p.nsg13_lv_pmos[ids] from=19680.0n to=20680.0n
let entry_array_ua = (abs(entry_head_a) + abs(entry_clamp)) * 1e6
let entry_periphery_ua = abs(entry_head_p) * 1e6
let entry_always_on_ua = entry_current_ua - entry_array_ua - entry_periphery_ua
print entry_current_ua entry_array_ua entry_periphery_ua entry_always_on_ua
print entry_vdda_end entry_vdda_slope entry_vddp_slope

* rewake window, the last 1000 ns of the settling time
meas tran rewake_vdda_start find v(xmacro.vdda) at=39820.0n
meas tran rewake_vdda_end find v(xmacro.vdda) at=40820.0n
meas tran rewake_vddp_start find v(xmacro.vddp) at=39820.0n
meas tran rewake_vddp_end find v(xmacro.vddp) at=40820.0n
let rewake_vdda_slope = abs(rewake_vdda_end - rewake_vdda_start) / 1.000 * 1e3
let rewake_vddp_slope = abs(rewake_vddp_end - rewake_vddp_start) / 1.000 * 1e3
meas tran rewake_supply avg vmacro#branch from=39820.0n to=40820.0n
let rewake_current_ua = -rewake_supply * 1e6
meas tran rewake_head_a avg @n.xmacro.xswitch.xhead_a.nsg13_lv_pmos[ids] from=39820.0n to=40820.0n
meas tran rewake_clamp avg @n.xmacro.xswitch.xclamp.nsg13_lv_pmos[ids] from=39820.0n to=40820.0n
meas tran rewake_head_p avg @n.xmacro.xswitch.xhead_p.nsg13_lv_pmos[ids] from=39820.0n to=40820.0n
let rewake_array_ua = (abs(rewake_head_a) + abs(rewake_clamp)) * 1e6
let rewake_periphery_ua = abs(rewake_head_p) * 1e6
let rewake_always_on_ua = rewake_current_ua - rewake_array_ua - rewake_periphery_ua
print rewake_current_ua rewake_array_ua rewake_periphery_ua rewake_always_on_ua
print rewake_vdda_end rewake_vdda_slope rewake_vddp_slope

* Rails still moving at the end of a window means the bench never reached
* retention, so no current is printed and the row fails.
let settled = (entry_vdda_slope lt 1) * (entry_vddp_slope lt 1) * (rewake_vdda_slope lt 1) * (rewake_vddp_slope lt 1)
let woke = rewake_vddp_peak gt vecmax(v(vbench)) / 2
if settled * woke gt 0.5
  let retention_current_ua = entry_current_ua
  if rewake_current_ua gt entry_current_ua
    let retention_current_ua = rewake_current_ua
  end
  let array_ua = rewake_array_ua
  let periphery_ua = rewake_periphery_ua
  let always_on_ua = rewake_always_on_ua
  let vdda_retention_v = rewake_vdda_end
  print retention_current_ua array_ua periphery_ua always_on_ua vdda_retention_v
else
  echo error: VDDA or VDDP still moving by 1 mV/us or more, or no wake between the entries
end
.endc
.end
