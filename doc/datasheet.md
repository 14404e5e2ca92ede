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
inside a macro whose other blocks are schematics. Every net between blocks
carries an estimated wire load from the floorplan in the README, except
DWL's run down to the control (Open items).
Unless a line says otherwise, the figures come from the CI run of b3e5b24
(2026-12-26, ngspice 45).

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
development at every corner. It was sized for the split that rows 0 and 15
must deliver at the slowest corner (sf_cold on the extracted column), not for
typical.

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
(fs, 1.08 V, 85 C). ss_cold takes the kit's worst-case resistors and
capacitors, ff_hot the best-case ones, and the others the typical ones.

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

RST_N may be pulsed in RETAIN with CLK stopped, and the array keeps its data.
After RST_N rises, SLEEP must stay high until 0.5 ns after the second rising
edge of CLK, because the reset's release passes two flip-flops. The wake then
takes as many edges as one from RETAIN. SLEEP falling one edge sooner costs a
cycle, and the first read then comes about 102 ns after SLEEP falls at
ss_cold, against the 100 ns row.

## Figures at each corner

Access time is from CLK rising to the last Q bit crossing half supply in
`read_split` (extracted column, 1.08 V at ss_cold and sf_cold). The split,
slope, SAE margin, lowest high bitline and reads-only current come from
`read_split` with a 1 ns largest step, and the supply current, energies and
wake times from `macro_sequence` at reltol 5e-4 with a 2 ns largest step, both
in the CI run of b3e5b24, with every net between blocks loaded and a read's
wordline ended at SAE. The supply current, the reads-only current and the
energies are the charge delivered by the supply, integrated in the circuit.
No run of this table stopped on the kit model's overflow.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Access time (ns) | 1.75 | 2.60 | 1.37 | 2.06 | 2.30 |
| Least split at SAE, rows 0 and 15 (mV) | 177.7 | 145.4 | 189.8 | 139.4 | 178.3 |
| Split slope at SAE, rows 0 and 15 (mV/ps) | 1.86 | 1.02 | 2.14 | 1.21 | 1.40 |
| SAE timing margin, rows 0 and 15 (ps) | 47.2 | 54.1 | 46.4 | 40.8 | 63.0 |
| Lowest high bitline in a read (mV) | 807 | 748 | 866 | 750 | 718 |
| Cell flip level, mean + 6 sigma (mV) | 509 | 415 | 604 | 375 | 531 |
| Read energy (pJ) | 4.92 | 3.79 | 6.51 | 3.75 | 4.07 |
| Write energy (pJ) | 2.19 | 1.73 | 2.81 | 1.77 | 1.77 |
| Reads-only current at 50 MHz (uA) | 199.1 | 169.0 | 240.3 | 166.6 | 182.9 |
| Alternating reads and writes at 50 MHz, checkerboard, rows in order, one sg13g2_buf_1 on each Q (uA) | 148.1 | 127.9 | 176.6 | 127.8 | 135.2 |
| of which VDDA, VDDP and the rest of VDD (uA) | 4.4, 135.4, 5.6 | 3.8, 117.6, 4.5 | 5.2, 157.8, 10.2 | 4.1, 116.9, 4.7 | 3.9, 123.6, 5.2 |
| Reset release to READY (ns) | 109.9 | 110.2 | 109.8 | 110.0 | 110.0 |
| Wake to first correct read after RETAIN (ns) | 81.5 | 82.6 | 81.0 | 81.9 | 82.1 |
| Wake to first correct read after a reset in retention (ns) | 81.5 | 82.5 | 81.0 | 81.9 | 82.1 |

The specification's supply-current row is alternating reads and writes at
tt: with a checkerboard in the array, each row read and then written with its
inverse, rows in order, and each Q driving one sg13g2_buf_1 input, the macro
draws 148.1 uA against 150 uA. With an sg13g2_inv_1 and 5 fF on each Q, or
with every address, data and Q bit toggling on every access, the macro draws
more than 150 uA at tt. Reads alone draw more, 199.1 uA at tt. A read's
wordline now closes about 0.5 ns after SAE, so the low bitline stops near
0.15 V, but most of a read's charge is the sense amplifier's own reset after
its decision (design notes, "Reads that end at SAE"), and the row is met
without the 5% margin that we set for it. The supply current is the charge
meter's (reltol 5e-4 against 5e-5 moved it by 0.07% at the last check, design
notes, "Bench settings").

