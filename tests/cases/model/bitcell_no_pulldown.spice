* bitcell whose BL-side pull-down goes to VDDA instead of VSS
.subckt cell_broken BL BLB WL VDDA VSS
xpass_a BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xdown_a Q QB VDDA VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ends cell_broken
