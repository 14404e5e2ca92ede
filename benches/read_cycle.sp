Napwell read and write cycles through the control, decoder and columns
* Typed out by benches/make_macro_benches.py; edit the script, not this file.

.include $ROOT/circuits/napwell_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: the periphery and array on the supply, as while ACTIVE, and the bench's
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* control, decoder, columns and output latches, PRE_FORCE and WL_CLAMP low
xcontrol clk access write 0 dwl pre_n wlen wen sae vdd vdd 0 napwell_control
xdecoder address0 address1 address2 address3 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl vdd vdd 0 napwell_row_decoder
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data0 sao0 saob0 vdd vdd vdd 0 napwell_column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data1 sao1 saob1 vdd vdd vdd 0 napwell_column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data2 sao2 saob2 vdd vdd vdd 0 napwell_column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data3 sao3 saob3 vdd vdd vdd 0 napwell_column
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data4 sao4 saob4 vdd vdd vdd 0 napwell_column
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data5 sao5 saob5 vdd vdd vdd 0 napwell_column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data6 sao6 saob6 vdd vdd vdd 0 napwell_column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data7 sao7 saob7 vdd vdd vdd 0 napwell_column
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data8 sao8 saob8 vdd vdd vdd 0 napwell_column
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data9 sao9 saob9 vdd vdd vdd 0 napwell_column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data10 sao10 saob10 vdd vdd vdd 0 napwell_column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data11 sao11 saob11 vdd vdd vdd 0 napwell_column
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data12 sao12 saob12 vdd vdd vdd 0 napwell_column
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data13 sao13 saob13 vdd vdd vdd 0 napwell_column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data14 sao14 saob14 vdd vdd vdd 0 napwell_column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n wen sae data15 sao15 saob15 vdd vdd vdd 0 napwell_column
xout0 sao0 saob0 sae 0 q0 vdd 0 napwell_output_latch
xout1 sao1 saob1 sae 0 q1 vdd 0 napwell_output_latch
xout2 sao2 saob2 sae 0 q2 vdd 0 napwell_output_latch
xout3 sao3 saob3 sae 0 q3 vdd 0 napwell_output_latch
xout4 sao4 saob4 sae 0 q4 vdd 0 napwell_output_latch
xout5 sao5 saob5 sae 0 q5 vdd 0 napwell_output_latch
xout6 sao6 saob6 sae 0 q6 vdd 0 napwell_output_latch
xout7 sao7 saob7 sae 0 q7 vdd 0 napwell_output_latch
xout8 sao8 saob8 sae 0 q8 vdd 0 napwell_output_latch
xout9 sao9 saob9 sae 0 q9 vdd 0 napwell_output_latch
xout10 sao10 saob10 sae 0 q10 vdd 0 napwell_output_latch
xout11 sao11 saob11 sae 0 q11 vdd 0 napwell_output_latch
xout12 sao12 saob12 sae 0 q12 vdd 0 napwell_output_latch
xout13 sao13 saob13 sae 0 q13 vdd 0 napwell_output_latch
xout14 sao14 saob14 sae 0 q14 vdd 0 napwell_output_latch
xout15 sao15 saob15 sae 0 q15 vdd 0 napwell_output_latch