The split, slope and margin are those of `read_split`: the least split over
16 columns and three reads of rows 0 and 15 at SAE's half-supply crossing,
its slope there, and the margin as (split - 90 mV) / slope. The middle rows
(8 to 14) split less than rows 0 and 15, so the array's least split and SAE
margin are below these figures, and the project's benches do not measure
them. The lowest high bitline is the least level of the bitline that should
stay high while the wordline is open, over the same reads. The cell's flip
level is the mean plus 6 sigma of 30 mismatch samples of `write_margin`
(schematic bitcell, CI run of 8592e75); the high bitline must stay above it,
so that the read cannot write the cell.

### Retention current

Retention current with the periphery off and CLK stopped, in the window
after the mid-run wake, from `retention` run at each corner outside CI
(`signoff sim signoff/napwell.toml retention --corner CORNER` at ef77bbc,
extracted column, 20 ns largest step), with the output latches' inputs
isolated. No run resumed. The specification binds the current at ff_hot,
1.32 V, 85 C.

| Corner | Total | Array (header and clamp) | Periphery header | Always-on | VDDA |
|---|---|---|---|---|---|
| tt | 12.4 nA | 3.06 nA | 1.91 nA | 7.40 nA | 0.989 V |
| ss_cold | 0.726 nA | 0.060 nA | 0.001 nA | 0.665 nA | 0.847 V |
| ff_hot | 924 nA | 335 nA | 180 nA | 409 nA | 1.034 V |
| sf_cold | 2.32 nA | 0.247 nA | 0.142 nA | 1.93 nA | 0.886 V |
| fs_hot | 127 nA | 68.2 nA | 7.52 nA | 51.1 nA | 0.793 V |

The plot below is of the run at 154246c, before the latch's inputs were
isolated, when the always-on share at tt was 44.2 nA of 49.2 nA.

![Retention current by share](datasheet_retention.png)

These figures and the specification's 1.5 uA row hold with CLK stopped. With
CLK running at 50 MHz in retention (`make retention-clock` on the netlists of
74be197, outside CI,
extracted column, SLEEP high throughout the windows), the sequencer's
flip-flops and CLK's coupling into the periphery's n-wells add about 7 uA:

| Corner | Total | Array (header and clamp) | Periphery header | Always-on |
|---|---|---|---|---|
| tt | 7.33 uA | 0.003 uA | 0.002 uA | 7.33 uA |
| ff_hot | 9.65 uA | 0.335 uA | 0.180 uA | 9.14 uA |

A host that wants the retention figure above must stop CLK in RETAIN.

## Tiled column

Three columns are abutted as they sit in the macro and extracted together.
Each bitline has a VSS shield at a mirrored position, so it sees the same
neighbours alone, at the array's edge and between columns. The nominal
sense-amplifier offset with floating bitlines (`tile_offset`, extracted
tile, CI run of b3e5b24):

| Column | tt | ss_cold | ff_hot |
|---|---|---|---|
| left, array edge | 1.17 mV | 0.58 mV | 1.74 mV |
| middle, between neighbours | 0.65 mV | 0.20 mV | 1.10 mV |
| right, array edge | 2.33 mV | 1.48 mV | 3.16 mV |

The offset of 30 mismatch samples at tt (extracted column) has a sigma of
6.75 mV, against the specification's 12 mV (6.77 mV before the output
latch's inputs were isolated; the histogram below is of that earlier run).

![Sense amplifier offset](datasheet_offsets.png)

## Cell stability

Read SNM and hold SNM on the retention rail are worst at fs_hot: 159.3 mV and
273.5 mV (mean minus 3 sigma of 30 samples), against 60 mV and 80 mV. Read SNM
uses the schematic bitcell. Hold SNM sweeps a schematic bitcell on the VDDA
that the extracted array sets in retention, not a cell of the extracted column.

