* Napwell row decoder: 2-to-4 predecoders gated by WLEN, NAND wordline drivers, clamps
* Typed out by circuits/make_row_decoder.py; edit the script, not this file.
.subckt napwell_row_decoder A0 A1 A2 A3 WLEN WL_CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VDDP VNW VSS

* address complements
xabar0_p ab0 A0 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xabar0_n ab0 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xabar1_p ab1 A1 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xabar1_n ab1 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xabar2_p ab2 A2 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xabar2_n ab2 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xabar3_p ab3 A3 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xabar3_n ab3 A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* predecoder of A1:A0
xpre00_p0 pn00 ab0 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre00_p1 pn00 ab1 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre00_p2 pn00 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre00_n0 pn00 ab0 pre00_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre00_n1 pre00_s0 ab1 pre00_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre00_n2 pre00_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei00_p p00 pn00 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei00_n p00 pn00 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpre01_p0 pn01 A0 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre01_p1 pn01 ab1 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre01_p2 pn01 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre01_n0 pn01 A0 pre01_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre01_n1 pre01_s0 ab1 pre01_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre01_n2 pre01_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei01_p p01 pn01 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei01_n p01 pn01 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpre02_p0 pn02 ab0 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre02_p1 pn02 A1 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre02_p2 pn02 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre02_n0 pn02 ab0 pre02_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre02_n1 pre02_s0 A1 pre02_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre02_n2 pre02_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei02_p p02 pn02 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei02_n p02 pn02 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpre03_p0 pn03 A0 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre03_p1 pn03 A1 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre03_p2 pn03 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre03_n0 pn03 A0 pre03_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre03_n1 pre03_s0 A1 pre03_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre03_n2 pre03_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei03_p p03 pn03 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei03_n p03 pn03 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* predecoder of A3:A2
xpre10_p0 pn10 ab2 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre10_p1 pn10 ab3 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre10_p2 pn10 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre10_n0 pn10 ab2 pre10_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre10_n1 pre10_s0 ab3 pre10_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre10_n2 pre10_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei10_p p10 pn10 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei10_n p10 pn10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpre11_p0 pn11 A2 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre11_p1 pn11 ab3 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre11_p2 pn11 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre11_n0 pn11 A2 pre11_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre11_n1 pre11_s0 ab3 pre11_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre11_n2 pre11_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei11_p p11 pn11 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei11_n p11 pn11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpre12_p0 pn12 ab2 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre12_p1 pn12 A3 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre12_p2 pn12 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre12_n0 pn12 ab2 pre12_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre12_n1 pre12_s0 A3 pre12_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre12_n2 pre12_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei12_p p12 pn12 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei12_n p12 pn12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpre13_p0 pn13 A2 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre13_p1 pn13 A3 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre13_p2 pn13 WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xpre13_n0 pn13 A2 pre13_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre13_n1 pre13_s0 A3 pre13_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xpre13_n2 pre13_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xprei13_p p13 pn13 VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xprei13_n p13 pn13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* wordline drivers, 32 access gates and the wire on each
xwln0_p0 wlb0 p00 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln0_p1 wlb0 p10 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln0_n0 wlb0 p00 wln0_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln0_n1 wln0_s0 p10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld0_p WL0 wlb0 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld0_n WL0 wlb0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln1_p0 wlb1 p01 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln1_p1 wlb1 p10 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln1_n0 wlb1 p01 wln1_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln1_n1 wln1_s0 p10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld1_p WL1 wlb1 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld1_n WL1 wlb1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln2_p0 wlb2 p02 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln2_p1 wlb2 p10 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln2_n0 wlb2 p02 wln2_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln2_n1 wln2_s0 p10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld2_p WL2 wlb2 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld2_n WL2 wlb2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln3_p0 wlb3 p03 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln3_p1 wlb3 p10 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln3_n0 wlb3 p03 wln3_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln3_n1 wln3_s0 p10 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld3_p WL3 wlb3 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld3_n WL3 wlb3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln4_p0 wlb4 p00 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln4_p1 wlb4 p11 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln4_n0 wlb4 p00 wln4_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln4_n1 wln4_s0 p11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld4_p WL4 wlb4 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld4_n WL4 wlb4 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln5_p0 wlb5 p01 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln5_p1 wlb5 p11 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln5_n0 wlb5 p01 wln5_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln5_n1 wln5_s0 p11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld5_p WL5 wlb5 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld5_n WL5 wlb5 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln6_p0 wlb6 p02 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln6_p1 wlb6 p11 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln6_n0 wlb6 p02 wln6_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln6_n1 wln6_s0 p11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld6_p WL6 wlb6 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld6_n WL6 wlb6 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln7_p0 wlb7 p03 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln7_p1 wlb7 p11 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln7_n0 wlb7 p03 wln7_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln7_n1 wln7_s0 p11 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld7_p WL7 wlb7 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld7_n WL7 wlb7 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln8_p0 wlb8 p00 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln8_p1 wlb8 p12 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln8_n0 wlb8 p00 wln8_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln8_n1 wln8_s0 p12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld8_p WL8 wlb8 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld8_n WL8 wlb8 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln9_p0 wlb9 p01 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln9_p1 wlb9 p12 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln9_n0 wlb9 p01 wln9_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln9_n1 wln9_s0 p12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld9_p WL9 wlb9 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld9_n WL9 wlb9 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln10_p0 wlb10 p02 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln10_p1 wlb10 p12 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln10_n0 wlb10 p02 wln10_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln10_n1 wln10_s0 p12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld10_p WL10 wlb10 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld10_n WL10 wlb10 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln11_p0 wlb11 p03 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln11_p1 wlb11 p12 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln11_n0 wlb11 p03 wln11_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln11_n1 wln11_s0 p12 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld11_p WL11 wlb11 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld11_n WL11 wlb11 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln12_p0 wlb12 p00 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln12_p1 wlb12 p13 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln12_n0 wlb12 p00 wln12_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln12_n1 wln12_s0 p13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld12_p WL12 wlb12 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld12_n WL12 wlb12 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln13_p0 wlb13 p01 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln13_p1 wlb13 p13 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln13_n0 wlb13 p01 wln13_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln13_n1 wln13_s0 p13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld13_p WL13 wlb13 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld13_n WL13 wlb13 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln14_p0 wlb14 p02 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln14_p1 wlb14 p13 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln14_n0 wlb14 p02 wln14_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln14_n1 wln14_s0 p13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld14_p WL14 wlb14 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld14_n WL14 wlb14 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xwln15_p0 wlb15 p03 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln15_p1 wlb15 p13 VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xwln15_n0 wlb15 p03 wln15_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwln15_n1 wln15_s0 p13 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xwld15_p WL15 wlb15 VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xwld15_n WL15 wlb15 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* dummy row for the SAE timing
* It is selected on every access and built like a real row, with the same
* predecoder, fanout, driver, clamp and wire, so DWL rises with the open
* wordline at every corner. Its gate load sits in the columns. The dummy
* predecoder sits beside the dummy row, so its line is drawn out to the
* length of the longest predecoder line, whose delay every real row waits on.
xdpre_p0 dpn VDDP VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdpre_p1 dpn VDDP VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdpre_p2 dpn WLEN VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdpre_n0 dpn VDDP dpre_s0 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xdpre_n1 dpre_s0 VDDP dpre_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xdpre_n2 dpre_s1 WLEN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
xdprei_p dp dpn VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xdprei_n dp dpn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xdwln_p0 dwlb dp VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdwln_p1 dwlb dp VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdwln_n0 dwlb dp dwln_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xdwln_n1 dwln_s0 dp VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xdfan_p0 dfan_out dp VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdfan_p1 dfan_out dp VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xdfan_n0 dfan_out dp dfan_s0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xdfan_n1 dfan_s0 dp VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xdwld_p DWL dwlb VDDP VNW sg13_lv_pmos w=2.0u l=0.13u ng=1
xdwld_n DWL dwlb VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

