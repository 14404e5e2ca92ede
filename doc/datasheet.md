# Napwell 16 x 16 retention SRAM, IHP SG13G2

Napwell is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, for a
microcontroller's always-on domain. It runs from one 1.2 V supply at 50 MHz.
While the core sleeps, the clock stops, the array keeps its data on a rail
clamped about one PMOS threshold below VDD and the periphery is switched off.
A power sequencer on the always-on supply orders the sleep entry and the wake,
and the first read after a wake is correct within 100 ns of SLEEP falling.

Every figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. "Extracted" means that the
column (16 bitcells, the dummy row, precharge, write driver and sense
amplifier) is simulated as extracted from its layout (capacitance only),
inside a macro whose other blocks are schematics with estimated wire loads.
Unless a line says otherwise, the figures come from the CI run of d3113bd
(2026-12-25, ngspice 45, 0.25 ns largest time step in the macro benches).

## Block diagram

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

SAE is timed from a dummy wordline that is built and loaded like a real row,
so the interval from wordline to sense enable follows the bitline's own
development at every corner. It was sized for the split that the slowest
corner must deliver (sf_cold on the extracted column), not for typical.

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

Q is undefined after power-on until the first read. The output latches are
on VDD and come up in whatever state their devices settle in; the benches
start them in a fixed random pattern.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 50 | 50 | MHz |
| Input change after the rising edge of CLK | | 0.5 | | ns |

The five corners of the tables are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C), ff_hot (ff, 1.32 V, 85 C), sf_cold (sf, 1.08 V, -40 C) and fs_hot
(fs, 1.08 V, 85 C), with the kit's matching resistor and capacitor corners.

## Access timing

A, D, CE and WE are registered at the rising edge of CLK. An access is
accepted at a rising edge where CE and READY are both high. The wordline opens
in the high phase, SAE fires from the dummy wordline, and Q changes in the
same high phase. Precharge runs in the low phase.

```
CLK    __/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\____
A,CE   XX|=valid====|XXXXXXXX
WL     ____/‾‾‾‾‾‾‾\_____________
SAE    ________/‾‾‾\_____________
Q      ==========X==new word=================
          |<-t_acc->|
```

The read below is the first read of `read_split` at ss_cold on the extracted
column (plot from `make datasheet-plots`).

![A read at ss_cold](datasheet_read_ss_cold.png)

## Retention timing

The sequencer decides at the rising edge of CLK and changes its outputs at
the falling edge, so no output moves inside an access.

| State | READY | WL_CLAMP, PRE_FORCE | ARRAY_SLEEP, PERIPH_SLEEP | Next state, at a rising edge |
|---|---|---|---|---|
| OFF (reset) | 0 | 1 | 1 | WAKE when SLEEP is low |
| WAKE | 0 | 1 | 0 | ACTIVE after WAKE_CYCLES (2) edges |
| ACTIVE | 1 | 0 | 0 | ENTER when SLEEP is high |
| ENTER | 0 | 1 | 0 | RETAIN when SLEEP is still high, else ACTIVE |
| RETAIN | 0 | 1 | 1 | WAKE when SLEEP is low |

```
CLK    _/‾\_/‾\_/‾\_/‾\___________________/‾\_/‾\_/‾\_/‾\_/‾\_
SLEEP  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
state   ACT |ENTER|RETAIN (CLK may stop)    |WAKE  |WAKE |ACTIVE
READY  ‾‾‾‾‾\____________________________________________/‾‾‾‾
```

CLK may stop low only in RETAIN. A host that counts edges may stop it after
the falling edge that follows the fourth rising edge with SLEEP high, and must
run it again before SLEEP falls. From SLEEP falling, the headers turn on at
the next falling edge, READY rises two edges later, and a request held by the
host is accepted at the following rising edge.

## Figures at each corner

MACRO_TABLE_PLACEHOLDER

The split, slope and margin are those of `read_split`: the least split over
16 columns and three reads at SAE's half-supply crossing, its slope there,
and the margin as (split - 90 mV) / slope. The lowest high bitline is the
least level of the bitline that should stay high while the wordline is open,
over 16 columns and three reads. The cell's flip level is the mean plus
6 sigma of 30 mismatch samples of `write_margin` (schematic bitcell, CI run of
8592e75); the high bitline must stay above it, so that the read cannot write
the cell.

### Retention current

Retention current with the periphery off and CLK stopped, from `retention`
run by `signoff sim` at each corner outside CI (commit 465c545, extracted
column, 10 ns largest step). The specification binds it at ff_hot, 1.32 V,
85 C, where CI runs it.

| Corner | Total | Array (header and clamp) | Periphery header | Always-on | VDDA |
|---|---|---|---|---|---|
| tt | 49.2 nA | 3.07 nA | 1.91 nA | 44.2 nA | 0.989 V |
| ss_cold | 8.69 nA | 0.060 nA | 0.001 nA | 8.63 nA | 0.847 V |
| ff_hot | 926 nA | 335 nA | 180 nA | 411 nA | 1.034 V |
| sf_cold | 2.77 nA | 0.247 nA | 0.142 nA | 2.39 nA | 0.885 V |
| fs_hot | 166 nA | 68.2 nA | 7.52 nA | 89.9 nA | 0.793 V |

![Retention current by share](datasheet_retention.png)

## Tiled column

Three columns are abutted as they sit in the macro and extracted together.
Each bitline has a VSS shield at a mirrored position, so it sees the same
neighbours alone, at the array's edge and between columns. The nominal
sense-amplifier offset with floating bitlines (`tile_offset`, extracted
tile, CI run of d3113bd):

| Column | tt | ss_cold | ff_hot |
|---|---|---|---|
| left, array edge | 1.17 mV | 0.58 mV | 1.74 mV |
| middle, between neighbours | 0.65 mV | 0.20 mV | 1.10 mV |
| right, array edge | 2.33 mV | 1.48 mV | 3.16 mV |

The offset of 30 mismatch samples at tt (extracted column) has a sigma of
6.77 mV, against the specification's 12 mV.

![Sense amplifier offset](datasheet_offsets.png)

## Cell stability

Read SNM and hold SNM on the retention rail are worst at fs_hot: 159.3 mV and
273.5 mV (mean minus 3 sigma of 30 samples), against 60 mV and 80 mV. Read SNM
uses the schematic bitcell, hold SNM the extracted column.

![Read and hold butterflies at fs_hot](datasheet_butterflies.png)

## Every row

ROWS_TABLE_PLACEHOLDER

## Open items and stretch rows

OPEN_PLACEHOLDER

## Layout

The column is 6.035 um by 76.92 um (464.2 um2) on a 5.32 um pitch, DRC and
LVS clean with the kit's decks.

![Column layout](napwell_column.png)
