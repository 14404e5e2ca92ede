# Design notes

Failures met while building the first cut, with their cause and fix. Figures
are from schematic simulations at the typical corner unless a note says
otherwise.

## Register inputs shorted to their outputs

The first macro netlist named the registered address, data and write enable
`a0`, `d0` and `we`, beside the ports `A0`, `D0` and `WE`. SPICE node names are
not case sensitive, so each register's input and output were one net, fought
by the host's buffer. Reads returned nothing and the transient stopped with
"timestep too small" on a sequencer output. The registered nets are now
`address0`, `data0` and `write`, and `circuits/make_sram.py` says why.

## SAE upside down

The SAE driver had an even number of inversions after its NAND, so SAE sat
high while idle and fell during the read. The amplifier was in reset while the
bitlines split and fired on precharged bitlines after the falling edge. The
reset also kicked the floating bitlines up to 1.55 V through the gate
capacitance of the input pair, about a quarter of the bitline capacitance. A
third buffer stage puts SAE the right way up.

## Macro benches too slow

With `tran 20p` ngspice also limits the largest step to 20 ps, and the first
20 ns of the macro bench took 54 s. The benches now give the largest step
explicitly (2 ns for the access benches, 20 ns for retention).

## Supply in the control language

`let half = vdd / 2` fails in a .control block because `vdd` is a netlist
parameter, not a vector. The benches take the level from the saved bench
supply, `vecmax(v(vbench)) / 2`.

## Cells stuck at their metastable point after power-up

With nominal devices a bitcell has no mismatch, so when VDDA comes up from
0 V through the clamp every cell sits with both nodes at the same level (about
0.5 V at ss, -40 C), drawing crowbar current. In the ss_cold macro run all 256
tipped over in the same picosecond, about 10 ns after the header turned on,
and the transient stopped with "timestep too small". The benches now start
each cell with 50 mV on one node, in a fixed random pattern, as mismatch would
give it. The circuit is unchanged. The tips were later replaced by full rails
(see "Time step stalls at the first wake").

## Operating point at ss, -40 C

The operating point of the macro with VDD at 0 V did not finish in 30 minutes
at ss, -40 C, so the first ss_cold runs of `read_split` and `macro_sequence`
timed out. The benches start the transient from zero (uic) with the cells'
power-up values, which is also what a real supply ramp does.

## Comparisons in the control language

`let settled = (slope < 1)` in a .control block is read as an input
redirection, so the retention bench failed without a figure. The benches use
`lt` and `gt` in expressions.

## Sense-amplifier offset

The first sense amplifier had a 2 by 0.26 um input pair and gave an offset
sigma near 35 mV at tt, with 3 of 30 samples beyond 60 mV. With the gates at
the precharge level the input pair ends in triode, and the latch NMOS decided
the outcome. A 2 by 1 um input pair, 2 um2 latch NMOS, weak late PMOS and a
MOS capacitor on each internal node bring it to 7.4 mV (30 samples, tt). The
capacitors cost about 140 fC a read.

## Offset search run time

`sa_offset` ran 13 halvings of its ±60 mV range plus a closing run and a kick
run, 15 transients a search, and CI runs it about 65 times. It now looks for
the flip with a secant. Each run gives a weight with the sign of its decision
and the size exp(-t/tau), where t is the time at which SAO - SAOB reaches a
tenth of the supply and tau is the growth rate of that difference in the run
nearest the flip. Near the flip the difference grows as exp(t/tau) from a
start set by the distance to the flip, so the weight is close to a straight
line in the split (at tt it doubled every 130 to 140 ps for every split from
0.05 to 23 mV). The search starts at dv = 0, steps 4 mV towards the flip and
runs a secant on the weights until the decision flips, then a secant through
the two runs that decided last, with Illinois regula falsi and bisection as
fallbacks. The bracket moves on decisions alone and ends 14.6 uV wide, as the
13 halvings did, and the offset is still the mean of the measured splits at
its ends. A search that has not closed its bracket in 16 runs fails the bench.

A nominal search now takes 6 transients and a mismatch sample 6 to 9. On the
column as extracted before the shields, the offsets moved by at most 7 uV
at tt, ss_cold and ff_hot and on six tt samples (old and new benches side by
side, `signoff sim signoff/napwell.toml sa_offset --corner tt --samples 6`),
and one nominal run at tt fell from 21.4 to 9.5 s of user CPU. The planted
fault `sense_pair_minimum_length` still misses `sa_offset_sigma` at 14.05 mV.

## Bitline split far above its target

The SAE chain was to give about 120 mV of split at ss, 1.08 V, -40 C. A
16-cell bitline carries only about 20 fF of its own plus the sense
amplifier's input gate, and the cell discharges it at about 1.5 V/ns there, so
120 mV comes about 0.1 ns after the wordline rises, less than one gate delay
after WLEN reaches the decoder. The chain as drawn fires about 0.8 ns after the
wordline and sees 985 mV at ss_cold. The row's 90 mV holds with a wide margin,
and we kept the chain until the extracted column and the model would give the
bitline's real load. It has since been replaced (see "SAE timed from a dummy
wordline"). When SAE fires, the input pair's gate capacitance also
pulls the high bitline down by about 0.4 V, which the precharge restores in the
low phase.

## Supply ramp at sf and ss, -40 C

In the first CI run the macro bench stopped with "timestep too small" 54 ns
into the supply ramp at sf_cold (and at 0.9 V at tt). At -40 C the standard
cells do not switch until the ramp passes about 0.58 V, so the sequencer's
flip-flops sit undecided with their outputs near mid-rail and then tip over
together. With reltol at 1e-4 the step control gets through (checked to 150 ns
at sf_cold), so the macro benches set it in their decks. Their run time about
doubles. The tolerance was later taken back to the default (see "Time step
stalls at the first wake").

## Bitline kick when SAE fires

While SAE is low the amplifier's tail floats about one threshold below the
bitlines, so the 2 by 1 um input pair is just off and adds little to the
bitline. When SAE rises the tail falls to VSS, the pair's channels form, and
their charge comes from the bitlines, which float in a read. Both bitlines
drop by several hundred millivolts. The latch then pulls the winner's drain to
VSS while the loser's stays up, so the high bitline is kicked about 90 mV
further than the low one, against the split. At these splits the difference
shrinks to about 85 mV but never reverses, and SAO still ends high.

The table gives schematic figures from `sa_offset`, whose last run holds BL
about 180 mV above BLB. They come from
`signoff sim signoff/napwell.toml sa_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 --out build/run_sa/nominal_corners`.

| Corner | Split before SAE | High bitline drop | Low bitline drop | Nominal offset |
|---|---|---|---|---|
| tt | 175.9 mV | 563.8 mV | 472.2 mV | 0.021 mV |
| ss_cold | 166.7 mV | 434.1 mV | 351.1 mV | 0.021 mV |
| ff_hot | 185.4 mV | 701.1 mV | 600.2 mV | 0.039 mV |
| sf_cold | 175.1 mV | 462.6 mV | 372.5 mV | 0.036 mV |
| fs_hot | 174.2 mV | 518.1 mV | 428.7 mV | 0.006 mV |

The earlier offset bench drove the bitlines through 2 kOhm from ideal sources,
which put back part of the kick during the decision. The bench now precharges
the column with its own precharge, splits it with a bench current that stops
before SAE, and leaves the bitlines floating, so the kick is part of every
decision in the search. The split is taken at 0.8 ns, after the current stops
and before SAE leaves VSS. With floating bitlines the sigma over 30 samples at
tt is 5.90 mV (schematic,
`signoff sim signoff/napwell.toml sa_offset --corner tt --samples 30 --out build/run_sa/final_tt_30`),
against 7.42 mV from the old bench with the same seeds in the CI run of
a61f641. The 2 kOhm bench therefore did not read low at tt. One sample (seed
20) sits at +20.0 mV, and the other 29 give 4.3 mV.

Both the sigma and the nominal offset meet their targets, so the amplifier is
unchanged and the kick is the same before and after this work. The cost is
charge: precharge puts back about 19 fC on each column after a read (18.4 fF
of bitline at tt times both drops), and the cell's high node sees its bitline
near 0.7 V while the wordline is still up. Isolating the latch from the
bitlines during the decision would remove most of the kick if either becomes a
problem.

## SAE timed from a dummy wordline

The first cut's chain of ten gates from WLEN fired 0.78 ns after the wordline
at ss_cold, at a split of 983.5 mV. SAE now starts at a dummy wordline. The
decoder holds a dummy row that is selected on every access and built like a
real one (a predecoder NAND3 and its inverter with the same fanout, a row
NAND2, the same driver, clamp and wire), and each column carries two access
gates on it. DWL therefore crosses half supply about 20 to 30 ps after the open
wordline at every corner, and the chain after it only has to cover the
bitline's own development.

At sf_cold (fast PMOS, slow NMOS) the split grows at about 1.8 mV/ps, and
about 2.9 mV/ps at tt. Tuning runs of `read_split` with the waveforms saved
(exploration decks outside CI, schematic) gave these least splits at sf_cold:

| SAE path after DWL | Wordline to SAE | Least split |
|---|---|---|
| NAND2 and three inverters | 322 ps | 504 mV |
| NAND2 and one inverter | 208 ps | 317 mV |
| the same, skewed (NAND2 NMOS 3 um, driver PMOS 16 um) | 162 ps | 234 mV |
| the same, skewed further (NAND2 NMOS 4 and 6 um, driver PMOS 20 um) | 150 ps | 205 mV |

The last row is the design. In the CI run of 200ba38 (schematic, default
tolerance) it gave 204.6 mV at sf_cold and 205.6 mV at ss_cold, the least
splits of the five corners. ss_cold has the longest interval (about 190 ps)
but a split of the same size, because its PMOS-driven SAE edge is slower too.
The NAND2's rising input is DWL on the top of the stack, and the web device is
wider at the bottom. With two stages there is no shorter chain from DWL, so a
smaller split would need SAE to start ahead of the wordline driver and lose the
tracking of the wordline load.

## Time step stalls at the first wake

With the default tolerance the macro benches stopped with "timestep too small"
(always reported at `array_sleep`) in three places: in a 100 ns supply ramp at
sf and ss, -40 C (at about 0.58 V, with or without CLK running), in a 1 ns and
a 10 ns ramp at tt and fs (at about 0.55 V), and at ss_cold at 202 ns, when
the first WAKE turns both headers on. Saved waveforms showed the mechanism of
the last: with the array on the clamp since power-up, VDDA sat at 0.65 V at
ss_cold and the nominal cells, started with a 50 mV tip, still held only
0.35 and 0.22 V when the header closed, so all 256 resolved in the same
picoseconds as the periphery rail came up. The step before each stall was a
large accepted one.

The macro benches now start from the state of a slow power-up, with the supply
present from t = 0: every cell and output latch holds a rail in a fixed random
pattern and VDDA is at the supply. That removed the ramp stalls but not the
one at the first wake, which still stopped Sparse at ss_cold at the default
tolerance. KLU got through it, and `read_split` passed at all five corners with
KLU at the default tolerance, so the macro decks select KLU. Tightening reltol
to 5e-4 also worked, at about 1.45 times the run time.

## hold_snm run time

A hold_snm sample took about 21 s of CPU. Loading the deck took 3.1 s, most
of it expanding the kit's MOSFET subcircuit for every device of the array.
The operating point took 0.6 s (12 Newton iterations), the check of the 512
storage nodes 2.1 s and the two DC sweeps 14 s. Each sweep point solved the
whole array again (6383 equations, about 2.8 iterations of 12 ms a point),
although only the swept cell moves. The array now sits inside an `.if` that a
reset drops after the operating point, so the sweeps solve one bitcell and
take 0.03 s. The reset costs about 1.4 s, because ngspice still expands the
subcircuits inside a false `.if`. Every `v()` lookup in the check loop
searched a plot of all nodes, so the operating point now saves only the
storage nodes and bitlines, and the check takes 0.14 s. On three samples at
tt and ss_cold the figures are unchanged to the printed digits, and a sample
takes about 6 s of CPU.

## Cells at their saddle point in the macro's operating point

The first wake_from_clamp deck set the cells with `.nodeset` and let the
macro's own operating point find VDDA. The macro needs gmin stepping, which
drops nodesets, and every cell ended at its saddle point (0.29 V on both
nodes at tt). The crowbar current pulled VDDA down to 0.62 V, and the
transient stopped with "timestep too small" at 95 ns. The bench now finds
VDDA on a replica of the retention switch and the 16 columns, which converges
in plain Newton iterations with its nodesets, as in hold_snm. The macro's
cells, VDDA and VDDP are then held at `.ic` values through its own operating
point.

The output latch has no reset either, so in a macro that has not read yet its
keeper also settles at the metastable point. The wake bench holds the keeper
nodes at `.ic` values that make Q the complement of the first word read.

## Macro operating point at ss, -40 C

With the Sparse solver the macro's operating point in retention did not
converge at ss_cold. Plain Newton failed even with 1000 iterations, dynamic
gmin stepping failed, and true gmin stepping was still running after 15
minutes. A transient op gave NaN on every sequencer node, with ARRAY_SLEEP
named as the trouble node. Starting from the initial conditions with uic
instead is no cure, because the kit's devices start with their internal nodes
at 0 V. In the first picosecond VDDA moved by 50 mV and VDDP jumped to 0.45 V,
and the wake bench's retention checks failed as they should. With `.option klu`
the same operating point converges by dynamic gmin stepping in 340 iterations
(33 s), so the wake bench selects KLU.

## Wake bench's operating point lost the clamp level

`wake_from_clamp` first held the macro's retained state (VDDA at the level
found on the replica, cells, output latches, VDDP discharged) through an
operating point. Once the dummy row was in, that operating point at ss_cold
failed its gmin and source stepping and fell back to a transient op, which
released the initial conditions. VDDA came out at 0.768 V against the
0.848 V found on the replica, and the bench's own retention check stopped the
run with no figure, as it should.

