* Napwell macro top level, 16 words of 16 bits
* Typed out by circuits/make_sram.py; edit the script, not this file.
.subckt napwell_sram VDD VSS CLK RST_N SLEEP CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY

* sequencer and rails
xseq CLK RST_N SLEEP READY ARRAY_SLEEP PERIPH_SLEEP WL_CLAMP PRE_FORCE VDD VSS napwell_sequencer
xswitch VDD VDDA VDDP VSS ARRAY_SLEEP PERIPH_SLEEP napwell_retention_switch

* access request, CE and READY
* READY comes from VDD and lands on gates only, so the unpowered periphery draws nothing.
xacc_p1 acc_n CE    VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xacc_p2 acc_n READY VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xacc_n1 acc_n CE    acc_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xacc_n2 acc_s READY VSS   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xacc_ip acc_d acc_n VDDP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xacc_in acc_d acc_n VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* input registers
xreg_acc CLK acc_d access VDDP VDD VSS napwell_input_register
xreg_we CLK WE write VDDP VDD VSS napwell_input_register
xreg_a0 CLK A0 address0 VDDP VDD VSS napwell_input_register
xreg_a1 CLK A1 address1 VDDP VDD VSS napwell_input_register
xreg_a2 CLK A2 address2 VDDP VDD VSS napwell_input_register
xreg_a3 CLK A3 address3 VDDP VDD VSS napwell_input_register
xreg_d0 CLK D0 data0 VDDP VDD VSS napwell_input_register
xreg_d1 CLK D1 data1 VDDP VDD VSS napwell_input_register
xreg_d2 CLK D2 data2 VDDP VDD VSS napwell_input_register
xreg_d3 CLK D3 data3 VDDP VDD VSS napwell_input_register
xreg_d4 CLK D4 data4 VDDP VDD VSS napwell_input_register
xreg_d5 CLK D5 data5 VDDP VDD VSS napwell_input_register
xreg_d6 CLK D6 data6 VDDP VDD VSS napwell_input_register
xreg_d7 CLK D7 data7 VDDP VDD VSS napwell_input_register
xreg_d8 CLK D8 data8 VDDP VDD VSS napwell_input_register
xreg_d9 CLK D9 data9 VDDP VDD VSS napwell_input_register
xreg_d10 CLK D10 data10 VDDP VDD VSS napwell_input_register
xreg_d11 CLK D11 data11 VDDP VDD VSS napwell_input_register
xreg_d12 CLK D12 data12 VDDP VDD VSS napwell_input_register
xreg_d13 CLK D13 data13 VDDP VDD VSS napwell_input_register
xreg_d14 CLK D14 data14 VDDP VDD VSS napwell_input_register
xreg_d15 CLK D15 data15 VDDP VDD VSS napwell_input_register

* control and decoder
xcontrol CLK access write PRE_FORCE dwl pre_n wlen wen sae VDDP VDD VSS napwell_control
xdecoder address0 address1 address2 address3 wlen WL_CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl VDDP VDD VSS napwell_row_decoder

* columns
xcol0 bl0 blb0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data0 sao0 saob0 VDDA VDDP VDD VSS napwell_column
xcol1 bl1 blb1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data1 sao1 saob1 VDDA VDDP VDD VSS napwell_column
xcol2 bl2 blb2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data2 sao2 saob2 VDDA VDDP VDD VSS napwell_column
xcol3 bl3 blb3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data3 sao3 saob3 VDDA VDDP VDD VSS napwell_column
xcol4 bl4 blb4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data4 sao4 saob4 VDDA VDDP VDD VSS napwell_column
xcol5 bl5 blb5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data5 sao5 saob5 VDDA VDDP VDD VSS napwell_column
xcol6 bl6 blb6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data6 sao6 saob6 VDDA VDDP VDD VSS napwell_column
xcol7 bl7 blb7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data7 sao7 saob7 VDDA VDDP VDD VSS napwell_column
xcol8 bl8 blb8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data8 sao8 saob8 VDDA VDDP VDD VSS napwell_column
xcol9 bl9 blb9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data9 sao9 saob9 VDDA VDDP VDD VSS napwell_column
xcol10 bl10 blb10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data10 sao10 saob10 VDDA VDDP VDD VSS napwell_column
xcol11 bl11 blb11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data11 sao11 saob11 VDDA VDDP VDD VSS napwell_column
xcol12 bl12 blb12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data12 sao12 saob12 VDDA VDDP VDD VSS napwell_column
xcol13 bl13 blb13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data13 sao13 saob13 VDDA VDDP VDD VSS napwell_column
xcol14 bl14 blb14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data14 sao14 saob14 VDDA VDDP VDD VSS napwell_column
xcol15 bl15 blb15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 dwl pre_n wen sae data15 sao15 saob15 VDDA VDDP VDD VSS napwell_column

