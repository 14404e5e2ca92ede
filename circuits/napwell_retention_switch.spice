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

* periphery header, sized for the precharge peak after a write
xhead_p VDDP PERIPH_SLEEP VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24

* VDDP discharge in retention
xdis VDDP PERIPH_SLEEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends napwell_retention_switch