Starting the macro from its retained state with uic alone did not serve
either. VDDA fell to 0.56 V within the first nanosecond and was still at
0.71 V 800 ns later, with the clamp recharging it slowly at -40 C. The likely
cause is that under uic the kit model's internal nodes start at 0 V and are
charged from VDDA; that was not checked node by node.

The bench now starts with uic, holds VDDA at the replica's level through a
bench switch for the first 400 ns while the start settles, and then opens it
(1 POhm) for the rest of the run. Retention is checked over the last 200 ns
before the wake: at ss_cold VDDA stayed within 7 uV of the replica's
0.848 V, and the wake took 82.2 ns with no bit errors (schematic,
`signoff sim signoff/napwell.toml wake_from_clamp --corner ss_cold`).

## Stalls that remain sensitive to the step sequence

The macro benches at the default tolerance with KLU pass at every corner as
they stand, but the stalls above have not gone for good. A NAND2 pull-up of
2 um in place of 0.6 um in the SAE stage stopped `read_split` at ss_cold
during the first read, and releasing the reset four cycles earlier stopped
`macro_sequence` at ss_cold at the first wake, both with "timestep too small"
reported at `array_sleep`. In the saved states just before these stalls the
output latches' stack nodes (between the series NMOS of the set and reset
paths) sat at -0.20 to -0.26 V and one decoder stack node at -0.31 V,
capacitively coupled below ground with every device around them off, while
nothing unusual showed on `array_sleep` itself. Both changes were taken back. A largest time step of 4 ns in place of 2 ns
in `macro_sequence` ran at all five corners and at 0.9 V but saved only about
5% of the time points, and at sf_cold it put the wake from retention at
101.6 ns against 81.6 ns with 2 ns, one cycle later, so the 2 ns limit stays.
The cause of the stall is not settled, so a change to the macro or its benches
must be run at all five corners and at 0.9 V before it is kept.

## Column layout: rule failures on the way to a clean bitcell

The bitcell is drawn from six kit PCells, the access device sharing its inner
contact with the pull-down, and the two halves sharing the VSS and VDDA
contacts. The first clean array took six rounds of the kit's DRC and LVS
(`signoff run` on a scratch configuration of the array alone).

| Failure | Cause | Fix |
|---|---|---|
| pSD.b, pSD space 0.31 um | each pull-up PCell draws its own pSD, 0.17 um from its twin's | one pSD box over both pull-ups, up to the mirror line |
| Gat.d, poly 0.07 um from active | the pull-up gate sits 30 nm left of the pull-down gate, and the step in the joining poly ran up beside the pull-up's diffusion | the step moved to mid-height, away from both diffusions |
| Gat.b, poly notch | a 0.14 um notch between the cross-coupling contact pad and the step | the upper poly strip extended down into the pad |
| M1.d and M2.d, least areas | the Via1 and wordline pads were drawn at their enclosure sizes | pads grown to 0.09 um2 (Metal1) and 0.144 um2 (Metal2) |
| M1.b at the row boundary | the wordline stack's tall Via1 pad came within 0.17 um of the mirrored neighbour's | the pad laid along x there |
| LVS, VSS open | the cells' VSS line on Metal2 ran the array's height but met the tie side nowhere | Metal3 straps join them above and below the array, where no wordline runs |

When the periphery was first placed as a subcell its labels were not seen as
ports of the column, since LVS takes ports from labels in the top cell only.
It is now flattened one level into the column.

## Column layout: bitline balance

The first full column put the VDDA line on Metal2, 0.35 um beside BLB for the
array's whole height. Extracted, BLB had 18.85 fF of wiring and BL 14.32 fF,
and `sa_offset` with nominal devices at tt found no decision anywhere in its
±60 mV search range (`signoff sim signoff/napwell.toml sa_offset --corner tt
--samples 0`). The amplifier's kick (about 0.5 V on both bitlines when SAE
fires) turns any difference in bitline capacitance into an offset, about
10 mV per fF here.

VDDA now runs on Metal4 at x = 3.3 um, and BL's Metal2 is widened towards the
column's open left edge to match what the tie side adds to BLB. The extracted
wiring is 14.85 fF on BL and 14.94 fF on BLB, and the nominal offset is -1.3
to -1.6 mV at the five corners (extracted, `sa_offset` with `--samples 0` at
each corner). The widening is a trim against the single extracted column. In
a tiled array BL also sees the neighbouring column's tie side, so a tiled
layout should be extracted again before the trim is trusted there.

## Column layout: tiled between neighbours

The BL widening above held for the column alone and failed as soon as columns
abutted. In a three-column tile (`napwell_tile`, written by the same layout
script) the left neighbour's tie-side VSS line landed 0.51 um from BL for the
array's whole height. The extracted wiring (Magic, typical passives, summed
over every capacitor on the net) was:

| Column | BL before | BLB before | BL after | BLB after |
|---|---|---|---|---|
| 0, left edge | 14.85 fF | 14.93 fF | 15.83 fF | 16.27 fF |
| 1, middle | 17.49 fF | 14.95 fF | 16.02 fF | 16.30 fF |
| 2, right edge | 17.49 fF | 14.96 fF | 16.02 fF | 16.31 fF |

With nominal devices and floating bitlines (`tile_offset`, `signoff sim
signoff/tile.toml tile_offset --corner tt,ss_cold,ff_hot`) the offsets
before the fix were 32.3, 24.8 and 39.6 mV in the middle column, 30.6, 23.6
and 37.6 mV in the right one and 3.2, 2.7 and 3.6 mV in the left one (tt,
ss_cold, ff_hot). The tile also failed NW.b, because the array's n-wells
stopped 0.48 um short of the next column's.

