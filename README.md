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
 | decoder |  |  | inverter chain   |    |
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

RESULTS_TABLE

## Blocks

| Block | File | Ports |
|---|---|---|
| Bitcell | `circuits/napwell_bitcell.spice` | BL BLB WL VDDA VSS |
| Precharge | `circuits/napwell_precharge.spice` | BL BLB PRE_N VDDP VNW |
| Write driver | `circuits/napwell_write_driver.spice` | D WEN BL BLB VDDP VNW VSS |
| Sense amplifier | `circuits/napwell_sense_amp.spice` | BL BLB SAE SAO SAOB VDDP VNW VSS |
| Column | `circuits/napwell_column.spice` (typed out by `make_column.py`) | BL BLB WL0..WL15 PRE_N WEN SAE D SAO SAOB VDDA VDDP VNW VSS |
| Input register | `circuits/napwell_input_register.spice` | CLK D Q VDDP VNW VSS |
| Row decoder | `circuits/napwell_row_decoder.spice` (typed out by `make_row_decoder.py`) | A0..A3 WLEN WL_CLAMP WL0..WL15 VDDP VNW VSS |
| Control | `circuits/napwell_control.spice` | CLK ACCESS WE PRE_FORCE PRE_N WLEN WEN SAE VDDP VNW VSS |
| Output latch | `circuits/napwell_output_latch.spice` | SAO SAOB SAE WL_CLAMP Q VDD VSS |
| Retention switch | `circuits/napwell_retention_switch.spice` | VDD VDDA VDDP VSS ARRAY_SLEEP PERIPH_SLEEP |
| Sequencer | `rtl/napwell_sequencer.sv`, netlist built by `make rtl` | CLK RST_N SLEEP READY ARRAY_SLEEP PERIPH_SLEEP WL_CLAMP PRE_FORCE |
| Macro | `circuits/napwell_sram.spice` (typed out by `make_sram.py`) | VDD VSS CLK RST_N SLEEP CE WE A0..A3 D0..D15 Q0..Q15 READY |

The array n-well is VDDA, so the pull-ups see no body bias on the clamped
rail. Periphery PMOS sit in n-wells at VDD, and every signal from VDD lands on
gates only, so the switched-off periphery draws nothing through its inputs.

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

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, builds the sequencer netlist and runs the macro sequence at the typical corner, printing its figures |
| `make test` | installs the Python packages, builds the sequencer netlist, runs the unit tests and then `signoff run` whole on every configuration in `signoff/` |

CI (`.ci/run`) installs the system packages as well, checks that every
typed-out netlist equals its script's output, runs `make test` and prints
`signoff/pending`.
