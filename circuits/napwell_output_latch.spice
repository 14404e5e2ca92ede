* Napwell output latch on VDD, holds Q through retention
.subckt napwell_output_latch SAO SAOB SAE WL_CLAMP Q VDD VSS

* sense outputs to VDD levels
* SAO and SAOB fall to VSS with VDDP in retention, so these only see gates.
xsa_p  one  SAOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsa_n  one  SAOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsb_p  zero SAO  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsb_n  zero SAO  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* capture enable, blocked while the wordlines are clamped
xen_p  run WL_CLAMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xen_n  run WL_CLAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* set and reset stacks, each overpowers a minimum keeper
xset_1 qb   one  set1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xset_2 set1 SAE  set2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xset_3 set2 run  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xrst_1 qi   zero rst1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xrst_2 rst1 SAE  rst2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xrst_3 rst2 run  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* keeper, minimum size for leakage
xkq_p  qi qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xkq_n  qi qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkb_p  qb qi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xkb_n  qb qi VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output driver
xout_p Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xout_n Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends napwell_output_latch
