#!/usr/bin/env python3
"""Napwell column layout on the kit's device cells, written to build/layout/napwell_column.gds."""
import os
import sys
from pathlib import Path

PYCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROWS = 16
OUT = Path("build/layout/napwell_column.gds")

layout = db.Layout()
layout.dbu = 0.001
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "metal1_label": (8, 25), "metal2_label": (10, 25), "metal3_label": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(cell, kind, x, y, mirror_x=False, mirror_y=False, **params):
    """Places a kit PCell; mirror_x maps x to -x, mirror_y maps y to -y, before the shift."""
    values = {key: str(value) for key, value in params.items()}
    pcell = layout.create_cell(kind, "SG13_dev", values)
    if mirror_x and mirror_y:
        trans = db.DTrans(db.DTrans.R180, db.DVector(x, y))
    elif mirror_x:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x, y))
    elif mirror_y:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y))
    else:
        trans = db.DTrans(db.DVector(x, y))
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))


def contact(cell, x, y):
    rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def poly_contact(cell, x, y):
    """Poly pad, contact and a Metal1 pad with end caps above and below."""
    rect(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y)
    rect(cell, "metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def via1(cell, x, y, across=False):
    """Via1 with Metal1 and Metal2 pads; across lays the Metal1 pad along x."""
    half_x, half_y = (0.185, 0.125) if across else (0.125, 0.185)
    rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "metal1", x - half_x, y - half_y, x + half_x, y + half_y)
    rect(cell, "metal2", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "metal2", x - 0.10, y - 0.145, x + 0.10, y + 0.145)
    rect(cell, "metal3", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def label(cell, metal, text, x, y):
    cell.shapes(layer[metal + "_label"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# Bitcell
# Local frame: the cell spans y -0.62 to 2.05 between the two lines that its
# neighbours mirror about, WL below and the VDDA rail on top. The QB half is
# the Q half mirrored about x = 0.66, where both halves share the VSS and
# VDDA contacts.
CELL_BOTTOM = -0.62
CELL_TOP = 2.05
CELL_HEIGHT = CELL_TOP - CELL_BOTTOM
MIRROR = 0.66
BL_X = -0.42
BLB_X = 2 * MIRROR - BL_X
VSS_X = MIRROR
WL_Y = -0.35
NWELL_BOTTOM = 1.13


def mirrored(x):
    return 2 * MIRROR - x


bitcell = layout.create_cell("napwell_bitcell")

# access, pull-down and pull-up devices
# The access device's inner contact lands on the pull-down's drain contact,
# so the two share one diffusion and one contact.
for flip, shift in ((False, 0.0), (True, 2 * MIRROR)):
    sign = -1 if flip else 1
    device(bitcell, "nmos", shift + sign * -0.57, 0.05, flip, w="0.2u", l="0.13u", ng="1")
    device(bitcell, "nmos", shift, 0.0, flip, w="0.4u", l="0.13u", ng="1")
    device(bitcell, "pmos", shift + sign * -0.06, 1.44, flip, w="0.15u", l="0.13u", ng="1")

# inverter gates, joined between the nmos and pmos
# The pmos gate sits 30 nm left of the nmos gate, so the joint steps where
# it is far from both diffusions.
rect(bitcell, "poly", 0.34, 0.50, 0.47, 1.20)
rect(bitcell, "poly", 0.31, 0.80, 0.44, 1.40)
rect(bitcell, "poly", mirrored(0.47), 0.50, mirrored(0.34), 1.20)
rect(bitcell, "poly", mirrored(0.44), 0.80, mirrored(0.31), 1.40)
rect(bitcell, "psd", -0.24, 1.215, mirrored(-0.24), CELL_TOP)

# storage nodes
rect(bitcell, "metal1", -0.02, 0.20, 0.14, 1.60)
rect(bitcell, "metal1", mirrored(0.14), 0.20, mirrored(-0.02), 1.60)

# cross-coupling
# Q reaches the QB inverter's gate on the upper strap, QB the Q inverter's
# gate on the lower one, so each strap crosses the other inverter's gate in
# poly and the two never meet.
poly_contact(bitcell, 0.41, 0.71)
rect(bitcell, "metal1", 0.33, 0.58, mirrored(-0.02), 0.84)
poly_contact(bitcell, mirrored(0.41), 1.15)
rect(bitcell, "metal1", -0.02, 1.02, mirrored(0.33), 1.28)

# bitlines and VSS on Metal2, the full cell height
via1(bitcell, BL_X, 0.20)
via1(bitcell, BLB_X, 0.20)
via1(bitcell, VSS_X, 0.20)
for x in (BL_X, BLB_X):
    rect(bitcell, "metal2", x - 0.11, CELL_BOTTOM, x + 0.11, CELL_TOP)
rect(bitcell, "metal2", VSS_X - 0.10, CELL_BOTTOM, VSS_X + 0.10, CELL_TOP)

# VDDA, to the rail on the cell's top edge
rect(bitcell, "metal1", 0.58, 1.46, 0.74, 1.95)

# wordline, from each access gate to Metal3
for x, gate in ((0.0, -0.135), (mirrored(0.0), mirrored(-0.135))):
    rect(bitcell, "poly", gate - 0.065, WL_Y - 0.05, gate + 0.065, 0.0)
    poly_contact(bitcell, x, WL_Y)
    via1(bitcell, x, WL_Y, across=True)
    via2(bitcell, x, WL_Y)

    # pads grown to the least Metal1 and Metal2 areas
    rect(bitcell, "metal1", x - 0.155, WL_Y - 0.15, x + 0.155, WL_Y + 0.15)
    rect(bitcell, "metal2", x - 0.10, WL_Y - 0.15, x + 0.10, 0.22)


# Column frame
# The array's left edge is the column's; the periphery below sets the width.
COLUMN_LEFT = -0.75
COLUMN_RIGHT = 3.95
PAIR = 2 * CELL_HEIGHT
VDDA_X = 2.31
TIE_VSS_X = 3.61
NTAP_X = 2.55
PTAP_X = 2.61

column = layout.create_cell("napwell_column")


def row_frame(row):
    """Places row r's cell: even rows upright, odd rows mirrored about their shared VDDA rail."""
    pair = row // 2
    if row % 2 == 0:
        return db.DTrans(db.DVector(0, pair * PAIR - CELL_BOTTOM)), 1, pair * PAIR - CELL_BOTTOM
    origin = pair * PAIR + CELL_HEIGHT + CELL_TOP
    return db.DTrans(db.DTrans.M0, db.DVector(0, origin)), -1, origin


# cells and wordlines
for row in range(ROWS):
    trans, sign, origin = row_frame(row)
    column.insert(db.DCellInstArray(bitcell.cell_index(), trans))
    y = origin + sign * WL_Y
    rect(column, "metal3", COLUMN_LEFT, y - 0.10, COLUMN_RIGHT, y + 0.10)
    label(column, "metal3", f"WL{row}", COLUMN_LEFT + 0.2, y)

# VDDA rails and their n-wells, one for each pair of rows
for pair in range(ROWS // 2):
    y = pair * PAIR + CELL_HEIGHT
    rect(column, "metal1", COLUMN_LEFT, y - 0.15, COLUMN_RIGHT, y + 0.15)
    rect(column, "nwell", -0.45, y - (CELL_TOP - NWELL_BOTTOM), 3.80, y + (CELL_TOP - NWELL_BOTTOM))
    device(column, "ntap1", NTAP_X, y - 0.5, w="1u", l="1u")
    via1(column, VDDA_X, y)

# substrate ties on the wordline side of each pair
for pair in range(ROWS // 2 + 1):
    y = pair * PAIR
    device(column, "ptap1", PTAP_X, y - 0.39)
    rect(column, "metal1", PTAP_X + 0.14, y - 0.15, TIE_VSS_X + 0.105, y + 0.15)
    via1(column, TIE_VSS_X, y)

# VDDA and VSS down the tie side
# The cells' VSS line joins the tie side on Metal3 above and below the array,
# where no wordline runs.
top = ROWS // 2 * PAIR
for y in (-0.3, top + 0.3):
    via2(column, VSS_X, y)
    via2(column, TIE_VSS_X, y)
    rect(column, "metal3", VSS_X - 0.145, y - 0.10, TIE_VSS_X + 0.145, y + 0.10)
    rect(column, "metal2", VSS_X - 0.10, y - 0.3, VSS_X + 0.10, y + 0.3)
rect(column, "metal2", VDDA_X - 0.11, 0, VDDA_X + 0.11, top)
rect(column, "metal2", TIE_VSS_X - 0.11, -0.5, TIE_VSS_X + 0.11, top + 0.5)
label(column, "metal2", "VDDA", VDDA_X, top - 0.5)
label(column, "metal2", "VSS", TIE_VSS_X, top)
label(column, "metal2", "BL", BL_X, top - 0.2)
label(column, "metal2", "BLB", BLB_X, top - 0.2)


# Dummy row
# Two access devices under DWL, drawn as a row's pair with the same gate
# contacts and the same Metal3 run, so DWL carries a wordline's load. One has
# both ends at VSS, the other both at VDDP.
DUMMY_Y = -2.0
PERIPHERY_TOP = -3.0
VDDP_X = VDDA_X

device(column, "nmos", -0.57, DUMMY_Y + 0.05, w="0.2u", l="0.13u", ng="1")
device(column, "nmos", mirrored(-0.57), DUMMY_Y + 0.05, True, w="0.2u", l="0.13u", ng="1")
for x, gate in ((0.0, -0.135), (mirrored(0.0), mirrored(-0.135))):
    rect(column, "poly", gate - 0.065, DUMMY_Y + WL_Y - 0.05, gate + 0.065, DUMMY_Y)
    poly_contact(column, x, DUMMY_Y + WL_Y)
    via1(column, x, DUMMY_Y + WL_Y, across=True)
    via2(column, x, DUMMY_Y + WL_Y)
    rect(column, "metal1", x - 0.155, DUMMY_Y + WL_Y - 0.15, x + 0.155, DUMMY_Y + WL_Y + 0.15)
    rect(column, "metal2", x - 0.10, DUMMY_Y + WL_Y - 0.15, x + 0.10, DUMMY_Y + 0.22)
rect(column, "metal3", COLUMN_LEFT, DUMMY_Y + WL_Y - 0.10, COLUMN_RIGHT, DUMMY_Y + WL_Y + 0.10)
label(column, "metal3", "DWL", COLUMN_LEFT + 0.2, DUMMY_Y + WL_Y)

# dummy ends, to VSS and to VDDP
rect(column, "metal1", -0.50, DUMMY_Y + 0.12, VSS_X, DUMMY_Y + 0.28)
via1(column, VSS_X, DUMMY_Y + 0.20)
rect(column, "metal1", mirrored(0.23), DUMMY_Y + 0.12, VDDP_X, DUMMY_Y + 0.28)
via1(column, VDDP_X, DUMMY_Y + 0.20)
rect(column, "metal2", VDDP_X - 0.11, PERIPHERY_TOP, VDDP_X + 0.11, DUMMY_Y + 0.40)
label(column, "metal2", "VDDP", VDDP_X, PERIPHERY_TOP + 0.3)

# bitlines and VSS down to the periphery
for x in (BL_X, BLB_X):
    rect(column, "metal2", x - 0.11, PERIPHERY_TOP, x + 0.11, 0)
rect(column, "metal2", VSS_X - 0.10, PERIPHERY_TOP, VSS_X + 0.10, 0)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