The widening is gone. Each column now carries a VSS shield on Metal2 beside
each bitline at mirrored positions, 0.68 um from the bitline's edge. BL's
shield is drawn exactly where the left neighbour's tie-side VSS line lands,
so between neighbours the two coincide and at the array's edge the shield
stands alone. The Metal3 VSS straps above and below the array now cross both
bitlines, and the array's n-wells run to the column's edge so that they merge
with the neighbour's. The pitch stays 5.32 um, and the left shield with its strap
overhangs the column's frame by 0.715 um at the array's edge.

After the fix the tile is clean in DRC and LVS, and the offsets are (the
same runs, at aca3a37; `signoff/tile.toml` then passed whole in the CI run of
8592e75, with SAO and SAOB loaded by the latch's input inverters in place of
the whole latch, within 0.01 mV of these):

| Column | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0, left edge | 1.17 mV | 0.59 mV | 1.74 mV |
| 1, middle | 0.66 mV | 0.21 mV | 1.11 mV |
| 2, right edge | 2.33 mV | 1.48 mV | 3.17 mV |

These are rows `tile_offset_left`, `_middle` and `_right` of
`signoff/tile.toml`, at most 5 mV like `sa_offset_nominal`. The column alone
gives 2.84, 1.85, 3.80, 2.03 and 2.64 mV (`sa_offset`, tt, ss_cold, ff_hot,
sf_cold, fs_hot, `--samples 0`), so the macro benches keep the single-column
extraction as the one that stands in every column. Two things are left
between a column and its neighbours. BL and BLB of neighbouring columns still
couple by 0.08 fF outside the shielded array (extending the shields through
the dummy row took only 0.016 fF off it), and when SAE fires the neighbour's
kicked bitline pulls this one by about 2 mV worth. The 0.3 to 0.45 fF that
BLB carries above BL comes from the periphery's entry, where the two
bitlines are not mirror images, and it sets the column's own 2 to 4 mV.

## Probes into the extracted column

signoff renames a schematic path such as `v(xcol.xcell0.q)` to the extracted
column's flat net `v(xcol.xcell0_q)` only one level below the deck. In the
macro benches the cells sit two levels down (`xmacro.xcol0.xcell0.q`), and
ngspice stopped with ".ic syntax error". The benches and their generators now
write the flat names (`xmacro.xcol0.xcell0_q`), so they run on the extracted
column only, which is the one that `signoff/napwell.toml` simulates.

## Periphery header on a minimum buffer

With the extracted column in place, `macro_sequence` stopped with "timestep
too small" reported at `array_sleep`, at ff_hot 2.49 us into the run and at
tt, 0.9 V, 203 ns in (the periphery's first power-up). None of these moved it
for good, each tried on copies of the two decks: `rshunt` of 1e12 or 1e13
(the ff_hot stall stayed, or came earlier), `itl4 = 100` (both stalls
stayed), and 2 fF wire loads on ARRAY_SLEEP and PERIPH_SLEEP (ff_hot ran
through, tt at 0.9 V stalled at 2.39 us instead).

ARRAY_SLEEP is the input of the sequencer's `sg13g2_buf_1` that makes
PERIPH_SLEEP, and that buffer alone drove the gate of the 48 um periphery
header, so every swing of VDDP coupled through the header's gate overlap onto
a weakly held node. Swapping that buffer for a `sg13g2_buf_4` in a copy of the
tt, 0.9 V deck ran past the stall. The retention switch now drives the header
and the VDDP discharge device through two inverters of its own on VDD, the
second with a 2 um NMOS that holds the header's gate low while VDDP moves.

The driver did not end the stalls. In the CI run of 9e5fece every clean bench
passed, but the planted fault that fires SAE from WLEN stopped `read_split` at
ss_cold 202.1 ns in, again with "timestep too small" at `array_sleep`, during
the periphery's first power-up, so the fault was not caught (a crash is no
catch). A softer driver (a 0.3/1 um NMOS in the second stage) and `rshunt =
1e12` left that stall where it was. A 1 ns step limit ran the faulted deck
through (0.33 mV of split at SAE), so `read_split` now runs with 1 ns;
`macro_sequence` keeps 2 ns, with which it passed at every corner and at
0.9 V. The stalls have now appeared only during a power-up of the periphery
(the first one after reset, or the one after retention), with the output
latches' stack nodes at about -0.25 V.

## Column configuration: benches that signoff refused

