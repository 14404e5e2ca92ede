Napwell macro sequence: checkerboard, inverse, retention, wake
* Typed out by benches/make_macro_benches.py; edit the script, not this file.

.include $ROOT/circuits/napwell_column.spice
.include $ROOT/circuits/napwell_sram.spice

* supplies: the macro's own and the host's
vmacro vddm 0 {vdd}
vbench vbench 0 {vdd}

* macro
xmacro vddm 0 clk rst_n sleep ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready napwell_sram

* host stimulus through kit buffers
vclk clk_h 0 pwl(0 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0 70.00n 0 70.10n {vdd} 80.00n {vdd} 80.10n 0 90.00n 0 90.10n {vdd} 100.00n {vdd} 100.10n 0 110.00n 0 110.10n {vdd} 120.00n {vdd} 120.10n 0 130.00n 0 130.10n {vdd} 140.00n {vdd} 140.10n 0 150.00n 0 150.10n {vdd} 160.00n {vdd} 160.10n 0 170.00n 0 170.10n {vdd} 180.00n {vdd} 180.10n 0 190.00n 0 190.10n {vdd} 200.00n {vdd} 200.10n 0 210.00n 0 210.10n {vdd} 220.00n {vdd} 220.10n 0 230.00n 0 230.10n {vdd} 240.00n {vdd} 240.10n 0 250.00n 0 250.10n {vdd} 260.00n {vdd} 260.10n 0 270.00n 0 270.10n {vdd} 280.00n {vdd} 280.10n 0 290.00n 0 290.10n {vdd} 300.00n {vdd} 300.10n 0 310.00n 0 310.10n {vdd} 320.00n {vdd} 320.10n 0 330.00n 0 330.10n {vdd} 340.00n {vdd} 340.10n 0 350.00n 0 350.10n {vdd} 360.00n {vdd} 360.10n 0 370.00n 0 370.10n {vdd} 380.00n {vdd} 380.10n 0 390.00n 0 390.10n {vdd} 400.00n {vdd} 400.10n 0 410.00n 0 410.10n {vdd} 420.00n {vdd} 420.10n 0 430.00n 0 430.10n {vdd} 440.00n {vdd} 440.10n 0 450.00n 0 450.10n {vdd} 460.00n {vdd} 460.10n 0 470.00n 0 470.10n {vdd} 480.00n {vdd} 480.10n 0 490.00n 0 490.10n {vdd} 500.00n {vdd} 500.10n 0 510.00n 0 510.10n {vdd} 520.00n {vdd} 520.10n 0 530.00n 0 530.10n {vdd} 540.00n {vdd} 540.10n 0 550.00n 0 550.10n {vdd} 560.00n {vdd} 560.10n 0 570.00n 0 570.10n {vdd} 580.00n {vdd} 580.10n 0 590.00n 0 590.10n {vdd} 600.00n {vdd} 600.10n 0 610.00n 0 610.10n {vdd} 620.00n {vdd} 620.10n 0 630.00n 0 630.10n {vdd} 640.00n {vdd} 640.10n 0 650.00n 0 650.10n {vdd} 660.00n {vdd} 660.10n 0 670.00n 0 670.10n {vdd} 680.00n {vdd} 680.10n 0 690.00n 0 690.10n {vdd} 700.00n {vdd} 700.10n 0 710.00n 0 710.10n {vdd} 720.00n {vdd} 720.10n 0 730.00n 0 730.10n {vdd} 740.00n {vdd} 740.10n 0 750.00n 0 750.10n {vdd} 760.00n {vdd} 760.10n 0 770.00n 0 770.10n {vdd} 780.00n {vdd} 780.10n 0 790.00n 0 790.10n {vdd} 800.00n {vdd} 800.10n 0 810.00n 0 810.10n {vdd} 820.00n {vdd} 820.10n 0 830.00n 0 830.10n {vdd} 840.00n {vdd} 840.10n 0 850.00n 0 850.10n {vdd} 860.00n {vdd} 860.10n 0 870.00n 0 870.10n {vdd} 880.00n {vdd} 880.10n 0 890.00n 0 890.10n {vdd} 900.00n {vdd} 900.10n 0 910.00n 0 910.10n {vdd} 920.00n {vdd} 920.10n 0 930.00n 0 930.10n {vdd} 940.00n {vdd} 940.10n 0 950.00n 0 950.10n {vdd} 960.00n {vdd} 960.10n 0 970.00n 0 970.10n {vdd} 980.00n {vdd} 980.10n 0 990.00n 0 990.10n {vdd} 1000.00n {vdd} 1000.10n 0 1010.00n 0 1010.10n {vdd} 1020.00n {vdd} 1020.10n 0 1030.00n 0 1030.10n {vdd} 1040.00n {vdd} 1040.10n 0 1050.00n 0 1050.10n {vdd} 1060.00n {vdd} 1060.10n 0 1070.00n 0 1070.10n {vdd} 1080.00n {vdd} 1080.10n 0 1090.00n 0 1090.10n {vdd} 1100.00n {vdd} 1100.10n 0 1110.00n 0 1110.10n {vdd} 1120.00n {vdd} 1120.10n 0 1130.00n 0 1130.10n {vdd} 1140.00n {vdd} 1140.10n 0 1150.00n 0 1150.10n {vdd} 1160.00n {vdd} 1160.10n 0 1170.00n 0 1170.10n {vdd} 1180.00n {vdd} 1180.10n 0 1190.00n 0 1190.10n {vdd} 1200.00n {vdd} 1200.10n 0 1210.00n 0 1210.10n {vdd} 1220.00n {vdd} 1220.10n 0 1230.00n 0 1230.10n {vdd} 1240.00n {vdd} 1240.10n 0 1250.00n 0 1250.10n {vdd} 1260.00n {vdd} 1260.10n 0 1270.00n 0 1270.10n {vdd} 1280.00n {vdd} 1280.10n 0 1290.00n 0 1290.10n {vdd} 1300.00n {vdd} 1300.10n 0 2310.00n 0 2310.10n {vdd} 2320.00n {vdd} 2320.10n 0 2330.00n 0 2330.10n {vdd} 2340.00n {vdd} 2340.10n 0 2350.00n 0 2350.10n {vdd} 2360.00n {vdd} 2360.10n 0 2370.00n 0 2370.10n {vdd} 2380.00n {vdd} 2380.10n 0 2390.00n 0 2390.10n {vdd} 2400.00n {vdd} 2400.10n 0 2410.00n 0 2410.10n {vdd} 2420.00n {vdd} 2420.10n 0 2430.00n 0 2430.10n {vdd} 2440.00n {vdd} 2440.10n 0 2450.00n 0 2450.10n {vdd} 2460.00n {vdd} 2460.10n 0 2470.00n 0 2470.10n {vdd} 2480.00n {vdd} 2480.10n 0 2490.00n 0 2490.10n {vdd} 2500.00n {vdd} 2500.10n 0 2510.00n 0 2510.10n {vdd} 2520.00n {vdd} 2520.10n 0 2530.00n 0 2530.10n {vdd} 2540.00n {vdd} 2540.10n 0 2550.00n 0 2550.10n {vdd} 2560.00n {vdd} 2560.10n 0 2570.00n 0 2570.10n {vdd} 2580.00n {vdd} 2580.10n 0 2590.00n 0 2590.10n {vdd} 2600.00n {vdd} 2600.10n 0 2610.00n 0 2610.10n {vdd} 2620.00n {vdd} 2620.10n 0 2630.00n 0 2630.10n {vdd} 2640.00n {vdd} 2640.10n 0 2650.00n 0 2650.10n {vdd} 2660.00n {vdd} 2660.10n 0 2670.00n 0 2670.10n {vdd} 2680.00n {vdd} 2680.10n 0 2690.00n 0 2690.10n {vdd} 2700.00n {vdd} 2700.10n 0 2710.00n 0 2710.10n {vdd} 2720.00n {vdd} 2720.10n 0 2730.00n 0 2730.10n {vdd} 2740.00n {vdd} 2740.10n 0 2750.00n 0 2750.10n {vdd} 2760.00n {vdd} 2760.10n 0 2770.00n 0 2770.10n {vdd} 2780.00n {vdd} 2780.10n 0 2790.00n 0 2790.10n {vdd} 2800.00n {vdd} 2800.10n 0 2810.00n 0 2810.10n {vdd} 2820.00n {vdd} 2820.10n 0 2830.00n 0 2830.10n {vdd} 2840.00n {vdd} 2840.10n 0 2850.00n 0 2850.10n {vdd} 2860.00n {vdd} 2860.10n 0 2970.00n 0 2970.10n {vdd} 2980.00n {vdd} 2980.10n 0 2990.00n 0 2990.10n {vdd} 3000.00n {vdd} 3000.10n 0 3010.00n 0 3010.10n {vdd} 3020.00n {vdd} 3020.10n 0 3030.00n 0 3030.10n {vdd} 3040.00n {vdd} 3040.10n 0 3050.00n 0 3050.10n {vdd} 3060.00n {vdd} 3060.10n 0 3070.00n 0 3070.10n {vdd} 3080.00n {vdd} 3080.10n 0 3090.00n 0 3090.10n {vdd} 3100.00n {vdd} 3100.10n 0 3110.00n 0 3110.10n {vdd} 3120.00n {vdd} 3120.10n 0 3130.00n 0 3130.10n {vdd} 3140.00n {vdd} 3140.10n 0 3150.00n 0 3150.10n {vdd} 3160.00n {vdd} 3160.10n 0 3170.00n 0 3170.10n {vdd} 3180.00n {vdd} 3180.10n 0 3190.00n 0 3190.10n {vdd} 3200.00n {vdd} 3200.10n 0 3210.00n 0 3210.10n {vdd} 3220.00n {vdd} 3220.10n 0 3230.00n 0 3230.10n {vdd} 3240.00n {vdd} 3240.10n 0 3250.00n 0 3250.10n {vdd} 3260.00n {vdd} 3260.10n 0 3270.00n 0 3270.10n {vdd} 3280.00n {vdd} 3280.10n 0 3290.00n 0 3290.10n {vdd} 3300.00n {vdd} 3300.10n 0 3310.00n 0 3310.10n {vdd} 3320.00n {vdd} 3320.10n 0 3330.00n 0 3330.10n {vdd} 3340.00n {vdd} 3340.10n 0 3350.00n 0 3350.10n {vdd} 3360.00n {vdd} 3360.10n 0 3370.00n 0 3370.10n {vdd} 3380.00n {vdd} 3380.10n 0 3390.00n 0 3390.10n {vdd} 3400.00n {vdd} 3400.10n 0)
xbuf_clk clk clk_h vbench 0 sg13g2_buf_4
vrst_n rst_n_h 0 pwl(0.00n 0 130.50n 0 130.60n {vdd} 2890.50n {vdd} 2890.60n 0 2930.50n 0 2930.60n {vdd})
xbuf_rst_n rst_n rst_n_h vbench 0 sg13g2_buf_1
vsleep sleep_h 0 pwl(0.00n 0 1210.50n 0 1210.60n {vdd} 2330.50n {vdd} 2330.60n 0 2710.50n 0 2710.60n {vdd} 2730.50n {vdd} 2730.60n 0 2770.50n 0 2770.60n {vdd} 2990.50n {vdd} 2990.60n 0)
xbuf_sleep sleep sleep_h vbench 0 sg13g2_buf_1
vce ce_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 2710.50n {vdd} 2710.60n 0 2730.50n 0 2730.60n {vdd} 2770.50n {vdd} 2770.60n 0 2990.50n 0 2990.60n {vdd})
xbuf_ce ce ce_h vbench 0 sg13g2_buf_1
vwe we_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 590.50n {vdd} 590.60n 0 610.50n 0 610.60n {vdd} 630.50n {vdd} 630.60n 0 650.50n 0 650.60n {vdd} 670.50n {vdd} 670.60n 0 690.50n 0 690.60n {vdd} 710.50n {vdd} 710.60n 0 730.50n 0 730.60n {vdd} 750.50n {vdd} 750.60n 0 770.50n 0 770.60n {vdd} 790.50n {vdd} 790.60n 0 810.50n 0 810.60n {vdd} 830.50n {vdd} 830.60n 0 850.50n 0 850.60n {vdd} 870.50n {vdd} 870.60n 0 890.50n 0 890.60n {vdd} 910.50n {vdd} 910.60n 0 930.50n 0 930.60n {vdd} 950.50n {vdd} 950.60n 0 970.50n 0 970.60n {vdd} 990.50n {vdd} 990.60n 0 1010.50n 0 1010.60n {vdd} 1030.50n {vdd} 1030.60n 0 1050.50n 0 1050.60n {vdd} 1070.50n {vdd} 1070.60n 0 1090.50n 0 1090.60n {vdd} 1110.50n {vdd} 1110.60n 0 1130.50n 0 1130.60n {vdd} 1150.50n {vdd} 1150.60n 0 1170.50n 0 1170.60n {vdd} 1190.50n {vdd} 1190.60n 0 1210.50n 0 1210.60n {vdd} 1230.50n {vdd} 1230.60n 0)
xbuf_we we we_h vbench 0 sg13g2_buf_1
va0 a0_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 590.50n {vdd} 590.60n 0 630.50n 0 630.60n {vdd} 670.50n {vdd} 670.60n 0 710.50n 0 710.60n {vdd} 750.50n {vdd} 750.60n 0 790.50n 0 790.60n {vdd} 830.50n {vdd} 830.60n 0 870.50n 0 870.60n {vdd} 910.50n {vdd} 910.60n 0 950.50n 0 950.60n {vdd} 990.50n {vdd} 990.60n 0 1030.50n 0 1030.60n {vdd} 1070.50n {vdd} 1070.60n 0 1110.50n 0 1110.60n {vdd} 1150.50n {vdd} 1150.60n 0 1190.50n 0 1190.60n {vdd} 2410.50n {vdd} 2410.60n 0 2430.50n 0 2430.60n {vdd} 2450.50n {vdd} 2450.60n 0 2470.50n 0 2470.60n {vdd} 2490.50n {vdd} 2490.60n 0 2510.50n 0 2510.60n {vdd} 2530.50n {vdd} 2530.60n 0 2550.50n 0 2550.60n {vdd} 2570.50n {vdd} 2570.60n 0 2590.50n 0 2590.60n {vdd} 2610.50n {vdd} 2610.60n 0 2630.50n 0 2630.60n {vdd} 2650.50n {vdd} 2650.60n 0 2670.50n 0 2670.60n {vdd} 2690.50n {vdd} 2690.60n 0 2730.50n 0 2730.60n {vdd} 2990.50n {vdd} 2990.60n 0 3070.50n 0 3070.60n {vdd} 3090.50n {vdd} 3090.60n 0 3110.50n 0 3110.60n {vdd} 3130.50n {vdd} 3130.60n 0 3150.50n 0 3150.60n {vdd} 3170.50n {vdd} 3170.60n 0 3190.50n 0 3190.60n {vdd} 3210.50n {vdd} 3210.60n 0 3230.50n 0 3230.60n {vdd} 3250.50n {vdd} 3250.60n 0 3270.50n 0 3270.60n {vdd} 3290.50n {vdd} 3290.60n 0 3310.50n 0 3310.60n {vdd} 3330.50n {vdd} 3330.60n 0 3350.50n 0 3350.60n {vdd})
xbuf_a0 a0 a0_h vbench 0 sg13g2_buf_1
va1 a1_h 0 pwl(0.00n 0 310.50n 0 310.60n {vdd} 350.50n {vdd} 350.60n 0 390.50n 0 390.60n {vdd} 430.50n {vdd} 430.60n 0 470.50n 0 470.60n {vdd} 510.50n {vdd} 510.60n 0 550.50n 0 550.60n {vdd} 590.50n {vdd} 590.60n 0 670.50n 0 670.60n {vdd} 750.50n {vdd} 750.60n 0 830.50n 0 830.60n {vdd} 910.50n {vdd} 910.60n 0 990.50n 0 990.60n {vdd} 1070.50n {vdd} 1070.60n 0 1150.50n 0 1150.60n {vdd} 2430.50n {vdd} 2430.60n 0 2470.50n 0 2470.60n {vdd} 2510.50n {vdd} 2510.60n 0 2550.50n 0 2550.60n {vdd} 2590.50n {vdd} 2590.60n 0 2630.50n 0 2630.60n {vdd} 2670.50n {vdd} 2670.60n 0 3090.50n 0 3090.60n {vdd} 3130.50n {vdd} 3130.60n 0 3170.50n 0 3170.60n {vdd} 3210.50n {vdd} 3210.60n 0 3250.50n 0 3250.60n {vdd} 3290.50n {vdd} 3290.60n 0 3330.50n 0 3330.60n {vdd})
xbuf_a1 a1 a1_h vbench 0 sg13g2_buf_1
va2 a2_h 0 pwl(0.00n 0 350.50n 0 350.60n {vdd} 430.50n {vdd} 430.60n 0 510.50n 0 510.60n {vdd} 590.50n {vdd} 590.60n 0 750.50n 0 750.60n {vdd} 910.50n {vdd} 910.60n 0 1070.50n 0 1070.60n {vdd} 2470.50n {vdd} 2470.60n 0 2550.50n 0 2550.60n {vdd} 2630.50n {vdd} 2630.60n 0 3130.50n 0 3130.60n {vdd} 3210.50n {vdd} 3210.60n 0 3290.50n 0 3290.60n {vdd})
xbuf_a2 a2 a2_h vbench 0 sg13g2_buf_1
va3 a3_h 0 pwl(0.00n 0 430.50n 0 430.60n {vdd} 590.50n {vdd} 590.60n 0 910.50n 0 910.60n {vdd} 2550.50n {vdd} 2550.60n 0 3210.50n 0 3210.60n {vdd})
xbuf_a3 a3 a3_h vbench 0 sg13g2_buf_1
vd0 d0_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d0 d0 d0_h vbench 0 sg13g2_buf_1
vd1 d1_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d1 d1 d1_h vbench 0 sg13g2_buf_1
vd2 d2_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d2 d2 d2_h vbench 0 sg13g2_buf_1
vd3 d3_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d3 d3 d3_h vbench 0 sg13g2_buf_1
vd4 d4_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d4 d4 d4_h vbench 0 sg13g2_buf_1
vd5 d5_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d5 d5 d5_h vbench 0 sg13g2_buf_1
vd6 d6_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d6 d6 d6_h vbench 0 sg13g2_buf_1
vd7 d7_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d7 d7 d7_h vbench 0 sg13g2_buf_1
vd8 d8_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d8 d8 d8_h vbench 0 sg13g2_buf_1
vd9 d9_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d9 d9 d9_h vbench 0 sg13g2_buf_1
vd10 d10_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d10 d10 d10_h vbench 0 sg13g2_buf_1
vd11 d11_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d11 d11 d11_h vbench 0 sg13g2_buf_1
vd12 d12_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d12 d12 d12_h vbench 0 sg13g2_buf_1
vd13 d13_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
xbuf_d13 d13 d13_h vbench 0 sg13g2_buf_1
vd14 d14_h 0 pwl(0.00n 0 270.50n 0 270.60n {vdd} 290.50n {vdd} 290.60n 0 310.50n 0 310.60n {vdd} 330.50n {vdd} 330.60n 0 350.50n 0 350.60n {vdd} 370.50n {vdd} 370.60n 0 390.50n 0 390.60n {vdd} 410.50n {vdd} 410.60n 0 430.50n 0 430.60n {vdd} 450.50n {vdd} 450.60n 0 470.50n 0 470.60n {vdd} 490.50n {vdd} 490.60n 0 510.50n 0 510.60n {vdd} 530.50n {vdd} 530.60n 0 550.50n 0 550.60n {vdd} 570.50n {vdd} 570.60n 0 650.50n 0 650.60n {vdd} 690.50n {vdd} 690.60n 0 730.50n 0 730.60n {vdd} 770.50n {vdd} 770.60n 0 810.50n 0 810.60n {vdd} 850.50n {vdd} 850.60n 0 890.50n 0 890.60n {vdd} 930.50n {vdd} 930.60n 0 970.50n 0 970.60n {vdd} 1010.50n {vdd} 1010.60n 0 1050.50n 0 1050.60n {vdd} 1090.50n {vdd} 1090.60n 0 1130.50n 0 1130.60n {vdd} 1170.50n {vdd} 1170.60n 0 1210.50n 0 1210.60n {vdd})
xbuf_d14 d14 d14_h vbench 0 sg13g2_buf_1
vd15 d15_h 0 pwl(0.00n 0 290.50n 0 290.60n {vdd} 310.50n {vdd} 310.60n 0 330.50n 0 330.60n {vdd} 350.50n {vdd} 350.60n 0 370.50n 0 370.60n {vdd} 390.50n {vdd} 390.60n 0 410.50n 0 410.60n {vdd} 430.50n {vdd} 430.60n 0 450.50n 0 450.60n {vdd} 470.50n {vdd} 470.60n 0 490.50n 0 490.60n {vdd} 510.50n {vdd} 510.60n 0 530.50n 0 530.60n {vdd} 550.50n {vdd} 550.60n 0 570.50n 0 570.60n {vdd} 650.50n {vdd} 650.60n 0 690.50n 0 690.60n {vdd} 730.50n {vdd} 730.60n 0 770.50n 0 770.60n {vdd} 810.50n {vdd} 810.60n 0 850.50n 0 850.60n {vdd} 890.50n {vdd} 890.60n 0 930.50n 0 930.60n {vdd} 970.50n {vdd} 970.60n 0 1010.50n 0 1010.60n {vdd} 1050.50n {vdd} 1050.60n 0 1090.50n 0 1090.60n {vdd} 1130.50n {vdd} 1130.60n 0 1170.50n 0 1170.60n {vdd} 1210.50n {vdd} 1210.60n 0)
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

