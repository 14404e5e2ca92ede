#!/usr/bin/env python3
"""Types out circuits/napwell_row_decoder.spice."""
from pathlib import Path

from floorplan import HIGH_LINES, LOW_LINES, load_ff

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# Wordline wire from the driver to the first column. The run across the
# columns is drawn and comes from their extraction.
WIRE_FF = load_ff("WL0..WL15, DWL")


def device(name, drain, gate, source, bulk, model, width):
    return f"x{name} {drain} {gate} {source} {bulk} {model} w={width}u l=0.13u ng=1"


def inverter(name, out, inp, wp=0.6, wn=0.3):
    return [device(f"{name}_p", out, inp, "VDDP", "VNW", PMOS, wp),
            device(f"{name}_n", out, inp, "VSS", "VSS", NMOS, wn)]


def nand(name, out, inputs, wp=0.6, wn=0.6):
    lines = [device(f"{name}_p{k}", out, inp, "VDDP", "VNW", PMOS, wp) for k, inp in enumerate(inputs)]
    node = out
    for k, inp in enumerate(inputs):
        below = "VSS" if k == len(inputs) - 1 else f"{name}_s{k}"
        lines.append(device(f"{name}_n{k}", node, inp, below, "VSS", NMOS, wn))
        node = below
    return lines


wordlines = " ".join(f"WL{row}" for row in range(16))
lines = [
    "* Napwell row decoder: 2-to-4 predecoders gated by WLEN, NAND wordline drivers, clamps",
    "* Typed out by circuits/make_row_decoder.py; edit the script, not this file.",
    f".subckt napwell_row_decoder A0 A1 A2 A3 WLEN WL_CLAMP {wordlines} DWL VDDP VNW VSS",
    "",
    "* address complements",
]
for bit in range(4):
    lines += inverter(f"abar{bit}", f"ab{bit}", f"A{bit}")

for group, (low, high) in enumerate([(0, 1), (2, 3)]):
    lines += ["", f"* predecoder of A{high}:A{low}"]
    for code in range(4):
        first = f"A{low}" if code & 1 else f"ab{low}"
        second = f"A{high}" if code & 2 else f"ab{high}"
        lines += nand(f"pre{group}{code}", f"pn{group}{code}", [first, second, "WLEN"], wp=0.6, wn=0.9)
        lines += inverter(f"prei{group}{code}", f"p{group}{code}", f"pn{group}{code}", wp=1.2, wn=0.6)

lines += ["", "* wordline drivers, 32 access gates and the wire on each"]
for row in range(16):
    lines += nand(f"wln{row}", f"wlb{row}", [f"p0{row % 4}", f"p1{row // 4}"])
    lines += inverter(f"wld{row}", f"WL{row}", f"wlb{row}", wp=2.0, wn=1.0)

lines += [
    "",
    "* dummy row for the SAE timing",
    "* It is selected on every access and built like a real row, with the same",
    "* predecoder, fanout, driver, clamp and wire, so DWL rises with the open",
    "* wordline at every corner. Its gate load sits in the columns. The dummy",
    "* predecoder sits beside the dummy row, so its line is drawn out to the",
    "* length of the longest predecoder line, whose delay every real row waits on.",
]
lines += nand("dpre", "dpn", ["VDDP", "VDDP", "WLEN"], wp=0.6, wn=0.9)
lines += inverter("dprei", "dp", "dpn", wp=1.2, wn=0.6)
lines += nand("dwln", "dwlb", ["dp", "dp"])
lines += nand("dfan", "dfan_out", ["dp", "dp"])
lines += inverter("dwld", "DWL", "dwlb", wp=2.0, wn=1.0)

lines += ["", "* wordline clamps, on VDD levels while the periphery is unpowered"]
lines += [device(f"clamp{row}", f"WL{row}", "WL_CLAMP", "VSS", "VSS", NMOS, 0.5) for row in range(16)]
lines.append(device("dclamp", "DWL", "WL_CLAMP", "VSS", "VSS", NMOS, 0.5))

lines += ["", "* predecoder lines up the decoder"]
lines += [f"xwire_{line} {line} VSS cparasitic c={load_ff(line)}f" for line in list(LOW_LINES) + list(HIGH_LINES)]
lines.append(f"xwire_dp dp VSS cparasitic c={load_ff('dp')}f")

lines += ["", "* wordline wire to the first column"]
lines += [f"xwire{row} WL{row} VSS cparasitic c={WIRE_FF}f" for row in range(16)]
lines.append(f"xwire_dummy DWL VSS cparasitic c={WIRE_FF}f")
lines += [".ends napwell_row_decoder", ""]

Path(__file__).with_name("napwell_row_decoder.spice").write_text("\n".join(lines))
