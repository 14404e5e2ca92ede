* Napwell 6T bitcell, drawn under the ordinary logic rules
.subckt napwell_bitcell BL BLB WL VDDA VSS

* pull-downs, cell ratio 2 over the access devices for read SNM
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* access
xpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xpg_qb BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* pull-ups, minimum width against the access devices for writes
* Their n-well is VDDA, so the clamped rail gives them no body bias in retention.
xpu_q  Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
xpu_qb QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends napwell_bitcell