* output latches
xout0 sao0 saob0 sae WL_CLAMP Q0 VDD VSS napwell_output_latch
xout1 sao1 saob1 sae WL_CLAMP Q1 VDD VSS napwell_output_latch
xout2 sao2 saob2 sae WL_CLAMP Q2 VDD VSS napwell_output_latch
xout3 sao3 saob3 sae WL_CLAMP Q3 VDD VSS napwell_output_latch
xout4 sao4 saob4 sae WL_CLAMP Q4 VDD VSS napwell_output_latch
xout5 sao5 saob5 sae WL_CLAMP Q5 VDD VSS napwell_output_latch
xout6 sao6 saob6 sae WL_CLAMP Q6 VDD VSS napwell_output_latch
xout7 sao7 saob7 sae WL_CLAMP Q7 VDD VSS napwell_output_latch
xout8 sao8 saob8 sae WL_CLAMP Q8 VDD VSS napwell_output_latch
xout9 sao9 saob9 sae WL_CLAMP Q9 VDD VSS napwell_output_latch
xout10 sao10 saob10 sae WL_CLAMP Q10 VDD VSS napwell_output_latch
xout11 sao11 saob11 sae WL_CLAMP Q11 VDD VSS napwell_output_latch
xout12 sao12 saob12 sae WL_CLAMP Q12 VDD VSS napwell_output_latch
xout13 sao13 saob13 sae WL_CLAMP Q13 VDD VSS napwell_output_latch
xout14 sao14 saob14 sae WL_CLAMP Q14 VDD VSS napwell_output_latch
xout15 sao15 saob15 sae WL_CLAMP Q15 VDD VSS napwell_output_latch

