* Napwell hold static noise margin on the retention rail
* Typed out by benches/make_hold_snm.py; edit the script, not this file.

* The whole array in RETAIN, its rail VDDA held by the retention switch's
* clamp, then two loop-broken sweeps of one separate bitcell on that VDDA.

.include $ROOT/circuits/napwell_column.spice

* The array is left out after the operating point (cell_alone = 1, then a
* reset), so each point of the sweeps solves the swept cell alone and not the
* 6400 equations of the array. Every instance keeps its mismatch draw across
* the reset. ngspice still expands the array inside the false .if, which costs
* about 1.4 s.
.param cell_alone=0 swept_rail=0 swept_bitline=0

.if (cell_alone == 0)
vvdd vdd 0 {vdd}

* Retention switch in RETAIN: ARRAY_SLEEP and PERIPH_SLEEP high, so both
* headers are off, the clamp alone holds VDDA and VDDP is pulled to VSS.
xswitch vdd vdda vddp 0 vdd vdd napwell_retention_switch

* 16 columns: wordlines clamped to VSS, PRE_N, WEN, SAE and D at VSS,
* periphery n-wells at VDD, bitlines left to settle.
* ports: BL BLB WL0..WL15 PRE_N WEN SAE D SAO SAOB VDDA VDDP VNW VSS
xcol0 bl0 blb0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao0 saob0 vdda vddp vdd 0 napwell_column
xcol1 bl1 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao1 saob1 vdda vddp vdd 0 napwell_column
xcol2 bl2 blb2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao2 saob2 vdda vddp vdd 0 napwell_column
xcol3 bl3 blb3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao3 saob3 vdda vddp vdd 0 napwell_column
xcol4 bl4 blb4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao4 saob4 vdda vddp vdd 0 napwell_column
xcol5 bl5 blb5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao5 saob5 vdda vddp vdd 0 napwell_column
xcol6 bl6 blb6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao6 saob6 vdda vddp vdd 0 napwell_column
xcol7 bl7 blb7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao7 saob7 vdda vddp vdd 0 napwell_column
xcol8 bl8 blb8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao8 saob8 vdda vddp vdd 0 napwell_column
xcol9 bl9 blb9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao9 saob9 vdda vddp vdd 0 napwell_column
xcol10 bl10 blb10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao10 saob10 vdda vddp vdd 0 napwell_column
xcol11 bl11 blb11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao11 saob11 vdda vddp vdd 0 napwell_column
xcol12 bl12 blb12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao12 saob12 vdda vddp vdd 0 napwell_column
xcol13 bl13 blb13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao13 saob13 vdda vddp vdd 0 napwell_column
xcol14 bl14 blb14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao14 saob14 vdda vddp vdd 0 napwell_column
xcol15 bl15 blb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sao15 saob15 vdda vddp vdd 0 napwell_column

