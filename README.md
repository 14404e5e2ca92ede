# Napwell

Napwell is a 256-bit single-port SRAM hard macro (16 words of 16 bits) on IHP
SG13G2 for a microcontroller's always-on domain. It runs from one 1.2 V supply
(1.08 to 1.32 V, -40 to 85 C) at 50 MHz. While the core sleeps, the clock is
stopped, the array keeps its data on a rail clamped about one threshold below
VDD and the periphery is switched off. Q keeps the last word read through
retention. Every analog block is hand-written SPICE on the kit's sg13_lv
devices, and the power sequencer is SystemVerilog synthesised onto the kit's
standard cells for the transistor benches.

```
 A[3:0] D[15:0] CE WE CLK                        SLEEP RST_N
      |    |     |  |   |                           |
 +----v----v-----v--v---v---+  READY  +-------------v--------+
 | input registers (VDDP)   |<--------| sequencer (VDD)      |--> READY
 +---+--------+--------+----+         +--+-------------------+
     |        |        |                 | ARRAY_SLEEP, PERIPH_SLEEP,
 +---v-----+  |  +-----v------------+    | WL_CLAMP, PRE_FORCE
 | row     |  |  | control, SAE     |<---+
 | decoder |-DWL>| from DWL         |    |
 +---+-----+  |  +--+---------------+  +-v----------------------+
     | WL     |     | PRE_N WEN SAE    | retention switch       |
 +---v--------v-----v---------------+  | VDD->VDDA header, clamp|
 | 16 columns: 16 bitcells,         |  | VDD->VDDP header       |
 | precharge, write driver, SA      |  | VDDP discharge         |
 +--------------+-------------------+  +------------------------+
                | SAO/SAOB[15:0]
 +--------------v-------------------+
 | output latches (VDD)             |--> Q[15:0]
 +----------------------------------+
```

## Results

The column (16 cells, dummy row, precharge, write driver and sense amplifier)
is drawn, and every macro bench, `read_split`, `sa_offset`, `retention` and
`wake_from_clamp` simulates its netlist as extracted from the layout
(capacitance only). `hold_snm` sweeps a separate schematic bitcell on the
VDDA that the extracted array sets in retention. The decoder, control,
registers, output latches, retention switch and sequencer are schematics.
Every net between blocks carries its estimated wire from the floorplan
(Blocks, Floorplan), except DWL's run from the dummy row's driver down to
the control (`signoff/pending`). `read_snm` and `write_margin` use the schematic
bitcell. signoff's own table
marks every row "met on the schematic" because some blocks in each deck are
schematics; the column netlist in each run folder (for example
`build/signoff/napwell/spec/read_split/ss_cold/cells.spice`) begins with
"napwell_column, extracted by Magic". The two model rows come from the
read-path model, compared with a transistor read of the macro on the
extracted column.

All figures come from one run of `.ci/run` in a fresh clone of commit b3e5b24
on 2026-12-26, with `../shared` beside it and HOME empty (40.6 minutes on
8 cores, 272.4 CPU-minutes). `signoff/column.toml`, `signoff/napwell.toml`
and `signoff/tile.toml` all ended SIGNOFF PASS, with every planted fault
caught (three in circuits, one in the layout, one in the sequencer).
The CI run of acb7317, whose circuits differ only in a comment and
whose `read_cycle` deck differs only in the order of its initial
conditions, ended the same way with the same row figures (43.7 minutes,
285.5 CPU-minutes, one outside run beside it). `doc/datasheet.md` gives
every row with its figure and the per-corner figures. Rows with samples use 30 fixed-seed mismatch samples, and the worst
corner is given.

Every row of the specification is met except the retention stretch. No
macro run stopped in that CI run, so none resumed. The open items in
`signoff/pending` are the stretch row and the project's own: the CI's CPU
time, the run time of `macro_sequence`, the supply current's 5% margin and
the macro benches' schematic runs.