Two entries of `signoff/column.toml` failed on their first run. The output
latch that loads SAO and SAOB in `column_read` was listed as a cell with no
layout, and signoff judged the row on the schematic only ("napwell_output_latch
has no layout yet"). The latch is now included by the deck itself and is no
cell of the configuration. The rule-check command bench gave no figures
because it never read `$SIGNOFF_NETLIST`. `layout/rule_checks.py` now takes
`--netlist` and refuses a netlist that does not define the cell whose GDS it
measures, so the figures belong to the cell that is simulated.

## Read-path model: the wordline-to-SAE interval needs the whole macro

The model's first timing bench held the control, the decoder, the 16 extracted
columns and the output latches on ideal rails. At ss_cold it gave 181 ps from
the wordline's half-supply crossing to SAE's, where the macro gives 206 ps,
and a split about 15 mV smaller. In the macro VDDP is fed through the periphery
header and falls from 1.070 to 1.024 V between the clock edge and SAE, which
slows the SAE chain and holds the wordline at 1.020 V. A second bench, the
macro without its sequencer (the header and the registers in place), gave
208.5 ps but started the bitlines 13 mV apart, because the write drivers'
floating stack nodes had no write before the read. The split at SAE follows
both, so the model now takes the wordline waveform, SAE's instant, VDDA and
the bitlines' starting levels from a read of the whole macro.

The first version of `benches/model_read.sp` took them from a read that
followed a write and compared the model with the next read, which followed
a read. That next read's interval was 2.7 to 5.0 ps longer at four corners,
and the error reached 7.9 mV at tt. The bench now reads rows 0, 15 and 0 of
the powered-up data from the first edge after READY, with time points every
10 ps through the last two reads. The model takes its timing from the middle
read and is compared with the last, and both follow a read. The intervals of
the two reads now differ by 0.7 to 3.2 ps, and the worst error fell to
6.1 mV (sf_cold). These runs were on the extracted column.

The same fine time points showed that `read_split`'s 1 ns step limit leaves
about 40 ps between points during a read. At ss_cold it read 211.3 ps for the
interval that the fine run gives as 206.4 ps.

## Read-path model: the cell table and the margin's speed

The cell's current table is swept in DC over the wordline, the bitline and
the pull-down's gate shift. With the table widened to 0.4 V of shift, a strong
access device on a weak pull-down flipped the cell at 0.14 V of shift, and the
table was refused. The cell's 1 node is now held at VDDA by a 0 V source in
the bench copy; at zero shift the split moved by less than 1 uV. Read
stability stays with `read_snm`. At 0.4 V the ff_hot run stopped because its
most probable failure lay at 12 sigma of access shift, outside the table, so
the table now spans 0.6 V of shift, and the bench refuses a design point
within 40 mV of its edge.

The first margin function integrated the bitline for every draw, and one
importance-sampling estimate took 5 minutes 51 s at ss_cold. The split is now
integrated once over a 10 mV grid of access and pull-down shifts and read
through a bicubic spline, which matched the direct integration at the four
grid points compared to within 1 uV. The surface takes a few seconds a side
and an estimate then under a second.

## Read-path model: checks outside CI

`make model-checks` ran at commit 73de9e3 (the tt half at 8c6f635, whose
model code is the same) and took about 15 minutes of wall time a corner. Its
results are in `build/model_checks/CORNER/checks.json`.

The estimator was checked against plain Monte Carlo of the same model with
SAE moved to where the nominal split is 20 mV, 20000 weighted draws against
200000 plain ones. The two agree within 1.0 to 1.4 of their combined
standard errors on both sides at both corners.

| Corner, side | SAE after the wordline | Importance sampling | Plain Monte Carlo |
|---|---|---|---|
| tt, BL | 34.0 ps | 4.91e-3 (1.2%) | 5.10e-3 (3.1%, 1020 failures) |
| tt, BLB | 34.3 ps | 2.99e-3 (1.3%) | 3.12e-3 (4.0%, 623 failures) |
| ss_cold, BL | 80.6 ps | 1.97e-3 (1.3%) | 2.12e-3 (4.9%, 423 failures) |
| ss_cold, BLB | 81.1 ps | 8.71e-4 (1.4%) | 9.60e-4 (7.2%, 192 failures) |

The model's physics at the real SAE was checked against transistor reads of
the macro in which column 0's row-0 cell is a bench copy of the schematic
bitcell with a source in series with each gate (the extracted cell stays on
the bitlines with its wordline tied low). The split of the last read of
`benches/model_read.sp` is compared. The change of split with each shift
follows the transistors within 1.1 mV at tt and 4.1 mV at ss_cold (5% of the
change). The probe cell reads 5.4 and 10.2 mV above the model at zero shift,
more than the extracted cells do (1.5 and 5.6 mV in the agreement row), so
part of that offset belongs to the schematic cell.

| Corner | Access shift | Pull-down shift | Transistor | Model | Change, transistor | Change, model |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 178.2 mV | 172.8 mV | | |
| tt | 3 sigma, 84.7 mV | 0 | 136.8 mV | 131.9 mV | -41.4 mV | -40.9 mV |
| tt | 6 sigma, 169.3 mV | 0 | 99.8 mV | 95.5 mV | -78.4 mV | -77.3 mV |
| tt | 0 | 3 sigma, 74.1 mV | 172.3 mV | 166.7 mV | -5.9 mV | -6.1 mV |
| tt | 0 | 6 sigma, 148.3 mV | 164.6 mV | 158.5 mV | -13.6 mV | -14.3 mV |
| ss_cold | 0 | 0 | 146.8 mV | 136.7 mV | | |
| ss_cold | 3 sigma, 77.8 mV | 0 | 103.6 mV | 95.5 mV | -43.2 mV | -41.2 mV |
| ss_cold | 6 sigma, 155.6 mV | 0 | 66.9 mV | 60.9 mV | -79.9 mV | -75.8 mV |
| ss_cold | 0 | 3 sigma, 60.0 mV | 139.5 mV | 129.5 mV | -7.4 mV | -7.2 mV |
| ss_cold | 0 | 6 sigma, 120.0 mV | 129.8 mV | 119.9 mV | -17.0 mV | -16.7 mV |

Two of the ss_cold reads (zero shift and 3 sigma of pull-down) stopped with
"timestep too small" at `array_sleep` during the periphery's first power-up,
the stall of the notes above, with the 1 ns step limit, and ran through with
0.7 ns. The checks try 1, 0.7 and 0.5 ns in turn and take a figure only from
a completed run. Their first attempt had stopped earlier, because the decks
included the corner header by a path relative to the project while ngspice
runs in the deck's own folder; the decks now include it by absolute path.

## SAE timing margin and the high bitline, from runs

The SAE chain was sized on an estimate of the split at the worst corners, and
its comment still claimed about 200 mV after the column was drawn. The least
split on the extracted column is about 1.35 times the 90 mV row, and the
margin that this leaves in time had only been estimated. `read_split` now
prints the split's slope at SAE's half-supply crossing (from the split at SAE
and 20 ps before it, for the column and read with the least split) and the SAE
timing margin, (least split - 90 mV) / slope, the least over the 16 columns
and three reads. For a slope that is measured rather than interpolated, the
bench adds a time point every 20 ps through each read. Without them the split
at tt came out 11 mV low (142.5 mV against 153.6 mV with 5 ps points, 154.0
mV with 20 ps points).

The same bench prints the lowest level of the bitline that should stay high
while the wordline is open, the worst of 16 columns and three reads. The
amplifier's kick pulls that bitline down by about 0.5 V when SAE fires, and
it stays there for the rest of the wordline pulse, so the cell on that side
sees a partial write. The table sets it beside the level at which
`write_margin` flips the cell (the bitline level at the flip, with the other
bitline at the supply), as mean plus 6 sigma over 30 samples at the same
corner, the worse of the two sides. The reads-only supply current is the
average over the three back-to-back read cycles.

Extracted column, rest of the macro schematic, CI run of 8592e75 (`read_split`,
and `write_margin` with 30 samples on the schematic bitcell). That run's
output latch held SAO and SAOB at VSS in retention, which was taken out again
(below). Against the CI run of 78b9f52, whose latch had a footer instead, the
splits at tt, ff_hot, sf_cold and fs_hot moved by at most 0.9 mV.

| Corner | Least split | Slope at SAE | SAE margin | Lowest high bitline | Flip level, mean + 6 sigma | High bitline above the flip mean | Reads-only current |
|---|---|---|---|---|---|---|---|
| tt | 154.1 mV | 1.82 mV/ps | 35.2 ps | 728 mV | 509 mV | 14.8 sigma | 197.3 uA |
| ss_cold | 124.8 mV | 1.01 mV/ps | 34.5 ps | 710 mV | 415 mV | 17.7 sigma | 170.6 uA |
| ff_hot | 172.3 mV | 2.39 mV/ps | 33.5 ps | 786 mV | 604 mV | 13.4 sigma | 235.5 uA |
| sf_cold | 122.6 mV | 1.19 mV/ps | 27.4 ps | 692 mV | 375 mV | 18.8 sigma | 174.0 uA |
| fs_hot | 154.1 mV | 1.38 mV/ps | 46.4 ps | 651 mV | 531 mV | 10.8 sigma | 179.8 uA |

At the crossings that can lose the split (`make crossings` at 3a1303c, the
same extracted column, before the output latch's hold devices):

| Crossing | Least split | Slope at SAE | SAE margin | Lowest high bitline | Reads-only current |
|---|---|---|---|---|---|
| ss_hot_low | 121.6 mV | 0.97 mV/ps | 32.6 ps | 683 mV | 170.4 uA |
| ff_hot_low | 144.7 mV | 1.60 mV/ps | 34.2 ps | 644 mV | 186.6 uA |
| sf_cold_high | 154.4 mV | 2.32 mV/ps | 27.7 ps | 809 mV | 218.2 uA |
| ss_cold_bcs | 124.8 mV | 1.01 mV/ps | 34.4 ps | 710 mV | 170.5 uA |

The least margin is 27 ps, at sf_cold and sf_cold_high, above the 25 ps at
which we would re-time the chain, so the chain is kept. At every corner the
high bitline stays at least 120 mV above the flip level's mean plus 6
sigma (fs_hot, 10.8 sigma above the mean). The flip level was not measured
with 30 samples at the crossings, where ff_hot_low has the lowest high
bitline (644 mV).

## Retention bench: VDDA from the clamp level

The retention bench used to enter retention from the active state, with VDDA
at the supply. The clamp only lets VDDA fall as fast as the array leaks, so at
tt VDDA was still at 1.045 V and falling by 4 mV/us at the end of the window,
and the bench stopped on its own settle check. The bench now finds the clamp's
settled level from a replica's operating point in the same run, as
`wake_from_clamp` does, and starts the macro in retention there. After the
wake between its two windows, VDDA is back at the supply and would again take
milliseconds to leak down, so a bench source takes VDDA to the clamp level for
400 ns once both headers are off and then lets go. Each window still ends
20 us after that and must pass the 1 mV/us check on VDDA and VDDP. With the
shielded column a 20 ns step limit stopped the bench at ss_cold at the wake
between the windows (timestep too small), and 10 and 15 ns both ran through,
so the bench uses 10 ns.

The new bench showed a second window that drew more than the first at every
corner but ff_hot (43.9 against 9.2 nA of always-on current at tt), still
falling at the window's end. After the wake SAO and SAOB are left floating at
about 0.29 V once VDDP is off, and they leak away over tens of microseconds.
They drive the output latches' input inverters on VDD, which conduct through
their pull-downs meanwhile. The latch's comment had assumed that SAO and SAOB
fall to VSS with VDDP.

Two fixes were tried, and both cut the second window to the first (12.6 nA in
all at tt). A footer under the two pull-downs, off while the wordlines are
clamped, stopped `read_split` and `macro_sequence` at ss_cold with "timestep
too small" at the first wake (202 ns, reported at `xmacro.array_sleep`, in the
CI run of 78b9f52), where the same deck without the footer ran through. Two
minimum nmos holding SAO and SAOB at VSS while the wordlines are clamped ran
`read_split`, `macro_sequence` and the model bench at ss_cold, but in the CI
run of 8592e75 they stopped `macro_sequence` at tt during a read (771.6 ns),
`wake_from_clamp` at ss_cold (1.102 us) and the planted fault's `read_split`
at ss_cold, all reported at the same node. These are the stalls of "Stalls
that remain sensitive to the step sequence" above, whose cause is still not
settled. The latch is back as it was, and the leak stands on the pending list
as a design fault with its two attempts.

Retention current at every corner, extracted column, rest of the macro
schematic (`signoff sim signoff/napwell.toml retention --corner CORNER` on
the bench with its 10 ns step limit and the latch as it was). The current is
the larger of the two windows, here always the second, and the shares are
those of that window.

| Corner | Current | First window | Array (header and clamp) | Periphery header | Always-on | VDDA in retention | Drift over the second window |
|---|---|---|---|---|---|---|---|
| tt | 49.2 nA | 14.3 nA | 3.07 nA | 1.91 nA | 44.2 nA | 0.989 V | 2.9% |
| ss_cold | 8.69 nA | 0.634 nA | 0.0604 nA | 0.000826 nA | 8.63 nA | 0.847 V | 4.1% |
| ff_hot | 926 nA | 919 nA | 335 nA | 180 nA | 411 nA | 1.034 V | 0.017% |
| sf_cold | 2.77 nA | 2.43 nA | 0.247 nA | 0.142 nA | 2.39 nA | 0.885 V | 1.2% |
| fs_hot | 166 nA | 131 nA | 68.2 nA | 7.52 nA | 89.9 nA | 0.793 V | 2.5% |

Only ff_hot is judged (`retention_current`, at most 1.5 uA, and the 0.5 uA
stretch row, which it still misses). The other four corners are not run in
CI. Where the second window still drifts, its figure is an upper bound on the
settled current.

## Supply current: where the extracted column's 20 uA went

On the extracted column the 50 MHz current at tt (alternating reads and
writes, `supply_current`) was 141.7 uA against 121.9 uA on the schematic
before the layout, and nothing had traced the difference. `macro_sequence` now
splits the current by rail with the headers' drain currents (VDDA through the
array header and the clamp, VDDP through the periphery header, the rest of
VDD) and gives the supply energy of one read and of one write, each the mean
over the cycles of the window, rising edge to rising edge. The shares are
signed sums, and the read and write energies divided by 40 ns and the supply
give the total back within 0.03 uA at every corner.

Runs of this bench on the column as drawn before the shields (commit 1788417,
`signoff sim signoff/napwell.toml macro_sequence --corner CORNER --at
vdd=SUPPLY`, extracted column unless marked):

| Corner | Total | VDDA | VDDP | Rest of VDD | Read | Write |
|---|---|---|---|---|---|---|
| tt | 141.7 uA | 5.5 uA | 135.2 uA | 1.0 uA | 4.78 pJ | 2.03 pJ |
| tt, schematic with no wire loads | 111.1 uA | 3.7 uA | 101.0 uA | 6.4 uA | 3.82 pJ | 1.51 pJ |
| ss_cold | 123.6 uA | 4.6 uA | 118.4 uA | 0.6 uA | 3.73 pJ | 1.61 pJ |
| ff_hot | 168.9 uA | 9.1 uA | 153.9 uA | 6.0 uA | 6.30 pJ | 2.62 pJ |
| sf_cold | 126.0 uA | 5.1 uA | 120.4 uA | 0.4 uA | 3.79 pJ | 1.65 pJ |
| fs_hot | 129.5 uA | 5.1 uA | 122.0 uA | 2.4 uA | 3.96 pJ | 1.63 pJ |