* Checkerboard: the cell at column c, row r stores (r + c) mod 2 on Q. A
* symmetric cell left to itself can settle at its saddle point and draw
* crowbar current from the clamp; the checks after the operating point
* fail the run if any cell does.
.nodeset v(vdda)={vdd-0.35} v(vddp)=0
.nodeset v(xcol0.xcell0_q)=0 v(xcol0.xcell0_qb)={vdd-0.35} v(xcol0.xcell1_q)={vdd-0.35} v(xcol0.xcell1_qb)=0 v(xcol0.xcell2_q)=0 v(xcol0.xcell2_qb)={vdd-0.35} v(xcol0.xcell3_q)={vdd-0.35} v(xcol0.xcell3_qb)=0
.nodeset v(xcol0.xcell4_q)=0 v(xcol0.xcell4_qb)={vdd-0.35} v(xcol0.xcell5_q)={vdd-0.35} v(xcol0.xcell5_qb)=0 v(xcol0.xcell6_q)=0 v(xcol0.xcell6_qb)={vdd-0.35} v(xcol0.xcell7_q)={vdd-0.35} v(xcol0.xcell7_qb)=0
.nodeset v(xcol0.xcell8_q)=0 v(xcol0.xcell8_qb)={vdd-0.35} v(xcol0.xcell9_q)={vdd-0.35} v(xcol0.xcell9_qb)=0 v(xcol0.xcell10_q)=0 v(xcol0.xcell10_qb)={vdd-0.35} v(xcol0.xcell11_q)={vdd-0.35} v(xcol0.xcell11_qb)=0
.nodeset v(xcol0.xcell12_q)=0 v(xcol0.xcell12_qb)={vdd-0.35} v(xcol0.xcell13_q)={vdd-0.35} v(xcol0.xcell13_qb)=0 v(xcol0.xcell14_q)=0 v(xcol0.xcell14_qb)={vdd-0.35} v(xcol0.xcell15_q)={vdd-0.35} v(xcol0.xcell15_qb)=0
.nodeset v(xcol1.xcell0_q)={vdd-0.35} v(xcol1.xcell0_qb)=0 v(xcol1.xcell1_q)=0 v(xcol1.xcell1_qb)={vdd-0.35} v(xcol1.xcell2_q)={vdd-0.35} v(xcol1.xcell2_qb)=0 v(xcol1.xcell3_q)=0 v(xcol1.xcell3_qb)={vdd-0.35}
.nodeset v(xcol1.xcell4_q)={vdd-0.35} v(xcol1.xcell4_qb)=0 v(xcol1.xcell5_q)=0 v(xcol1.xcell5_qb)={vdd-0.35} v(xcol1.xcell6_q)={vdd-0.35} v(xcol1.xcell6_qb)=0 v(xcol1.xcell7_q)=0 v(xcol1.xcell7_qb)={vdd-0.35}
.nodeset v(xcol1.xcell8_q)={vdd-0.35} v(xcol1.xcell8_qb)=0 v(xcol1.xcell9_q)=0 v(xcol1.xcell9_qb)={vdd-0.35} v(xcol1.xcell10_q)={vdd-0.35} v(xcol1.xcell10_qb)=0 v(xcol1.xcell11_q)=0 v(xcol1.xcell11_qb)={vdd-0.35}
.nodeset v(xcol1.xcell12_q)={vdd-0.35} v(xcol1.xcell12_qb)=0 v(xcol1.xcell13_q)=0 v(xcol1.xcell13_qb)={vdd-0.35} v(xcol1.xcell14_q)={vdd-0.35} v(xcol1.xcell14_qb)=0 v(xcol1.xcell15_q)=0 v(xcol1.xcell15_qb)={vdd-0.35}
.nodeset v(xcol2.xcell0_q)=0 v(xcol2.xcell0_qb)={vdd-0.35} v(xcol2.xcell1_q)={vdd-0.35} v(xcol2.xcell1_qb)=0 v(xcol2.xcell2_q)=0 v(xcol2.xcell2_qb)={vdd-0.35} v(xcol2.xcell3_q)={vdd-0.35} v(xcol2.xcell3_qb)=0
.nodeset v(xcol2.xcell4_q)=0 v(xcol2.xcell4_qb)={vdd-0.35} v(xcol2.xcell5_q)={vdd-0.35} v(xcol2.xcell5_qb)=0 v(xcol2.xcell6_q)=0 v(xcol2.xcell6_qb)={vdd-0.35} v(xcol2.xcell7_q)={vdd-0.35} v(xcol2.xcell7_qb)=0
.nodeset v(xcol2.xcell8_q)=0 v(xcol2.xcell8_qb)={vdd-0.35} v(xcol2.xcell9_q)={vdd-0.35} v(xcol2.xcell9_qb)=0 v(xcol2.xcell10_q)=0 v(xcol2.xcell10_qb)={vdd-0.35} v(xcol2.xcell11_q)={vdd-0.35} v(xcol2.xcell11_qb)=0
.nodeset v(xcol2.xcell12_q)=0 v(xcol2.xcell12_qb)={vdd-0.35} v(xcol2.xcell13_q)={vdd-0.35} v(xcol2.xcell13_qb)=0 v(xcol2.xcell14_q)=0 v(xcol2.xcell14_qb)={vdd-0.35} v(xcol2.xcell15_q)={vdd-0.35} v(xcol2.xcell15_qb)=0
.nodeset v(xcol3.xcell0_q)={vdd-0.35} v(xcol3.xcell0_qb)=0 v(xcol3.xcell1_q)=0 v(xcol3.xcell1_qb)={vdd-0.35} v(xcol3.xcell2_q)={vdd-0.35} v(xcol3.xcell2_qb)=0 v(xcol3.xcell3_q)=0 v(xcol3.xcell3_qb)={vdd-0.35}
.nodeset v(xcol3.xcell4_q)={vdd-0.35} v(xcol3.xcell4_qb)=0 v(xcol3.xcell5_q)=0 v(xcol3.xcell5_qb)={vdd-0.35} v(xcol3.xcell6_q)={vdd-0.35} v(xcol3.xcell6_qb)=0 v(xcol3.xcell7_q)=0 v(xcol3.xcell7_qb)={vdd-0.35}
.nodeset v(xcol3.xcell8_q)={vdd-0.35} v(xcol3.xcell8_qb)=0 v(xcol3.xcell9_q)=0 v(xcol3.xcell9_qb)={vdd-0.35} v(xcol3.xcell10_q)={vdd-0.35} v(xcol3.xcell10_qb)=0 v(xcol3.xcell11_q)=0 v(xcol3.xcell11_qb)={vdd-0.35}
.nodeset v(xcol3.xcell12_q)={vdd-0.35} v(xcol3.xcell12_qb)=0 v(xcol3.xcell13_q)=0 v(xcol3.xcell13_qb)={vdd-0.35} v(xcol3.xcell14_q)={vdd-0.35} v(xcol3.xcell14_qb)=0 v(xcol3.xcell15_q)=0 v(xcol3.xcell15_qb)={vdd-0.35}
.nodeset v(xcol4.xcell0_q)=0 v(xcol4.xcell0_qb)={vdd-0.35} v(xcol4.xcell1_q)={vdd-0.35} v(xcol4.xcell1_qb)=0 v(xcol4.xcell2_q)=0 v(xcol4.xcell2_qb)={vdd-0.35} v(xcol4.xcell3_q)={vdd-0.35} v(xcol4.xcell3_qb)=0
.nodeset v(xcol4.xcell4_q)=0 v(xcol4.xcell4_qb)={vdd-0.35} v(xcol4.xcell5_q)={vdd-0.35} v(xcol4.xcell5_qb)=0 v(xcol4.xcell6_q)=0 v(xcol4.xcell6_qb)={vdd-0.35} v(xcol4.xcell7_q)={vdd-0.35} v(xcol4.xcell7_qb)=0
.nodeset v(xcol4.xcell8_q)=0 v(xcol4.xcell8_qb)={vdd-0.35} v(xcol4.xcell9_q)={vdd-0.35} v(xcol4.xcell9_qb)=0 v(xcol4.xcell10_q)=0 v(xcol4.xcell10_qb)={vdd-0.35} v(xcol4.xcell11_q)={vdd-0.35} v(xcol4.xcell11_qb)=0
.nodeset v(xcol4.xcell12_q)=0 v(xcol4.xcell12_qb)={vdd-0.35} v(xcol4.xcell13_q)={vdd-0.35} v(xcol4.xcell13_qb)=0 v(xcol4.xcell14_q)=0 v(xcol4.xcell14_qb)={vdd-0.35} v(xcol4.xcell15_q)={vdd-0.35} v(xcol4.xcell15_qb)=0
.nodeset v(xcol5.xcell0_q)={vdd-0.35} v(xcol5.xcell0_qb)=0 v(xcol5.xcell1_q)=0 v(xcol5.xcell1_qb)={vdd-0.35} v(xcol5.xcell2_q)={vdd-0.35} v(xcol5.xcell2_qb)=0 v(xcol5.xcell3_q)=0 v(xcol5.xcell3_qb)={vdd-0.35}
.nodeset v(xcol5.xcell4_q)={vdd-0.35} v(xcol5.xcell4_qb)=0 v(xcol5.xcell5_q)=0 v(xcol5.xcell5_qb)={vdd-0.35} v(xcol5.xcell6_q)={vdd-0.35} v(xcol5.xcell6_qb)=0 v(xcol5.xcell7_q)=0 v(xcol5.xcell7_qb)={vdd-0.35}
.nodeset v(xcol5.xcell8_q)={vdd-0.35} v(xcol5.xcell8_qb)=0 v(xcol5.xcell9_q)=0 v(xcol5.xcell9_qb)={vdd-0.35} v(xcol5.xcell10_q)={vdd-0.35} v(xcol5.xcell10_qb)=0 v(xcol5.xcell11_q)=0 v(xcol5.xcell11_qb)={vdd-0.35}
.nodeset v(xcol5.xcell12_q)={vdd-0.35} v(xcol5.xcell12_qb)=0 v(xcol5.xcell13_q)=0 v(xcol5.xcell13_qb)={vdd-0.35} v(xcol5.xcell14_q)={vdd-0.35} v(xcol5.xcell14_qb)=0 v(xcol5.xcell15_q)=0 v(xcol5.xcell15_qb)={vdd-0.35}
.nodeset v(xcol6.xcell0_q)=0 v(xcol6.xcell0_qb)={vdd-0.35} v(xcol6.xcell1_q)={vdd-0.35} v(xcol6.xcell1_qb)=0 v(xcol6.xcell2_q)=0 v(xcol6.xcell2_qb)={vdd-0.35} v(xcol6.xcell3_q)={vdd-0.35} v(xcol6.xcell3_qb)=0
.nodeset v(xcol6.xcell4_q)=0 v(xcol6.xcell4_qb)={vdd-0.35} v(xcol6.xcell5_q)={vdd-0.35} v(xcol6.xcell5_qb)=0 v(xcol6.xcell6_q)=0 v(xcol6.xcell6_qb)={vdd-0.35} v(xcol6.xcell7_q)={vdd-0.35} v(xcol6.xcell7_qb)=0
.nodeset v(xcol6.xcell8_q)=0 v(xcol6.xcell8_qb)={vdd-0.35} v(xcol6.xcell9_q)={vdd-0.35} v(xcol6.xcell9_qb)=0 v(xcol6.xcell10_q)=0 v(xcol6.xcell10_qb)={vdd-0.35} v(xcol6.xcell11_q)={vdd-0.35} v(xcol6.xcell11_qb)=0
.nodeset v(xcol6.xcell12_q)=0 v(xcol6.xcell12_qb)={vdd-0.35} v(xcol6.xcell13_q)={vdd-0.35} v(xcol6.xcell13_qb)=0 v(xcol6.xcell14_q)=0 v(xcol6.xcell14_qb)={vdd-0.35} v(xcol6.xcell15_q)={vdd-0.35} v(xcol6.xcell15_qb)=0
.nodeset v(xcol7.xcell0_q)={vdd-0.35} v(xcol7.xcell0_qb)=0 v(xcol7.xcell1_q)=0 v(xcol7.xcell1_qb)={vdd-0.35} v(xcol7.xcell2_q)={vdd-0.35} v(xcol7.xcell2_qb)=0 v(xcol7.xcell3_q)=0 v(xcol7.xcell3_qb)={vdd-0.35}
.nodeset v(xcol7.xcell4_q)={vdd-0.35} v(xcol7.xcell4_qb)=0 v(xcol7.xcell5_q)=0 v(xcol7.xcell5_qb)={vdd-0.35} v(xcol7.xcell6_q)={vdd-0.35} v(xcol7.xcell6_qb)=0 v(xcol7.xcell7_q)=0 v(xcol7.xcell7_qb)={vdd-0.35}
.nodeset v(xcol7.xcell8_q)={vdd-0.35} v(xcol7.xcell8_qb)=0 v(xcol7.xcell9_q)=0 v(xcol7.xcell9_qb)={vdd-0.35} v(xcol7.xcell10_q)={vdd-0.35} v(xcol7.xcell10_qb)=0 v(xcol7.xcell11_q)=0 v(xcol7.xcell11_qb)={vdd-0.35}
.nodeset v(xcol7.xcell12_q)={vdd-0.35} v(xcol7.xcell12_qb)=0 v(xcol7.xcell13_q)=0 v(xcol7.xcell13_qb)={vdd-0.35} v(xcol7.xcell14_q)={vdd-0.35} v(xcol7.xcell14_qb)=0 v(xcol7.xcell15_q)=0 v(xcol7.xcell15_qb)={vdd-0.35}
.nodeset v(xcol8.xcell0_q)=0 v(xcol8.xcell0_qb)={vdd-0.35} v(xcol8.xcell1_q)={vdd-0.35} v(xcol8.xcell1_qb)=0 v(xcol8.xcell2_q)=0 v(xcol8.xcell2_qb)={vdd-0.35} v(xcol8.xcell3_q)={vdd-0.35} v(xcol8.xcell3_qb)=0
.nodeset v(xcol8.xcell4_q)=0 v(xcol8.xcell4_qb)={vdd-0.35} v(xcol8.xcell5_q)={vdd-0.35} v(xcol8.xcell5_qb)=0 v(xcol8.xcell6_q)=0 v(xcol8.xcell6_qb)={vdd-0.35} v(xcol8.xcell7_q)={vdd-0.35} v(xcol8.xcell7_qb)=0
.nodeset v(xcol8.xcell8_q)=0 v(xcol8.xcell8_qb)={vdd-0.35} v(xcol8.xcell9_q)={vdd-0.35} v(xcol8.xcell9_qb)=0 v(xcol8.xcell10_q)=0 v(xcol8.xcell10_qb)={vdd-0.35} v(xcol8.xcell11_q)={vdd-0.35} v(xcol8.xcell11_qb)=0
.nodeset v(xcol8.xcell12_q)=0 v(xcol8.xcell12_qb)={vdd-0.35} v(xcol8.xcell13_q)={vdd-0.35} v(xcol8.xcell13_qb)=0 v(xcol8.xcell14_q)=0 v(xcol8.xcell14_qb)={vdd-0.35} v(xcol8.xcell15_q)={vdd-0.35} v(xcol8.xcell15_qb)=0
.nodeset v(xcol9.xcell0_q)={vdd-0.35} v(xcol9.xcell0_qb)=0 v(xcol9.xcell1_q)=0 v(xcol9.xcell1_qb)={vdd-0.35} v(xcol9.xcell2_q)={vdd-0.35} v(xcol9.xcell2_qb)=0 v(xcol9.xcell3_q)=0 v(xcol9.xcell3_qb)={vdd-0.35}
.nodeset v(xcol9.xcell4_q)={vdd-0.35} v(xcol9.xcell4_qb)=0 v(xcol9.xcell5_q)=0 v(xcol9.xcell5_qb)={vdd-0.35} v(xcol9.xcell6_q)={vdd-0.35} v(xcol9.xcell6_qb)=0 v(xcol9.xcell7_q)=0 v(xcol9.xcell7_qb)={vdd-0.35}
.nodeset v(xcol9.xcell8_q)={vdd-0.35} v(xcol9.xcell8_qb)=0 v(xcol9.xcell9_q)=0 v(xcol9.xcell9_qb)={vdd-0.35} v(xcol9.xcell10_q)={vdd-0.35} v(xcol9.xcell10_qb)=0 v(xcol9.xcell11_q)=0 v(xcol9.xcell11_qb)={vdd-0.35}
.nodeset v(xcol9.xcell12_q)={vdd-0.35} v(xcol9.xcell12_qb)=0 v(xcol9.xcell13_q)=0 v(xcol9.xcell13_qb)={vdd-0.35} v(xcol9.xcell14_q)={vdd-0.35} v(xcol9.xcell14_qb)=0 v(xcol9.xcell15_q)=0 v(xcol9.xcell15_qb)={vdd-0.35}
.nodeset v(xcol10.xcell0_q)=0 v(xcol10.xcell0_qb)={vdd-0.35} v(xcol10.xcell1_q)={vdd-0.35} v(xcol10.xcell1_qb)=0 v(xcol10.xcell2_q)=0 v(xcol10.xcell2_qb)={vdd-0.35} v(xcol10.xcell3_q)={vdd-0.35} v(xcol10.xcell3_qb)=0
.nodeset v(xcol10.xcell4_q)=0 v(xcol10.xcell4_qb)={vdd-0.35} v(xcol10.xcell5_q)={vdd-0.35} v(xcol10.xcell5_qb)=0 v(xcol10.xcell6_q)=0 v(xcol10.xcell6_qb)={vdd-0.35} v(xcol10.xcell7_q)={vdd-0.35} v(xcol10.xcell7_qb)=0
.nodeset v(xcol10.xcell8_q)=0 v(xcol10.xcell8_qb)={vdd-0.35} v(xcol10.xcell9_q)={vdd-0.35} v(xcol10.xcell9_qb)=0 v(xcol10.xcell10_q)=0 v(xcol10.xcell10_qb)={vdd-0.35} v(xcol10.xcell11_q)={vdd-0.35} v(xcol10.xcell11_qb)=0
.nodeset v(xcol10.xcell12_q)=0 v(xcol10.xcell12_qb)={vdd-0.35} v(xcol10.xcell13_q)={vdd-0.35} v(xcol10.xcell13_qb)=0 v(xcol10.xcell14_q)=0 v(xcol10.xcell14_qb)={vdd-0.35} v(xcol10.xcell15_q)={vdd-0.35} v(xcol10.xcell15_qb)=0
.nodeset v(xcol11.xcell0_q)={vdd-0.35} v(xcol11.xcell0_qb)=0 v(xcol11.xcell1_q)=0 v(xcol11.xcell1_qb)={vdd-0.35} v(xcol11.xcell2_q)={vdd-0.35} v(xcol11.xcell2_qb)=0 v(xcol11.xcell3_q)=0 v(xcol11.xcell3_qb)={vdd-0.35}
.nodeset v(xcol11.xcell4_q)={vdd-0.35} v(xcol11.xcell4_qb)=0 v(xcol11.xcell5_q)=0 v(xcol11.xcell5_qb)={vdd-0.35} v(xcol11.xcell6_q)={vdd-0.35} v(xcol11.xcell6_qb)=0 v(xcol11.xcell7_q)=0 v(xcol11.xcell7_qb)={vdd-0.35}
.nodeset v(xcol11.xcell8_q)={vdd-0.35} v(xcol11.xcell8_qb)=0 v(xcol11.xcell9_q)=0 v(xcol11.xcell9_qb)={vdd-0.35} v(xcol11.xcell10_q)={vdd-0.35} v(xcol11.xcell10_qb)=0 v(xcol11.xcell11_q)=0 v(xcol11.xcell11_qb)={vdd-0.35}
.nodeset v(xcol11.xcell12_q)={vdd-0.35} v(xcol11.xcell12_qb)=0 v(xcol11.xcell13_q)=0 v(xcol11.xcell13_qb)={vdd-0.35} v(xcol11.xcell14_q)={vdd-0.35} v(xcol11.xcell14_qb)=0 v(xcol11.xcell15_q)=0 v(xcol11.xcell15_qb)={vdd-0.35}
.nodeset v(xcol12.xcell0_q)=0 v(xcol12.xcell0_qb)={vdd-0.35} v(xcol12.xcell1_q)={vdd-0.35} v(xcol12.xcell1_qb)=0 v(xcol12.xcell2_q)=0 v(xcol12.xcell2_qb)={vdd-0.35} v(xcol12.xcell3_q)={vdd-0.35} v(xcol12.xcell3_qb)=0
.nodeset v(xcol12.xcell4_q)=0 v(xcol12.xcell4_qb)={vdd-0.35} v(xcol12.xcell5_q)={vdd-0.35} v(xcol12.xcell5_qb)=0 v(xcol12.xcell6_q)=0 v(xcol12.xcell6_qb)={vdd-0.35} v(xcol12.xcell7_q)={vdd-0.35} v(xcol12.xcell7_qb)=0
.nodeset v(xcol12.xcell8_q)=0 v(xcol12.xcell8_qb)={vdd-0.35} v(xcol12.xcell9_q)={vdd-0.35} v(xcol12.xcell9_qb)=0 v(xcol12.xcell10_q)=0 v(xcol12.xcell10_qb)={vdd-0.35} v(xcol12.xcell11_q)={vdd-0.35} v(xcol12.xcell11_qb)=0
.nodeset v(xcol12.xcell12_q)=0 v(xcol12.xcell12_qb)={vdd-0.35} v(xcol12.xcell13_q)={vdd-0.35} v(xcol12.xcell13_qb)=0 v(xcol12.xcell14_q)=0 v(xcol12.xcell14_qb)={vdd-0.35} v(xcol12.xcell15_q)={vdd-0.35} v(xcol12.xcell15_qb)=0
.nodeset v(xcol13.xcell0_q)={vdd-0.35} v(xcol13.xcell0_qb)=0 v(xcol13.xcell1_q)=0 v(xcol13.xcell1_qb)={vdd-0.35} v(xcol13.xcell2_q)={vdd-0.35} v(xcol13.xcell2_qb)=0 v(xcol13.xcell3_q)=0 v(xcol13.xcell3_qb)={vdd-0.35}
.nodeset v(xcol13.xcell4_q)={vdd-0.35} v(xcol13.xcell4_qb)=0 v(xcol13.xcell5_q)=0 v(xcol13.xcell5_qb)={vdd-0.35} v(xcol13.xcell6_q)={vdd-0.35} v(xcol13.xcell6_qb)=0 v(xcol13.xcell7_q)=0 v(xcol13.xcell7_qb)={vdd-0.35}
.nodeset v(xcol13.xcell8_q)={vdd-0.35} v(xcol13.xcell8_qb)=0 v(xcol13.xcell9_q)=0 v(xcol13.xcell9_qb)={vdd-0.35} v(xcol13.xcell10_q)={vdd-0.35} v(xcol13.xcell10_qb)=0 v(xcol13.xcell11_q)=0 v(xcol13.xcell11_qb)={vdd-0.35}
.nodeset v(xcol13.xcell12_q)={vdd-0.35} v(xcol13.xcell12_qb)=0 v(xcol13.xcell13_q)=0 v(xcol13.xcell13_qb)={vdd-0.35} v(xcol13.xcell14_q)={vdd-0.35} v(xcol13.xcell14_qb)=0 v(xcol13.xcell15_q)=0 v(xcol13.xcell15_qb)={vdd-0.35}
.nodeset v(xcol14.xcell0_q)=0 v(xcol14.xcell0_qb)={vdd-0.35} v(xcol14.xcell1_q)={vdd-0.35} v(xcol14.xcell1_qb)=0 v(xcol14.xcell2_q)=0 v(xcol14.xcell2_qb)={vdd-0.35} v(xcol14.xcell3_q)={vdd-0.35} v(xcol14.xcell3_qb)=0
.nodeset v(xcol14.xcell4_q)=0 v(xcol14.xcell4_qb)={vdd-0.35} v(xcol14.xcell5_q)={vdd-0.35} v(xcol14.xcell5_qb)=0 v(xcol14.xcell6_q)=0 v(xcol14.xcell6_qb)={vdd-0.35} v(xcol14.xcell7_q)={vdd-0.35} v(xcol14.xcell7_qb)=0
.nodeset v(xcol14.xcell8_q)=0 v(xcol14.xcell8_qb)={vdd-0.35} v(xcol14.xcell9_q)={vdd-0.35} v(xcol14.xcell9_qb)=0 v(xcol14.xcell10_q)=0 v(xcol14.xcell10_qb)={vdd-0.35} v(xcol14.xcell11_q)={vdd-0.35} v(xcol14.xcell11_qb)=0
.nodeset v(xcol14.xcell12_q)=0 v(xcol14.xcell12_qb)={vdd-0.35} v(xcol14.xcell13_q)={vdd-0.35} v(xcol14.xcell13_qb)=0 v(xcol14.xcell14_q)=0 v(xcol14.xcell14_qb)={vdd-0.35} v(xcol14.xcell15_q)={vdd-0.35} v(xcol14.xcell15_qb)=0
.nodeset v(xcol15.xcell0_q)={vdd-0.35} v(xcol15.xcell0_qb)=0 v(xcol15.xcell1_q)=0 v(xcol15.xcell1_qb)={vdd-0.35} v(xcol15.xcell2_q)={vdd-0.35} v(xcol15.xcell2_qb)=0 v(xcol15.xcell3_q)=0 v(xcol15.xcell3_qb)={vdd-0.35}
.nodeset v(xcol15.xcell4_q)={vdd-0.35} v(xcol15.xcell4_qb)=0 v(xcol15.xcell5_q)=0 v(xcol15.xcell5_qb)={vdd-0.35} v(xcol15.xcell6_q)={vdd-0.35} v(xcol15.xcell6_qb)=0 v(xcol15.xcell7_q)=0 v(xcol15.xcell7_qb)={vdd-0.35}
.nodeset v(xcol15.xcell8_q)={vdd-0.35} v(xcol15.xcell8_qb)=0 v(xcol15.xcell9_q)=0 v(xcol15.xcell9_qb)={vdd-0.35} v(xcol15.xcell10_q)={vdd-0.35} v(xcol15.xcell10_qb)=0 v(xcol15.xcell11_q)=0 v(xcol15.xcell11_qb)={vdd-0.35}
.nodeset v(xcol15.xcell12_q)={vdd-0.35} v(xcol15.xcell12_qb)=0 v(xcol15.xcell13_q)=0 v(xcol15.xcell13_qb)={vdd-0.35} v(xcol15.xcell14_q)={vdd-0.35} v(xcol15.xcell14_qb)=0 v(xcol15.xcell15_q)=0 v(xcol15.xcell15_qb)={vdd-0.35}
.endif