* wire between the blocks, estimated from the floorplan
xwire_wlen wlen VSS cparasitic c=5.9f
xwire_address0 address0 VSS cparasitic c=5.1f
xwire_address1 address1 VSS cparasitic c=5.1f
xwire_address2 address2 VSS cparasitic c=5.1f
xwire_address3 address3 VSS cparasitic c=5.1f
xwire_access access VSS cparasitic c=2.5f
xwire_write write VSS cparasitic c=2.5f
xwire_data0 data0 VSS cparasitic c=2.2f
xwire_data1 data1 VSS cparasitic c=2.2f
xwire_data2 data2 VSS cparasitic c=2.2f
xwire_data3 data3 VSS cparasitic c=2.2f
xwire_data4 data4 VSS cparasitic c=2.2f
xwire_data5 data5 VSS cparasitic c=2.2f
xwire_data6 data6 VSS cparasitic c=2.2f
xwire_data7 data7 VSS cparasitic c=2.2f
xwire_data8 data8 VSS cparasitic c=2.2f
xwire_data9 data9 VSS cparasitic c=2.2f
xwire_data10 data10 VSS cparasitic c=2.2f
xwire_data11 data11 VSS cparasitic c=2.2f
xwire_data12 data12 VSS cparasitic c=2.2f
xwire_data13 data13 VSS cparasitic c=2.2f
xwire_data14 data14 VSS cparasitic c=2.2f
xwire_data15 data15 VSS cparasitic c=2.2f
xwire_sao0 sao0 VSS cparasitic c=1.0f
xwire_sao1 sao1 VSS cparasitic c=1.0f
xwire_sao2 sao2 VSS cparasitic c=1.0f
xwire_sao3 sao3 VSS cparasitic c=1.0f
xwire_sao4 sao4 VSS cparasitic c=1.0f
xwire_sao5 sao5 VSS cparasitic c=1.0f
xwire_sao6 sao6 VSS cparasitic c=1.0f
xwire_sao7 sao7 VSS cparasitic c=1.0f
xwire_sao8 sao8 VSS cparasitic c=1.0f
xwire_sao9 sao9 VSS cparasitic c=1.0f
xwire_sao10 sao10 VSS cparasitic c=1.0f
xwire_sao11 sao11 VSS cparasitic c=1.0f
xwire_sao12 sao12 VSS cparasitic c=1.0f
xwire_sao13 sao13 VSS cparasitic c=1.0f
xwire_sao14 sao14 VSS cparasitic c=1.0f
xwire_sao15 sao15 VSS cparasitic c=1.0f
xwire_saob0 saob0 VSS cparasitic c=1.0f
xwire_saob1 saob1 VSS cparasitic c=1.0f
xwire_saob2 saob2 VSS cparasitic c=1.0f
xwire_saob3 saob3 VSS cparasitic c=1.0f
xwire_saob4 saob4 VSS cparasitic c=1.0f
xwire_saob5 saob5 VSS cparasitic c=1.0f
xwire_saob6 saob6 VSS cparasitic c=1.0f
xwire_saob7 saob7 VSS cparasitic c=1.0f
xwire_saob8 saob8 VSS cparasitic c=1.0f
xwire_saob9 saob9 VSS cparasitic c=1.0f
xwire_saob10 saob10 VSS cparasitic c=1.0f
xwire_saob11 saob11 VSS cparasitic c=1.0f
xwire_saob12 saob12 VSS cparasitic c=1.0f
xwire_saob13 saob13 VSS cparasitic c=1.0f
xwire_saob14 saob14 VSS cparasitic c=1.0f
xwire_saob15 saob15 VSS cparasitic c=1.0f
xwire_q0 Q0 VSS cparasitic c=2.0f
xwire_q1 Q1 VSS cparasitic c=2.0f
xwire_q2 Q2 VSS cparasitic c=2.0f
xwire_q3 Q3 VSS cparasitic c=2.0f
xwire_q4 Q4 VSS cparasitic c=2.0f
xwire_q5 Q5 VSS cparasitic c=2.0f
xwire_q6 Q6 VSS cparasitic c=2.0f
xwire_q7 Q7 VSS cparasitic c=2.0f
xwire_q8 Q8 VSS cparasitic c=2.0f
xwire_q9 Q9 VSS cparasitic c=2.0f
xwire_q10 Q10 VSS cparasitic c=2.0f
xwire_q11 Q11 VSS cparasitic c=2.0f
xwire_q12 Q12 VSS cparasitic c=2.0f
xwire_q13 Q13 VSS cparasitic c=2.0f
xwire_q14 Q14 VSS cparasitic c=2.0f
xwire_q15 Q15 VSS cparasitic c=2.0f
xwire_pre_n pre_n VSS cparasitic c=2.2f
xwire_wen wen VSS cparasitic c=2.2f
xwire_sae sae VSS cparasitic c=19.9f
xwire_wl_clamp WL_CLAMP VSS cparasitic c=30.7f
xwire_pre_force PRE_FORCE VSS cparasitic c=3.0f
xwire_array_sleep ARRAY_SLEEP VSS cparasitic c=1.7f
xwire_periph_sleep PERIPH_SLEEP VSS cparasitic c=1.7f
xwire_ready READY VSS cparasitic c=2.5f
xwire_clk CLK VSS cparasitic c=21.3f
xwire_a0 A0 VSS cparasitic c=1.4f
xwire_a1 A1 VSS cparasitic c=1.4f
xwire_a2 A2 VSS cparasitic c=1.4f
xwire_a3 A3 VSS cparasitic c=1.4f
xwire_ce CE VSS cparasitic c=1.4f
xwire_we WE VSS cparasitic c=1.4f
xwire_d0 D0 VSS cparasitic c=0.8f
xwire_d1 D1 VSS cparasitic c=0.8f
xwire_d2 D2 VSS cparasitic c=0.8f
xwire_d3 D3 VSS cparasitic c=0.8f
xwire_d4 D4 VSS cparasitic c=0.8f
xwire_d5 D5 VSS cparasitic c=0.8f
xwire_d6 D6 VSS cparasitic c=0.8f
xwire_d7 D7 VSS cparasitic c=0.8f
xwire_d8 D8 VSS cparasitic c=0.8f
xwire_d9 D9 VSS cparasitic c=0.8f
xwire_d10 D10 VSS cparasitic c=0.8f
xwire_d11 D11 VSS cparasitic c=0.8f
xwire_d12 D12 VSS cparasitic c=0.8f
xwire_d13 D13 VSS cparasitic c=0.8f
xwire_d14 D14 VSS cparasitic c=0.8f
xwire_d15 D15 VSS cparasitic c=0.8f

* rails outside the drawn columns
* VDDA runs from the switch to the columns' own rails. VDDP keeps the share
* of the decoder, control and registers.
xwire_vdda VDDA VSS cparasitic c=10f
xwire_vddp VDDP VSS cparasitic c=60f
.ends napwell_sram
