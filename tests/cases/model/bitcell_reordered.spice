* bitcell with its devices listed in another order and other names
.subckt cell_reordered BL BLB WL VDDA VSS
xup_b QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
xpass_b BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xdown_a Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xpass_a Q WL BL VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xdown_b QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xup_a Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends cell_reordered