* The bitcell swept for the butterfly, on its own rail: the sweeps' current
* must not load the array's VDDA. Its rail and bitlines are set to the
* operating point's VDDA and bitline level after the operating point.
* Wordline at VSS. Loop break as in read_snm.sp: a source forces one storage
* node of this one instance through a 1 mOhm switch resistor, 1 POhm when open.
xcell blh blbh 0 railh 0 napwell_bitcell
vrailh railh 0 {swept_rail}
vblh blh 0 {swept_bitline}
vblbh blbh 0 {swept_bitline}
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rbreak_q force_q xcell.q 1e-3
rbreak_qb force_qb xcell.qb 1e15

.control
set num_threads=1
* Save only what the checks read. With every node of the array in the plot,
* each v() lookup in the loop below costs milliseconds.
save vdda vddp
save bl0 blb0 xcol0.xcell0_q xcol0.xcell0_qb xcol0.xcell1_q xcol0.xcell1_qb xcol0.xcell2_q xcol0.xcell2_qb xcol0.xcell3_q xcol0.xcell3_qb xcol0.xcell4_q xcol0.xcell4_qb xcol0.xcell5_q xcol0.xcell5_qb xcol0.xcell6_q xcol0.xcell6_qb xcol0.xcell7_q xcol0.xcell7_qb xcol0.xcell8_q xcol0.xcell8_qb xcol0.xcell9_q xcol0.xcell9_qb xcol0.xcell10_q xcol0.xcell10_qb xcol0.xcell11_q xcol0.xcell11_qb xcol0.xcell12_q xcol0.xcell12_qb xcol0.xcell13_q xcol0.xcell13_qb xcol0.xcell14_q xcol0.xcell14_qb xcol0.xcell15_q xcol0.xcell15_qb
save bl1 blb1 xcol1.xcell0_q xcol1.xcell0_qb xcol1.xcell1_q xcol1.xcell1_qb xcol1.xcell2_q xcol1.xcell2_qb xcol1.xcell3_q xcol1.xcell3_qb xcol1.xcell4_q xcol1.xcell4_qb xcol1.xcell5_q xcol1.xcell5_qb xcol1.xcell6_q xcol1.xcell6_qb xcol1.xcell7_q xcol1.xcell7_qb xcol1.xcell8_q xcol1.xcell8_qb xcol1.xcell9_q xcol1.xcell9_qb xcol1.xcell10_q xcol1.xcell10_qb xcol1.xcell11_q xcol1.xcell11_qb xcol1.xcell12_q xcol1.xcell12_qb xcol1.xcell13_q xcol1.xcell13_qb xcol1.xcell14_q xcol1.xcell14_qb xcol1.xcell15_q xcol1.xcell15_qb
save bl2 blb2 xcol2.xcell0_q xcol2.xcell0_qb xcol2.xcell1_q xcol2.xcell1_qb xcol2.xcell2_q xcol2.xcell2_qb xcol2.xcell3_q xcol2.xcell3_qb xcol2.xcell4_q xcol2.xcell4_qb xcol2.xcell5_q xcol2.xcell5_qb xcol2.xcell6_q xcol2.xcell6_qb xcol2.xcell7_q xcol2.xcell7_qb xcol2.xcell8_q xcol2.xcell8_qb xcol2.xcell9_q xcol2.xcell9_qb xcol2.xcell10_q xcol2.xcell10_qb xcol2.xcell11_q xcol2.xcell11_qb xcol2.xcell12_q xcol2.xcell12_qb xcol2.xcell13_q xcol2.xcell13_qb xcol2.xcell14_q xcol2.xcell14_qb xcol2.xcell15_q xcol2.xcell15_qb
save bl3 blb3 xcol3.xcell0_q xcol3.xcell0_qb xcol3.xcell1_q xcol3.xcell1_qb xcol3.xcell2_q xcol3.xcell2_qb xcol3.xcell3_q xcol3.xcell3_qb xcol3.xcell4_q xcol3.xcell4_qb xcol3.xcell5_q xcol3.xcell5_qb xcol3.xcell6_q xcol3.xcell6_qb xcol3.xcell7_q xcol3.xcell7_qb xcol3.xcell8_q xcol3.xcell8_qb xcol3.xcell9_q xcol3.xcell9_qb xcol3.xcell10_q xcol3.xcell10_qb xcol3.xcell11_q xcol3.xcell11_qb xcol3.xcell12_q xcol3.xcell12_qb xcol3.xcell13_q xcol3.xcell13_qb xcol3.xcell14_q xcol3.xcell14_qb xcol3.xcell15_q xcol3.xcell15_qb
save bl4 blb4 xcol4.xcell0_q xcol4.xcell0_qb xcol4.xcell1_q xcol4.xcell1_qb xcol4.xcell2_q xcol4.xcell2_qb xcol4.xcell3_q xcol4.xcell3_qb xcol4.xcell4_q xcol4.xcell4_qb xcol4.xcell5_q xcol4.xcell5_qb xcol4.xcell6_q xcol4.xcell6_qb xcol4.xcell7_q xcol4.xcell7_qb xcol4.xcell8_q xcol4.xcell8_qb xcol4.xcell9_q xcol4.xcell9_qb xcol4.xcell10_q xcol4.xcell10_qb xcol4.xcell11_q xcol4.xcell11_qb xcol4.xcell12_q xcol4.xcell12_qb xcol4.xcell13_q xcol4.xcell13_qb xcol4.xcell14_q xcol4.xcell14_qb xcol4.xcell15_q xcol4.xcell15_qb
save bl5 blb5 xcol5.xcell0_q xcol5.xcell0_qb xcol5.xcell1_q xcol5.xcell1_qb xcol5.xcell2_q xcol5.xcell2_qb xcol5.xcell3_q xcol5.xcell3_qb xcol5.xcell4_q xcol5.xcell4_qb xcol5.xcell5_q xcol5.xcell5_qb xcol5.xcell6_q xcol5.xcell6_qb xcol5.xcell7_q xcol5.xcell7_qb xcol5.xcell8_q xcol5.xcell8_qb xcol5.xcell9_q xcol5.xcell9_qb xcol5.xcell10_q xcol5.xcell10_qb xcol5.xcell11_q xcol5.xcell11_qb xcol5.xcell12_q xcol5.xcell12_qb xcol5.xcell13_q xcol5.xcell13_qb xcol5.xcell14_q xcol5.xcell14_qb xcol5.xcell15_q xcol5.xcell15_qb
save bl6 blb6 xcol6.xcell0_q xcol6.xcell0_qb xcol6.xcell1_q xcol6.xcell1_qb xcol6.xcell2_q xcol6.xcell2_qb xcol6.xcell3_q xcol6.xcell3_qb xcol6.xcell4_q xcol6.xcell4_qb xcol6.xcell5_q xcol6.xcell5_qb xcol6.xcell6_q xcol6.xcell6_qb xcol6.xcell7_q xcol6.xcell7_qb xcol6.xcell8_q xcol6.xcell8_qb xcol6.xcell9_q xcol6.xcell9_qb xcol6.xcell10_q xcol6.xcell10_qb xcol6.xcell11_q xcol6.xcell11_qb xcol6.xcell12_q xcol6.xcell12_qb xcol6.xcell13_q xcol6.xcell13_qb xcol6.xcell14_q xcol6.xcell14_qb xcol6.xcell15_q xcol6.xcell15_qb
save bl7 blb7 xcol7.xcell0_q xcol7.xcell0_qb xcol7.xcell1_q xcol7.xcell1_qb xcol7.xcell2_q xcol7.xcell2_qb xcol7.xcell3_q xcol7.xcell3_qb xcol7.xcell4_q xcol7.xcell4_qb xcol7.xcell5_q xcol7.xcell5_qb xcol7.xcell6_q xcol7.xcell6_qb xcol7.xcell7_q xcol7.xcell7_qb xcol7.xcell8_q xcol7.xcell8_qb xcol7.xcell9_q xcol7.xcell9_qb xcol7.xcell10_q xcol7.xcell10_qb xcol7.xcell11_q xcol7.xcell11_qb xcol7.xcell12_q xcol7.xcell12_qb xcol7.xcell13_q xcol7.xcell13_qb xcol7.xcell14_q xcol7.xcell14_qb xcol7.xcell15_q xcol7.xcell15_qb
save bl8 blb8 xcol8.xcell0_q xcol8.xcell0_qb xcol8.xcell1_q xcol8.xcell1_qb xcol8.xcell2_q xcol8.xcell2_qb xcol8.xcell3_q xcol8.xcell3_qb xcol8.xcell4_q xcol8.xcell4_qb xcol8.xcell5_q xcol8.xcell5_qb xcol8.xcell6_q xcol8.xcell6_qb xcol8.xcell7_q xcol8.xcell7_qb xcol8.xcell8_q xcol8.xcell8_qb xcol8.xcell9_q xcol8.xcell9_qb xcol8.xcell10_q xcol8.xcell10_qb xcol8.xcell11_q xcol8.xcell11_qb xcol8.xcell12_q xcol8.xcell12_qb xcol8.xcell13_q xcol8.xcell13_qb xcol8.xcell14_q xcol8.xcell14_qb xcol8.xcell15_q xcol8.xcell15_qb
save bl9 blb9 xcol9.xcell0_q xcol9.xcell0_qb xcol9.xcell1_q xcol9.xcell1_qb xcol9.xcell2_q xcol9.xcell2_qb xcol9.xcell3_q xcol9.xcell3_qb xcol9.xcell4_q xcol9.xcell4_qb xcol9.xcell5_q xcol9.xcell5_qb xcol9.xcell6_q xcol9.xcell6_qb xcol9.xcell7_q xcol9.xcell7_qb xcol9.xcell8_q xcol9.xcell8_qb xcol9.xcell9_q xcol9.xcell9_qb xcol9.xcell10_q xcol9.xcell10_qb xcol9.xcell11_q xcol9.xcell11_qb xcol9.xcell12_q xcol9.xcell12_qb xcol9.xcell13_q xcol9.xcell13_qb xcol9.xcell14_q xcol9.xcell14_qb xcol9.xcell15_q xcol9.xcell15_qb
save bl10 blb10 xcol10.xcell0_q xcol10.xcell0_qb xcol10.xcell1_q xcol10.xcell1_qb xcol10.xcell2_q xcol10.xcell2_qb xcol10.xcell3_q xcol10.xcell3_qb xcol10.xcell4_q xcol10.xcell4_qb xcol10.xcell5_q xcol10.xcell5_qb xcol10.xcell6_q xcol10.xcell6_qb xcol10.xcell7_q xcol10.xcell7_qb xcol10.xcell8_q xcol10.xcell8_qb xcol10.xcell9_q xcol10.xcell9_qb xcol10.xcell10_q xcol10.xcell10_qb xcol10.xcell11_q xcol10.xcell11_qb xcol10.xcell12_q xcol10.xcell12_qb xcol10.xcell13_q xcol10.xcell13_qb xcol10.xcell14_q xcol10.xcell14_qb xcol10.xcell15_q xcol10.xcell15_qb
save bl11 blb11 xcol11.xcell0_q xcol11.xcell0_qb xcol11.xcell1_q xcol11.xcell1_qb xcol11.xcell2_q xcol11.xcell2_qb xcol11.xcell3_q xcol11.xcell3_qb xcol11.xcell4_q xcol11.xcell4_qb xcol11.xcell5_q xcol11.xcell5_qb xcol11.xcell6_q xcol11.xcell6_qb xcol11.xcell7_q xcol11.xcell7_qb xcol11.xcell8_q xcol11.xcell8_qb xcol11.xcell9_q xcol11.xcell9_qb xcol11.xcell10_q xcol11.xcell10_qb xcol11.xcell11_q xcol11.xcell11_qb xcol11.xcell12_q xcol11.xcell12_qb xcol11.xcell13_q xcol11.xcell13_qb xcol11.xcell14_q xcol11.xcell14_qb xcol11.xcell15_q xcol11.xcell15_qb
save bl12 blb12 xcol12.xcell0_q xcol12.xcell0_qb xcol12.xcell1_q xcol12.xcell1_qb xcol12.xcell2_q xcol12.xcell2_qb xcol12.xcell3_q xcol12.xcell3_qb xcol12.xcell4_q xcol12.xcell4_qb xcol12.xcell5_q xcol12.xcell5_qb xcol12.xcell6_q xcol12.xcell6_qb xcol12.xcell7_q xcol12.xcell7_qb xcol12.xcell8_q xcol12.xcell8_qb xcol12.xcell9_q xcol12.xcell9_qb xcol12.xcell10_q xcol12.xcell10_qb xcol12.xcell11_q xcol12.xcell11_qb xcol12.xcell12_q xcol12.xcell12_qb xcol12.xcell13_q xcol12.xcell13_qb xcol12.xcell14_q xcol12.xcell14_qb xcol12.xcell15_q xcol12.xcell15_qb
save bl13 blb13 xcol13.xcell0_q xcol13.xcell0_qb xcol13.xcell1_q xcol13.xcell1_qb xcol13.xcell2_q xcol13.xcell2_qb xcol13.xcell3_q xcol13.xcell3_qb xcol13.xcell4_q xcol13.xcell4_qb xcol13.xcell5_q xcol13.xcell5_qb xcol13.xcell6_q xcol13.xcell6_qb xcol13.xcell7_q xcol13.xcell7_qb xcol13.xcell8_q xcol13.xcell8_qb xcol13.xcell9_q xcol13.xcell9_qb xcol13.xcell10_q xcol13.xcell10_qb xcol13.xcell11_q xcol13.xcell11_qb xcol13.xcell12_q xcol13.xcell12_qb xcol13.xcell13_q xcol13.xcell13_qb xcol13.xcell14_q xcol13.xcell14_qb xcol13.xcell15_q xcol13.xcell15_qb
save bl14 blb14 xcol14.xcell0_q xcol14.xcell0_qb xcol14.xcell1_q xcol14.xcell1_qb xcol14.xcell2_q xcol14.xcell2_qb xcol14.xcell3_q xcol14.xcell3_qb xcol14.xcell4_q xcol14.xcell4_qb xcol14.xcell5_q xcol14.xcell5_qb xcol14.xcell6_q xcol14.xcell6_qb xcol14.xcell7_q xcol14.xcell7_qb xcol14.xcell8_q xcol14.xcell8_qb xcol14.xcell9_q xcol14.xcell9_qb xcol14.xcell10_q xcol14.xcell10_qb xcol14.xcell11_q xcol14.xcell11_qb xcol14.xcell12_q xcol14.xcell12_qb xcol14.xcell13_q xcol14.xcell13_qb xcol14.xcell14_q xcol14.xcell14_qb xcol14.xcell15_q xcol14.xcell15_qb
save bl15 blb15 xcol15.xcell0_q xcol15.xcell0_qb xcol15.xcell1_q xcol15.xcell1_qb xcol15.xcell2_q xcol15.xcell2_qb xcol15.xcell3_q xcol15.xcell3_qb xcol15.xcell4_q xcol15.xcell4_qb xcol15.xcell5_q xcol15.xcell5_qb xcol15.xcell6_q xcol15.xcell6_qb xcol15.xcell7_q xcol15.xcell7_qb xcol15.xcell8_q xcol15.xcell8_qb xcol15.xcell9_q xcol15.xcell9_qb xcol15.xcell10_q xcol15.xcell10_qb xcol15.xcell11_q xcol15.xcell11_qb xcol15.xcell12_q xcol15.xcell12_qb xcol15.xcell13_q xcol15.xcell13_qb xcol15.xcell14_q xcol15.xcell14_qb xcol15.xcell15_q xcol15.xcell15_qb
op
let vdda_retention_v = v(vdda)
let vddp_retention_v = v(vddp)
print vdda_retention_v vddp_retention_v

