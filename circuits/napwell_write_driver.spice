* Napwell full-swing write driver
.subckt napwell_write_driver D WEN BL BLB VDDP VNW VSS

* data complement
xinv_p DB D VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv_n DB D VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* BL side, pulled low to write a 0
* Two 1 um devices in series pull a precharged bitline past the cell's trip
* point within about 1 ns at ss, 1.08 V, -40 C.
xbl_en  BL   WEN nbl VSS sg13_lv_nmos w=1u l=0.13u ng=1
xbl_d   nbl  DB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* BLB side, pulled low to write a 1
xblb_en BLB  WEN nblb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xblb_d  nblb D   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends napwell_write_driver