![Read and hold butterflies at fs_hot](datasheet_butterflies.png)

## Every row

Every row of the specification and of this project, from signoff's tables of the CI run of b3e5b24 (`signoff/napwell.toml`, `signoff/column.toml` and `signoff/tile.toml`). signoff marks the napwell rows "on the schematic" because some blocks of each deck are schematics, so the Source column says what each figure rests on, and the Where column names the rows, pattern or load where a figure depends on them. The sequencer and flow rows are run once, at no corner.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| Checkerboard, inverse and sleep-wake sequence at 50 MHz, typical corner | at most 0 bits | 0 bits | tt | transistors, extracted column | met |
| Checkerboard, inverse and sleep-wake sequence at 50 MHz, every corner, with the extracted column | at most 0 bits | 0 bits at five corners | every corner | transistors, extracted column | met |
| Power-on start-up, reset release to READY | at most 200 ns | 110.15 ns, worst of five corners | every corner | transistors, extracted column | met |
| Wake to first correct read, slow corner | at most 100 ns | 82.564 ns, after RETAIN and after a reset in retention | ss_cold | transistors, extracted column | met |
| Supply current at 50 MHz with alternating reads and writes, typical corner | at most 150 uA | 148.13 uA | tt, checkerboard, rows in order, one sg13g2_buf_1 on each Q | transistors, extracted column | met |
| Error-free reads at 0.9 V, typical corner | at most 0 bits | 0 bits | tt vdd=0.9 | transistors, extracted column | stretch, met |
| Bitline split at sense enable, slow corner, extracted column | at least 90 mV | 145.35 mV | ss_cold, rows 0 and 15 | transistors, extracted column | met |
| Sense-amplifier offset sigma, untrimmed, extracted | at most 12 mV | 6.7527 mV | tt, sigma of 30 samples | extracted column | met |
| Read SNM, mismatch mean minus 3 sigma, worst corner, schematic | at least 60 mV | 159.33 mV | fs_hot, 3sigma of 30 samples | schematic bitcell | met |
| Hold SNM on the retention rail, mismatch mean minus 3 sigma, worst corner | at least 80 mV | 273.49 mV | fs_hot, 3sigma of 30 samples | schematic cell on the extracted array's VDDA | met |
| Retention-mode macro current, fast corner | at most 1.5 uA | 0.92355 uA | ff_hot | transistors, extracted column | met |
| Retention-mode macro current, fast corner, stretch | at most 0.5 uA | 0.92355 uA | ff_hot | transistors, extracted column | stretch, missed |
| Model against transistors, bitline split at sense enable | at most 10 mV | 3.05 mV | fs_hot | model against the extracted column | met |
| Read-failure sigma from the model's importance sampling | at least 6 sigma | 10.517 sigma | ss_cold, row 15's timing | model | stretch, met |
| Sequencer self-checking bench against its model, Icarus | at most 0 checks | 0 checks | no corner | RTL and synthesised netlist | met |
| Sequencer outputs known after reset, Icarus | at most 0 outputs | 0 outputs | no corner | RTL and synthesised netlist | met |
| Sequencer through the stock OpenROAD flow, routing violations | at most 0 violations | 0 violations | no corner | routed layout | met |
| Sequencer setup slack, worst of slow and fast Liberty corners, 5% derate | at least 0 ns | 5.2634 ns | no corner | routed layout | met |
| Sequencer hold slack, worst of slow and fast Liberty corners, 5% derate | at least 0 ns | 0.1122 ns | no corner | routed layout | met |
| On-chip variation derate applied in the flow's timing | at least 5 % | 5 % | no corner | the flow's SDC | met |
| Bitline write margin, mismatch mean minus 3 sigma, every corner, schematic | at least 0 mV | 150.97 mV | sf_cold, 3sigma of 30 samples | schematic bitcell | met |
| Least bitline split at SAE over 16 columns and three reads of rows 0 and 15, every corner, extracted column | at least 90 mV | 139.36 mV | sf_cold | transistors, extracted column | met |
| Sense-amplifier offset magnitude, nominal devices, floating bitlines, every corner, extracted column | at most 5 mV | 3.7615 mV | ff_hot | extracted column | met |
| Wake to first correct read with VDDA starting at the clamp's settled level, slow corner | at most 100 ns | 82.574 ns | ss_cold | transistors, extracted column | met |
| Bit errors of the reads after the wake from the clamp's settled level, slow corner | at most 0 bits | 0 bits | ss_cold | transistors, extracted column | met |
| Read, write and read again through the control, decoder and 16 columns, bit errors, every corner, extracted column | at most 0 bits | 0 bits at five corners | every corner | transistors, extracted column | met |
| Write and read of both values through one cell, controls from kit buffers, extracted column | at most 0 bits | 0 bits | tt | extracted column | met |
| LU.b in our own script: largest distance of any N+ area outside a well from a substrate tie | at most 20 um | 10.965 um | tt | layout, own script | met |
| N+ area that our own LU.b script found and measured, so that a wrong layer map cannot pass | at least 1 um2 | 39.617 um2 | tt | layout, own script | met |
| Wide-metal spacing rules in our own script, violations on Metal1 to Metal5 and TopMetal2 | at most 0 violations | 0 violations | tt | layout, own script | met |
| Offset magnitude of the tile's left column, at the array's edge, nominal devices, floating bitlines, extracted tile | at most 5 mV | 1.74 mV | ff_hot | extracted tile | met |
| Offset magnitude of the tile's middle column, between neighbours, nominal devices, floating bitlines, extracted tile | at most 5 mV | 1.099 mV | ff_hot | extracted tile | met |
| Offset magnitude of the tile's right column, at the array's edge, nominal devices, floating bitlines, extracted tile | at most 5 mV | 3.163 mV | ff_hot | extracted tile | met |