| Row | Limit | Figure | Corner | Netlist |
|---|---|---|---|---|
| function_tt, bit errors | 0 | 0 | tt | extracted column |
| function, bit errors | 0 at every corner | 0 at five corners | every corner | extracted column |
| startup, reset release to READY | at most 200 ns | 110.2 ns (109.8 to 110.2 at five corners) | ss_cold (worst) | extracted column |
| wake_time, wake to first correct read, after RETAIN and after a reset in retention | at most 100 ns | 82.6 ns | ss_cold | extracted column |
| wake_from_clamp (this project's), wake from VDDA at the clamp level | at most 100 ns, 0 bit errors | 82.6 ns, 0 bit errors | ss_cold | extracted column |
| supply_current, 50 MHz reads and writes (checkerboard, each row read then written inverted, one sg13g2_buf_1 on each Q) | at most 150 uA | 148.1 uA, from the supply's charge | tt | extracted column |
| low_voltage_read (stretch), bit errors at 0.9 V | 0 | 0 | tt | extracted column |
| split_slow, bitline split at SAE, rows 0 and 15 | at least 90 mV | 145.4 mV | ss_cold | extracted column |
| split_corners (this project's), least split at SAE, rows 0 and 15 | at least 90 mV at every corner | 139.4 mV | sf_cold (worst) | extracted column |
| read_cycle_errors (this project's), read, write and read through the control | 0 at every corner | 0 | every corner | extracted column |
| sa_offset_sigma, floating bitlines | at most 12 mV | 6.75 mV | tt | extracted column |
| sa_offset_nominal (this project's), nominal amplifier | at most 5 mV at every corner | 3.76 mV | ff_hot (worst) | extracted column |
| tile_offset_left, _middle, _right (tile.toml) | at most 5 mV | 1.74, 1.10, 3.16 mV | ff_hot (worst) | extracted tile |
| read_snm, mean minus 3 sigma | at least 60 mV | 159.3 mV | fs_hot (worst) | schematic bitcell |
| hold_snm_retention, mean minus 3 sigma | at least 80 mV | 273.5 mV | fs_hot (worst) | schematic cell on the extracted array's VDDA |
| retention_current, CLK stopped | at most 1.5 uA | 0.924 uA | ff_hot | extracted column |
| retention_current_stretch | at most 0.5 uA | 0.924 uA, not met (12.4 nA at tt outside CI) | ff_hot | extracted column |
| write_margin (this project's), mean minus 3 sigma | above 0 | 151.0 mV | sf_cold (worst) | schematic bitcell |
| column_read_errors (column.toml), one cell written and read | 0 at tt, ss_cold, ff_hot | 0 | every corner | extracted column |
| LU.b and wide-metal spacing (column.toml, our own script) | at most 20 um, 0 violations | 10.97 um, 0 | layout | GDS |
| model_agreement, model split against the transistors at SAE | at most 10 mV | 3.05 mV (2.46 to 3.05) | fs_hot (worst) | model, transistors on the extracted column |
| read_fail_sigma (stretch), importance sampling at row 15's timing | at least 6 sigma | 10.52 sigma (10.52 to 13.33) | ss_cold (worst) | model |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL and synthesised netlist, Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5% | 0, 5.263 ns, 0.112 ns, 5% | slow and fast Liberty | routed sequencer |

The crossings of the specification's ranges (ss at 85 C, ff at -40 C and at
1.08 V, sf and fs at 1.32 V, and the wire loads crossed against the devices)
are run outside CI by `make crossings`, and `doc/crossings.md` holds the table
that it types out. Its last run (commit 74be197, 33.4 CPU-minutes) was on
the extracted column with every net between blocks loaded, and every figure
met the row that judges it. Its `read_split` runs also gave the SAE timing
margin of rows 0 and 15 at the crossings that can lose the split (design
notes, "Wire between the blocks"), 36.3 ps at the least (sf_cold_high).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V always-on supply and ground |
| CLK | input | 50 MHz; an access runs in the high phase, precharge in the low phase |
| RST_N | input | sequencer reset, asserted asynchronously, released through two flip-flops |
| SLEEP | input | retention request, synchronous to CLK |
| READY | output | high while accesses are accepted, changes at the falling edge of CLK |
| CE, WE | input | access request and write enable |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read and through retention; the figures are taken with one sg13g2_buf_1 input on each Q |

A, D, CE and WE are registered at the rising edge of CLK, and the host should
change them about 0.5 ns after it. An access is accepted at a rising edge where
CE and READY are both high, so a host can hold a request until READY rises.

CLK may be held low only in RETAIN. Because READY is low in the states on
either side of RETAIN as well, the host counts rising edges instead: CLK may
stop low after the falling edge that follows the fourth rising edge with SLEEP
high (WAKE_CYCLES + 2, with WAKE_CYCLES = 2), which covers a SLEEP that rises
while the macro is still waking. CLK must run again before SLEEP falls.

RST_N may be pulsed in RETAIN, with CLK stopped, and the array keeps its
data. Its release passes two flip-flops, so after RST_N rises SLEEP must stay
high until 0.5 ns after the second rising edge of CLK. The wake then takes as
many edges as one from RETAIN. A SLEEP that falls one edge sooner is not
lost, but the first access comes one cycle later, about 102 ns after SLEEP
falls at ss_cold.

## Blocks

| Block | File | Ports |
|---|---|---|
| Bitcell | `circuits/napwell_bitcell.spice` | BL BLB WL VDDA VSS |
| Precharge | `circuits/napwell_precharge.spice` | BL BLB PRE_N VDDP VNW |
| Write driver | `circuits/napwell_write_driver.spice` | D WEN BL BLB VDDP VNW VSS |
| Sense amplifier | `circuits/napwell_sense_amp.spice` | BL BLB SAE SAO SAOB VDDP VNW VSS |
| Column | `circuits/napwell_column.spice` (typed out by `make_column.py`) | BL BLB WL0..WL15 DWL PRE_N WEN SAE D SAO SAOB VDDA VDDP VNW VSS |
| Input register | `circuits/napwell_input_register.spice` | CLK D Q VDDP VNW VSS |
| Row decoder | `circuits/napwell_row_decoder.spice` (typed out by `make_row_decoder.py`) | A0..A3 WLEN WL_CLAMP WL0..WL15 DWL VDDP VNW VSS |
| Control | `circuits/napwell_control.spice` | CLK ACCESS WE PRE_FORCE DWL PRE_N WLEN WEN SAE VDDP VNW VSS |
| Output latch | `circuits/napwell_output_latch.spice` | SAO SAOB SAE WL_CLAMP Q VDD VSS |
| Retention switch | `circuits/napwell_retention_switch.spice` | VDD VDDA VDDP VSS ARRAY_SLEEP PERIPH_SLEEP |
| Sequencer | `rtl/napwell_sequencer.sv`, netlist built by `make rtl` | CLK RST_N SLEEP READY ARRAY_SLEEP PERIPH_SLEEP WL_CLAMP PRE_FORCE |
| Macro | `circuits/napwell_sram.spice` (typed out by `make_sram.py`) | VDD VSS CLK RST_N SLEEP CE WE A0..A3 D0..D15 Q0..Q15 READY |

SAE is timed from a dummy wordline (DWL). The decoder drives it through a
dummy row that is selected on every access and built like a real one, its
select line as long as the longest predecoder line, and every column loads it
with two access gates, so DWL rises with the open wordline at every corner. A
NAND2 and one driver then fire SAE once the bitlines of rows 0 and 15 have
split by about 139 mV at the worst corner (sf_cold) on the extracted column.
The middle rows (8 to 14) split less, and no bench measures their split. SAE
holds itself high until CLK falls, and on a read its firing also ends WLEN,
so the wordline closes about 0.5 ns after SAE rises at tt. A write keeps its
wordline for the whole high phase.

The retention switch drives the 48 um periphery header through two inverters
of its own, so the sequencer's minimum buffer sees only a small gate.

The array n-well is VDDA, so the pull-ups see no body bias on the clamped
rail. Periphery PMOS sit in n-wells at VDD, and every signal from VDD lands on
gates only, so the switched-off periphery draws nothing through its inputs.
The way back is isolated as well: SAO and SAOB float in retention, and each
output latch takes them through NOR gates with WL_CLAMP, so they draw nothing
from VDD at any level.

### Floorplan

The macro is 16 drawn columns side by side, 85.84 um wide, with the
register row at the bottom edge, the output latches above it and then the
columns' periphery, the dummy row and rows 0 to 15. The wordline drivers
sit beside their rows on the left. Below them, left of the columns'
periphery, sit the predecoders, then the control, then the sequencer, the
retention switch and the address, CE and WE registers. Each data register
and output latch sits under its own column, so D, SAO, SAOB and Q stay
short, while the predecoder lines, WL_CLAMP, SAE and CLK run the macro's
height or width.

Only the column is drawn. Every net between blocks carries an estimated
wire load (the kit's `cparasitic`), its length taken from this floorplan
and its capacitance from the kit's OpenROAD layer figures (0.169, 0.183
and 0.167 fF/um on Metal2, Metal3 and Metal4). `circuits/floorplan.py`
holds the lengths and prints this table, and the netlist scripts take the
loads from it. The runs of PRE_N, WEN, SAE, DWL and the wordlines across
the columns are drawn and come from the extraction. DWL's run from the
dummy row's driver down to the SAE gate in the control (about 25 um of
Metal2, 4.2 fF) is not in the netlist yet. Outside CI it moved the least
split of rows 0 and 15 at sf_cold from 139.4 to 155.1 mV and the SAE
margin from 40.8 to 53.0 ps, later and so safe, but it calls for the chain
to be re-timed with it (`signoff/pending`).

| Net | Route | Layer | Length | Load |
|---|---|---|---|---|
| p00 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 45.5 um | 7.7 fF |
| p01 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 48.2 um | 8.2 fF |
| p02 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 50.9 um | 8.6 fF |
| p03 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 53.6 um | 9.1 fF |
| p10 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 21.5 um | 3.6 fF |
| p11 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 32.2 um | 5.4 fF |
| p12 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 42.9 um | 7.3 fF |
| p13 | predecoder up the decoder's channel to the last row it feeds | Metal2 | 53.6 um | 9.1 fF |
| dp | dummy predecoder to the dummy row, drawn out to the longest predecoder line's length | Metal2 | 53.6 um | 9.1 fF |
| WL0..WL15, DWL | driver to the first column; across the columns drawn | Metal3 | 5.5 um | 1.0 fF |
| WLEN | control up to the nine predecoders | Metal2 | 35.0 um | 5.9 fF |
| address0..address3 | register beside the sequencer to the predecoders | Metal2 | 30.0 um | 5.1 fF |
| access, write | register to the control | Metal2 | 15.0 um | 2.5 fF |
| data0..data15 | register under its column, past the latch, to the write driver | Metal2 | 13.0 um | 2.2 fF |
| SAO, SAOB | sense amplifier to the latch under its column | Metal2 | 6.0 um | 1.0 fF |
| Q0..Q15 | latch down past the register row to the bottom edge | Metal2 | 12.0 um | 2.0 fF |
| PRE_N, WEN | control to the first column; across the columns drawn | Metal3 | 12.0 um | 2.2 fF |
| SAE | control to the first column, and down to and along the latch row | Metal3 | 108.8 um | 19.9 fF |
| WL_CLAMP | sequencer up the driver column to row 15, and along the latch row | Metal2 | 181.4 um | 30.7 fF |
| PRE_FORCE | sequencer to the control | Metal2 | 18.0 um | 3.0 fF |
| ARRAY_SLEEP, PERIPH_SLEEP | sequencer to the retention switch | Metal2 | 10.0 um | 1.7 fF |
| READY | sequencer to the access gate and the pin | Metal2 | 15.0 um | 2.5 fF |
| CLK | pin to the sequencer, control and control registers, and along the register row | Metal2 | 125.8 um | 21.3 fF |
| A0..A3, CE, WE | pin to its register | Metal2 | 8.0 um | 1.4 fF |
| D0..D15 | pin to its register | Metal2 | 5.0 um | 0.8 fF |

Each real wordline waits on two predecoder lines, and those of rows 12 to
15 run almost the array's height. The dummy row's own predecoder sits
beside it, so its select line `dp` is drawn out to the length of the
longest predecoder line. The replica then carries every wire of the path
that it times. VDDA (10 fF from the switch to the columns' rails) and VDDP
(60 fF over the decoder, control and registers) carry their rails' share
as before.

### Sequencer

The sequencer picks its next state at each rising edge of CLK and sets its
outputs from that state at the following falling edge, so no output moves
while CLK is high. RST_N low puts it in OFF at once. Its release passes two
flip-flops, so the state can first leave OFF at the third rising edge after
RST_N rises. The sequencer neither reads nor drives Q.

| State | READY | WL_CLAMP, PRE_FORCE | ARRAY_SLEEP, PERIPH_SLEEP | Next state, at a rising edge |
|---|---|---|---|---|
| OFF (reset) | 0 | 1 | 1 | WAKE when SLEEP is low |
| WAKE | 0 | 1 | 0 | ACTIVE at the WAKE_CYCLES-th edge in WAKE (WAKE_CYCLES = 2), whatever SLEEP is |
| ACTIVE | 1 | 0 | 0 | ENTER when SLEEP is high |
| ENTER | 0 | 1 | 0 | RETAIN when SLEEP is still high, ACTIVE when it is low |
| RETAIN | 0 | 1 | 1 | WAKE when SLEEP is low |

`sequencer_bench` (`rtl/tb/`, a few seconds) simulates the RTL and the
synthesised netlist in Icarus against a model written from this table. It
compares every output with the model after each edge of CLK and RST_N,
through directed sequences and 20000 fixed-seed random cycles, and counts
every output that moves while CLK is high outside an asynchronous reset. Its
reset test holds RST_N low from time zero and counts the outputs that are
ever unknown after that.

`make flow` takes the sequencer through the kit's stock OpenROAD-flow-scripts
(`flow/run_flow.sh`, results under `build/flow`) to a routed layout, with the
slow and fast Liberty, a 50 MHz clock and a 5% derate in `flow/constraint.sdc`.
The `sequencer_flow` bench runs it and times the routed design at each of the
two corners alone. It takes under a minute of one core.

## Layout

<img src="doc/napwell_column.png" alt="Column layout" align="right" height="500">

The column is drawn by `layout/napwell_column.py` on the kit's device PCells,
and `make layout` writes `build/layout/napwell_column.gds` (never committed).
Its pitch is 5.32 um and it is 76.92 um tall. BL's shield and its strap
overhang the left edge by 0.715 um, so the column alone is 6.035 um wide
(464.2 um2) and 16 columns take 85.84 um. From the top down it holds
the 16 bitcells, the dummy row, then the precharge, the write driver and the
sense amplifier. `make layout-picture` draws the picture beside this text.

Neighbouring bitcells are mirrored, so each pair of rows shares its VDDA rail
and n-well, and within a cell the access device shares its inner contact with
the pull-down and the two halves share the VSS and VDDA contacts. Every pair
of rows has its own n-well tie and substrate tie on the right-hand side. The
dummy row is two access devices under DWL with the same gate contacts and
Metal3 run as a real row, so DWL carries a wordline's load in the extracted
macro. The sense amplifier's input pair and latch NMOS are each a
cross-coupled quad of half-width fingers with poly dummies at the ends, and
everything on the bitlines is drawn mirror-symmetric about the amplifier's
axis. Each bitline has a full-height VSS shield on Metal2 beside it, 0.68 um
from its edge at mirrored positions. BL's shield lies exactly where the left
neighbour's tie-side VSS line lands, so a column has the same Metal2 beside
its bitlines alone, at the array's edge and between neighbours.

`signoff/tile.toml` judges three abutted columns (`napwell_tile`, written by
the same script into `build/layout/napwell_tile.gds`): the kit's DRC, LVS
against `circuits/napwell_tile.spice`, and the nominal amplifier's offset on
floating bitlines in each of the three columns (`benches/tile_offset.sp`) at
tt, ss_cold and ff_hot, at most 5 mV like `sa_offset_nominal`. The extracted
wiring of the tile (typical passives) is:

| Column | BL | BLB |
|---|---|---|
| 0, left edge | 15.83 fF | 16.27 fF |
| 1, middle | 16.02 fF | 16.30 fF |
| 2, right edge | 16.02 fF | 16.31 fF |

Before the shields, BL of the middle and right columns carried 2.5 fF more
than BLB, and their nominal offsets were 24 to 40 mV. The design notes give
both sets of figures. The macro benches use the column extracted alone in
every one of the 16 places, which the tile's offsets support.

| Port | Layer | Where |
|---|---|---|
| BL, BLB | Metal2 | top and bottom of the array, at x = -0.42 and 1.74 um (the column's frame runs from x = -0.75 to 4.57 um) |
| WL0..WL15, DWL, PRE_N, WEN, SAE | Metal3 | across the full width |
| D, SAO, SAOB | Metal2 | bottom edge |
| VDDA | Metal4 | over the tie side |
| VSS | Metal1 and Metal2 | rails and the tie side |
| VDDP, VNW | Metal1 | rails across the periphery |

`signoff/column.toml` judges the drawn column alone: the kit's DRC, LVS against
`circuits/napwell_column.spice`, a write and read of both values through one
cell (`benches/column_read.sp`) at tt, ss_cold and ff_hot, and our own
measure of LU.b and the wide-metal spacing rules (`layout/rule_checks.py`). A
planted fault leaves the Via1 between the bitcell's BL contact and the BL line
off, and LVS must fail on it.

## Read-path model

The model in `model/` predicts the bitline split at SAE of one cell and the
probability that a read fails. The cell's read current is a table over the
wordline, the bitline and the pull-down's threshold shift,
I_read(V_WL - dVt_access, V_BL, dVt_pulldown), since an access threshold shift
acts exactly as the same drop of its gate, which is the wordline. The charge
that the cell draws from the reading bitline is integrated from the
wordline's 2% point to SAE's half-supply crossing, dQ/dt = I_read(V_WL(t) -
dVt_access, V_BL(Q), dVt_pulldown), and the split is the bitlines' starting
imbalance plus the growth of V_other - V_reading with that charge, less the
droop that 15 unselected cells of the opposite value leak into the other
bitline. A read fails where the split is smaller than the amplifier's
input-referred offset and noise. The failure probability comes from
mean-shift importance sampling about the most probable failure point in the
three standard-normal variables (access shift, pull-down shift, decision
offset), and `read_fail_sigma` is its one-sided normal quantile.

Every parameter is simulated at the corner inside the one command bench,
`python3 model/bench.py`, which signoff runs at the five corners:

| Parameter | How it is simulated |
|---|---|
| cell current table | DC sweeps of a bench copy of the bitcell from the netlist, with a source in series with each gate and the 1 node held at VDDA |
| access and pull-down sigma | the kit's mismatch library: the threshold term, with the mobility, width and length terms folded in at each device's own I/gm from the cell's read point |
| bitline charge map | a known current drawn from one bitline of the extracted column, precharge released and SAE low, both bitlines recorded |
| wordline waveform, SAE instant, VDDA, starting levels | the second of three reads of row 15 in `benches/model_read.sp`, the whole macro with time points every 10 ps through the read |
| offset mean and sigma | 30 fixed seeds of the offset bench's circuit, each found by a bracket and secant search |
| noise | an estimate from a .noise run of the amplifier at its balanced point, plus the bitlines' kT/C |

The model is compared with the third read of row 15. Rows differ in their
wordline's timing, since each waits on predecoder lines of its own length,
so the timing and the compared read come from the same row (design notes).
The split is taken at SAE's half-supply crossing in both, and the least
split of the columns that discharge each bitline is compared. The figures
below come from the model bench in the CI run of b3e5b24, where its
transistor read made no restart at any corner. The splits and intervals are
the worse of the two bitlines, `read_fail_sigma` is the worse side at the
real SAE, taken at row 15's timing, and the low and high values use the
offset sigma's 95% interval from 30 samples (0.80 to 1.34 times the sigma).
The 90 mV column moves SAE to where the nominal split is 90 mV.

| Corner | Split, model | Split, transistors | Error | Wordline to SAE, model and transistors | read_fail_sigma | At a 90 mV split | Offset sigma, noise estimate | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 165.54 mV | 168.51 mV | 2.97 mV | 131.3, 131.3 ps | 12.29 (10.84 to 13.32) | 8.26 (6.98 to 9.23) | 6.75, 0.60 mV | 6.1 min |
| ss_cold | 135.16 mV | 137.92 mV | 2.76 mV | 215.2, 215.3 ps | 10.52 (9.42 to 11.29) | 8.39 (7.32 to 9.18) | 5.62, 0.54 mV | 6.3 min |
| ff_hot | 187.90 mV | 187.27 mV | 2.60 mV | 90.4, 90.4 ps | 13.33 (11.56 to 14.60) | 7.79 (6.42 to 8.87) | 7.96, 0.64 mV | 6.6 min |
| sf_cold | 129.17 mV | 131.62 mV | 2.46 mV | 164.9, 164.7 ps | 10.76 (9.54 to 11.62) | 8.72 (7.53 to 9.59) | 5.76, 0.54 mV | 6.1 min |
| fs_hot | 165.80 mV | 168.85 mV | 3.05 mV | 170.9, 170.9 ps | 11.95 (10.55 to 12.95) | 8.04 (6.81 to 8.97) | 6.84, 0.64 mV | 6.2 min |

The importance-sampling estimates used 20000 draws with a relative error of
2.5 to 2.8%. The noise is an estimate, since ngspice has no periodic noise
analysis: the amplifier's part (0.17 to 0.21 mV) comes from a .noise run at
its balanced point over the bandwidth of its own integration time, and the
bitlines' kT/C adds 0.50 to 0.62 mV. An estimate at ss_cold with the
parameters of an earlier run, made outside the bench, put the most probable failure at 8.8 sigma of access
threshold, 0.4 sigma of pull-down and 6.3 sigma of offset, so the figure
rests on the cell table far from its nominal point. `make model-checks`
compares the model with transistor reads of a cell shifted by 3 and 6 sigma
(design notes).

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine, with ngspice 45, Yosys (with read_slang), Icarus Verilog 13,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module,
Magic and Netgen, and the IHP SG13G2 kit in
`$PDK_ROOT`. Icarus 12 leaves the `$setuphold` delayed nets of the kit's
flip-flop models undriven, so it cannot simulate the sequencer's netlist.
`signoff run signoff/napwell.toml` simulates every row of the specification at
its corners on the extracted column, and `signoff run signoff/column.toml`
checks the drawn column alone. Each prints a verdict on its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list of open items, `signoff/pending`, which also names the parts not
built yet.

The macro benches (`macro_sequence`, `read_split`, `retention`,
`wake_from_clamp` and the model bench's transistor read) are plain ngspice
decks in `benches/` that `sim/resume.py` runs as command benches. Where
ngspice stops on the kit model's overflow, it resumes the transient from the
last accepted point, with every node's voltage there as an initial condition
(but those of the nodes that a source holds against ground) and the stimulus
moved on in time, and the measures read the joined
waveforms. Each bench prints `restarts`, the number that it made; a fourth
stop fails the bench. The run folder holds each segment's deck and log (with
ngspice's `rusage` account), the joined waveforms (`joined.raw`) and
`progress.txt`, the simulated time so far.

## Running it

On a fresh chip machine, from the project's root:

| Command | What it does | How long |
|---|---|---|
| `make layout` | draws the column and the three-column tile into `build/layout/` | a few seconds |
| `make layout-picture` | draws the layout again and renders `doc/napwell_column.png` | a few seconds |
| `make typical` | installs the Python packages, builds the sequencer netlist and the layout, and runs the macro sequence at the typical corner on the extracted column, at 1.2 V and 0.9 V side by side, printing each run's simulated time every half minute and the figures at the end | about 30 minutes on two cores |
| `make test` | installs the Python packages, builds the sequencer netlist and the layout, runs the unit tests and then `signoff run` whole on every configuration in `signoff/` | 40.6 minutes on 8 cores in the CI run of b3e5b24, with 272.4 CPU-minutes in all (the table below), so about 136 minutes on 2 cores; this is over the 160 CPU-minutes that CI may take, and stands in `signoff/pending` |
| `make model-checks` | runs the model bench at ss_cold and tt, then its estimator against plain Monte Carlo and its split against shifted-threshold transistor reads (not part of CI) | about 21 minutes of wall time on 6 cores at 73de9e3; its CPU time was not measured |
| `make retention-clock` | runs the retention bench with CLK running at 50 MHz at tt and ff_hot, side by side (not part of CI) | about 11 minutes of one core each |
| `make crossings` | runs each block's shortest bench at the crossings and types out `doc/crossings.md` (not part of CI) | 33.4 CPU-minutes at 74be197, three runs side by side |

Where the CPU time of the CI run of b3e5b24 went. Each run is one ngspice
process on one core, so its time from the first to the last file of its run
folder is its CPU time, taken beside up to seven other runs on the 8 cores.
The rest of the 272.4 CPU-minutes is the builds, the unit tests, the
configurations' own checks and Python.

| Bench | Runs | Each | Sum |
|---|---|---|---|
| `macro_sequence`, gear, reltol 5e-4, 2 ns step limit | five corners and 0.9 V at tt | 25.9 to 28.6 min | 163.7 min |
| `model`, its transistor read at a 1 ns step limit | five corners | 6.1 to 6.6 min | 31.3 min |
| `hold_snm` | 30 samples at five corners | 0.11 to 0.20 min | 19.2 min |
| `read_split`, 1 ns step limit | five corners | 3.3 to 4.0 min | 17.4 min |
| planted faults | `sae_never_fires` (`read_cycle` at five corners), `sae_from_wlen` (`read_split` at ss_cold), `sense_pair_minimum_length` (30 `sa_offset` samples) | | 14.3 min |
| `sa_offset` | 30 samples at tt, nominal at five corners | | 7.3 min |
| `wake_from_clamp`, 2 ns step limit | ss_cold | 5.0 min | 5.0 min |
| `read_cycle`, 1 ns step limit | five corners | 0.6 to 0.7 min | 3.1 min |
| `tile_offset` (tile.toml) | three corners | | 3.1 min |
| `retention`, 20 ns step limit | ff_hot | 3.1 min | 3.1 min |
| `read_snm`, `write_margin`, `column_read`, `sequencer_flow`, `sequencer_bench` | | | 4.2 min |

A `macro_sequence` run is 90% device evaluation in the kit's PSP model
(design notes, "Where a macro run's time goes"), so the time goes with the
number of Newton iterations, about 22 ms each. Its sequence now ends with a
second retention, a reset taken there and all 16 rows read back, which took
the run at tt from 54306 to 74855 Newton iterations and the six runs from
111.9 to 163.7 CPU-minutes.
`signoff/column.toml` takes under a minute.

CI (`.ci/run`) installs the system packages as well, checks that every
typed-out netlist equals its script's output, runs `make test`, prints
`signoff/pending` and then the CPU time of all that it ran.
