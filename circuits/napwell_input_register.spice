* Napwell input register, positive-edge master-slave flip-flop
.subckt napwell_input_register CLK D Q VDDP VNW VSS

* local clock phases
xck1_p clkb CLK  VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xck1_n clkb CLK  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xck2_p clki clkb VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xck2_n clki clkb VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* input stage, D lands on a gate only
xin_p dn D VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xin_n dn D VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* master, transparent while CLK is low
xtm_n dn clkb master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xtm_p dn clki master VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p masterb master VDDP VNW sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_n masterb master VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* master keeper, clocked so the input wins while transparent
xkm_p1 kmp   masterb VDDP   VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xkm_p2 master clkb   kmp    VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xkm_n2 master clki   kmn    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkm_n1 kmn   masterb VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* slave, transparent while CLK is high
xts_n master clki slave VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xts_p master clkb slave VNW sg13_lv_pmos w=0.6u l=0.13u ng=1

* output, drives a predecoder or a write driver
xq_p Q slave VDDP VNW sg13_lv_pmos w=1.2u l=0.13u ng=1
xq_n Q slave VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* slave keeper
xks_p1 ksp   Q    VDDP VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xks_p2 slave clki ksp  VNW sg13_lv_pmos w=0.3u l=0.13u ng=1
xks_n2 slave clkb ksn  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xks_n1 ksn   Q    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends napwell_input_register