* Every latch: its storage nodes apart by at least half of VDDA, the right
* way round. Cell (c, r) stores 1 when r + c is odd, so its signed
* separation is -cos(pi (r + c)) (V(Q) - V(QB)); a flipped cell is negative.
let least_separation_v = 1e3
let bitline_high_v = -1e3
let bitline_low_v = 1e3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = -cos(pi * ($c + $r)) * (v(xcol{$c}.xcell{$r}_q) - v(xcol{$c}.xcell{$r}_qb))
    if held < least_separation_v
      let least_separation_v = held
      set least_cell = "xcol{$c}.xcell{$r}"
    end
  end
  let bitline_high_v = max(bitline_high_v, max(v(bl{$c}), v(blb{$c})))
  let bitline_low_v = min(bitline_low_v, min(v(bl{$c}), v(blb{$c})))
end
print least_separation_v bitline_low_v bitline_high_v
echo "hold_snm: least separation at $least_cell"
if least_separation_v < 0.5 * vdda_retention_v
  echo "hold_snm: $least_cell holds no rail in retention (separation below VDDA / 2, or flipped)"
  quit 1
end
* the saves above name nodes that the reset removes
delete all

* The swept cell alone, on the retention rail, bitlines at the array's
* lowest level.
* 200 steps from 0 to the rail; 1 mV steps move the SNM by about 0.1 mV.
let step_v = vdda_retention_v / 200
set rail_v = "$&vdda_retention_v"
set step_v = "$&step_v"
alterparam swept_rail=$&vdda_retention_v
alterparam swept_bitline=$&bitline_low_v
alterparam cell_alone=1
reset
dc vforce_q 0 $rail_v $step_v
alter rbreak_q resistance=1e15
alter rbreak_qb resistance=1e-3
dc vforce_qb 0 $rail_v $step_v
* The columns that measure/snm.py reads: a pair (sweep, value) a vector.
let q_fwd = dc1.v(xcell.q)
let qb_fwd = dc1.v(xcell.qb)
let qb_rev = dc2.v(xcell.qb)
let q_rev = dc2.v(xcell.q)
let rail = dc2.v(railh)
set wr_vecnames
set wr_singlescale=false
wrdata butterfly.txt q_fwd qb_fwd qb_rev q_rev rail
.endc

.end
