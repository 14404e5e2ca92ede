* Napwell tile: three abutted columns, a middle one and two at the array's edges
.subckt napwell_tile BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL PRE_N WEN SAE D0 D1 D2 SAO0 SAOB0 SAO1 SAOB1 SAO2 SAOB2 VDDA VDDP VNW VSS
xcol0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL PRE_N WEN SAE D0 SAO0 SAOB0 VDDA VDDP VNW VSS napwell_column
xcol1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL PRE_N WEN SAE D1 SAO1 SAOB1 VDDA VDDP VNW VSS napwell_column
xcol2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL PRE_N WEN SAE D2 SAO2 SAOB2 VDDA VDDP VNW VSS napwell_column
.ends napwell_tile