Nearly all of the current is VDDP, which precharges the bitlines and the
amplifier and drives the column's control lines. Against the schematic with
no wire loads, the extracted column adds 34.2 uA on VDDP at tt. The 121.9 uA
of the earlier schematic included estimated wires (9 fF a bitline, 8 fF a
wordline, 12 fF on each of PRE_N, WEN and SAE), which covered about 11 uA of
it. The rest is wiring that the estimate left out or set low. Wire capacitance
times the swing seen on each net, from the extracted netlist at tt, puts
19 uA on the bitlines (14.9 fF of wire each), 8 uA on the amplifier's inner
nodes (nl, nr and the tail, about 9 fF each, never estimated), 4 uA on SAO
and SAOB, 4 uA on the wordlines and DWL (2 fF a column on each, 32 fF a line
against the 8 fF estimated), 3 uA on SAE (5.7 fF a column, 91 fF in all
against 12 fF), 3 uA on D and 2 uA on PRE_N and WEN. That sum (42.5 uA)
counts coupling capacitors in full, so it is an upper bound on the 30.7 uA
measured.

None of it is waste that a change would recover. The SAE driver's crowbar
current, taken as the overlap of its two devices' drain currents, averages
0.071 uA (0.065 uA on the schematic), and those of the PRE_N and WEN drivers
0.062 and 0.025 uA. Ending the wordline once the amplifier has decided was
assessed and not built. At the decision (2.6 ns after CLK at tt) the low
bitline is already at 0 V and the kick has already set the high one at
0.73 V, and at the wordline's end (10.6 ns) they are at -0.01 and 0.725 V,
so the early end would save about 7 fC a read (0.2%). It would also need SAE
latched on its own, because SAE follows the dummy wordline and the output
latch captures while it is high. It has since been built, with SAE latched,
once the wire loads made the supply current tight ("Reads that end at SAE").

A read costs 2.4 times a write, so reads alone draw more than the 50 MHz row,
which is judged on alternating reads and writes as the specification defines
it. `read_split` prints that reads-only current (`read_current_ua`), 197 uA at
tt.

Two things were seen and left open. At tt the rest of VDD is 6.4 uA on the
schematic but 1.0 uA extracted, while the 16 output latches draw about 4 uA
from VDD in both, so about 5.5 uA on the extracted column returns to VDD
somewhere the header probes do not see. We have not traced it. The macro
benches also cannot run with `--schematic`, because their initial conditions
name the extracted column's flat nets.

## Stalls with the shielded column

The shields changed the extracted column, and with it the macro benches met
the stalls of "Stalls that remain sensitive to the step sequence" again,
always reported at `xmacro.array_sleep`. With the output latch as it is,
`macro_sequence` stopped at ss_cold at the first wake (202 ns) and at ff_hot
at 2.41 us with its 2 ns step limit (CI run of 60c5269, ended early), and
with a 1 ns limit it got past both but stopped at fs_hot during the read at
770 ns. `retention` stopped at ss_cold with its 20 ns limit. With reltol
5e-4, which had got the first wake at ss_cold through before, and the 2 ns
limit, `macro_sequence` ran at five of its six runs and stopped at sf_cold at
2.71 us (CI run of 5b4434c, ended early). With reltol 5e-4 and a 1 ns step
limit as well (CI run of 7617971) it stopped at sf_cold during the read at
690 ns, and it costs run time on top of the 1.45 times that reltol 5e-4
alone takes. `macro_sequence` is left at reltol 5e-4 and 2 ns, the setting
with the fewest stops, and `retention` at a 10 ns limit. Every one of these
changes moved the stall to another corner or instant. "Stalls: a NaN inside
the model" below gives the cause found after them and the setting that
replaced reltol 5e-4.

## Stalls: a NaN inside the model

Runs made outside CI, on the decks of the CI run of 465c545 (the planted WLEN
fault's `read_split` at ss_cold, which stopped at 372.6 ns, and
`macro_sequence` at sf_cold, which stopped at 2.71 us):

The first two items below were run on a restart of the fault's deck at
200 ns, every node voltage written as an initial condition, which stops in
the first wake at ss_cold 2.4 ns later in 35 s.

- With `set ngdebug` ngspice prints "non-convergence, node xmacro.array_sleep
  is nan" for every retry before the stop. The solution is NaN, not slow to
  converge. `array_sleep` is only the first node of the list (the first node
  of the deck that is not a source), which is why every stop named it.
- With floating-point traps on (a preloaded library that enables the traps,
  run under gdb, the first 14 s untrapped), the first overflow before the
  stop comes inside the kit's compiled PSP model (`eval_0` of psp103.osdi),
  in a square of 1 plus an exponential, about 1e155 to 1e171, that feeds a
  logarithm of the flicker-noise expression. It came in eight evaluations of
  one Newton iteration: three bitcell access devices on BL (columns 0, 1 and
  9) and the transmission gates of the address registers (a1, a2, a3). An
  exponential that large needs a few volts across a junction at -40 C, so
  the iterate had left the physical range at those nodes. No division by
  zero or overflow came from the solver. In the next load 316 entries of the
  matrix were NaN, from about 23 devices around those nodes.
- The model has no Newton limiting ($limit) and ngspice limits no OSDI
  device, so nothing pulls such an iterate back before the model overflows.
- Once one Newton iteration has returned a NaN, every later try fails, down
  to a step of 1e-21 s. Restarted from the same node voltages (every node's
  voltage written as an initial condition), the same deck runs on, so what
  is lost is the integration history, not the circuit's state.
- Tolerances and solvers do not remove it. At the fault's stop, gmin = 1e-11,
  itl4 = 40, abstol = 1e-10 and Sparse in place of KLU all stopped at the
  same 372.568 ns. vntol = 1e-5, rshunt = 1e14, trtol = 20 and reltol = 2e-3
  stopped earlier (202 ns or 300.6 ns). Trapezoidal integration, gear with
  maxord = 1 and reltol = 5e-4 got through there, but trapezoidal stopped
  `macro_sequence` at sf_cold at 1.27 us.
- The kit's safe-operating-area check (SWSOA = 1, 1.6 V on any terminal
  pair) printed nothing before the stop, although the overflow above shows
  an iterate beyond that. It did print from an operating point, so its
  reports seem to come only from accepted points.
- The swign = 0 model (induced gate noise off, in a copy of the model files
  outside the project) stopped at the same instant, so the model's noise node
  is not the source.

A test bed of restarts through the first wake at ss_cold (12 restarts each,
from 200.0 to 200.07 ns, 3 to 3.2 ns long) counted the stops:

| setting | stops |
|---|---|
| default (1 ns limit) | 9 of 12 |
| 0.5 ns limit | 9 of 12 |
| 0.3 ns limit | 4 of 12 |
| 0.25 ns limit | 1 of 12 |
| 0.2 ns limit | 4 of 12 |
| 0.1 ns limit | 0 of 12 |
| reltol 5e-4 | 3 of 12 |
| gear, maxord 1 | 5 of 12 |
| itl4 5 | 9 of 12 |
| 10 Mohm to VSS on the decoder's stack nodes (8 restarts) | 0 of 8 |
| the same on the output latches' stack nodes | 5 of 8 |
| the same on the input registers' keeper nodes | 2 of 8 |
| all three | 3 of 8 |

The stops come on the longer steps tried after a fast event, and a shorter
limit makes them rarer, though not in order (4 of 12 at both 0.2 and 0.3 ns).
The resistor rows show the same scatter: the decoder's alone stopped none,
with the latches' and registers' added it stopped three.

A 0.25 ns limit for every macro bench at the default tolerance (CI run of
d3113bd) took the fault's `read_split`, every `read_split` corner and the
model through, but stopped `macro_sequence` at ss_cold at 1.21 us and
`wake_from_clamp` at ss_cold at 1.15 us, and took CI to 208.2 CPU-minutes.
Two more settings of `macro_sequence` at its six runs, outside CI: reltol
5e-4 with a 1.5 ns limit stopped at tt at 0.9 V (0.93 us), and the default
tolerance with a 0.5 ns limit stopped at sf_cold (1.09 us). A given deck
stops at the same instant on every run, so each bench kept the setting that
took the most of its runs through: `read_split` and `model_read` 0.25 ns,
`macro_sequence` reltol 5e-4 with 2 ns (only sf_cold stops, at 2.71 us), and
`wake_from_clamp` 2 ns. "Runs that resume where ngspice stops" below replaces
these settings with a restart, which the stop itself cannot prevent: it stays
until the model limits its iterates or ngspice recovers from a failed
iteration.

## Offset search undecided on the flip

The secant search lands much closer to the flip than halving did. At
ss_hot_low (`make crossings` at 5818568) one request hit the flip so closely
that the amplifier had not decided by the end of the 6.5 ns window, and the
bench quit with "no decision". A request that leaves the amplifier undecided
is now run once more half a resolution (7 uV) higher, which the final bracket
cannot tell apart. A second undecided run still fails the bench.

## Tile bench voided by the output latch

