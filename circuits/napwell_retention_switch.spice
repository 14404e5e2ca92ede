* Napwell retention switch: array header and clamp, periphery header and discharge
.subckt napwell_retention_switch VDD VDDA VDDP VSS ARRAY_SLEEP PERIPH_SLEEP

* array header
* The array draws only leakage and write flips from VDDA (reads come off the
* bitlines), so a narrow header recharges the rail from the clamp level in a
* few ns. Minimum L keeps its off-state leakage at the highest threshold.
xhead_a VDDA ARRAY_SLEEP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* retention clamp, diode-connected
* Long channel for the lower threshold here, so VDDA sits about one threshold
* below VDD at the array's leakage current.
xclamp VDDA VDDA VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* periphery header driver, two inverters on VDD
* The sequencer's output is a minimum buffer, and VDDP's swing coupled through
* the header's 48 um of gate overlap onto it. The second stage holds the gate
* through its 2 um NMOS while VDDP moves. Minimum length for leakage.
xdrive1_p sleep_n PERIPH_SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xdrive1_n sleep_n PERIPH_SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdrive2_p header_gate sleep_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xdrive2_n header_gate sleep_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* periphery header, sized for the precharge peak after a write
xhead_p VDDP header_gate VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24

* VDDP discharge in retention
xdis VDDP header_gate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends napwell_retention_switch