* wire between the blocks, as in the macro
xwire_wlen wlen 0 cparasitic c=5.9f
xwire_pre_n pre_n 0 cparasitic c=2.2f
xwire_wen wen 0 cparasitic c=2.2f
xwire_sae sae 0 cparasitic c=19.9f
xwire_access access 0 cparasitic c=2.5f
xwire_write write 0 cparasitic c=2.5f
xwire_address0 address0 0 cparasitic c=5.1f
xwire_address1 address1 0 cparasitic c=5.1f
xwire_address2 address2 0 cparasitic c=5.1f
xwire_address3 address3 0 cparasitic c=5.1f
xwire_data0 data0 0 cparasitic c=2.2f
xwire_data1 data1 0 cparasitic c=2.2f
xwire_data2 data2 0 cparasitic c=2.2f
xwire_data3 data3 0 cparasitic c=2.2f
xwire_data4 data4 0 cparasitic c=2.2f
xwire_data5 data5 0 cparasitic c=2.2f
xwire_data6 data6 0 cparasitic c=2.2f
xwire_data7 data7 0 cparasitic c=2.2f
xwire_data8 data8 0 cparasitic c=2.2f
xwire_data9 data9 0 cparasitic c=2.2f
xwire_data10 data10 0 cparasitic c=2.2f
xwire_data11 data11 0 cparasitic c=2.2f
xwire_data12 data12 0 cparasitic c=2.2f
xwire_data13 data13 0 cparasitic c=2.2f
xwire_data14 data14 0 cparasitic c=2.2f
xwire_data15 data15 0 cparasitic c=2.2f
xwire_sao0 sao0 0 cparasitic c=1.0f
xwire_sao1 sao1 0 cparasitic c=1.0f
xwire_sao2 sao2 0 cparasitic c=1.0f
xwire_sao3 sao3 0 cparasitic c=1.0f
xwire_sao4 sao4 0 cparasitic c=1.0f
xwire_sao5 sao5 0 cparasitic c=1.0f
xwire_sao6 sao6 0 cparasitic c=1.0f
xwire_sao7 sao7 0 cparasitic c=1.0f
xwire_sao8 sao8 0 cparasitic c=1.0f
xwire_sao9 sao9 0 cparasitic c=1.0f
xwire_sao10 sao10 0 cparasitic c=1.0f
xwire_sao11 sao11 0 cparasitic c=1.0f
xwire_sao12 sao12 0 cparasitic c=1.0f
xwire_sao13 sao13 0 cparasitic c=1.0f
xwire_sao14 sao14 0 cparasitic c=1.0f
xwire_sao15 sao15 0 cparasitic c=1.0f
xwire_saob0 saob0 0 cparasitic c=1.0f
xwire_saob1 saob1 0 cparasitic c=1.0f
xwire_saob2 saob2 0 cparasitic c=1.0f
xwire_saob3 saob3 0 cparasitic c=1.0f
xwire_saob4 saob4 0 cparasitic c=1.0f
xwire_saob5 saob5 0 cparasitic c=1.0f
xwire_saob6 saob6 0 cparasitic c=1.0f
xwire_saob7 saob7 0 cparasitic c=1.0f
xwire_saob8 saob8 0 cparasitic c=1.0f
xwire_saob9 saob9 0 cparasitic c=1.0f
xwire_saob10 saob10 0 cparasitic c=1.0f
xwire_saob11 saob11 0 cparasitic c=1.0f
xwire_saob12 saob12 0 cparasitic c=1.0f
xwire_saob13 saob13 0 cparasitic c=1.0f
xwire_saob14 saob14 0 cparasitic c=1.0f
xwire_saob15 saob15 0 cparasitic c=1.0f
xwire_q0 q0 0 cparasitic c=2.0f
xwire_q1 q1 0 cparasitic c=2.0f
xwire_q2 q2 0 cparasitic c=2.0f
xwire_q3 q3 0 cparasitic c=2.0f
xwire_q4 q4 0 cparasitic c=2.0f
xwire_q5 q5 0 cparasitic c=2.0f
xwire_q6 q6 0 cparasitic c=2.0f
xwire_q7 q7 0 cparasitic c=2.0f
xwire_q8 q8 0 cparasitic c=2.0f
xwire_q9 q9 0 cparasitic c=2.0f
xwire_q10 q10 0 cparasitic c=2.0f
xwire_q11 q11 0 cparasitic c=2.0f
xwire_q12 q12 0 cparasitic c=2.0f
xwire_q13 q13 0 cparasitic c=2.0f
xwire_q14 q14 0 cparasitic c=2.0f
xwire_q15 q15 0 cparasitic c=2.0f

