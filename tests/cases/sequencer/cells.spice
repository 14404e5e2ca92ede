* Cells of a bench, with a standard cell ahead of the sequencer
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends sg13g2_inv_1

.subckt napwell_sequencer CLK RST_N SLEEP READY ARRAY_SLEEP PERIPH_SLEEP WL_CLAMP PRE_FORCE VDD VSS
X0 ARRAY_SLEEP net10 VDD VSS sg13g2_inv_1
X1 state_0 CLK net27
+ reset_n VDD VSS sg13g2_dfrbpq_1
X2 READY net12 VDD VSS sg13g2_buf_1
.ends napwell_sequencer
