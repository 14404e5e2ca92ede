* Napwell bitline precharge and equalize
.subckt napwell_precharge BL BLB PRE_N VDDP VNW

* precharge, restores a fully written bitline within 3 ns at ss, 1.08 V, -40 C
xpre_bl  BL  PRE_N VDDP VNW sg13_lv_pmos w=1u l=0.13u ng=1
xpre_blb BLB PRE_N VDDP VNW sg13_lv_pmos w=1u l=0.13u ng=1

* equalizer
xeq BL PRE_N BLB VNW sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends napwell_precharge