## Open items and stretch rows

Every row of the specification is met except the retention stretch. The
items below are open in `signoff/pending`, and CI prints them on every run.

- DWL's run from the dummy row's driver down to the SAE gate in the
  control (about 4.2 fF) carries no wire yet. With it, SAE comes later:
  outside CI the least split of rows 0 and 15 at sf_cold rose from 139.4
  to 155.1 mV and the SAE margin from 40.8 to 53.0 ps, so the chain is to
  be re-timed with it.
- The macro benches name the extracted column's nets in their initial
  conditions, so they do not run on the schematic column.
- The supply current at tt meets the 150 uA row, but without the 5% margin
  that we set for it (148.1 uA against 142.5 uA). Most of a read's charge
  is the sense amplifier's reset after each decision, so the margin needs a
  change of the drawn column (design notes, "Reads that end at SAE").
- `macro_sequence` takes 25.9 to 28.6 CPU-minutes a run, more than the
  15 minutes that the plan budgets for it, and a whole CI run took 272.4
  CPU-minutes against 160. Both are the kit's PSP model evaluated on every
  Newton iteration (design notes), and the sequence now ends with a reset
  taken in retention and all 16 rows read back.

Stretch rows, which gate nothing:

| Row | Limit | Figure | Status |
|---|---|---|---|
| Error-free reads at 0.9 V, tt | 0 bits | 0 bits | met |
| Retention current at ff_hot | at most 0.5 uA | 0.924 uA | missed |

The retention current at ff_hot splits into 335 nA through the array header
and clamp, 180 nA through the periphery header and 409 nA of always-on
logic, of which the sequencer's standard cells draw about 262 nA, so no one
block carries the miss (design notes, "Retention budget"). At tt the macro
draws 12.4 nA.

## Plots

`make datasheet-plots` runs `measure/datasheet_plots.py`, which simulates
afresh through `signoff sim` and draws the plots above. Those committed here
were made by one run of it at 154246c; the butterflies and the offset
histogram came out the same, byte for byte, as those of d492140.

## Layout

The column is 6.035 um by 76.92 um (464.2 um2) on a 5.32 um pitch, DRC and
LVS clean with the kit's decks (CI run of b3e5b24).

![Column layout](napwell_column.png)