The first `tile_offset` loaded SAO and SAOB with the output latch, as
`sa_offset` does. The latch has no layout, and in a configuration of kind
analog a row whose deck holds a cell with no layout fails ("has no layout
yet", CI run of 78b9f52). The tile bench now draws only what SAO and SAOB see
of the latch, its two input inverters, as transistors in the deck. The
offsets moved by at most 0.01 mV.

## Fault patch out of date

Rewriting the SAE chain's comment left `tests/faults/sae_from_wlen.patch`
without its context, so the planted fault did not apply (CI run of 78b9f52).
The patch is typed again against the comment whenever the comment changes.

## The rest of VDD at 50 MHz

Before the shields, `macro_sequence` at tt left only 1.0 uA of the 50 MHz
current for the rest of VDD (the sequencer, the output latches and the clamps
outside the two headers), against 6.4 uA on the schematic, and about 5.5 uA
seemed to return to VDD unseen. With the shielded column the same bench
gives 5.4 uA (CI run of d492140, reltol 5e-4, 2 ns step), and with a 0.25 ns
step at the default tolerance 8.4 uA (CI run of d3113bd), while the total
moved from 143.9 to 145.8 uA. The gap is within what the time step moves, so
it is not traced further. The supply-current row keeps 4 to 6 uA of room
either way.


## Runs that resume where ngspice stops

Since the model's overflow leaves the circuit's state sound, the macro benches
now run through `sim/resume.py`, which resumes a stopped transient instead of
dodging the stop with its settings. It reads a deck's control block as the
setup, the saves just before the one transient (the waveforms that the
measures read), the transient and the measures, and runs the transient in an
ngspice session that also saves every node of the circuit (1630 in the
macro, listed by a two-point transient first). When ngspice gives up on its
time step, the runner prints every node's voltage at the last accepted point
to 16 digits and starts a new session on the same deck, with those voltages as
initial conditions in place of the deck's own (all but the nodes that a
top-level source holds against ground, below) and every PWL source moved
back by that time. That segment starts from an operating point held at those
voltages (no uic), so the devices' internal nodes start consistent with them.
What a restart loses is the integration history: the first step is backward
Euler. After the last segment the saved waveforms of all segments are joined
into one raw file and loaded, and the measures run on it as on one run. A run
may restart three times; a fourth stop fails the bench with its time and the
node that ngspice named. Each macro bench prints `restarts`, and the model
bench prints the restarts of its transistor read.

Two things were found on the way, in runs outside CI on the decks of this
change:

- A stop and resume of the transient, first used to report progress every
  2000 time points, changes how ngspice steps. With it `macro_sequence` at tt
  stopped at 2741 ns, where the uninterrupted run does not, and read
  143.9278 uA against 143.9234 uA. At reltol 1e-4 a resume failed on its very
  first step, with "Timestep too small ... cause unrecorded". Progress now
  comes from a trace of one node, which prints each accepted time point and
  leaves the steps alone.
- Without pauses the runner steps exactly as the deck does in batch. On
  `read_split` at tt both gave the same 3265 time points, within 5e-23 s, and
  the saved voltages within 2.4e-13 V. The decks typed out with control-language
  loops print the same figures as the unrolled ones: `macro_sequence` at tt
  (before the charge meter below) gave 0 bit errors, 109.9005 ns, 143.9234 uA
  and 81.329 ns, as the old deck did under signoff, and `read_split` gave the
  figures of the CI run of d492140 at all five corners to the printed digits,
  except the reads-only current at ss_cold (173.11 against 172.8 uA; the old
  deck was not run again there).

The default tolerance stops too often for three restarts. `macro_sequence` at
tt with gear and the default reltol stopped twice with a 2 ns step limit and
four times with 1 ns, where the fourth stop at 2641.3 ns failed the run as it
should. With reltol 5e-4 and 2 ns, sf_cold stops once, at 2711.79 ns (the
instant of the CI runs before), and runs on to 0 bit errors, 109.98 ns from
reset to READY and an 81.70 ns wake.

A restart moves every figure by less than the bound that it is compared
with. At tt each bench was run plain and with two
restarts forced at chosen instants, `macro_sequence` at 201.0 ns (inside the
first wake, when both headers turn on at 200 ns) and 610.95 ns (inside the
first read, with the wordline up and SAE not yet fired), and `read_split` at
201.0 ns and 330.95 ns (inside its first read):

Runs outside CI, tt, extracted column. The plain runs are `signoff sim
signoff/napwell.toml BENCH --corner tt` (a plain run makes no restart, so it
is the same at c414e15 and 154246c); the restarted ones ran `sim/resume.py
--restart-at` at 154246c on the header and netlist of the plain run's folder.

| Bench and figure | Plain | Two restarts forced | Bound of the comparison |
|---|---|---|---|
| `macro_sequence` bit errors | 0 | 0 | equal |
| reset release to READY | 109.9005 ns | 109.9005 ns | 0.1 ns |
| wake after retention, wake after the short pulse | 81.329, 41.277 ns | 81.329, 41.277 ns | 0.1 ns |
| supply current from the meter | 146.5865 uA | 146.7187 uA (+0.09%) | 1% |
| supply current, sampled average | 143.9234 uA | 144.0118 uA (+0.06%) | 1% |
| read and write energy | 4.9222, 2.1139 pJ | 4.9288, 2.1137 pJ | 1% |
| `read_split` least split at SAE | 154.0905 mV | 154.0904 mV | 1 mV |
| SAE timing margin | 35.2266 ps | 35.2265 ps | 0.1 ns |
| lowest high bitline | 728.39 mV | 728.19 mV | 1 mV |
| access time | 1.6131 ns | 1.6131 ns | 0.1 ns |
| reads-only current from the meter | 201.27 uA | 202.36 uA (+0.54%) | 1% |

The largest change is the reads-only current of `read_split`, 0.54%, whose
second restart falls inside the 60 ns window that it integrates; the first
step after a restart is backward Euler, and the supply spike of the read is
integrated on steps that differ from the plain run's. Before the fix of the
next section, when the restart also gave the source-held nodes an initial
condition, the same two restarts read 201.59 uA (+0.16%) and
`macro_sequence` 146.5963 uA (+0.007%).

`tests/test_resume.py` does the same in CI on an inverter chain into a latch
on the kit's devices, with restarts inside an edge and inside the latch's
write, and also checks that a fourth restart fails.

Restarts of every macro bench at the five corners and at 0.9 V at tt. The
CI run of 20f8cc1 ran `macro_sequence`, `read_split` and the model bench at
their corners, `retention` at ff_hot and `wake_from_clamp` at ss_cold; the
other runs are `signoff sim ... --corner C [--at vdd=0.9]` at 154246c, outside
CI, on the same decks.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | tt, 0.9 V |
|---|---|---|---|---|---|---|
| `macro_sequence` | 0 | 0 | 0 | 1, at 2711.791 ns, node `xmacro.array_sleep` | 0 | 0 |
| `read_split` | 0 | 0 | 0 | 0 | 0 | 0 (outside CI) |
| `model_read` in the model bench | 0 | 0 | 0 | 0 | 0 | 0 (outside CI; see below) |
| `retention` | 0 | 1, at 20461.912 ns, node `xmacro.array_sleep` | 0 | 0 | 0 | 0 |
| `wake_from_clamp` | 0 | 0 | 0 | 0 | 0 | 0 |

Every run ended, and every row that it judges is met except the retention
stretch at ff_hot. At 0.9 V the model
bench's transistor read ran to its end, but the model bench then failed by
its own check: at 0.9 V the first read falls outside the 10 ps time marks
that the deck places around the read at 1.2 V, so the model takes no
wordline waveform there. The model bench has no row at 0.9 V, and its marks
stay as they are.

## Restart refused at a node that only a source drives

`retention` at ss_cold, run by `make datasheet-plots` at c414e15, stopped
once at 20.46 us (node `xmacro.array_sleep`), and its second segment then
failed before its first point: "The needed element doesn't exist in the
matrix, but KLU mode cannot create a new element. Please specify an existing
element for .ic", then "doAnalyses: out of memory". The runner gave every
node an initial condition, and one of them, the bench's `hold_control`, is
touched only by its voltage source and by the control input of the VDDA hold
switch. Neither stamps the node's diagonal, and an initial condition without
uic needs that element, which KLU cannot add once the matrix is built. The
runner then failed on the next command without saying why.

Fix: a restart leaves out the nodes that a top-level voltage source holds
against ground, whose level at the restart is the source's own, and a
segment that ngspice aborts without a time-step stop now fails with
ngspice's own warning. The inverter chain of `tests/test_resume.py` now
carries such a node (a switch held open by a source) and the macro decks'
`.option klu`; without the fix its restarted run fails with the message
above. CI runs `retention` at ff_hot only, where it did not stop, so no CI
run met this. At 154246c the same run restarts once and ends, with 8.686 nA
in the window after the mid-run wake (8.69 nA at d492140, before restarts,
with a 10 ns step).

## Supply current from a charge meter

The supply current was the average of `i(vmacro)` over its accepted time
points. A current spike followed by a long step counts far more or less than
it carried, and the average depends on the step limit. On `read_split` at tt
(extracted column) the three reads drew 200.81, 198.47 and 197.17 uA with step
limits of 0.25, 0.5 and 1 ns. The benches now integrate the supply current in
the circuit: a current-controlled current source copies it into a 1 F
capacitor, so the charge delivered is integrated by the simulator's own method
and step. The capacitor starts at 1 V, so that its charge never limits the time
step, and the restart state is printed to 16 digits for the same reason. The
same reads give 201.17, 201.21 and 201.27 uA from the meter. `macro_sequence`
at tt gives 146.59 uA from the meter against 143.92 uA from the sampled
average, and 146.69 against 145.67 uA at a tenfold tighter reltol. The
`supply_current` row and the read and write energies now come from the meter.
The shares by rail are still averages of the sampled header currents, so
`active_sampled_ua` is printed beside them and the always-on share is taken
against it.

## Bench settings

With restarts no setting has to dodge the stop. Each bench was run at its
setting and at a tighter one, at tt unless noted, outside CI on the decks of
this change (extracted column, the rest of the macro schematic). CPU times are
of one run beside up to seven others on the 8 cores.

