#!/usr/bin/env python3
"""Estimated wire of every net between the macro's blocks, from its floorplan.

make_row_decoder.py and make_sram.py read the loads from here, and running
this script prints the README's table.
"""

# Capacitance of a minimum-width line to everything around it, in fF/um, as
# the kit's OpenROAD platform gives it (setRC, Metal2 to Metal4)
FF_PER_UM = {"Metal2": 0.1691, "Metal3": 0.1828, "Metal4": 0.1665}

# Floorplan, in um, origin at the bottom left corner of the first column's
# register. From the bottom: data registers, output latches, the columns'
# periphery, the dummy row, rows 0 to 15. Left of the columns: the
# sequencer, switch and control registers, then the control, then the
# predecoders, with the wordline drivers beside the rows.
COLUMNS_WIDTH = 85.84
REGISTER_ROW = (0.0, 10.0)
COLUMN_PERIPHERY = (18.0, 49.5)
ROW_PITCH = 2.67
DUMMY_ROW_BOTTOM = COLUMN_PERIPHERY[1]
PREDECODER_OUTPUT_Y = 43.0
DRIVER_TAP = 3.0


def row_center(row):
    return DUMMY_ROW_BOTTOM + ROW_PITCH * (row + 1) + ROW_PITCH / 2


def predecoder_line(last_row):
    """From the predecoder outputs up the decoder's channel to the last row that the line feeds."""
    return row_center(last_row) - PREDECODER_OUTPUT_Y + DRIVER_TAP


# A0:A1 lines feed every fourth row, up to row 12 + k; A2:A3 lines feed a
# group of four rows, up to row 4k + 3.
LOW_LINES = {f"p0{k}": predecoder_line(12 + k) for k in range(4)}
HIGH_LINES = {f"p1{k}": predecoder_line(4 * k + 3) for k in range(4)}
LONGEST_LINE = max(list(LOW_LINES.values()) + list(HIGH_LINES.values()))

# name: (layer, length in um, route)
NETS = {}
for line, length in {**LOW_LINES, **HIGH_LINES}.items():
    NETS[line] = ("Metal2", length, "predecoder up the decoder's channel to the last row it feeds")
NETS["dp"] = ("Metal2", LONGEST_LINE,
              "dummy predecoder to the dummy row, drawn out to the longest predecoder line's length")
NETS["WL0..WL15, DWL"] = ("Metal3", 5.5, "driver to the first column; across the columns drawn")
NETS["WLEN"] = ("Metal2", 35.0, "control up to the nine predecoders")
NETS["address0..address3"] = ("Metal2", 30.0, "register beside the sequencer to the predecoders")
NETS["access, write"] = ("Metal2", 15.0, "register to the control")
NETS["data0..data15"] = ("Metal2", 13.0, "register under its column, past the latch, to the write driver")
NETS["SAO, SAOB"] = ("Metal2", 6.0, "sense amplifier to the latch under its column")
NETS["Q0..Q15"] = ("Metal2", 12.0, "latch down past the register row to the bottom edge")
NETS["PRE_N, WEN"] = ("Metal3", 12.0, "control to the first column; across the columns drawn")
NETS["SAE"] = ("Metal3", 12.0 + 11.0 + COLUMNS_WIDTH,
               "control to the first column, and down to and along the latch row")
NETS["WL_CLAMP"] = ("Metal2", 12.0 + (row_center(15) - REGISTER_ROW[1]) + COLUMNS_WIDTH,
                    "sequencer up the driver column to row 15, and along the latch row")
NETS["PRE_FORCE"] = ("Metal2", 18.0, "sequencer to the control")
NETS["ARRAY_SLEEP, PERIPH_SLEEP"] = ("Metal2", 10.0, "sequencer to the retention switch")
NETS["READY"] = ("Metal2", 15.0, "sequencer to the access gate and the pin")
NETS["CLK"] = ("Metal2", 40.0 + COLUMNS_WIDTH,
               "pin to the sequencer, control and control registers, and along the register row")
NETS["A0..A3, CE, WE"] = ("Metal2", 8.0, "pin to its register")
NETS["D0..D15"] = ("Metal2", 5.0, "pin to its register")


def load_ff(net):
    layer, length, _ = NETS[net]
    return round(FF_PER_UM[layer] * length, 1)


def table():
    lines = ["| Net | Route | Layer | Length | Load |", "|---|---|---|---|---|"]
    for net, (layer, length, route) in NETS.items():
        lines.append(f"| {net} | {route} | {layer} | {length:.1f} um | {load_ff(net):.1f} fF |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table())
