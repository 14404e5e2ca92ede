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
give it. The circuit is unchanged.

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

## Bitline split far above its target

The SAE chain was to give about 120 mV of split at ss, 1.08 V, -40 C. A
16-cell bitline carries only about 20 fF of its own plus the sense
amplifier's input gate, and the cell discharges it at about 1.5 V/ns there, so
120 mV comes about 0.1 ns after the wordline rises, less than one gate delay
after WLEN reaches the decoder. The chain as drawn fires about 0.8 ns after the
wordline and sees 985 mV at ss_cold. The row's 90 mV holds with a wide margin,
and we keep the chain until the extracted column and the model give the
bitline's real load. When SAE fires, the input pair's gate capacitance also
pulls the high bitline down by about 0.4 V, which the precharge restores in the
low phase.

## Supply ramp at sf and ss, -40 C

In the first CI run the macro bench stopped with "timestep too small" 54 ns
into the supply ramp at sf_cold (and at 0.9 V at tt). At -40 C the standard
cells do not switch until the ramp passes about 0.58 V, so the sequencer's
flip-flops sit undecided with their outputs near mid-rail and then tip over
together. With reltol at 1e-4 the step control gets through (checked to 150 ns
at sf_cold), so the macro benches set it in their decks. Their run time about
doubles.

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
