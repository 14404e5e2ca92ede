* Napwell latch-type sense amplifier, bitlines on the input gates
.subckt napwell_sense_amp BL BLB SAE SAO SAOB VDDP VNW VSS

* tail, pulls the common source down within about 60 ps
xtail ntail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* input pair, 2 um2 each for a 3.9 mV sigma of the threshold difference
* With the gates at the precharge level the pair ends in triode, where its
* current-factor mismatch adds about as much again. Only area reduces both.
xin_l nl BL  ntail VSS sg13_lv_nmos w=2u l=1u ng=1
xin_r nr BLB ntail VSS sg13_lv_nmos w=2u l=1u ng=1

* MOS capacitors on nl and nr, about 23 fF each
* They slow the fall of nl and nr, so the input pair keeps a larger drain
* voltage while the outputs discharge. Without them the latch NMOS thresholds
* weigh 2.7 times as much as the input pair's, with them 1.35 times.
xcap_l VSS nl VSS VSS sg13_lv_nmos w=3u l=0.6u ng=2
xcap_r VSS nr VSS VSS sg13_lv_nmos w=3u l=0.6u ng=2

* cross-coupled latch
* NMOS at 2 um2 each, the second largest offset term after the input pair
xlat_nl SAOB SAO  nl   VSS sg13_lv_nmos w=4u l=0.5u ng=2
xlat_nr SAO  SAOB nr   VSS sg13_lv_nmos w=4u l=0.5u ng=2
* PMOS long and weak, so they engage late and weigh about 0.15 of the input pair
xlat_pl SAOB SAO  VDDP VNW sg13_lv_pmos w=1u l=0.5u ng=1
xlat_pr SAO  SAOB VDDP VNW sg13_lv_pmos w=1u l=0.5u ng=1

* reset while SAE is low, small since the reset phase lasts about 12 ns
xrst_ol SAOB SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_or SAO  SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_nl nl   SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_nr nr   SAE VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends napwell_sense_amp