* wordline clamps, on VDD levels while the periphery is unpowered
xclamp0 WL0 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp1 WL1 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp2 WL2 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp3 WL3 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp4 WL4 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp5 WL5 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp6 WL6 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp7 WL7 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp8 WL8 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp9 WL9 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp10 WL10 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp11 WL11 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp12 WL12 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp13 WL13 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp14 WL14 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xclamp15 WL15 WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdclamp DWL WL_CLAMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* predecoder lines up the decoder
xwire_p00 p00 VSS cparasitic c=7.7f
xwire_p01 p01 VSS cparasitic c=8.2f
xwire_p02 p02 VSS cparasitic c=8.6f
xwire_p03 p03 VSS cparasitic c=9.1f
xwire_p10 p10 VSS cparasitic c=3.6f
xwire_p11 p11 VSS cparasitic c=5.4f
xwire_p12 p12 VSS cparasitic c=7.3f
xwire_p13 p13 VSS cparasitic c=9.1f
xwire_dp dp VSS cparasitic c=9.1f

* wordline wire to the first column
xwire0 WL0 VSS cparasitic c=1.0f
xwire1 WL1 VSS cparasitic c=1.0f
xwire2 WL2 VSS cparasitic c=1.0f
xwire3 WL3 VSS cparasitic c=1.0f
xwire4 WL4 VSS cparasitic c=1.0f
xwire5 WL5 VSS cparasitic c=1.0f
xwire6 WL6 VSS cparasitic c=1.0f
xwire7 WL7 VSS cparasitic c=1.0f
xwire8 WL8 VSS cparasitic c=1.0f
xwire9 WL9 VSS cparasitic c=1.0f
xwire10 WL10 VSS cparasitic c=1.0f
xwire11 WL11 VSS cparasitic c=1.0f
xwire12 WL12 VSS cparasitic c=1.0f
xwire13 WL13 VSS cparasitic c=1.0f
xwire14 WL14 VSS cparasitic c=1.0f
xwire15 WL15 VSS cparasitic c=1.0f
xwire_dummy DWL VSS cparasitic c=1.0f
.ends napwell_row_decoder