* clock and register outputs through kit buffers
vclk clk_h 0 pwl(0 0 10.00n 0 10.10n {vdd} 20.00n {vdd} 20.10n 0 30.00n 0 30.10n {vdd} 40.00n {vdd} 40.10n 0 50.00n 0 50.10n {vdd} 60.00n {vdd} 60.10n 0)
xbuf_clk clk clk_h vbench 0 sg13g2_buf_4
vaccess access_h 0 pwl(0.00n {vdd})
xbuf_access access access_h vbench 0 sg13g2_buf_1
vwrite write_h 0 pwl(0.00n 0 20.50n 0 20.60n {vdd} 40.50n {vdd} 40.60n 0)
xbuf_write write write_h vbench 0 sg13g2_buf_1
vaddress0 address0_h 0 pwl(0.00n 0)
xbuf_address0 address0 address0_h vbench 0 sg13g2_buf_1
vaddress1 address1_h 0 pwl(0.00n 0)
xbuf_address1 address1 address1_h vbench 0 sg13g2_buf_1
vaddress2 address2_h 0 pwl(0.00n 0)
xbuf_address2 address2 address2_h vbench 0 sg13g2_buf_1
vaddress3 address3_h 0 pwl(0.00n 0)
xbuf_address3 address3 address3_h vbench 0 sg13g2_buf_1
vdata0 data0_h 0 pwl(0.00n 0)
xbuf_data0 data0 data0_h vbench 0 sg13g2_buf_1
vdata1 data1_h 0 pwl(0.00n {vdd})
xbuf_data1 data1 data1_h vbench 0 sg13g2_buf_1
vdata2 data2_h 0 pwl(0.00n 0)
xbuf_data2 data2 data2_h vbench 0 sg13g2_buf_1
vdata3 data3_h 0 pwl(0.00n {vdd})
xbuf_data3 data3 data3_h vbench 0 sg13g2_buf_1
vdata4 data4_h 0 pwl(0.00n 0)
xbuf_data4 data4 data4_h vbench 0 sg13g2_buf_1
vdata5 data5_h 0 pwl(0.00n {vdd})
xbuf_data5 data5 data5_h vbench 0 sg13g2_buf_1
vdata6 data6_h 0 pwl(0.00n 0)
xbuf_data6 data6 data6_h vbench 0 sg13g2_buf_1
vdata7 data7_h 0 pwl(0.00n {vdd})
xbuf_data7 data7 data7_h vbench 0 sg13g2_buf_1
vdata8 data8_h 0 pwl(0.00n 0)
xbuf_data8 data8 data8_h vbench 0 sg13g2_buf_1
vdata9 data9_h 0 pwl(0.00n {vdd})
xbuf_data9 data9 data9_h vbench 0 sg13g2_buf_1
vdata10 data10_h 0 pwl(0.00n 0)
xbuf_data10 data10 data10_h vbench 0 sg13g2_buf_1
vdata11 data11_h 0 pwl(0.00n {vdd})
xbuf_data11 data11 data11_h vbench 0 sg13g2_buf_1
vdata12 data12_h 0 pwl(0.00n 0)
xbuf_data12 data12 data12_h vbench 0 sg13g2_buf_1
vdata13 data13_h 0 pwl(0.00n {vdd})
xbuf_data13 data13 data13_h vbench 0 sg13g2_buf_1
vdata14 data14_h 0 pwl(0.00n 0)
xbuf_data14 data14 data14_h vbench 0 sg13g2_buf_1
vdata15 data15_h 0 pwl(0.00n {vdd})
xbuf_data15 data15 data15_h vbench 0 sg13g2_buf_1

* Q loads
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