| Bench, setting | Tighter | Figures, setting and tighter | CPU |
|---|---|---|---|
| `macro_sequence`, gear, reltol 5e-4, 2 ns | reltol 5e-5 | bit errors 0 and 0; reset to READY 109.9005 and 109.8949 ns; wake 81.329 and 81.322 ns; supply current 146.59 and 146.69 uA; read and write energy 4.922 and 4.926, 2.114 and 2.115 pJ | 1189 and 2304 s |
| `read_split`, gear, 1 ns (was 0.25 ns) | 0.5 ns | least split 154.09 and 154.07 mV (154.07 at 0.25 ns); slope 1.819 and 1.818 mV/ps; SAE margin 35.23 and 35.23 ps; lowest high bitline 728.4 and 728.6 mV; access 1.613 and 1.612 ns; reads-only current 201.27 and 201.21 uA | 202 and 214 s (240 at 0.25 ns) |
| `model_read` in the model bench, gear, 1 ns (was 0.25 ns) | 0.5 ns | transistor split 153.85 and 153.85 mV (153.90 at 0.25 ns); split error 1.709 and 1.716 mV; read_fail_sigma 11.758 and 11.758 | 8350 and 8713 Newton iterations (9904 at 0.25 ns) |
| `wake_from_clamp` at ss_cold, gear, 2 ns | 1 ns | wake 82.18 and 82.29 ns; VDDA at the first wordline 1.0831 and 1.0831 V; bit errors 0 and 0 | 283 and 324 s |
| `retention` at ff_hot, gear, 20 ns (was 10 ns) | 10 ns | 0.92617 and 0.92617 uA; array 0.3348, periphery 0.1799, always-on 0.4115 uA in both | 165 and 261 s |

The figure that moved most is the wake time, by 0.11 ns of 82. Settings that
were tried for `macro_sequence` to save time and not kept:

| Setting at tt | Result |
|---|---|
| gear, default reltol, 2 ns | 985 s with two restarts; 1 ns stopped four times |
| gear, reltol 5e-4, trtol 14 | 82676 Newton iterations by 2422 ns, against 54306 for the whole run at trtol 7 |
| gear, reltol 5e-4, itl4 20 or 40 | the same time points and figures as itl4 10, since no point needed 10 iterations |
| trapezoidal, reltol 5e-4, 2 ns | 864 s (795 to 865 s at the other corners), but a supply current of 147.65 uA against 146.62 uA at reltol 5e-5, and three restarts at sf_cold, the most allowed |
| trapezoidal, reltol 2.5e-4, at sf_cold | no stop, 1053 s against 1132 s for gear at reltol 5e-4 |

Gear at reltol 5e-4 and 2 ns stays. It reads the current within 0.1% of its
tighter run and stops at most once a run.

## Where a macro run's time goes

ngspice's own account (`rusage all`, which the runner logs after every
segment) for `macro_sequence` at tt, gear, reltol 5e-4 and 2 ns:

| Item | Value |
|---|---|
| transient analysis | 1230.3 s |
| device evaluation and loading (load time) | 1108.0 s, 90% |
| matrix factor and solve | 51.6 and 11.9 s |
| truncation error | 25.5 s |
| netlist expansion and parsing | 6.6 s |
| accepted and rejected time points | 10237 and 2732 |
| Newton iterations | 54306, 5.3 an accepted point |
| equations | 12509, of which 10851 are the three internal nodes of each of the 3617 devices |

Nearly all the time is the kit's PSP model evaluated for 3617 devices, about
20 ms a Newton iteration, so the solver is no lever. Of 123 accepted points in
a read or write cycle, 47 fall in the nanosecond after the rising edge and 37
in the one after the falling edge. The step limit governs only the rest of
the cycle and the microsecond of retention (523 points), which is why neither
the step limit nor reltol changes the run time by much. The reset phase takes
632 points.

The whole CI run of 20f8cc1 took 212.2 CPU-minutes against 160, of which the
six `macro_sequence` runs took 111.9, the model bench 32.9 and `read_split`
17.3 (README, run-time table). The settings that this change relaxed where
restarts made it safe (`read_split` and `model_read` from 0.25 to 1 ns,
`retention` from 10 to 20 ns) saved less than the runs' spread from the
machine's load: the two CI runs before it, on the same decks, took 207.2 and
220.7 CPU-minutes. Since every macro run's time is Newton iterations at about
20 ms each in the kit's model, 52 CPU-minutes more would need
`macro_sequence` at about 10 minutes a run, and none of the settings above
comes near that while it keeps its figures within 0.1% and its stops within
three. The row `ci_cpu_time` stays open with that figure.

## Wire between the blocks

Only the wordlines, DWL, PRE_N, WEN, SAE and the two rails carried estimated
wire. Every wordline driver waits on two predecoder lines, and those of the
top rows run nearly the array's height, while the dummy row's select line
`dp` reached only its own two gates. The replica therefore tracked the real
path only because the netlist left the real path's wire out. A probe of the
plan's review with 10 fF on each predecoder line and nothing on `dp` gave a
50.8 mV split and an SAE margin of -42 ps at sf_cold.

The macro's floorplan is now written down (README), with every net between
blocks given a length, a layer and a load from the kit's capacitance per um
(`circuits/floorplan.py`, which the netlist scripts read). The dummy
predecoder sits beside the dummy row, so `dp` is drawn out to the length of
the longest predecoder line (53.6 um of Metal2, 9.1 fF, as for p03 and p13).
SAE gained the run along the output latches (19.9 fF in all).

`read_split` before and after, rows 0 and 15, extracted column, rest of the
macro schematic. Before is the CI run of 20f8cc1. "Loads" and "loads and
read end" are `signoff sim signoff/napwell.toml read_split --corner CORNER`
outside CI on this change, the first with the control as it was, the second
with the read's wordline ended at SAE (next section).

| Corner | Least split, before / loads / loads and read end | SAE margin | Lowest high bitline | Access | Reads-only current |
|---|---|---|---|---|---|
| tt | 154.1 / 166.4 / 177.5 mV | 35.2 / 41.6 / 47.3 ps | 728 / 730 / 807 mV | 1.61 / 1.71 / 1.73 ns | 201.3 / 208.6 / 199.5 uA |
| ss_cold | 124.8 / 136.5 / 145.3 mV | 34.5 / 45.6 / 54.0 ps | 710 / 708 / 748 mV | 2.38 / 2.59 / 2.58 ns | 173.6 / 178.8 / 169.5 uA |
| ff_hot | 172.3 / 183.9 / 189.5 mV | 33.5 / 38.0 / 46.0 ps | 786 / 786 / 866 mV | 1.28 / 1.33 / 1.35 ns | 239.4 / 247.7 / 241.1 uA |
| sf_cold | 122.6 / 130.4 / 139.3 mV | 27.4 / 33.7 / 40.8 ps | 692 / 694 / 750 mV | 1.93 / 2.05 / 2.05 ns | 176.5 / 182.8 / 167.1 uA |
| fs_hot | 154.1 / 166.8 / 178.1 mV | 46.4 / 55.2 / 62.7 ps | 651 / 651 / 718 mV | 2.11 / 2.10 / 2.26 ns | 182.3 / 188.3 / 183.2 uA |

With `dp` loaded like the longest line, the replica's decoder waits as long
as row 15's, and the split grew instead of falling. SAE's own run along the
latch row slows its edge, so it crosses half supply later, and the read end
adds the WLEN gate and the hold devices to the node that drives SAE. The
least margin of rows 0 and 15 is now 40.8 ps at sf_cold, above the 25 ps at
which we would re-time, so the chain is unchanged. Rows 0 to 3 wait on
shorter lines than row 15, so their wordlines lead DWL and get more time
(186 against 171 ps from wordline to SAE at sf_cold). `read_split` reads
rows 0, 15 and 0 alone. The middle rows (8 to 14) split less, and no bench
measures their split.

At the crossings that can lose the split (`make crossings` at 74be197, 33.4
CPU-minutes, rows 0 and 15, extracted column with the floorplan's wire and
the read end):

| Crossing | Least split | Slope at SAE | SAE margin | Lowest high bitline | Access | Reads-only current |
|---|---|---|---|---|---|---|
| ss_hot_low | 141.5 mV | 0.99 mV/ps | 52.2 ps | 754 mV | 2.80 ns | 170.1 uA |
| ff_hot_low | 164.9 mV | 1.63 mV/ps | 46.0 ps | 723 mV | 1.85 ns | 188.2 uA |
| sf_cold_high | 175.9 mV | 2.37 mV/ps | 36.3 ps | 889 mV | 1.32 ns | 215.0 uA |
| ss_cold_bcs | 143.7 mV | 1.02 mV/ps | 52.5 ps | 753 mV | 2.54 ns | 168.7 uA |

The least margin of rows 0 and 15 over the corners and crossings is 36.3 ps,
at sf_cold_high.

One net was missed: DWL runs from the dummy row's driver down to the SAE
gate in the control, about 25 um of Metal2 (4.2 fF) that the netlist does
not carry. With that load added (`read_split` at sf_cold outside CI, on a
copy of acb7317), the least split rose from 139.4 to 155.1 mV and the margin
from 40.8 to 53.0 ps, because SAE starts later. The replica then waits on a
wire that the real path does not have, so the chain should be re-timed with
it in; that stays open in `signoff/pending`.

## Reads that end at SAE

The control now ends WLEN once SAE fires on a read. The SAE gate takes a
hold branch (SAE and CLK in series, beside DWL), so SAE stays high until CLK
falls after its wordline has closed, and WLEN's NAND takes the SAE gate's
output as a fourth input. A write never fires SAE, so it keeps its wordline
for the whole high phase. `read_cycle` (a read, a write and a read through
the control, decoder, 16 extracted columns and the latches) checks both
levels 5 ns into the cycle at five corners: the read's wordline is at 0 V and
the write's at the supply, and SAE stays below 9 mV through the write.

