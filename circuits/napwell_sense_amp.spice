* Napwell latch-type sense amplifier, bitlines on gates
.subckt napwell_sense_amp BL BLB SAE SAO SAOB VDDP VNW VSS

* tail
xtail ntail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* input pair, area for the offset budget
xin_l nl BL  ntail VSS sg13_lv_nmos w=2u l=0.26u ng=2
xin_r nr BLB ntail VSS sg13_lv_nmos w=2u l=0.26u ng=2

* cross-coupled latch
xlat_nl SAOB SAO  nl   VSS  sg13_lv_nmos w=1u l=0.13u ng=1
xlat_nr SAO  SAOB nr   VSS  sg13_lv_nmos w=1u l=0.13u ng=1
xlat_pl SAOB SAO  VDDP VNW  sg13_lv_pmos w=0.5u l=0.13u ng=1
xlat_pr SAO  SAOB VDDP VNW  sg13_lv_pmos w=0.5u l=0.13u ng=1

* reset while SAE is low
xrst_ol SAOB SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_or SAO  SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_nl nl   SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_nr nr   SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends napwell_sense_amp
