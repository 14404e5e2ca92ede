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

Every figure below is from the schematic: no block is drawn yet, so none comes
from an extracted layout, and the model is not written yet. All come from one
run of `.ci/run` (`signoff run signoff/napwell.toml`, whole) in a fresh clone of
commit 200ba38 on 2026-12-25, which ended SIGNOFF OPEN in 24 minutes on 8 cores
with 144.6 minutes of CPU time. Rows with samples use 30 fixed-seed mismatch
samples, and the worst corner is given. Rows marked "this project's" are not in
the specification but are judged in `signoff/napwell.toml` all the same.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| function_tt, bit errors | 0 | 0 | tt |
| function, bit errors | 0 at every corner | 0 at all five corners | every corner |
| startup, reset release to READY | at most 200 ns | 110.1 ns | ss_cold (worst) |
| wake_time, wake to first correct read | at most 100 ns | 82.2 ns | ss_cold |
| wake_from_clamp (this project's), wake from VDDA at the clamp level | at most 100 ns, 0 bit errors | 82.2 ns, 0 bit errors | ss_cold |
| supply_current, 50 MHz reads and writes | at most 150 uA | 121.9 uA | tt |
| low_voltage_read (stretch), bit errors at 0.9 V | 0 | 0 | tt |
| split_slow, bitline split at SAE | at least 90 mV | 205.6 mV | ss_cold |
| split_corners (this project's), least split at SAE | at least 90 mV at every corner | 204.6 mV | sf_cold (worst) |
| sa_offset_sigma, floating bitlines | at most 12 mV | 6.09 mV | tt |
| sa_offset_nominal (this project's), nominal amplifier | at most 5 mV at every corner | 0.039 mV | ff_hot (worst) |
| read_snm, mean minus 3 sigma | at least 60 mV | 159.3 mV | fs_hot (worst) |
| hold_snm_retention, mean minus 3 sigma | at least 80 mV | 277.2 mV | fs_hot (worst) |
| retention_current, CLK stopped | at most 1.5 uA | 0.922 uA | ff_hot |
| retention_current_stretch | at most 0.5 uA | 0.922 uA, not met | ff_hot |
| write_margin (this project's), mean minus 3 sigma | above 0 | 151.0 mV | sf_cold (worst) |
| model_agreement, read_fail_sigma (stretch) | at most 10 mV, at least 6 | not measured, no model yet | |
| sequencer_bench, sequencer_reset, flow rows | 0, 0, no violation, no negative slack | not measured, no bench or flow yet | |

The read path at each corner, from `read_split` (rows 0 and 15 hold
complementary words and are read 0, 15, 0), and the macro sequence:

| Corner | Least split at SAE | Wordline to SAE, three reads | Access time, CLK to last Q | Supply current at 50 MHz | Wake from retention, from the one-cycle pulse |
|---|---|---|---|---|---|
| tt | 241.4 mV | 113 to 116 ps | 1.56 ns | 121.9 uA | 81.2 ns, 41.3 ns |
| ss_cold | 205.6 mV | 191 to 193 ps | 2.30 ns | 106.2 uA | 82.2 ns, 42.2 ns |
| ff_hot | 256.5 mV | 82 to 83 ps | 1.18 ns | 144.8 uA | 80.8 ns, 40.8 ns |
| sf_cold | 204.6 mV | 149 to 150 ps | 1.82 ns | 107.2 uA | 81.6 ns, 41.6 ns |
| fs_hot | 232.3 mV | 149 to 155 ps | 2.05 ns | 110.2 uA | 81.8 ns, 41.8 ns |

Other figures of the same run:

| Figure | Value | Corner |
|---|---|---|
| retention current shares: array, periphery header, always-on | 0.335, 0.180, 0.407 uA | ff_hot |
| VDDA in retention, from the retention bench | 1.034 V | ff_hot |
| VDDA at the clamp level, and at the first wordline after the wake | 0.848 V, 1.082 V | ss_cold |
| high and low bitline drop when SAE fires at about 180 mV of split (the kick) | 434 and 351 mV at ss_cold, 701 and 600 mV at ff_hot | ss_cold, ff_hot |
| bitline capacitance before SAE, SAE load of one amplifier | 17.5 to 19.4 fF, 5.6 to 6.0 fF | every corner |

The supply current at tt rose from 106.2 uA in the first cut to 121.9 uA. The
dummy row and the skewed two-stage SAE driver switch on every read, and the
driver conducts from VDDP to VSS while its input rises slowly at the end of a
read. How the 15.7 uA splits between them was not measured.

The crossings of the specification's ranges (ss at 85 C, ff at -40 C and at
1.08 V, sf and fs at 1.32 V, and the wire loads crossed against the devices)
are run outside CI by `make crossings`, and `doc/crossings.md` holds the table
that it types out. In its last run every figure met the row that judges it.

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
| Q[15:0] | output | read data, held until the next read and through retention |

A, D, CE and WE are registered at the rising edge of CLK, and the host should
change them about 0.5 ns after it. An access is accepted at a rising edge where
CE and READY are both high, so a host can hold a request until READY rises.

CLK may be held low only in RETAIN. Because READY is low in the states on
either side of RETAIN as well, the host counts rising edges instead: CLK may
stop low after the falling edge that follows the fourth rising edge with SLEEP
high (WAKE_CYCLES + 2, with WAKE_CYCLES = 2), which covers a SLEEP that rises
while the macro is still waking. CLK must run again before SLEEP falls.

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
dummy row that is selected on every access and built like a real one, and
every column loads it with two access gates, so DWL rises with the open
wordline at every corner. A NAND2 and one driver then fire SAE once the
bitlines have split by about 200 mV at the worst corner.

The array n-well is VDDA, so the pull-ups see no body bias on the clamped
rail. Periphery PMOS sit in n-wells at VDD, and every signal from VDD lands on
gates only, so the switched-off periphery draws nothing through its inputs.

## Layout

<img src="doc/napwell_column.png" alt="Column layout" align="right" height="500">

The column is drawn by `layout/napwell_column.py` on the kit's device PCells,
and `make layout` writes `build/layout/napwell_column.gds` (never committed).
It is 5.32 um wide and 76.92 um tall (409.2 um2). From the top down it holds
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
axis. BL and BLB carry equal wiring (14.85 and 14.94 fF extracted).

| Port | Layer | Where |
|---|---|---|
| BL, BLB | Metal2 | top and bottom of the array, at x = -0.42 and 1.74 um |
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

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine, with ngspice 45, Yosys (with read_slang) and the IHP SG13G2 kit in
`$PDK_ROOT`. `signoff run signoff/napwell.toml` simulates every row of the
specification at its corners and prints a verdict on its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list of open items, `signoff/pending`, which also names the parts not
built yet.

## Running it

On a fresh chip machine, from the project's root:

| Command | What it does | How long |
|---|---|---|
| `make typical` | installs the Python packages, builds the sequencer netlist and runs the macro sequence at the typical corner, printing its figures | about 16 minutes on one core, with nothing printed between the build and the figures |
| `make test` | installs the Python packages, builds the sequencer netlist, runs the unit tests and then `signoff run` whole on every configuration in `signoff/` | 24 minutes on 8 cores, about 145 CPU-minutes in all, so about 75 minutes on 2 cores |
| `make crossings` | runs each block's shortest bench at the crossings and types out `doc/crossings.md` (not part of CI) | about 30 CPU-minutes, three runs side by side |

The longest single runs are the six `macro_sequence` runs (five corners and
0.9 V at tt), 14.2 to 16.0 minutes each in the CI run above, where they ran
side by side with the other benches on 8 cores.

CI (`.ci/run`) installs the system packages as well, checks that every
typed-out netlist equals its script's output, runs `make test`, prints
`signoff/pending` and then the CPU time of all that it ran.
