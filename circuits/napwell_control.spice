* Napwell access control: precharge, wordline and write enables, SAE chain
.subckt napwell_control CLK ACCESS WE PRE_FORCE DWL PRE_N WLEN WEN SAE VDDP VNW VSS

* access enable, off while the sequencer forces precharge
xacb_p accb ACCESS VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xacb_n accb ACCESS VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xen_p1 en_p  accb      VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xen_p2 en    PRE_FORCE en_p VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xen_n1 en    accb      VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xen_n2 en    PRE_FORCE VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xenb_p enb en VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xenb_n enb en VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* clock delay
* Six stages hold WLEN back until the registered address has passed the
* predecoder inputs, so the previous row never opens at the rising edge.
xcd1_p cd1 CLK VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd1_n cd1 CLK VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcd2_p cd2 cd1 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd2_n cd2 cd1 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcd3_p cd3 cd2 VDDP VNW sg13_lv_pmos w=0.6u l=0.26u ng=1
xcd3_n cd3 cd2 VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
xcd4_p cd4 cd3 VDDP VNW sg13_lv_pmos w=0.6u l=0.26u ng=1
xcd4_n cd4 cd3 VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
xcd5_p cd5 cd4 VDDP VNW sg13_lv_pmos w=0.6u l=0.26u ng=1
xcd5_n cd5 cd4 VSS  VSS sg13_lv_nmos w=0.3u l=0.26u ng=1
xcd6_p clkd cd5 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xcd6_n clkd cd5 VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* precharge release: PRE_N rises with CLK and falls only after CLKD
xidle_p1 idle_p CLK  VDDP   VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xidle_p2 idle   clkd idle_p VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xidle_n1 idle   CLK  VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xidle_n2 idle   clkd VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpr_p1 pr_p idle VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xpr_p2 pr   enb  pr_p VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xpr_n1 pr   idle VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpr_n2 pr   enb  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PRE_N buffer, 48 precharge gates and the wire
xprb_p prb pr VDDP VNW sg13_lv_pmos w=1.6u l=0.13u ng=1
xprb_n prb pr VSS  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xpro_p PRE_N prb VDDP VNW sg13_lv_pmos w=8u l=0.13u ng=4
xpro_n PRE_N prb VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=2

* WLEN: rises after CLKD, falls with CLK, or once SAE fires on a read
* Ending a read's wordline at the decision stops the low bitline near the
* split that SAE needs and ends the partial write of the kicked high side.
xwl_p1 wln CLK  VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwl_p2 wln clkd VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwl_p3 wln en   VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwl_p4 wln saen VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwl_n1 wln CLK  wl_s1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwl_n2 wl_s1 clkd wl_s2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwl_n3 wl_s2 en wl_s3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwl_n4 wl_s3 saen VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwlo_p WLEN wln VDDP VNW sg13_lv_pmos w=2.4u l=0.13u ng=1
xwlo_n WLEN wln VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* write enable for the whole wordline pulse
xweb_p web WE VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xweb_n web WE VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xwe_p1 wen_n WLEN VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xwe_p2 wen_n WE   VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xwe_n1 wen_n WLEN we_s VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xwe_n2 we_s  WE   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xweo_p WEN wen_n VDDP VNW sg13_lv_pmos w=8u l=0.13u ng=4
xweo_n WEN wen_n VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=2

* SAE from the dummy wordline
* The chain starts at DWL, which rises with the open wordline, so the decoder,
* the wordline driver and the wordline load sit outside the interval that it
* times. DWL's select line carries the longest predecoder line's wire. The
* NAND2 and the driver are skewed for the rising SAE edge. The chain is sized
* from the split that it must deliver at the worst corners (ss and sf, -40 C).
* On the extracted column the least split of rows 0 and 15 is 139.4 mV at
* sf_cold, 1.5 times the 90 mV row, leaving SAE 40.8 ps of margin (read_split
* in the CI run of b3e5b24); the middle rows, not read there, split less.
* SAE is held by its own feedback until CLK falls, since DWL falls soon
* after it with the read's wordline. The hold branch sits beside DWL, so the
* timed pull-down stays two devices deep.
xsa_p1 saen web  VDDP   VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa_p2 saen DWL  sa_up  VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa_p3 sa_up SAE VDDP   VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa_p4 sa_up CLK VDDP   VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xsa_n1 saen DWL sa_s VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsa_n2 sa_s web VSS  VSS sg13_lv_nmos w=6u l=0.13u ng=3
xsa_h1 saen SAE sa_h VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsa_h2 sa_h CLK sa_s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsao_p SAE saen VDDP VNW sg13_lv_pmos w=20u l=0.13u ng=10
xsao_n SAE saen VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends napwell_control
