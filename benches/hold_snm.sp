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
.nodeset v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd-0.35} v(xcol0.xcell1.q)={vdd-0.35} v(xcol0.xcell1.qb)=0 v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd-0.35} v(xcol0.xcell3.q)={vdd-0.35} v(xcol0.xcell3.qb)=0
.nodeset v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd-0.35} v(xcol0.xcell5.q)={vdd-0.35} v(xcol0.xcell5.qb)=0 v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd-0.35} v(xcol0.xcell7.q)={vdd-0.35} v(xcol0.xcell7.qb)=0
.nodeset v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd-0.35} v(xcol0.xcell9.q)={vdd-0.35} v(xcol0.xcell9.qb)=0 v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd-0.35} v(xcol0.xcell11.q)={vdd-0.35} v(xcol0.xcell11.qb)=0
.nodeset v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd-0.35} v(xcol0.xcell13.q)={vdd-0.35} v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd-0.35} v(xcol0.xcell15.q)={vdd-0.35} v(xcol0.xcell15.qb)=0
.nodeset v(xcol1.xcell0.q)={vdd-0.35} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd-0.35} v(xcol1.xcell2.q)={vdd-0.35} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd-0.35}
.nodeset v(xcol1.xcell4.q)={vdd-0.35} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd-0.35} v(xcol1.xcell6.q)={vdd-0.35} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd-0.35}
.nodeset v(xcol1.xcell8.q)={vdd-0.35} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd-0.35} v(xcol1.xcell10.q)={vdd-0.35} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd-0.35}
.nodeset v(xcol1.xcell12.q)={vdd-0.35} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd-0.35} v(xcol1.xcell14.q)={vdd-0.35} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd-0.35}
.nodeset v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdd-0.35} v(xcol2.xcell1.q)={vdd-0.35} v(xcol2.xcell1.qb)=0 v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdd-0.35} v(xcol2.xcell3.q)={vdd-0.35} v(xcol2.xcell3.qb)=0
.nodeset v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdd-0.35} v(xcol2.xcell5.q)={vdd-0.35} v(xcol2.xcell5.qb)=0 v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdd-0.35} v(xcol2.xcell7.q)={vdd-0.35} v(xcol2.xcell7.qb)=0
.nodeset v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdd-0.35} v(xcol2.xcell9.q)={vdd-0.35} v(xcol2.xcell9.qb)=0 v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdd-0.35} v(xcol2.xcell11.q)={vdd-0.35} v(xcol2.xcell11.qb)=0
.nodeset v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdd-0.35} v(xcol2.xcell13.q)={vdd-0.35} v(xcol2.xcell13.qb)=0 v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdd-0.35} v(xcol2.xcell15.q)={vdd-0.35} v(xcol2.xcell15.qb)=0
.nodeset v(xcol3.xcell0.q)={vdd-0.35} v(xcol3.xcell0.qb)=0 v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdd-0.35} v(xcol3.xcell2.q)={vdd-0.35} v(xcol3.xcell2.qb)=0 v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdd-0.35}
.nodeset v(xcol3.xcell4.q)={vdd-0.35} v(xcol3.xcell4.qb)=0 v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd-0.35} v(xcol3.xcell6.q)={vdd-0.35} v(xcol3.xcell6.qb)=0 v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdd-0.35}
.nodeset v(xcol3.xcell8.q)={vdd-0.35} v(xcol3.xcell8.qb)=0 v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdd-0.35} v(xcol3.xcell10.q)={vdd-0.35} v(xcol3.xcell10.qb)=0 v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdd-0.35}
.nodeset v(xcol3.xcell12.q)={vdd-0.35} v(xcol3.xcell12.qb)=0 v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdd-0.35} v(xcol3.xcell14.q)={vdd-0.35} v(xcol3.xcell14.qb)=0 v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd-0.35}
.nodeset v(xcol4.xcell0.q)=0 v(xcol4.xcell0.qb)={vdd-0.35} v(xcol4.xcell1.q)={vdd-0.35} v(xcol4.xcell1.qb)=0 v(xcol4.xcell2.q)=0 v(xcol4.xcell2.qb)={vdd-0.35} v(xcol4.xcell3.q)={vdd-0.35} v(xcol4.xcell3.qb)=0
.nodeset v(xcol4.xcell4.q)=0 v(xcol4.xcell4.qb)={vdd-0.35} v(xcol4.xcell5.q)={vdd-0.35} v(xcol4.xcell5.qb)=0 v(xcol4.xcell6.q)=0 v(xcol4.xcell6.qb)={vdd-0.35} v(xcol4.xcell7.q)={vdd-0.35} v(xcol4.xcell7.qb)=0
.nodeset v(xcol4.xcell8.q)=0 v(xcol4.xcell8.qb)={vdd-0.35} v(xcol4.xcell9.q)={vdd-0.35} v(xcol4.xcell9.qb)=0 v(xcol4.xcell10.q)=0 v(xcol4.xcell10.qb)={vdd-0.35} v(xcol4.xcell11.q)={vdd-0.35} v(xcol4.xcell11.qb)=0
.nodeset v(xcol4.xcell12.q)=0 v(xcol4.xcell12.qb)={vdd-0.35} v(xcol4.xcell13.q)={vdd-0.35} v(xcol4.xcell13.qb)=0 v(xcol4.xcell14.q)=0 v(xcol4.xcell14.qb)={vdd-0.35} v(xcol4.xcell15.q)={vdd-0.35} v(xcol4.xcell15.qb)=0
.nodeset v(xcol5.xcell0.q)={vdd-0.35} v(xcol5.xcell0.qb)=0 v(xcol5.xcell1.q)=0 v(xcol5.xcell1.qb)={vdd-0.35} v(xcol5.xcell2.q)={vdd-0.35} v(xcol5.xcell2.qb)=0 v(xcol5.xcell3.q)=0 v(xcol5.xcell3.qb)={vdd-0.35}
.nodeset v(xcol5.xcell4.q)={vdd-0.35} v(xcol5.xcell4.qb)=0 v(xcol5.xcell5.q)=0 v(xcol5.xcell5.qb)={vdd-0.35} v(xcol5.xcell6.q)={vdd-0.35} v(xcol5.xcell6.qb)=0 v(xcol5.xcell7.q)=0 v(xcol5.xcell7.qb)={vdd-0.35}
.nodeset v(xcol5.xcell8.q)={vdd-0.35} v(xcol5.xcell8.qb)=0 v(xcol5.xcell9.q)=0 v(xcol5.xcell9.qb)={vdd-0.35} v(xcol5.xcell10.q)={vdd-0.35} v(xcol5.xcell10.qb)=0 v(xcol5.xcell11.q)=0 v(xcol5.xcell11.qb)={vdd-0.35}
.nodeset v(xcol5.xcell12.q)={vdd-0.35} v(xcol5.xcell12.qb)=0 v(xcol5.xcell13.q)=0 v(xcol5.xcell13.qb)={vdd-0.35} v(xcol5.xcell14.q)={vdd-0.35} v(xcol5.xcell14.qb)=0 v(xcol5.xcell15.q)=0 v(xcol5.xcell15.qb)={vdd-0.35}
.nodeset v(xcol6.xcell0.q)=0 v(xcol6.xcell0.qb)={vdd-0.35} v(xcol6.xcell1.q)={vdd-0.35} v(xcol6.xcell1.qb)=0 v(xcol6.xcell2.q)=0 v(xcol6.xcell2.qb)={vdd-0.35} v(xcol6.xcell3.q)={vdd-0.35} v(xcol6.xcell3.qb)=0
.nodeset v(xcol6.xcell4.q)=0 v(xcol6.xcell4.qb)={vdd-0.35} v(xcol6.xcell5.q)={vdd-0.35} v(xcol6.xcell5.qb)=0 v(xcol6.xcell6.q)=0 v(xcol6.xcell6.qb)={vdd-0.35} v(xcol6.xcell7.q)={vdd-0.35} v(xcol6.xcell7.qb)=0
.nodeset v(xcol6.xcell8.q)=0 v(xcol6.xcell8.qb)={vdd-0.35} v(xcol6.xcell9.q)={vdd-0.35} v(xcol6.xcell9.qb)=0 v(xcol6.xcell10.q)=0 v(xcol6.xcell10.qb)={vdd-0.35} v(xcol6.xcell11.q)={vdd-0.35} v(xcol6.xcell11.qb)=0
.nodeset v(xcol6.xcell12.q)=0 v(xcol6.xcell12.qb)={vdd-0.35} v(xcol6.xcell13.q)={vdd-0.35} v(xcol6.xcell13.qb)=0 v(xcol6.xcell14.q)=0 v(xcol6.xcell14.qb)={vdd-0.35} v(xcol6.xcell15.q)={vdd-0.35} v(xcol6.xcell15.qb)=0
.nodeset v(xcol7.xcell0.q)={vdd-0.35} v(xcol7.xcell0.qb)=0 v(xcol7.xcell1.q)=0 v(xcol7.xcell1.qb)={vdd-0.35} v(xcol7.xcell2.q)={vdd-0.35} v(xcol7.xcell2.qb)=0 v(xcol7.xcell3.q)=0 v(xcol7.xcell3.qb)={vdd-0.35}
.nodeset v(xcol7.xcell4.q)={vdd-0.35} v(xcol7.xcell4.qb)=0 v(xcol7.xcell5.q)=0 v(xcol7.xcell5.qb)={vdd-0.35} v(xcol7.xcell6.q)={vdd-0.35} v(xcol7.xcell6.qb)=0 v(xcol7.xcell7.q)=0 v(xcol7.xcell7.qb)={vdd-0.35}
.nodeset v(xcol7.xcell8.q)={vdd-0.35} v(xcol7.xcell8.qb)=0 v(xcol7.xcell9.q)=0 v(xcol7.xcell9.qb)={vdd-0.35} v(xcol7.xcell10.q)={vdd-0.35} v(xcol7.xcell10.qb)=0 v(xcol7.xcell11.q)=0 v(xcol7.xcell11.qb)={vdd-0.35}
.nodeset v(xcol7.xcell12.q)={vdd-0.35} v(xcol7.xcell12.qb)=0 v(xcol7.xcell13.q)=0 v(xcol7.xcell13.qb)={vdd-0.35} v(xcol7.xcell14.q)={vdd-0.35} v(xcol7.xcell14.qb)=0 v(xcol7.xcell15.q)=0 v(xcol7.xcell15.qb)={vdd-0.35}
.nodeset v(xcol8.xcell0.q)=0 v(xcol8.xcell0.qb)={vdd-0.35} v(xcol8.xcell1.q)={vdd-0.35} v(xcol8.xcell1.qb)=0 v(xcol8.xcell2.q)=0 v(xcol8.xcell2.qb)={vdd-0.35} v(xcol8.xcell3.q)={vdd-0.35} v(xcol8.xcell3.qb)=0
.nodeset v(xcol8.xcell4.q)=0 v(xcol8.xcell4.qb)={vdd-0.35} v(xcol8.xcell5.q)={vdd-0.35} v(xcol8.xcell5.qb)=0 v(xcol8.xcell6.q)=0 v(xcol8.xcell6.qb)={vdd-0.35} v(xcol8.xcell7.q)={vdd-0.35} v(xcol8.xcell7.qb)=0
.nodeset v(xcol8.xcell8.q)=0 v(xcol8.xcell8.qb)={vdd-0.35} v(xcol8.xcell9.q)={vdd-0.35} v(xcol8.xcell9.qb)=0 v(xcol8.xcell10.q)=0 v(xcol8.xcell10.qb)={vdd-0.35} v(xcol8.xcell11.q)={vdd-0.35} v(xcol8.xcell11.qb)=0
.nodeset v(xcol8.xcell12.q)=0 v(xcol8.xcell12.qb)={vdd-0.35} v(xcol8.xcell13.q)={vdd-0.35} v(xcol8.xcell13.qb)=0 v(xcol8.xcell14.q)=0 v(xcol8.xcell14.qb)={vdd-0.35} v(xcol8.xcell15.q)={vdd-0.35} v(xcol8.xcell15.qb)=0
.nodeset v(xcol9.xcell0.q)={vdd-0.35} v(xcol9.xcell0.qb)=0 v(xcol9.xcell1.q)=0 v(xcol9.xcell1.qb)={vdd-0.35} v(xcol9.xcell2.q)={vdd-0.35} v(xcol9.xcell2.qb)=0 v(xcol9.xcell3.q)=0 v(xcol9.xcell3.qb)={vdd-0.35}
.nodeset v(xcol9.xcell4.q)={vdd-0.35} v(xcol9.xcell4.qb)=0 v(xcol9.xcell5.q)=0 v(xcol9.xcell5.qb)={vdd-0.35} v(xcol9.xcell6.q)={vdd-0.35} v(xcol9.xcell6.qb)=0 v(xcol9.xcell7.q)=0 v(xcol9.xcell7.qb)={vdd-0.35}
.nodeset v(xcol9.xcell8.q)={vdd-0.35} v(xcol9.xcell8.qb)=0 v(xcol9.xcell9.q)=0 v(xcol9.xcell9.qb)={vdd-0.35} v(xcol9.xcell10.q)={vdd-0.35} v(xcol9.xcell10.qb)=0 v(xcol9.xcell11.q)=0 v(xcol9.xcell11.qb)={vdd-0.35}
.nodeset v(xcol9.xcell12.q)={vdd-0.35} v(xcol9.xcell12.qb)=0 v(xcol9.xcell13.q)=0 v(xcol9.xcell13.qb)={vdd-0.35} v(xcol9.xcell14.q)={vdd-0.35} v(xcol9.xcell14.qb)=0 v(xcol9.xcell15.q)=0 v(xcol9.xcell15.qb)={vdd-0.35}
.nodeset v(xcol10.xcell0.q)=0 v(xcol10.xcell0.qb)={vdd-0.35} v(xcol10.xcell1.q)={vdd-0.35} v(xcol10.xcell1.qb)=0 v(xcol10.xcell2.q)=0 v(xcol10.xcell2.qb)={vdd-0.35} v(xcol10.xcell3.q)={vdd-0.35} v(xcol10.xcell3.qb)=0
.nodeset v(xcol10.xcell4.q)=0 v(xcol10.xcell4.qb)={vdd-0.35} v(xcol10.xcell5.q)={vdd-0.35} v(xcol10.xcell5.qb)=0 v(xcol10.xcell6.q)=0 v(xcol10.xcell6.qb)={vdd-0.35} v(xcol10.xcell7.q)={vdd-0.35} v(xcol10.xcell7.qb)=0
.nodeset v(xcol10.xcell8.q)=0 v(xcol10.xcell8.qb)={vdd-0.35} v(xcol10.xcell9.q)={vdd-0.35} v(xcol10.xcell9.qb)=0 v(xcol10.xcell10.q)=0 v(xcol10.xcell10.qb)={vdd-0.35} v(xcol10.xcell11.q)={vdd-0.35} v(xcol10.xcell11.qb)=0
.nodeset v(xcol10.xcell12.q)=0 v(xcol10.xcell12.qb)={vdd-0.35} v(xcol10.xcell13.q)={vdd-0.35} v(xcol10.xcell13.qb)=0 v(xcol10.xcell14.q)=0 v(xcol10.xcell14.qb)={vdd-0.35} v(xcol10.xcell15.q)={vdd-0.35} v(xcol10.xcell15.qb)=0
.nodeset v(xcol11.xcell0.q)={vdd-0.35} v(xcol11.xcell0.qb)=0 v(xcol11.xcell1.q)=0 v(xcol11.xcell1.qb)={vdd-0.35} v(xcol11.xcell2.q)={vdd-0.35} v(xcol11.xcell2.qb)=0 v(xcol11.xcell3.q)=0 v(xcol11.xcell3.qb)={vdd-0.35}
.nodeset v(xcol11.xcell4.q)={vdd-0.35} v(xcol11.xcell4.qb)=0 v(xcol11.xcell5.q)=0 v(xcol11.xcell5.qb)={vdd-0.35} v(xcol11.xcell6.q)={vdd-0.35} v(xcol11.xcell6.qb)=0 v(xcol11.xcell7.q)=0 v(xcol11.xcell7.qb)={vdd-0.35}
.nodeset v(xcol11.xcell8.q)={vdd-0.35} v(xcol11.xcell8.qb)=0 v(xcol11.xcell9.q)=0 v(xcol11.xcell9.qb)={vdd-0.35} v(xcol11.xcell10.q)={vdd-0.35} v(xcol11.xcell10.qb)=0 v(xcol11.xcell11.q)=0 v(xcol11.xcell11.qb)={vdd-0.35}
.nodeset v(xcol11.xcell12.q)={vdd-0.35} v(xcol11.xcell12.qb)=0 v(xcol11.xcell13.q)=0 v(xcol11.xcell13.qb)={vdd-0.35} v(xcol11.xcell14.q)={vdd-0.35} v(xcol11.xcell14.qb)=0 v(xcol11.xcell15.q)=0 v(xcol11.xcell15.qb)={vdd-0.35}
.nodeset v(xcol12.xcell0.q)=0 v(xcol12.xcell0.qb)={vdd-0.35} v(xcol12.xcell1.q)={vdd-0.35} v(xcol12.xcell1.qb)=0 v(xcol12.xcell2.q)=0 v(xcol12.xcell2.qb)={vdd-0.35} v(xcol12.xcell3.q)={vdd-0.35} v(xcol12.xcell3.qb)=0
.nodeset v(xcol12.xcell4.q)=0 v(xcol12.xcell4.qb)={vdd-0.35} v(xcol12.xcell5.q)={vdd-0.35} v(xcol12.xcell5.qb)=0 v(xcol12.xcell6.q)=0 v(xcol12.xcell6.qb)={vdd-0.35} v(xcol12.xcell7.q)={vdd-0.35} v(xcol12.xcell7.qb)=0
.nodeset v(xcol12.xcell8.q)=0 v(xcol12.xcell8.qb)={vdd-0.35} v(xcol12.xcell9.q)={vdd-0.35} v(xcol12.xcell9.qb)=0 v(xcol12.xcell10.q)=0 v(xcol12.xcell10.qb)={vdd-0.35} v(xcol12.xcell11.q)={vdd-0.35} v(xcol12.xcell11.qb)=0
.nodeset v(xcol12.xcell12.q)=0 v(xcol12.xcell12.qb)={vdd-0.35} v(xcol12.xcell13.q)={vdd-0.35} v(xcol12.xcell13.qb)=0 v(xcol12.xcell14.q)=0 v(xcol12.xcell14.qb)={vdd-0.35} v(xcol12.xcell15.q)={vdd-0.35} v(xcol12.xcell15.qb)=0
.nodeset v(xcol13.xcell0.q)={vdd-0.35} v(xcol13.xcell0.qb)=0 v(xcol13.xcell1.q)=0 v(xcol13.xcell1.qb)={vdd-0.35} v(xcol13.xcell2.q)={vdd-0.35} v(xcol13.xcell2.qb)=0 v(xcol13.xcell3.q)=0 v(xcol13.xcell3.qb)={vdd-0.35}
.nodeset v(xcol13.xcell4.q)={vdd-0.35} v(xcol13.xcell4.qb)=0 v(xcol13.xcell5.q)=0 v(xcol13.xcell5.qb)={vdd-0.35} v(xcol13.xcell6.q)={vdd-0.35} v(xcol13.xcell6.qb)=0 v(xcol13.xcell7.q)=0 v(xcol13.xcell7.qb)={vdd-0.35}
.nodeset v(xcol13.xcell8.q)={vdd-0.35} v(xcol13.xcell8.qb)=0 v(xcol13.xcell9.q)=0 v(xcol13.xcell9.qb)={vdd-0.35} v(xcol13.xcell10.q)={vdd-0.35} v(xcol13.xcell10.qb)=0 v(xcol13.xcell11.q)=0 v(xcol13.xcell11.qb)={vdd-0.35}
.nodeset v(xcol13.xcell12.q)={vdd-0.35} v(xcol13.xcell12.qb)=0 v(xcol13.xcell13.q)=0 v(xcol13.xcell13.qb)={vdd-0.35} v(xcol13.xcell14.q)={vdd-0.35} v(xcol13.xcell14.qb)=0 v(xcol13.xcell15.q)=0 v(xcol13.xcell15.qb)={vdd-0.35}
.nodeset v(xcol14.xcell0.q)=0 v(xcol14.xcell0.qb)={vdd-0.35} v(xcol14.xcell1.q)={vdd-0.35} v(xcol14.xcell1.qb)=0 v(xcol14.xcell2.q)=0 v(xcol14.xcell2.qb)={vdd-0.35} v(xcol14.xcell3.q)={vdd-0.35} v(xcol14.xcell3.qb)=0
.nodeset v(xcol14.xcell4.q)=0 v(xcol14.xcell4.qb)={vdd-0.35} v(xcol14.xcell5.q)={vdd-0.35} v(xcol14.xcell5.qb)=0 v(xcol14.xcell6.q)=0 v(xcol14.xcell6.qb)={vdd-0.35} v(xcol14.xcell7.q)={vdd-0.35} v(xcol14.xcell7.qb)=0
.nodeset v(xcol14.xcell8.q)=0 v(xcol14.xcell8.qb)={vdd-0.35} v(xcol14.xcell9.q)={vdd-0.35} v(xcol14.xcell9.qb)=0 v(xcol14.xcell10.q)=0 v(xcol14.xcell10.qb)={vdd-0.35} v(xcol14.xcell11.q)={vdd-0.35} v(xcol14.xcell11.qb)=0
.nodeset v(xcol14.xcell12.q)=0 v(xcol14.xcell12.qb)={vdd-0.35} v(xcol14.xcell13.q)={vdd-0.35} v(xcol14.xcell13.qb)=0 v(xcol14.xcell14.q)=0 v(xcol14.xcell14.qb)={vdd-0.35} v(xcol14.xcell15.q)={vdd-0.35} v(xcol14.xcell15.qb)=0
.nodeset v(xcol15.xcell0.q)={vdd-0.35} v(xcol15.xcell0.qb)=0 v(xcol15.xcell1.q)=0 v(xcol15.xcell1.qb)={vdd-0.35} v(xcol15.xcell2.q)={vdd-0.35} v(xcol15.xcell2.qb)=0 v(xcol15.xcell3.q)=0 v(xcol15.xcell3.qb)={vdd-0.35}
.nodeset v(xcol15.xcell4.q)={vdd-0.35} v(xcol15.xcell4.qb)=0 v(xcol15.xcell5.q)=0 v(xcol15.xcell5.qb)={vdd-0.35} v(xcol15.xcell6.q)={vdd-0.35} v(xcol15.xcell6.qb)=0 v(xcol15.xcell7.q)=0 v(xcol15.xcell7.qb)={vdd-0.35}
.nodeset v(xcol15.xcell8.q)={vdd-0.35} v(xcol15.xcell8.qb)=0 v(xcol15.xcell9.q)=0 v(xcol15.xcell9.qb)={vdd-0.35} v(xcol15.xcell10.q)={vdd-0.35} v(xcol15.xcell10.qb)=0 v(xcol15.xcell11.q)=0 v(xcol15.xcell11.qb)={vdd-0.35}
.nodeset v(xcol15.xcell12.q)={vdd-0.35} v(xcol15.xcell12.qb)=0 v(xcol15.xcell13.q)=0 v(xcol15.xcell13.qb)={vdd-0.35} v(xcol15.xcell14.q)={vdd-0.35} v(xcol15.xcell14.qb)=0 v(xcol15.xcell15.q)=0 v(xcol15.xcell15.qb)={vdd-0.35}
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
save bl0 blb0 xcol0.xcell0.q xcol0.xcell0.qb xcol0.xcell1.q xcol0.xcell1.qb xcol0.xcell2.q xcol0.xcell2.qb xcol0.xcell3.q xcol0.xcell3.qb xcol0.xcell4.q xcol0.xcell4.qb xcol0.xcell5.q xcol0.xcell5.qb xcol0.xcell6.q xcol0.xcell6.qb xcol0.xcell7.q xcol0.xcell7.qb xcol0.xcell8.q xcol0.xcell8.qb xcol0.xcell9.q xcol0.xcell9.qb xcol0.xcell10.q xcol0.xcell10.qb xcol0.xcell11.q xcol0.xcell11.qb xcol0.xcell12.q xcol0.xcell12.qb xcol0.xcell13.q xcol0.xcell13.qb xcol0.xcell14.q xcol0.xcell14.qb xcol0.xcell15.q xcol0.xcell15.qb
save bl1 blb1 xcol1.xcell0.q xcol1.xcell0.qb xcol1.xcell1.q xcol1.xcell1.qb xcol1.xcell2.q xcol1.xcell2.qb xcol1.xcell3.q xcol1.xcell3.qb xcol1.xcell4.q xcol1.xcell4.qb xcol1.xcell5.q xcol1.xcell5.qb xcol1.xcell6.q xcol1.xcell6.qb xcol1.xcell7.q xcol1.xcell7.qb xcol1.xcell8.q xcol1.xcell8.qb xcol1.xcell9.q xcol1.xcell9.qb xcol1.xcell10.q xcol1.xcell10.qb xcol1.xcell11.q xcol1.xcell11.qb xcol1.xcell12.q xcol1.xcell12.qb xcol1.xcell13.q xcol1.xcell13.qb xcol1.xcell14.q xcol1.xcell14.qb xcol1.xcell15.q xcol1.xcell15.qb
save bl2 blb2 xcol2.xcell0.q xcol2.xcell0.qb xcol2.xcell1.q xcol2.xcell1.qb xcol2.xcell2.q xcol2.xcell2.qb xcol2.xcell3.q xcol2.xcell3.qb xcol2.xcell4.q xcol2.xcell4.qb xcol2.xcell5.q xcol2.xcell5.qb xcol2.xcell6.q xcol2.xcell6.qb xcol2.xcell7.q xcol2.xcell7.qb xcol2.xcell8.q xcol2.xcell8.qb xcol2.xcell9.q xcol2.xcell9.qb xcol2.xcell10.q xcol2.xcell10.qb xcol2.xcell11.q xcol2.xcell11.qb xcol2.xcell12.q xcol2.xcell12.qb xcol2.xcell13.q xcol2.xcell13.qb xcol2.xcell14.q xcol2.xcell14.qb xcol2.xcell15.q xcol2.xcell15.qb
save bl3 blb3 xcol3.xcell0.q xcol3.xcell0.qb xcol3.xcell1.q xcol3.xcell1.qb xcol3.xcell2.q xcol3.xcell2.qb xcol3.xcell3.q xcol3.xcell3.qb xcol3.xcell4.q xcol3.xcell4.qb xcol3.xcell5.q xcol3.xcell5.qb xcol3.xcell6.q xcol3.xcell6.qb xcol3.xcell7.q xcol3.xcell7.qb xcol3.xcell8.q xcol3.xcell8.qb xcol3.xcell9.q xcol3.xcell9.qb xcol3.xcell10.q xcol3.xcell10.qb xcol3.xcell11.q xcol3.xcell11.qb xcol3.xcell12.q xcol3.xcell12.qb xcol3.xcell13.q xcol3.xcell13.qb xcol3.xcell14.q xcol3.xcell14.qb xcol3.xcell15.q xcol3.xcell15.qb
save bl4 blb4 xcol4.xcell0.q xcol4.xcell0.qb xcol4.xcell1.q xcol4.xcell1.qb xcol4.xcell2.q xcol4.xcell2.qb xcol4.xcell3.q xcol4.xcell3.qb xcol4.xcell4.q xcol4.xcell4.qb xcol4.xcell5.q xcol4.xcell5.qb xcol4.xcell6.q xcol4.xcell6.qb xcol4.xcell7.q xcol4.xcell7.qb xcol4.xcell8.q xcol4.xcell8.qb xcol4.xcell9.q xcol4.xcell9.qb xcol4.xcell10.q xcol4.xcell10.qb xcol4.xcell11.q xcol4.xcell11.qb xcol4.xcell12.q xcol4.xcell12.qb xcol4.xcell13.q xcol4.xcell13.qb xcol4.xcell14.q xcol4.xcell14.qb xcol4.xcell15.q xcol4.xcell15.qb
save bl5 blb5 xcol5.xcell0.q xcol5.xcell0.qb xcol5.xcell1.q xcol5.xcell1.qb xcol5.xcell2.q xcol5.xcell2.qb xcol5.xcell3.q xcol5.xcell3.qb xcol5.xcell4.q xcol5.xcell4.qb xcol5.xcell5.q xcol5.xcell5.qb xcol5.xcell6.q xcol5.xcell6.qb xcol5.xcell7.q xcol5.xcell7.qb xcol5.xcell8.q xcol5.xcell8.qb xcol5.xcell9.q xcol5.xcell9.qb xcol5.xcell10.q xcol5.xcell10.qb xcol5.xcell11.q xcol5.xcell11.qb xcol5.xcell12.q xcol5.xcell12.qb xcol5.xcell13.q xcol5.xcell13.qb xcol5.xcell14.q xcol5.xcell14.qb xcol5.xcell15.q xcol5.xcell15.qb
save bl6 blb6 xcol6.xcell0.q xcol6.xcell0.qb xcol6.xcell1.q xcol6.xcell1.qb xcol6.xcell2.q xcol6.xcell2.qb xcol6.xcell3.q xcol6.xcell3.qb xcol6.xcell4.q xcol6.xcell4.qb xcol6.xcell5.q xcol6.xcell5.qb xcol6.xcell6.q xcol6.xcell6.qb xcol6.xcell7.q xcol6.xcell7.qb xcol6.xcell8.q xcol6.xcell8.qb xcol6.xcell9.q xcol6.xcell9.qb xcol6.xcell10.q xcol6.xcell10.qb xcol6.xcell11.q xcol6.xcell11.qb xcol6.xcell12.q xcol6.xcell12.qb xcol6.xcell13.q xcol6.xcell13.qb xcol6.xcell14.q xcol6.xcell14.qb xcol6.xcell15.q xcol6.xcell15.qb
save bl7 blb7 xcol7.xcell0.q xcol7.xcell0.qb xcol7.xcell1.q xcol7.xcell1.qb xcol7.xcell2.q xcol7.xcell2.qb xcol7.xcell3.q xcol7.xcell3.qb xcol7.xcell4.q xcol7.xcell4.qb xcol7.xcell5.q xcol7.xcell5.qb xcol7.xcell6.q xcol7.xcell6.qb xcol7.xcell7.q xcol7.xcell7.qb xcol7.xcell8.q xcol7.xcell8.qb xcol7.xcell9.q xcol7.xcell9.qb xcol7.xcell10.q xcol7.xcell10.qb xcol7.xcell11.q xcol7.xcell11.qb xcol7.xcell12.q xcol7.xcell12.qb xcol7.xcell13.q xcol7.xcell13.qb xcol7.xcell14.q xcol7.xcell14.qb xcol7.xcell15.q xcol7.xcell15.qb
save bl8 blb8 xcol8.xcell0.q xcol8.xcell0.qb xcol8.xcell1.q xcol8.xcell1.qb xcol8.xcell2.q xcol8.xcell2.qb xcol8.xcell3.q xcol8.xcell3.qb xcol8.xcell4.q xcol8.xcell4.qb xcol8.xcell5.q xcol8.xcell5.qb xcol8.xcell6.q xcol8.xcell6.qb xcol8.xcell7.q xcol8.xcell7.qb xcol8.xcell8.q xcol8.xcell8.qb xcol8.xcell9.q xcol8.xcell9.qb xcol8.xcell10.q xcol8.xcell10.qb xcol8.xcell11.q xcol8.xcell11.qb xcol8.xcell12.q xcol8.xcell12.qb xcol8.xcell13.q xcol8.xcell13.qb xcol8.xcell14.q xcol8.xcell14.qb xcol8.xcell15.q xcol8.xcell15.qb
save bl9 blb9 xcol9.xcell0.q xcol9.xcell0.qb xcol9.xcell1.q xcol9.xcell1.qb xcol9.xcell2.q xcol9.xcell2.qb xcol9.xcell3.q xcol9.xcell3.qb xcol9.xcell4.q xcol9.xcell4.qb xcol9.xcell5.q xcol9.xcell5.qb xcol9.xcell6.q xcol9.xcell6.qb xcol9.xcell7.q xcol9.xcell7.qb xcol9.xcell8.q xcol9.xcell8.qb xcol9.xcell9.q xcol9.xcell9.qb xcol9.xcell10.q xcol9.xcell10.qb xcol9.xcell11.q xcol9.xcell11.qb xcol9.xcell12.q xcol9.xcell12.qb xcol9.xcell13.q xcol9.xcell13.qb xcol9.xcell14.q xcol9.xcell14.qb xcol9.xcell15.q xcol9.xcell15.qb
save bl10 blb10 xcol10.xcell0.q xcol10.xcell0.qb xcol10.xcell1.q xcol10.xcell1.qb xcol10.xcell2.q xcol10.xcell2.qb xcol10.xcell3.q xcol10.xcell3.qb xcol10.xcell4.q xcol10.xcell4.qb xcol10.xcell5.q xcol10.xcell5.qb xcol10.xcell6.q xcol10.xcell6.qb xcol10.xcell7.q xcol10.xcell7.qb xcol10.xcell8.q xcol10.xcell8.qb xcol10.xcell9.q xcol10.xcell9.qb xcol10.xcell10.q xcol10.xcell10.qb xcol10.xcell11.q xcol10.xcell11.qb xcol10.xcell12.q xcol10.xcell12.qb xcol10.xcell13.q xcol10.xcell13.qb xcol10.xcell14.q xcol10.xcell14.qb xcol10.xcell15.q xcol10.xcell15.qb
save bl11 blb11 xcol11.xcell0.q xcol11.xcell0.qb xcol11.xcell1.q xcol11.xcell1.qb xcol11.xcell2.q xcol11.xcell2.qb xcol11.xcell3.q xcol11.xcell3.qb xcol11.xcell4.q xcol11.xcell4.qb xcol11.xcell5.q xcol11.xcell5.qb xcol11.xcell6.q xcol11.xcell6.qb xcol11.xcell7.q xcol11.xcell7.qb xcol11.xcell8.q xcol11.xcell8.qb xcol11.xcell9.q xcol11.xcell9.qb xcol11.xcell10.q xcol11.xcell10.qb xcol11.xcell11.q xcol11.xcell11.qb xcol11.xcell12.q xcol11.xcell12.qb xcol11.xcell13.q xcol11.xcell13.qb xcol11.xcell14.q xcol11.xcell14.qb xcol11.xcell15.q xcol11.xcell15.qb
save bl12 blb12 xcol12.xcell0.q xcol12.xcell0.qb xcol12.xcell1.q xcol12.xcell1.qb xcol12.xcell2.q xcol12.xcell2.qb xcol12.xcell3.q xcol12.xcell3.qb xcol12.xcell4.q xcol12.xcell4.qb xcol12.xcell5.q xcol12.xcell5.qb xcol12.xcell6.q xcol12.xcell6.qb xcol12.xcell7.q xcol12.xcell7.qb xcol12.xcell8.q xcol12.xcell8.qb xcol12.xcell9.q xcol12.xcell9.qb xcol12.xcell10.q xcol12.xcell10.qb xcol12.xcell11.q xcol12.xcell11.qb xcol12.xcell12.q xcol12.xcell12.qb xcol12.xcell13.q xcol12.xcell13.qb xcol12.xcell14.q xcol12.xcell14.qb xcol12.xcell15.q xcol12.xcell15.qb
save bl13 blb13 xcol13.xcell0.q xcol13.xcell0.qb xcol13.xcell1.q xcol13.xcell1.qb xcol13.xcell2.q xcol13.xcell2.qb xcol13.xcell3.q xcol13.xcell3.qb xcol13.xcell4.q xcol13.xcell4.qb xcol13.xcell5.q xcol13.xcell5.qb xcol13.xcell6.q xcol13.xcell6.qb xcol13.xcell7.q xcol13.xcell7.qb xcol13.xcell8.q xcol13.xcell8.qb xcol13.xcell9.q xcol13.xcell9.qb xcol13.xcell10.q xcol13.xcell10.qb xcol13.xcell11.q xcol13.xcell11.qb xcol13.xcell12.q xcol13.xcell12.qb xcol13.xcell13.q xcol13.xcell13.qb xcol13.xcell14.q xcol13.xcell14.qb xcol13.xcell15.q xcol13.xcell15.qb
save bl14 blb14 xcol14.xcell0.q xcol14.xcell0.qb xcol14.xcell1.q xcol14.xcell1.qb xcol14.xcell2.q xcol14.xcell2.qb xcol14.xcell3.q xcol14.xcell3.qb xcol14.xcell4.q xcol14.xcell4.qb xcol14.xcell5.q xcol14.xcell5.qb xcol14.xcell6.q xcol14.xcell6.qb xcol14.xcell7.q xcol14.xcell7.qb xcol14.xcell8.q xcol14.xcell8.qb xcol14.xcell9.q xcol14.xcell9.qb xcol14.xcell10.q xcol14.xcell10.qb xcol14.xcell11.q xcol14.xcell11.qb xcol14.xcell12.q xcol14.xcell12.qb xcol14.xcell13.q xcol14.xcell13.qb xcol14.xcell14.q xcol14.xcell14.qb xcol14.xcell15.q xcol14.xcell15.qb
save bl15 blb15 xcol15.xcell0.q xcol15.xcell0.qb xcol15.xcell1.q xcol15.xcell1.qb xcol15.xcell2.q xcol15.xcell2.qb xcol15.xcell3.q xcol15.xcell3.qb xcol15.xcell4.q xcol15.xcell4.qb xcol15.xcell5.q xcol15.xcell5.qb xcol15.xcell6.q xcol15.xcell6.qb xcol15.xcell7.q xcol15.xcell7.qb xcol15.xcell8.q xcol15.xcell8.qb xcol15.xcell9.q xcol15.xcell9.qb xcol15.xcell10.q xcol15.xcell10.qb xcol15.xcell11.q xcol15.xcell11.qb xcol15.xcell12.q xcol15.xcell12.qb xcol15.xcell13.q xcol15.xcell13.qb xcol15.xcell14.q xcol15.xcell14.qb xcol15.xcell15.q xcol15.xcell15.qb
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
    let held = -cos(pi * ($c + $r)) * (v(xcol{$c}.xcell{$r}.q) - v(xcol{$c}.xcell{$r}.qb))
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
