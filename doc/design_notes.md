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
