* Napwell column: 16 bitcells, precharge, write driver and sense amplifier
* Typed out by circuits/make_column.py; edit the script, not this file.
.subckt napwell_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL PRE_N WEN SAE D SAO SAOB VDDA VDDP VNW VSS

* cells
xcell0 BL BLB WL0 VDDA VSS napwell_bitcell
xcell1 BL BLB WL1 VDDA VSS napwell_bitcell
xcell2 BL BLB WL2 VDDA VSS napwell_bitcell
xcell3 BL BLB WL3 VDDA VSS napwell_bitcell
xcell4 BL BLB WL4 VDDA VSS napwell_bitcell
xcell5 BL BLB WL5 VDDA VSS napwell_bitcell
xcell6 BL BLB WL6 VDDA VSS napwell_bitcell
xcell7 BL BLB WL7 VDDA VSS napwell_bitcell
xcell8 BL BLB WL8 VDDA VSS napwell_bitcell
xcell9 BL BLB WL9 VDDA VSS napwell_bitcell
xcell10 BL BLB WL10 VDDA VSS napwell_bitcell
xcell11 BL BLB WL11 VDDA VSS napwell_bitcell
xcell12 BL BLB WL12 VDDA VSS napwell_bitcell
xcell13 BL BLB WL13 VDDA VSS napwell_bitcell
xcell14 BL BLB WL14 VDDA VSS napwell_bitcell
xcell15 BL BLB WL15 VDDA VSS napwell_bitcell

* dummy row load, two access gates as a read sees them
* One has its channel at VSS like the access device on the 0 side, the
* other at VDDP like the one on the precharged 1 side. Neither draws current.
xdummy_low VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xdummy_high VDDP DWL VDDP VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* column periphery
xpre BL BLB PRE_N VDDP VNW napwell_precharge
xwd D WEN BL BLB VDDP VNW VSS napwell_write_driver
xsa BL BLB SAE SAO SAOB VDDP VNW VSS napwell_sense_amp

* The bitline wire comes from extraction of the drawn column.
.ends napwell_column