.option reltol=5e-4

.control
set num_threads=1
save vbench vddm vmacro#branch meter ready sleep rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save @n.xmacro.xswitch.xhead_a.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xclamp.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xhead_p.nsg13_lv_pmos[ids]
tran 0.1n 3390.0n 0 2n uic

* start-up
let half = vecmax(v(vbench)) / 2
meas tran ready_rise when v(ready)=half rise=1 td=130.0n
let power_on_ready_ns = (ready_rise - 130.50e-9) * 1e9

* supply current, alternating reads and writes
let delivered = 1 - v(meter)
meas tran active_current_ua_from find delivered at=610.0n
meas tran active_current_ua_to find delivered at=1210.0n
let active_current_ua = (active_current_ua_to - active_current_ua_from) / 600.0e-9 * 1e6

* the same current by rail, from averages of the sampled currents
meas tran supply_avg avg i(vmacro) from=610.0n to=1210.0n
let active_sampled_ua = -supply_avg * 1e6
meas tran active_head_a avg i(@n.xmacro.xswitch.xhead_a.nsg13_lv_pmos[ids]) from=610.0n to=1210.0n
meas tran active_clamp avg i(@n.xmacro.xswitch.xclamp.nsg13_lv_pmos[ids]) from=610.0n to=1210.0n
meas tran active_head_p avg i(@n.xmacro.xswitch.xhead_p.nsg13_lv_pmos[ids]) from=610.0n to=1210.0n
let active_array_ua = (active_head_a + active_clamp) * 1e6
let active_periphery_ua = active_head_p * 1e6
let active_always_on_ua = active_sampled_ua - active_array_ua - active_periphery_ua

