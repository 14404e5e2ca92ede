Inverter chain into a latch, for the restart runner's tests
* Four inverters delay the data, and a latch with a weak keeper takes it
* through a transmission gate while the enable is high.
.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt keeper a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xn y a vss vss sg13_lv_nmos w=0.15u l=1u ng=1
.ends

vsupply vdd 0 {vdd}
vdata data 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd})
venable enable 0 pwl(0 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 15n {vdd} 15.1n 0)
x1 data n1 vdd 0 inverter
x2 n1 n2 vdd 0 inverter
x3 n2 n3 vdd 0 inverter
x4 n3 n4 vdd 0 inverter
cload n4 0 5f
xinvert enable enable_n vdd 0 inverter
xpass n4 enable q 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xpass_p n4 enable_n q vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xforward q qb vdd 0 inverter
xback qb q vdd 0 keeper
.ic v(q)=0 v(qb)={vdd}

* A switch held open by a node that only its source drives, as the retention
* bench holds VDDA: KLU has no diagonal element there for an initial condition.
vhold_control hold_control 0 pwl(0 0 1n 0)
vhold_level hold_level 0 0
shold q hold_level hold_control 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* the macro benches' solver
.option klu

.control
set num_threads=1
save vsupply#branch data n4 q enable
tran 1p 18n 0 20p uic
let half = vecmax(v(data)) / 2
meas tran chain_rise when v(n4)=half rise=1
meas tran chain_fall when v(n4)=half fall=1
meas tran held_high find v(q) at=8n
meas tran held_low find v(q) at=13n
meas tran latch_rise when v(q)=half rise=1
meas tran supply avg i(vsupply) from=1n to=17n
let chain_rise_ns = chain_rise * 1e9
let chain_fall_ns = chain_fall * 1e9
let latch_rise_ns = latch_rise * 1e9
let supply_ua = -supply * 1e6
print chain_rise_ns chain_fall_ns latch_rise_ns held_high held_low supply_ua
.endc
.end