The read's wordline closes about 0.5 ns after SAE at tt, and the low bitline
stops near 0.15 V instead of 0 V. That saved less than the review expected.
With separate supplies for each block in `read_cycle` at tt (extracted
column, outside CI), a read draws 3.70 pC with the wordline held to the end
of the phase and 3.47 pC with the early end, and a write 1.23 pC. Of a read's
charge, 2.39 pC goes to the columns, 0.62 pC to the control, 0.23 pC to the
decoder and 0.24 pC to the output latches. On the schematic column, with the
sense amplifier on a supply of its own, the amplifier takes 99 of column 0's
111 fC: its reset of nl, nr, SAO and SAOB after each decision, and the
bitlines that the reset couples back up through the input pair. The bitlines'
own precharge is the other 12 fC.

`macro_sequence` at tt with the loads and the early end gives 148.26 uA
against the 150 uA row, 4.93 pJ a read and 2.19 pJ a write. The row is met,
but not with the 5% margin (142.5 uA) that we set for it. Three attempts:

| Attempt | Run | Result |
|---|---|---|
| Read's wordline ended at SAE (kept) | `macro_sequence` at tt | 148.26 uA, from about 151 uA with the same loads and the wordline held (estimated from `read_cycle`: 0.23 pC less a read) |
| The decoder's falling edges twice as strong, so the wordline closes sooner (predecoder inverter NMOS, NAND2 PMOS, driver NMOS and WLEN's pull-down doubled) | `read_cycle` at tt | the wordline closed 143 ps sooner and the low bitline stopped at 0.31 V, but a read drew 3.65 pC against 3.47 pC; not kept |
| The amplifier without its MOS capacitors on nl and nr, schematic column | `read_cycle` at tt | 0.38 pC less a read, about 4.8 uA less in the sequence, so still about 143.5 uA; it would also move the offset rows and the drawn column, so it was not kept |

Clock-gating the 16 data registers on reads would save a further 1.8 uA or
so (8.85 fC a register and cycle at tt with D held, one register in a bench
of its own), less the gate's own clock. The margin needs the amplifier's
reset charge cut, which is a change of the drawn column and its offset rows,
so it stays open in `signoff/pending`.

## A reset taken in retention

RST_N clears the sequencer at once and is released through two flip-flops.
Pulsed in RETAIN with CLK stopped, and with SLEEP dropped just after the
first rising edge, the state would leave OFF one edge late, and the first
read would come about 102 ns after SLEEP falls at ss_cold. We kept the
synchroniser and made it a rule: after RST_N rises, SLEEP stays high until
the second rising edge of CLK. The wake then takes the same edges as one
from RETAIN. `sequencer_bench` counts the rising edges from SLEEP falling to
READY after a plain retention and after a reset taken in retention by the
rule, and any difference counts as a failure (`late_wakes`). It also runs
SLEEP one edge early and prints that count (5 against 4 at WAKE_CYCLES = 2).
`macro_sequence` now ends with a second retention, a reset pulsed while CLK
is stopped, a wake by the rule and all 16 rows read back, and its wake time
enters `wake_to_read_ns`. In the CI run of 880d26d it wakes at ss_cold in
82.52 ns against 82.53 ns after RETAIN, with 0 bit errors at every corner.
The added sequence took `macro_sequence` at tt from 54306 to 74855 Newton
iterations, and the six runs in CI from 111.9 to 168.8 CPU-minutes (283.5
CPU-minutes in all).

## Retention with CLK running

The 1.5 uA retention row holds with CLK stopped. `make retention-clock` runs
the retention bench with CLK running at 50 MHz through both windows and the
200 ns before each (`benches/retention_clock.sp`, outside CI, on the
netlists of 74be197). At tt the
macro draws 7.33 uA and at ff_hot 9.65 uA, of which 7.33 and 9.14 uA are
always-on: the sequencer's flip-flops and CLK's coupling into the n-wells of
the periphery's input gates, which sit at VDD. The array and the periphery
header draw what they draw with CLK stopped (0.335 and 0.180 uA at ff_hot).
A host that keeps CLK running in retention therefore pays about 7 uA.

## A short bench of the access cycle

The planted fault that stops SAE needed a row on a short bench. `read_cycle`
runs the control, the decoder, the 16 extracted columns and the output
latches through a read, a write and a read from a set state (70 ns, about
45 s of one core at tt), with kit buffers in place of the input registers.
Its row `read_cycle_errors` counts the bits of the two reads, at five
corners. The fault `sae_never_fires` leaves the SAE driver's PMOS on VSS, and
the row reads 16 bit errors at tt and sf_cold (run outside CI on a patched
copy). `sae_from_wlen` needed a new patch against the changed control. With
SAE fired from WLEN, SAE rises before the wordline does and then ends WLEN,
so the wordline is open for only about 0.45 ns and the split at ss_cold is
0.88 mV. The
bench's access measure then had no Q edge to find and voided the run, so
`read_split` measures the access time only when the reads came out right.

## Model timing from the compared row

With the predecoder lines loaded, rows no longer share their wordline's
timing. The model bench took its timing from a read of row 15 and was
compared with a read of row 0, whose shorter lines give it about 20 ps more
to SAE. At sf_cold the model then read 131.2 mV against 160.0 mV (error
28.9 mV, outside CI). Reading rows 14 and 15 instead still left 19.9 mV at
tt with the intervals 2.7 ps apart, because row 15's wordline, at the
array's edge, rises faster than row 14's after its half-supply point (0.869
against 0.844 V 40 ps after it). `benches/model_read.sp` now reads row 15
three times, takes the timing from the second read and compares the model
with the third. Outside CI the error is then 2.78 mV at tt and 2.46 mV at
sf_cold (`signoff sim signoff/napwell.toml model --corner CORNER`).
`model/checks.py` moved its probe cell to row 15 to match.

## Output latch isolated from the sense outputs

After a wake, SAO and SAOB come from the switched-off VDDP and float in
retention (about 0.29 V at tt), and they drove the output latch's input
inverters on VDD, whose pull-downs then conducted. The latch's comment said
that they fall to VSS. Each input inverter is now a NOR with WL_CLAMP: while
the wordlines are clamped its output is held low and its PMOS stack is cut
at VDD, and the set and reset stacks lose the WL_CLAMP inverter that they
no longer need. The NOR's PMOS are 0.3 um each. At 0.6 um a latch drew
7.35 nA at ff_hot against 5.28 nA before (SAO and SAOB at 0 V), at 0.3 um
5.11 nA (one latch on its own, `.op` at each level from 0 to 0.6 V). The
old latch drew 913 nA at ff_hot and 28 nA at tt with its inputs at 0.3 V,
the new one 4.7 and 0.06 nA.

`retention` outside CI with the new latch (`signoff sim signoff/napwell.toml
retention --corner CORNER`, extracted column), against the CI run of 880d26d
at ff_hot and `make datasheet-plots` at 154246c elsewhere:

| Corner | Total, before and after | Always-on, before and after | Restarts after |
|---|---|---|---|
| tt | 49.2, 12.4 nA | 44.2, 7.4 nA | 0 |
| ss_cold | 8.69, 0.73 nA | 8.62, 0.67 nA | 0 (1 before) |
| ff_hot | 926.3, 923.6 nA | 411.5, 408.9 nA | 0 |
| sf_cold | 2.78, 2.32 nA | 2.39, 1.93 nA | 0 |
| fs_hot | 166, 126.8 nA | 89.9, 51.1 nA | 0 |

The macro with the new latch, `macro_sequence` outside CI at the five corners
and at 0.9 V (tt), made no restart and read 0 bit errors everywhere. The
supply current at tt went from 148.26 to 148.13 uA, the wake at ss_cold from
82.53 to 82.56 ns, and `wake_from_clamp` at ss_cold gave 82.57 ns and 0 bit
errors. The nominal offset at ff_hot, where the latch loads SAO and SAOB,
went from 3.80 to 3.76 mV. In the CI run of b3e5b24 the offset sigma at tt
went from 6.77 to 6.75 mV, and the model bench's noise estimate for the
amplifier, which takes the latch as its load, fell from 0.393 to 0.189 mV
at tt and from 0.367 to 0.214 mV at sf_cold (model bench at 74be197 outside
CI, against the CI run of b3e5b24). We have not traced why.

At ff_hot the change is small. The old latch's share there fits SAO and SAOB
near VSS (16 latches at 5.3 nA each), which the hot junctions pull them to,
so the miss of the stretch lies elsewhere (next section).

## Retention budget

The stretch row is 0.5 uA at ff_hot, and this project's own goal is 20 nA at
tt, below the whole leakage of the kit's 2048-bit macro. At tt the isolated
latch brings the macro to 12.4 nA, so the goal at tt is met. At ff_hot the
shares, with the always-on share split by benches of each part alone
(outside CI, ff_hot, 1.32 V, 85 C):

| Share at ff_hot | Now | Target | Lever |
|---|---|---|---|
| Array, header and clamp (VDDA at 1.034 V) | 335 nA | 150 nA | a deeper clamp (hold SNM is 273.5 mV at fs_hot against the 80 mV row), or the array's VSS raised in retention, which needs a VSS of its own in the drawn column |
| Periphery header, 48 um at minimum length | 180 nA | 40 nA | two devices in series, each wider, for the stack effect; or a smaller peak from a precharge in steps |
| Sequencer, the synthesised netlist alone, CLK low | 262 nA | 200 nA | fewer or smaller cells; the kit's cells leak this much at ff, 85 C |
| 16 output latches (5.1 nA each) | 82 nA | 60 nA | smaller keeper and output driver |
| Rest of the always-on share (the header drivers, the access gate, junctions) | 65 nA | 50 nA | |
| Total | 924 nA | 500 nA | |

The always-on share alone is 409 nA, so the stretch needs the array and
the periphery header cut to about a third of their leakage together. The
header and the array's rail change the retention switch and the column that
every macro bench holds, and are not built yet, so `retention_current_stretch`
stays open.