* checkerboard in the cells, precharged bitlines, Q the complement of the first read
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd} v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd} v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.ic v(xcol0.xcell0_q)={vdd} v(xcol0.xcell0_qb)=0 v(xcol0.xcell1_qb)={vdd} v(xcol0.xcell1_q)=0 v(xcol0.xcell2_q)={vdd} v(xcol0.xcell2_qb)=0 v(xcol0.xcell3_qb)={vdd} v(xcol0.xcell3_q)=0 v(xcol0.xcell4_q)={vdd} v(xcol0.xcell4_qb)=0 v(xcol0.xcell5_qb)={vdd} v(xcol0.xcell5_q)=0 v(xcol0.xcell6_q)={vdd} v(xcol0.xcell6_qb)=0 v(xcol0.xcell7_qb)={vdd} v(xcol0.xcell7_q)=0 v(xcol0.xcell8_q)={vdd} v(xcol0.xcell8_qb)=0 v(xcol0.xcell9_qb)={vdd} v(xcol0.xcell9_q)=0 v(xcol0.xcell10_q)={vdd} v(xcol0.xcell10_qb)=0 v(xcol0.xcell11_qb)={vdd} v(xcol0.xcell11_q)=0 v(xcol0.xcell12_q)={vdd} v(xcol0.xcell12_qb)=0 v(xcol0.xcell13_qb)={vdd} v(xcol0.xcell13_q)=0 v(xcol0.xcell14_q)={vdd} v(xcol0.xcell14_qb)=0 v(xcol0.xcell15_qb)={vdd} v(xcol0.xcell15_q)=0
.ic v(xcol1.xcell0_qb)={vdd} v(xcol1.xcell0_q)=0 v(xcol1.xcell1_q)={vdd} v(xcol1.xcell1_qb)=0 v(xcol1.xcell2_qb)={vdd} v(xcol1.xcell2_q)=0 v(xcol1.xcell3_q)={vdd} v(xcol1.xcell3_qb)=0 v(xcol1.xcell4_qb)={vdd} v(xcol1.xcell4_q)=0 v(xcol1.xcell5_q)={vdd} v(xcol1.xcell5_qb)=0 v(xcol1.xcell6_qb)={vdd} v(xcol1.xcell6_q)=0 v(xcol1.xcell7_q)={vdd} v(xcol1.xcell7_qb)=0 v(xcol1.xcell8_qb)={vdd} v(xcol1.xcell8_q)=0 v(xcol1.xcell9_q)={vdd} v(xcol1.xcell9_qb)=0 v(xcol1.xcell10_qb)={vdd} v(xcol1.xcell10_q)=0 v(xcol1.xcell11_q)={vdd} v(xcol1.xcell11_qb)=0 v(xcol1.xcell12_qb)={vdd} v(xcol1.xcell12_q)=0 v(xcol1.xcell13_q)={vdd} v(xcol1.xcell13_qb)=0 v(xcol1.xcell14_qb)={vdd} v(xcol1.xcell14_q)=0 v(xcol1.xcell15_q)={vdd} v(xcol1.xcell15_qb)=0
.ic v(xcol2.xcell0_q)={vdd} v(xcol2.xcell0_qb)=0 v(xcol2.xcell1_qb)={vdd} v(xcol2.xcell1_q)=0 v(xcol2.xcell2_q)={vdd} v(xcol2.xcell2_qb)=0 v(xcol2.xcell3_qb)={vdd} v(xcol2.xcell3_q)=0 v(xcol2.xcell4_q)={vdd} v(xcol2.xcell4_qb)=0 v(xcol2.xcell5_qb)={vdd} v(xcol2.xcell5_q)=0 v(xcol2.xcell6_q)={vdd} v(xcol2.xcell6_qb)=0 v(xcol2.xcell7_qb)={vdd} v(xcol2.xcell7_q)=0 v(xcol2.xcell8_q)={vdd} v(xcol2.xcell8_qb)=0 v(xcol2.xcell9_qb)={vdd} v(xcol2.xcell9_q)=0 v(xcol2.xcell10_q)={vdd} v(xcol2.xcell10_qb)=0 v(xcol2.xcell11_qb)={vdd} v(xcol2.xcell11_q)=0 v(xcol2.xcell12_q)={vdd} v(xcol2.xcell12_qb)=0 v(xcol2.xcell13_qb)={vdd} v(xcol2.xcell13_q)=0 v(xcol2.xcell14_q)={vdd} v(xcol2.xcell14_qb)=0 v(xcol2.xcell15_qb)={vdd} v(xcol2.xcell15_q)=0
.ic v(xcol3.xcell0_qb)={vdd} v(xcol3.xcell0_q)=0 v(xcol3.xcell1_q)={vdd} v(xcol3.xcell1_qb)=0 v(xcol3.xcell2_qb)={vdd} v(xcol3.xcell2_q)=0 v(xcol3.xcell3_q)={vdd} v(xcol3.xcell3_qb)=0 v(xcol3.xcell4_qb)={vdd} v(xcol3.xcell4_q)=0 v(xcol3.xcell5_q)={vdd} v(xcol3.xcell5_qb)=0 v(xcol3.xcell6_qb)={vdd} v(xcol3.xcell6_q)=0 v(xcol3.xcell7_q)={vdd} v(xcol3.xcell7_qb)=0 v(xcol3.xcell8_qb)={vdd} v(xcol3.xcell8_q)=0 v(xcol3.xcell9_q)={vdd} v(xcol3.xcell9_qb)=0 v(xcol3.xcell10_qb)={vdd} v(xcol3.xcell10_q)=0 v(xcol3.xcell11_q)={vdd} v(xcol3.xcell11_qb)=0 v(xcol3.xcell12_qb)={vdd} v(xcol3.xcell12_q)=0 v(xcol3.xcell13_q)={vdd} v(xcol3.xcell13_qb)=0 v(xcol3.xcell14_qb)={vdd} v(xcol3.xcell14_q)=0 v(xcol3.xcell15_q)={vdd} v(xcol3.xcell15_qb)=0
.ic v(xcol4.xcell0_q)={vdd} v(xcol4.xcell0_qb)=0 v(xcol4.xcell1_qb)={vdd} v(xcol4.xcell1_q)=0 v(xcol4.xcell2_q)={vdd} v(xcol4.xcell2_qb)=0 v(xcol4.xcell3_qb)={vdd} v(xcol4.xcell3_q)=0 v(xcol4.xcell4_q)={vdd} v(xcol4.xcell4_qb)=0 v(xcol4.xcell5_qb)={vdd} v(xcol4.xcell5_q)=0 v(xcol4.xcell6_q)={vdd} v(xcol4.xcell6_qb)=0 v(xcol4.xcell7_qb)={vdd} v(xcol4.xcell7_q)=0 v(xcol4.xcell8_q)={vdd} v(xcol4.xcell8_qb)=0 v(xcol4.xcell9_qb)={vdd} v(xcol4.xcell9_q)=0 v(xcol4.xcell10_q)={vdd} v(xcol4.xcell10_qb)=0 v(xcol4.xcell11_qb)={vdd} v(xcol4.xcell11_q)=0 v(xcol4.xcell12_q)={vdd} v(xcol4.xcell12_qb)=0 v(xcol4.xcell13_qb)={vdd} v(xcol4.xcell13_q)=0 v(xcol4.xcell14_q)={vdd} v(xcol4.xcell14_qb)=0 v(xcol4.xcell15_qb)={vdd} v(xcol4.xcell15_q)=0
.ic v(xcol5.xcell0_qb)={vdd} v(xcol5.xcell0_q)=0 v(xcol5.xcell1_q)={vdd} v(xcol5.xcell1_qb)=0 v(xcol5.xcell2_qb)={vdd} v(xcol5.xcell2_q)=0 v(xcol5.xcell3_q)={vdd} v(xcol5.xcell3_qb)=0 v(xcol5.xcell4_qb)={vdd} v(xcol5.xcell4_q)=0 v(xcol5.xcell5_q)={vdd} v(xcol5.xcell5_qb)=0 v(xcol5.xcell6_qb)={vdd} v(xcol5.xcell6_q)=0 v(xcol5.xcell7_q)={vdd} v(xcol5.xcell7_qb)=0 v(xcol5.xcell8_qb)={vdd} v(xcol5.xcell8_q)=0 v(xcol5.xcell9_q)={vdd} v(xcol5.xcell9_qb)=0 v(xcol5.xcell10_qb)={vdd} v(xcol5.xcell10_q)=0 v(xcol5.xcell11_q)={vdd} v(xcol5.xcell11_qb)=0 v(xcol5.xcell12_qb)={vdd} v(xcol5.xcell12_q)=0 v(xcol5.xcell13_q)={vdd} v(xcol5.xcell13_qb)=0 v(xcol5.xcell14_qb)={vdd} v(xcol5.xcell14_q)=0 v(xcol5.xcell15_q)={vdd} v(xcol5.xcell15_qb)=0
.ic v(xcol6.xcell0_q)={vdd} v(xcol6.xcell0_qb)=0 v(xcol6.xcell1_qb)={vdd} v(xcol6.xcell1_q)=0 v(xcol6.xcell2_q)={vdd} v(xcol6.xcell2_qb)=0 v(xcol6.xcell3_qb)={vdd} v(xcol6.xcell3_q)=0 v(xcol6.xcell4_q)={vdd} v(xcol6.xcell4_qb)=0 v(xcol6.xcell5_qb)={vdd} v(xcol6.xcell5_q)=0 v(xcol6.xcell6_q)={vdd} v(xcol6.xcell6_qb)=0 v(xcol6.xcell7_qb)={vdd} v(xcol6.xcell7_q)=0 v(xcol6.xcell8_q)={vdd} v(xcol6.xcell8_qb)=0 v(xcol6.xcell9_qb)={vdd} v(xcol6.xcell9_q)=0 v(xcol6.xcell10_q)={vdd} v(xcol6.xcell10_qb)=0 v(xcol6.xcell11_qb)={vdd} v(xcol6.xcell11_q)=0 v(xcol6.xcell12_q)={vdd} v(xcol6.xcell12_qb)=0 v(xcol6.xcell13_qb)={vdd} v(xcol6.xcell13_q)=0 v(xcol6.xcell14_q)={vdd} v(xcol6.xcell14_qb)=0 v(xcol6.xcell15_qb)={vdd} v(xcol6.xcell15_q)=0
.ic v(xcol7.xcell0_qb)={vdd} v(xcol7.xcell0_q)=0 v(xcol7.xcell1_q)={vdd} v(xcol7.xcell1_qb)=0 v(xcol7.xcell2_qb)={vdd} v(xcol7.xcell2_q)=0 v(xcol7.xcell3_q)={vdd} v(xcol7.xcell3_qb)=0 v(xcol7.xcell4_qb)={vdd} v(xcol7.xcell4_q)=0 v(xcol7.xcell5_q)={vdd} v(xcol7.xcell5_qb)=0 v(xcol7.xcell6_qb)={vdd} v(xcol7.xcell6_q)=0 v(xcol7.xcell7_q)={vdd} v(xcol7.xcell7_qb)=0 v(xcol7.xcell8_qb)={vdd} v(xcol7.xcell8_q)=0 v(xcol7.xcell9_q)={vdd} v(xcol7.xcell9_qb)=0 v(xcol7.xcell10_qb)={vdd} v(xcol7.xcell10_q)=0 v(xcol7.xcell11_q)={vdd} v(xcol7.xcell11_qb)=0 v(xcol7.xcell12_qb)={vdd} v(xcol7.xcell12_q)=0 v(xcol7.xcell13_q)={vdd} v(xcol7.xcell13_qb)=0 v(xcol7.xcell14_qb)={vdd} v(xcol7.xcell14_q)=0 v(xcol7.xcell15_q)={vdd} v(xcol7.xcell15_qb)=0
.ic v(xcol8.xcell0_q)={vdd} v(xcol8.xcell0_qb)=0 v(xcol8.xcell1_qb)={vdd} v(xcol8.xcell1_q)=0 v(xcol8.xcell2_q)={vdd} v(xcol8.xcell2_qb)=0 v(xcol8.xcell3_qb)={vdd} v(xcol8.xcell3_q)=0 v(xcol8.xcell4_q)={vdd} v(xcol8.xcell4_qb)=0 v(xcol8.xcell5_qb)={vdd} v(xcol8.xcell5_q)=0 v(xcol8.xcell6_q)={vdd} v(xcol8.xcell6_qb)=0 v(xcol8.xcell7_qb)={vdd} v(xcol8.xcell7_q)=0 v(xcol8.xcell8_q)={vdd} v(xcol8.xcell8_qb)=0 v(xcol8.xcell9_qb)={vdd} v(xcol8.xcell9_q)=0 v(xcol8.xcell10_q)={vdd} v(xcol8.xcell10_qb)=0 v(xcol8.xcell11_qb)={vdd} v(xcol8.xcell11_q)=0 v(xcol8.xcell12_q)={vdd} v(xcol8.xcell12_qb)=0 v(xcol8.xcell13_qb)={vdd} v(xcol8.xcell13_q)=0 v(xcol8.xcell14_q)={vdd} v(xcol8.xcell14_qb)=0 v(xcol8.xcell15_qb)={vdd} v(xcol8.xcell15_q)=0
.ic v(xcol9.xcell0_qb)={vdd} v(xcol9.xcell0_q)=0 v(xcol9.xcell1_q)={vdd} v(xcol9.xcell1_qb)=0 v(xcol9.xcell2_qb)={vdd} v(xcol9.xcell2_q)=0 v(xcol9.xcell3_q)={vdd} v(xcol9.xcell3_qb)=0 v(xcol9.xcell4_qb)={vdd} v(xcol9.xcell4_q)=0 v(xcol9.xcell5_q)={vdd} v(xcol9.xcell5_qb)=0 v(xcol9.xcell6_qb)={vdd} v(xcol9.xcell6_q)=0 v(xcol9.xcell7_q)={vdd} v(xcol9.xcell7_qb)=0 v(xcol9.xcell8_qb)={vdd} v(xcol9.xcell8_q)=0 v(xcol9.xcell9_q)={vdd} v(xcol9.xcell9_qb)=0 v(xcol9.xcell10_qb)={vdd} v(xcol9.xcell10_q)=0 v(xcol9.xcell11_q)={vdd} v(xcol9.xcell11_qb)=0 v(xcol9.xcell12_qb)={vdd} v(xcol9.xcell12_q)=0 v(xcol9.xcell13_q)={vdd} v(xcol9.xcell13_qb)=0 v(xcol9.xcell14_qb)={vdd} v(xcol9.xcell14_q)=0 v(xcol9.xcell15_q)={vdd} v(xcol9.xcell15_qb)=0
.ic v(xcol10.xcell0_q)={vdd} v(xcol10.xcell0_qb)=0 v(xcol10.xcell1_qb)={vdd} v(xcol10.xcell1_q)=0 v(xcol10.xcell2_q)={vdd} v(xcol10.xcell2_qb)=0 v(xcol10.xcell3_qb)={vdd} v(xcol10.xcell3_q)=0 v(xcol10.xcell4_q)={vdd} v(xcol10.xcell4_qb)=0 v(xcol10.xcell5_qb)={vdd} v(xcol10.xcell5_q)=0 v(xcol10.xcell6_q)={vdd} v(xcol10.xcell6_qb)=0 v(xcol10.xcell7_qb)={vdd} v(xcol10.xcell7_q)=0 v(xcol10.xcell8_q)={vdd} v(xcol10.xcell8_qb)=0 v(xcol10.xcell9_qb)={vdd} v(xcol10.xcell9_q)=0 v(xcol10.xcell10_q)={vdd} v(xcol10.xcell10_qb)=0 v(xcol10.xcell11_qb)={vdd} v(xcol10.xcell11_q)=0 v(xcol10.xcell12_q)={vdd} v(xcol10.xcell12_qb)=0 v(xcol10.xcell13_qb)={vdd} v(xcol10.xcell13_q)=0 v(xcol10.xcell14_q)={vdd} v(xcol10.xcell14_qb)=0 v(xcol10.xcell15_qb)={vdd} v(xcol10.xcell15_q)=0
.ic v(xcol11.xcell0_qb)={vdd} v(xcol11.xcell0_q)=0 v(xcol11.xcell1_q)={vdd} v(xcol11.xcell1_qb)=0 v(xcol11.xcell2_qb)={vdd} v(xcol11.xcell2_q)=0 v(xcol11.xcell3_q)={vdd} v(xcol11.xcell3_qb)=0 v(xcol11.xcell4_qb)={vdd} v(xcol11.xcell4_q)=0 v(xcol11.xcell5_q)={vdd} v(xcol11.xcell5_qb)=0 v(xcol11.xcell6_qb)={vdd} v(xcol11.xcell6_q)=0 v(xcol11.xcell7_q)={vdd} v(xcol11.xcell7_qb)=0 v(xcol11.xcell8_qb)={vdd} v(xcol11.xcell8_q)=0 v(xcol11.xcell9_q)={vdd} v(xcol11.xcell9_qb)=0 v(xcol11.xcell10_qb)={vdd} v(xcol11.xcell10_q)=0 v(xcol11.xcell11_q)={vdd} v(xcol11.xcell11_qb)=0 v(xcol11.xcell12_qb)={vdd} v(xcol11.xcell12_q)=0 v(xcol11.xcell13_q)={vdd} v(xcol11.xcell13_qb)=0 v(xcol11.xcell14_qb)={vdd} v(xcol11.xcell14_q)=0 v(xcol11.xcell15_q)={vdd} v(xcol11.xcell15_qb)=0
.ic v(xcol12.xcell0_q)={vdd} v(xcol12.xcell0_qb)=0 v(xcol12.xcell1_qb)={vdd} v(xcol12.xcell1_q)=0 v(xcol12.xcell2_q)={vdd} v(xcol12.xcell2_qb)=0 v(xcol12.xcell3_qb)={vdd} v(xcol12.xcell3_q)=0 v(xcol12.xcell4_q)={vdd} v(xcol12.xcell4_qb)=0 v(xcol12.xcell5_qb)={vdd} v(xcol12.xcell5_q)=0 v(xcol12.xcell6_q)={vdd} v(xcol12.xcell6_qb)=0 v(xcol12.xcell7_qb)={vdd} v(xcol12.xcell7_q)=0 v(xcol12.xcell8_q)={vdd} v(xcol12.xcell8_qb)=0 v(xcol12.xcell9_qb)={vdd} v(xcol12.xcell9_q)=0 v(xcol12.xcell10_q)={vdd} v(xcol12.xcell10_qb)=0 v(xcol12.xcell11_qb)={vdd} v(xcol12.xcell11_q)=0 v(xcol12.xcell12_q)={vdd} v(xcol12.xcell12_qb)=0 v(xcol12.xcell13_qb)={vdd} v(xcol12.xcell13_q)=0 v(xcol12.xcell14_q)={vdd} v(xcol12.xcell14_qb)=0 v(xcol12.xcell15_qb)={vdd} v(xcol12.xcell15_q)=0
.ic v(xcol13.xcell0_qb)={vdd} v(xcol13.xcell0_q)=0 v(xcol13.xcell1_q)={vdd} v(xcol13.xcell1_qb)=0 v(xcol13.xcell2_qb)={vdd} v(xcol13.xcell2_q)=0 v(xcol13.xcell3_q)={vdd} v(xcol13.xcell3_qb)=0 v(xcol13.xcell4_qb)={vdd} v(xcol13.xcell4_q)=0 v(xcol13.xcell5_q)={vdd} v(xcol13.xcell5_qb)=0 v(xcol13.xcell6_qb)={vdd} v(xcol13.xcell6_q)=0 v(xcol13.xcell7_q)={vdd} v(xcol13.xcell7_qb)=0 v(xcol13.xcell8_qb)={vdd} v(xcol13.xcell8_q)=0 v(xcol13.xcell9_q)={vdd} v(xcol13.xcell9_qb)=0 v(xcol13.xcell10_qb)={vdd} v(xcol13.xcell10_q)=0 v(xcol13.xcell11_q)={vdd} v(xcol13.xcell11_qb)=0 v(xcol13.xcell12_qb)={vdd} v(xcol13.xcell12_q)=0 v(xcol13.xcell13_q)={vdd} v(xcol13.xcell13_qb)=0 v(xcol13.xcell14_qb)={vdd} v(xcol13.xcell14_q)=0 v(xcol13.xcell15_q)={vdd} v(xcol13.xcell15_qb)=0
.ic v(xcol14.xcell0_q)={vdd} v(xcol14.xcell0_qb)=0 v(xcol14.xcell1_qb)={vdd} v(xcol14.xcell1_q)=0 v(xcol14.xcell2_q)={vdd} v(xcol14.xcell2_qb)=0 v(xcol14.xcell3_qb)={vdd} v(xcol14.xcell3_q)=0 v(xcol14.xcell4_q)={vdd} v(xcol14.xcell4_qb)=0 v(xcol14.xcell5_qb)={vdd} v(xcol14.xcell5_q)=0 v(xcol14.xcell6_q)={vdd} v(xcol14.xcell6_qb)=0 v(xcol14.xcell7_qb)={vdd} v(xcol14.xcell7_q)=0 v(xcol14.xcell8_q)={vdd} v(xcol14.xcell8_qb)=0 v(xcol14.xcell9_qb)={vdd} v(xcol14.xcell9_q)=0 v(xcol14.xcell10_q)={vdd} v(xcol14.xcell10_qb)=0 v(xcol14.xcell11_qb)={vdd} v(xcol14.xcell11_q)=0 v(xcol14.xcell12_q)={vdd} v(xcol14.xcell12_qb)=0 v(xcol14.xcell13_qb)={vdd} v(xcol14.xcell13_q)=0 v(xcol14.xcell14_q)={vdd} v(xcol14.xcell14_qb)=0 v(xcol14.xcell15_qb)={vdd} v(xcol14.xcell15_q)=0
.ic v(xcol15.xcell0_qb)={vdd} v(xcol15.xcell0_q)=0 v(xcol15.xcell1_q)={vdd} v(xcol15.xcell1_qb)=0 v(xcol15.xcell2_qb)={vdd} v(xcol15.xcell2_q)=0 v(xcol15.xcell3_q)={vdd} v(xcol15.xcell3_qb)=0 v(xcol15.xcell4_qb)={vdd} v(xcol15.xcell4_q)=0 v(xcol15.xcell5_q)={vdd} v(xcol15.xcell5_qb)=0 v(xcol15.xcell6_qb)={vdd} v(xcol15.xcell6_q)=0 v(xcol15.xcell7_q)={vdd} v(xcol15.xcell7_qb)=0 v(xcol15.xcell8_qb)={vdd} v(xcol15.xcell8_q)=0 v(xcol15.xcell9_q)={vdd} v(xcol15.xcell9_qb)=0 v(xcol15.xcell10_qb)={vdd} v(xcol15.xcell10_q)=0 v(xcol15.xcell11_q)={vdd} v(xcol15.xcell11_qb)=0 v(xcol15.xcell12_qb)={vdd} v(xcol15.xcell12_q)=0 v(xcol15.xcell13_q)={vdd} v(xcol15.xcell13_qb)=0 v(xcol15.xcell14_qb)={vdd} v(xcol15.xcell14_q)=0 v(xcol15.xcell15_q)={vdd} v(xcol15.xcell15_qb)=0
.ic v(xout0.qi)=0 v(xout0.qb)={vdd} v(xout1.qi)={vdd} v(xout1.qb)=0 v(xout2.qi)=0 v(xout2.qb)={vdd} v(xout3.qi)={vdd} v(xout3.qb)=0 v(xout4.qi)=0 v(xout4.qb)={vdd} v(xout5.qi)={vdd} v(xout5.qb)=0 v(xout6.qi)=0 v(xout6.qb)={vdd} v(xout7.qi)={vdd} v(xout7.qb)=0 v(xout8.qi)=0 v(xout8.qb)={vdd} v(xout9.qi)={vdd} v(xout9.qb)=0 v(xout10.qi)=0 v(xout10.qb)={vdd} v(xout11.qi)={vdd} v(xout11.qb)=0 v(xout12.qi)=0 v(xout12.qb)={vdd} v(xout13.qi)={vdd} v(xout13.qb)=0 v(xout14.qi)=0 v(xout14.qb)={vdd} v(xout15.qi)={vdd} v(xout15.qb)=0

.control
set num_threads=1
save vbench clk sae wl0 bl0 blb0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 0.1n 70.0n 0 1n uic
let half = vecmax(v(vbench)) / 2

compose expected_words values 21845 43690
let read_number = 0
let bit_errors = 0
foreach strobe 29.0n 69.0n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q{$bit}) at={$strobe}
    let expected = floor(expected_words[read_number] / 2^{$bit}) - 2 * floor(expected_words[read_number] / 2^({$bit} + 1))
    let bit_errors = bit_errors + ((level gt half) ne expected)
  end
  let read_number = read_number + 1
end

* A read's wordline ends at SAE, a write's lasts the high phase, and SAE
* stays low through a write. Levels and extremes only, so that a fault
* that stops SAE still gives every figure.
meas tran read_wordline_v find v(wl0) at=15.0n
meas tran write_wordline_v find v(wl0) at=35.0n
meas tran write_sae_v max v(sae) from=30.0n to=40.0n
meas tran read_low_bitline_v min v(blb0) from=10.0n to=20.0n
print bit_errors read_wordline_v write_wordline_v write_sae_v read_low_bitline_v
.endc
.end