* supply energy of a read and of a write, rising edge to rising edge
let supply_v = vecmax(v(vddm))
let read_charge = 0
foreach start 610.0n 650.0n 690.0n 730.0n 770.0n 810.0n 850.0n 890.0n 930.0n 970.0n 1010.0n 1050.0n 1090.0n 1130.0n 1170.0n
  let cycle_end = {$start} + 20n
  meas tran charge_from find delivered at={$start}
  meas tran charge_to find delivered at=cycle_end
  let read_charge = read_charge + charge_to - charge_from
end
let read_energy_pj = read_charge / 15 * supply_v * 1e12
let write_charge = 0
foreach start 630.0n 670.0n 710.0n 750.0n 790.0n 830.0n 870.0n 910.0n 950.0n 990.0n 1030.0n 1070.0n 1110.0n 1150.0n 1190.0n
  let cycle_end = {$start} + 20n
  meas tran charge_from find delivered at={$start}
  meas tran charge_to find delivered at=cycle_end
  let write_charge = write_charge + charge_to - charge_from
end
let write_energy_pj = write_charge / 15 * supply_v * 1e12

* read data, each read the complement of the one before
compose expected_words values 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
let read_number = 0
let bit_errors = 0
foreach strobe 629.0n 669.0n 709.0n 749.0n 789.0n 829.0n 869.0n 909.0n 949.0n 989.0n 1029.0n 1069.0n 1109.0n 1149.0n 1189.0n 1229.0n 2429.0n 2449.0n 2469.0n 2489.0n 2509.0n 2529.0n 2549.0n 2569.0n 2589.0n 2609.0n 2629.0n 2649.0n 2669.0n 2689.0n 2709.0n 2729.0n 2789.0n 3089.0n 3109.0n 3129.0n 3149.0n 3169.0n 3189.0n 3209.0n 3229.0n 3249.0n 3269.0n 3289.0n 3309.0n 3329.0n 3349.0n 3369.0n 3389.0n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q{$bit}) at={$strobe}
    let expected = floor(expected_words[read_number] / 2^{$bit}) - 2 * floor(expected_words[read_number] / 2^({$bit} + 1))
    let bit_errors = bit_errors + ((level gt half) ne expected)
  end
  let read_number = read_number + 1
end

* wake from retention, from the one-cycle pulse and after the reset, at the last Q bit to cross
let retention_last = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran crossing when v(q{$bit})=half cross=1 td=2330.50n
  let retention_last = max(retention_last, crossing)
end
let retention_wake_ns = (retention_last - 2330.50e-9) * 1e9
let pulse_last = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran crossing when v(q{$bit})=half cross=1 td=2730.50n
  let pulse_last = max(pulse_last, crossing)
end
let pulse_wake_ns = (pulse_last - 2730.50e-9) * 1e9
let reset_last = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran crossing when v(q{$bit})=half cross=1 td=2990.50n
  let reset_last = max(reset_last, crossing)
end
let reset_wake_ns = (reset_last - 2990.50e-9) * 1e9
let wake_to_read_ns = max(max(retention_wake_ns, pulse_wake_ns), reset_wake_ns)

print bit_errors power_on_ready_ns active_current_ua
print active_sampled_ua active_array_ua active_periphery_ua active_always_on_ua read_energy_pj write_energy_pj
print retention_wake_ns pulse_wake_ns reset_wake_ns wake_to_read_ns
.endc
.end
