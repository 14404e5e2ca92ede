* Napwell output latch on VDD, holds Q through retention
.subckt napwell_output_latch SAO SAOB SAE WL_CLAMP Q VDD VSS

* sense inputs, isolated while the wordlines are clamped
* SAO and SAOB come from VDDP, which is off in retention and leaves them
* floating, so each input is a NOR with WL_CLAMP. Clamped, its output is held
* low and its PMOS stack is cut at VDD, whatever level SAO or SAOB floats at.
xsa_p1 one_p WL_CLAMP VDD   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsa_p2 one   SAOB     one_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsa_n1 one   SAOB     VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa_n2 one   WL_CLAMP VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsb_p1 zero_p WL_CLAMP VDD    VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsb_p2 zero   SAO      zero_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xsb_n1 zero   SAO      VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsb_n2 zero   WL_CLAMP VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* set and reset stacks, each overpowers a minimum keeper
xset_1 qb   one  set1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xset_2 set1 SAE  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xrst_1 qi   zero rst1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xrst_2 rst1 SAE  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* keeper, minimum size for leakage
xkq_p  qi qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xkq_n  qi qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkb_p  qb qi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xkb_n  qb qi VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output driver
xout_p Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xout_n Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends napwell_output_latch
