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
TILE_OUT = Path("build/layout/napwell_tile.gds")
TILE_COLUMNS = 3

layout = db.Layout()
layout.dbu = 0.001
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0),
    "metal1_label": (8, 25), "metal2_label": (10, 25), "metal3_label": (30, 25), "metal4_label": (50, 25),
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


def via3(cell, x, y):
    rect(cell, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    rect(cell, "metal4", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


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


def access_pair(cell, y):
    """Both access devices of a row and their wordline stacks to Metal3, the row's nmos at y."""
    device(cell, "nmos", -0.57, y + 0.05, w="0.2u", l="0.13u", ng="1")
    device(cell, "nmos", mirrored(-0.57), y + 0.05, True, w="0.2u", l="0.13u", ng="1")
    for x, gate in ((0.0, -0.135), (mirrored(0.0), mirrored(-0.135))):
        rect(cell, "poly", gate - 0.065, y + WL_Y - 0.05, gate + 0.065, y)
        poly_contact(cell, x, y + WL_Y)
        via1(cell, x, y + WL_Y, across=True)
        via2(cell, x, y + WL_Y)

        # pads grown to the least Metal1 and Metal2 areas
        rect(cell, "metal1", x - 0.155, y + WL_Y - 0.15, x + 0.155, y + WL_Y + 0.15)
        rect(cell, "metal2", x - 0.10, y + WL_Y - 0.15, x + 0.10, y + 0.22)


bitcell = layout.create_cell("napwell_bitcell")

# access devices and wordline
# The access device's inner contact lands on the pull-down's drain contact,
# so the two share one diffusion and one contact.
access_pair(bitcell, 0.0)

# pull-down and pull-up devices
for flip, shift in ((False, 0.0), (True, 2 * MIRROR)):
    sign = -1 if flip else 1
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


# Column frame
# The array's left edge is the column's; the periphery below sets the width,
# and it takes the array's bitline, VSS and VDDP positions.
COLUMN_LEFT = -0.75
COLUMN_RIGHT = 4.57
PITCH = COLUMN_RIGHT - COLUMN_LEFT
PAIR = 2 * CELL_HEIGHT
VDDA_X = 3.3
TIE_VSS_X = 4.0
NTAP_X = 2.85
PTAP_X = 2.95

# Bitline shields
# BL's shield lies exactly where the left neighbour's tie-side VSS line lands,
# so a column between neighbours and one at the array's edge see the same
# Metal2 beside BL. BLB's shield is its mirror image about the cell.
BL_SHIELD_X = TIE_VSS_X - PITCH
BLB_SHIELD_X = 2 * MIRROR - BL_SHIELD_X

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
    rect(column, "nwell", COLUMN_LEFT, y - (CELL_TOP - NWELL_BOTTOM), COLUMN_RIGHT, y + (CELL_TOP - NWELL_BOTTOM))
    device(column, "ntap1", NTAP_X, y - 0.5, w="1u", l="1u")
    via1(column, VDDA_X, y)
    via2(column, VDDA_X, y)
    rect(column, "metal2", VDDA_X - 0.10, y - 0.36, VDDA_X + 0.10, y + 0.36)
    via3(column, VDDA_X, y)

# substrate ties on the wordline side of each pair
for pair in range(ROWS // 2 + 1):
    y = pair * PAIR
    device(column, "ptap1", PTAP_X, y - 0.39)
    rect(column, "metal1", PTAP_X + 0.14, y - 0.15, TIE_VSS_X + 0.105, y + 0.15)
    via1(column, TIE_VSS_X, y)

# VSS and VDDA down the tie side
# VDDA joins its rails on Metal4, since a Metal2 line beside BLB unbalanced
# the bitlines by 4.5 fF.
# The cells' VSS line and both shields join the tie side on Metal3 above and
# below the array, where no wordline runs. The straps cross BL and BLB alike.
top = ROWS // 2 * PAIR
for y in (-0.3, top + 0.3):
    for x in (BL_SHIELD_X, VSS_X, BLB_SHIELD_X, TIE_VSS_X):
        via2(column, x, y)
    rect(column, "metal3", BL_SHIELD_X - 0.145, y - 0.10, TIE_VSS_X + 0.145, y + 0.10)
    rect(column, "metal2", VSS_X - 0.10, y - 0.3, VSS_X + 0.10, y + 0.3)
rect(column, "metal4", VDDA_X - 0.11, CELL_HEIGHT - 0.5, VDDA_X + 0.11, top - CELL_HEIGHT + 0.5)
for x in (BL_SHIELD_X, BLB_SHIELD_X, TIE_VSS_X):
    rect(column, "metal2", x - 0.11, -0.5, x + 0.11, top + 0.5)
label(column, "metal4", "VDDA", VDDA_X, top - CELL_HEIGHT)
label(column, "metal2", "VSS", TIE_VSS_X, top)
label(column, "metal2", "BL", BL_X, top - 0.2)
label(column, "metal2", "BLB", BLB_X, top - 0.2)


# Dummy row
# Two access devices under DWL, drawn as a row's pair with the same gate
# contacts and the same Metal3 run, so DWL carries a wordline's load. One has
# both ends at VSS, the other both at VDDP.
DUMMY_Y = -2.0
PERIPHERY_TOP = -3.0
VDDP_X = 2.31

access_pair(column, DUMMY_Y)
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



# Periphery frame
# The top edge is y = 0, where the array's Metal2 lines end. The sense
# amplifier and everything on the bitlines is drawn mirror-symmetric about
# SENSE_AXIS, with BL on the left and BLB on the right.
PERIPHERY_BOTTOM = -30.6
SENSE_AXIS = 1.6

# vertical Metal2 tracks, left-hand ones of each mirrored pair
BL_TRACK = 0.52
NL_TRACK = 0.1
SAOB_TRACK = 1.1
LANDING = 0.6
EDGE_TRACK = -0.32
VSS_TRACK = 3.52
VDDP_TRACK = 3.94
D_TRACK = 4.36


def reflected(x):
    return 2 * SENSE_AXIS - x


def pair(cell, name, x1, y1, x2, y2):
    """A rectangle and its mirror image about the sense axis."""
    rect(cell, name, x1, y1, x2, y2)
    rect(cell, name, reflected(x1), y1, reflected(x2), y2)


def swap(cell, y, right_line, left_line):
    """Crosses two nets over the axis, left landing to right line and right landing to left line.

    Both jumpers span the same width, so each passes the same rows and lines.
    """
    start, end = min(LANDING, left_line) - 0.145, max(reflected(LANDING), right_line) + 0.145
    for x in (LANDING, reflected(LANDING)):
        via1(cell, x, y, across=True)
        rect(cell, "metal2", x - 0.19, y - 0.37, x + 0.19, y + 0.37)
    for x, line, jump in ((LANDING, right_line, y - 0.225), (reflected(LANDING), left_line, y + 0.225)):
        via2(cell, x, jump)
        via2(cell, line, jump)
        rect(cell, "metal3", start, jump - 0.1, end, jump + 0.1)


def gates_to_tracks(cell, row_top, poly_span, poly_height, contact_x, track, gate_y):
    """Gate poly above a row, contacted and taken to a Metal2 track, with its mirror image."""
    pair(cell, "poly", poly_span[0], row_top, poly_span[1], row_top + poly_height)
    for x in (contact_x, reflected(contact_x)):
        poly_contact(cell, x, gate_y)
    for x in (track, reflected(track)):
        via1(cell, x, gate_y, across=True)
    pair(cell, "metal1", min(track, contact_x), gate_y - 0.13, max(track, contact_x), gate_y + 0.13)


def draw_periphery(cell):
    left, right = COLUMN_LEFT, COLUMN_RIGHT

    # Entry from the array
    # The array's substrate tie, its Metal3 VSS strap and the ends of its VSS
    # lines reach 0.6 um below y = 0. Only the entering lines and VSS are drawn
    # there, and the VSS track takes its via 0.32 um left of the array's tie via.
    # BL and BLB then each step 0.94 um right on Metal3, so both bitlines carry
    # the same extra wire and end up symmetric about the sense axis.
    jog_y = -1.35
    rect(cell, "metal2", BL_X - 0.11, 0, BL_X + 0.11, jog_y)
    rect(cell, "metal2", BLB_X - 0.11, 0, BLB_X + 0.11, jog_y)
    for entry, track in ((BL_X, BL_TRACK), (BLB_X, reflected(BL_TRACK))):
        via2(cell, entry, jog_y)
        via2(cell, track, jog_y)
        rect(cell, "metal3", entry - 0.145, jog_y - 0.1, track + 0.145, jog_y + 0.1)
    label(cell, "metal2", "BL", BL_X, -0.1)
    label(cell, "metal2", "BLB", BLB_X, -0.1)

    # VSS and VDDP rails on Metal1
    rect(cell, "metal2", VSS_X - 0.10, 0, VSS_X + 0.10, -0.445)
    rect(cell, "metal2", 0.45, -0.15, 0.95, -0.445)
    via1(cell, VSS_X, -0.3)
    rect(cell, "metal1", left, -0.45, right, -0.15)
    via1(cell, 3.2, -0.3)
    rect(cell, "metal2", 3.1, -0.445, VSS_TRACK + 0.10, -0.155)
    label(cell, "metal1", "VSS", left + 0.2, -0.3)
    rect(cell, "metal2", VDDP_X - 0.11, 0, VDDP_X + 0.11, -0.995)
    via1(cell, VDDP_X, -0.85)
    rect(cell, "metal1", left, -1.0, right, -0.7)
    via1(cell, VDDP_TRACK, -0.85, across=True)
    label(cell, "metal1", "VDDP", left + 0.2, -0.85)

    # Precharge and equalizer
    rect(cell, "nwell", left, -0.89, right, -4.18)
    device(cell, "pmos", -0.14, -2.2, w="1u", l="0.13u", ng="1")
    device(cell, "pmos", reflected(-0.14), -2.2, mirror_x=True, w="1u", l="0.13u", ng="1")
    device(cell, "pmos", SENSE_AXIS - 0.405, -1.95, w="0.5u", l="0.13u", ng="1")
    rect(cell, "psd", -0.32, -2.5, reflected(-0.32), -0.9)
    for x in (BL_TRACK, reflected(BL_TRACK)):
        via1(cell, x, -1.7)
    pair(cell, "metal1", BL_TRACK, -1.78, SENSE_AXIS - 0.175, -1.62)
    pair(cell, "metal1", -0.07, -1.2, 0.09, -0.95)

    # PRE_N, one poly bar under all three gates
    rect(cell, "poly", 0.20, -2.51, reflected(0.20), -2.38)
    rect(cell, "poly", SENSE_AXIS - 0.065, -2.51, SENSE_AXIS + 0.065, -1.95)
    poly_contact(cell, SENSE_AXIS, -2.6)
    via1(cell, SENSE_AXIS, -2.6)
    via2(cell, SENSE_AXIS, -2.6)
    rect(cell, "metal2", SENSE_AXIS - 0.10, -3.35, SENSE_AXIS + 0.10, -2.455)
    rect(cell, "metal3", left, -2.7, right, -2.5)
    label(cell, "metal3", "PRE_N", left + 0.2, -2.6)

    # VNW tap of the upper well
    device(cell, "ntap1", 2.0, -3.94, w="1u", l="1u")
    via1(cell, 2.1, -3.44)

    # Data inverter
    # D reaches its gate on the left edge track, which carries VNW further
    # down; the poly stub to the left keeps the D via clear of the DB strip.
    device(cell, "pmos", -0.44, -3.4, w="0.6u", l="0.13u", ng="1")
    rect(cell, "psd", -0.62, -3.7, 0.55, -2.5)
    device(cell, "nmos", -0.44, -4.9, w="0.3u", l="0.13u", ng="1")
    rect(cell, "metal1", -0.37, -2.8, -0.21, -0.95)
    rect(cell, "metal1", -0.37, -2.2, 0.09, -0.95)
    rect(cell, "poly", -0.10, -4.42, 0.03, -3.48)
    rect(cell, "poly", EDGE_TRACK, -4.05, -0.10, -3.75)
    poly_contact(cell, EDGE_TRACK, -3.9)
    via1(cell, EDGE_TRACK, -3.9)
    rect(cell, "metal1", 0.14, -5.57, 0.30, -3.4)

    # VDDP stub on the edge track, opposite the VSS track beside BLB
    via1(cell, EDGE_TRACK, -1.95)
    rect(cell, "metal2", EDGE_TRACK - 0.10, -3.5, EDGE_TRACK + 0.10, -1.805)

    # Write driver
    # Left stack: VSS, DB, nbl, WEN, BL; the right stack is its mirror image
    # with D and BLB.
    stack_top = -5.95
    stack_bottom = stack_top - 1.0
    device(cell, "nmos", -0.5, stack_bottom, w="2u", l="0.13u", ng="2")
    device(cell, "nmos", reflected(-0.5), stack_bottom, mirror_x=True, w="2u", l="0.13u", ng="2")
    via1(cell, 0.67, stack_bottom + 0.5)
    via1(cell, reflected(0.67), stack_bottom + 0.5)
    via1(cell, VSS_TRACK, stack_bottom + 0.5)
    pair(cell, "metal1", -0.43, stack_top - 0.5, -0.21, -4.9)

    # DB and D gates, contacted above the stacks
    # D leaves on Metal2 beside BLB, so DB gets a Metal2 stub beside BL.
    gate_y = stack_top + 0.51
    pair(cell, "poly", -0.16, stack_top, -0.03, gate_y)
    pair(cell, "poly", -0.16, gate_y - 0.15, 0.16, gate_y + 0.15)
    for x in (0.16, reflected(0.16)):
        poly_contact(cell, x, gate_y)
    for x in (0.095, reflected(0.095)):
        via1(cell, x, gate_y)
    pair(cell, "metal2", -0.005, gate_y - 0.145, 0.195, gate_y + 0.65)
    via2(cell, reflected(0.095), gate_y)
    via2(cell, EDGE_TRACK, gate_y)
    via2(cell, D_TRACK, gate_y)
    rect(cell, "metal2", EDGE_TRACK - 0.10, gate_y - 0.145, EDGE_TRACK + 0.10, -3.9)
    rect(cell, "metal3", EDGE_TRACK - 0.145, gate_y - 0.1, D_TRACK + 0.145, gate_y + 0.1)

    # VNW from the upper tap over to the edge track
    # The stub at 1.1 um only mirrors the one at 2.1 um.
    vnw_jump = gate_y - 0.5
    for x in (1.1, 2.1):
        via2(cell, x, vnw_jump)
        rect(cell, "metal2", x - 0.10, vnw_jump, x + 0.10, -3.295)
    via2(cell, EDGE_TRACK, vnw_jump)
    rect(cell, "metal3", EDGE_TRACK - 0.145, vnw_jump - 0.1, reflected(EDGE_TRACK) + 0.145, vnw_jump + 0.1)

    # WEN, contacted below the stacks
    wen_y = stack_bottom - 0.35
    pair(cell, "poly", 0.35, wen_y, 0.48, stack_bottom)
    for x in (0.415, reflected(0.415)):
        poly_contact(cell, x, wen_y)
    rect(cell, "metal1", 0.335, wen_y - 0.13, reflected(0.335), wen_y + 0.13)
    via1(cell, SENSE_AXIS, wen_y)
    via2(cell, SENSE_AXIS, wen_y)
    rect(cell, "metal2", SENSE_AXIS - 0.10, wen_y - 0.6, SENSE_AXIS + 0.10, wen_y + 0.145)
    rect(cell, "metal3", left, wen_y - 0.1, right, wen_y + 0.1)
    label(cell, "metal3", "WEN", left + 0.2, wen_y)

    # VSS rail and substrate tie between the driver and the amplifier
    rail_y = -7.85
    rect(cell, "metal1", left, rail_y - 0.15, right, rail_y + 0.15)
    pair(cell, "metal1", -0.43, rail_y, -0.27, stack_bottom)
    device(cell, "ptap1", SENSE_AXIS - 1.0, rail_y - 0.15, w="2u", l="0.3u")
    via1(cell, VSS_TRACK, rail_y, across=True)

    # Sense amplifier tail
    tail_top = -8.75
    device(cell, "nmos", SENSE_AXIS - 0.66, tail_top - 1.0, w="2u", l="0.13u", ng="2")
    pair(cell, "metal1", 1.01, tail_top, 1.17, rail_y)
    sae_y = tail_top + 0.35
    rect(cell, "poly", 1.28, tail_top + 0.18, reflected(1.28), tail_top + 0.31)
    poly_contact(cell, SENSE_AXIS, sae_y)
    via1(cell, SENSE_AXIS, sae_y, across=True)
    via2(cell, SENSE_AXIS, sae_y)
    rect(cell, "metal3", left, sae_y - 0.1, right, sae_y + 0.1)
    label(cell, "metal3", "SAE", left + 0.2, sae_y)

    # Input pair, a cross-coupled quad
    # Upper row nl | BL | ntail | BLB | nr and lower row nr | BLB | ntail | BL | nl,
    # with 1 um fingers. The rows share the tail node on the axis, and poly
    # stripes beyond the outer drains stand in for a neighbouring finger.
    upper_top = -10.65
    lower_top = upper_top - 1.55
    for top in (upper_top, lower_top):
        device(cell, "nmos", 0.07, top - 1.0, w="2u", l="1u", ng="2")
        pair(cell, "poly", -0.5, top - 1.18, 0.0, top + 0.18)
    rect(cell, "metal1", SENSE_AXIS - 0.08, tail_top - 1.0, SENSE_AXIS + 0.08, lower_top)

    # upper gates from above, straight off the bitlines
    upper_gate_y = upper_top + 0.35
    gates_to_tracks(cell, upper_top, (0.41, 1.41), 0.5, 0.91, BL_TRACK, upper_gate_y)

    # lower gates from below, where the bitlines cross
    # BL lands on the right gate, BLB on the left. The two jumpers are 0.45 um
    # apart and equally long, and each bitline's stub runs on under the other's
    # jumper, so the two see the same wire.
    lower_bottom = lower_top - 1.0
    lower_gate_y = lower_bottom - 0.35
    cross_bl, cross_blb = lower_gate_y - 0.45, lower_gate_y - 0.9
    wire_end = cross_blb - 0.145
    pair(cell, "poly", 0.41, lower_bottom - 0.5, 1.41, lower_bottom)
    for x in (0.91, reflected(0.91)):
        poly_contact(cell, x, lower_gate_y)
    for x in (0.98, reflected(0.98)):
        via1(cell, x, lower_gate_y)
        rect(cell, "metal2", x - 0.10, lower_gate_y + 0.145, x + 0.10, wire_end)
    pair(cell, "metal1", 0.91, lower_gate_y - 0.13, 0.98, lower_gate_y + 0.13)
    pair(cell, "metal2", BL_TRACK - 0.11, jog_y, BL_TRACK + 0.11, wire_end)
    via2(cell, BL_TRACK, cross_bl)
    via2(cell, reflected(0.98), cross_bl)
    rect(cell, "metal3", BL_TRACK - 0.145, cross_bl - 0.1, reflected(BL_TRACK) + 0.145, cross_bl + 0.1)
    via2(cell, reflected(BL_TRACK), cross_blb)
    via2(cell, 0.98, cross_blb)
    rect(cell, "metal3", BL_TRACK - 0.145, cross_blb - 0.1, reflected(BL_TRACK) + 0.145, cross_blb + 0.1)

    # upper row drains straight to the nl and nr lines
    for x in (NL_TRACK, reflected(NL_TRACK)):
        via1(cell, x, upper_top - 0.5)

    # Latch NMOS, a second cross-coupled quad of 2 um fingers
    # Every finger has its source outside and its drain toward the axis. The
    # upper row holds xlat_nr on the left and xlat_nl on the right, the lower
    # row the reverse, and the upper row's sources continue the lower input
    # row's drains.
    swap_y = wire_end - 1.425
    latch_top = swap_y - 1.13
    latch_lower_top = latch_top - 3.15
    for top in (latch_top, latch_lower_top):
        device(cell, "nmos", 0.07, top - 2.0, w="2u", l="0.5u", ng="1")
        device(cell, "nmos", reflected(0.07), top - 2.0, mirror_x=True, w="2u", l="0.5u", ng="1")
        pair(cell, "poly", -0.5, top - 2.18, 0.0, top + 0.18)
    pair(cell, "metal1", 0.14, lower_bottom, 0.30, latch_top)

    # nl and nr swap sides between the quads
    # Both sides land at the same height on equal Metal2 pads, and only the two
    # Metal3 jumpers sit 0.225 um above and below.
    swap(cell, swap_y, reflected(NL_TRACK), NL_TRACK)
    pair(cell, "metal1", 0.14, swap_y - 0.125, LANDING, swap_y + 0.125)

    # upper latch gates from above: SAOB left, SAO right
    latch_gate_y = latch_top + 0.4
    gates_to_tracks(cell, latch_top, (0.41, 0.91), 0.55, 0.66, SAOB_TRACK, latch_gate_y)

    # SAO and SAOB swap sides between the rows
    # The left node joins the upper row's SAO drain to the lower row's SAO
    # gate, the right node does the same for SAOB.
    node_y = latch_lower_top + 0.35
    pair(cell, "poly", 0.41, latch_lower_top, 0.91, latch_lower_top + 0.5)
    for x in (0.66, reflected(0.66)):
        poly_contact(cell, x, node_y)
    pair(cell, "metal1", SAOB_TRACK - 0.08, node_y - 0.13, SAOB_TRACK + 0.08, latch_top - 2.0)
    pair(cell, "metal1", 0.66, node_y - 0.13, SAOB_TRACK + 0.08, node_y + 0.13)
    swap(cell, node_y + 0.225, reflected(SAOB_TRACK), SAOB_TRACK)

    # lower row: sources to nl and nr, drains to SAOB and SAO
    for x in (NL_TRACK, reflected(NL_TRACK), SAOB_TRACK, reflected(SAOB_TRACK)):
        via1(cell, x, latch_lower_top - 1.0)

    # Latch PMOS and resets in the lower well
    # The PMOS gates continue the lower latch row's gates straight down.
    well_top = latch_lower_top - 2.31
    pmos_top = latch_lower_top - 2.65
    vnw_y = pmos_top - 3.3
    rect(cell, "nwell", left, well_top, right, vnw_y - 0.74)
    pair(cell, "poly", 0.41, latch_lower_top - 2.0, 0.91, pmos_top)
    device(cell, "pmos", 0.07, pmos_top - 1.0, w="1u", l="0.5u", ng="1")
    device(cell, "pmos", reflected(0.07), pmos_top - 1.0, mirror_x=True, w="1u", l="0.5u", ng="1")
    for x in (SAOB_TRACK, reflected(SAOB_TRACK)):
        via1(cell, x, pmos_top - 0.5)

    vddp_y = pmos_top - 1.35
    reset_top = pmos_top - 1.7
    pair(cell, "metal1", 0.14, vddp_y, 0.30, pmos_top - 1.0)
    rect(cell, "metal1", left, vddp_y - 0.1, right, vddp_y + 0.1)
    via1(cell, VDDP_TRACK, vddp_y, across=True)
    device(cell, "pmos", -0.05, reset_top - 0.3, w="0.6u", l="0.13u", ng="2")
    device(cell, "pmos", reflected(-0.05), reset_top - 0.3, mirror_x=True, w="0.6u", l="0.13u", ng="2")
    pair(cell, "metal1", 0.53, reset_top, 0.69, vddp_y)
    for x in (NL_TRACK, reflected(NL_TRACK), 1.12, reflected(1.12)):
        via1(cell, x, reset_top - 0.15)
    rect(cell, "psd", -0.23, reset_top - 0.6, reflected(-0.23), pmos_top + 0.3)

    # SAE down the axis to the reset gates
    reset_gate_y = reset_top - 0.65
    rect(cell, "poly", 0.29, reset_top - 0.61, reflected(0.29), reset_top - 0.48)
    poly_contact(cell, SENSE_AXIS, reset_gate_y)
    via1(cell, SENSE_AXIS, reset_gate_y)
    rect(cell, "metal2", SENSE_AXIS - 0.10, sae_y, SENSE_AXIS + 0.10, reset_gate_y)

    # VNW rail and tap of the lower well
    device(cell, "ntap1", SENSE_AXIS - 0.5, vnw_y - 0.5, w="1u", l="1u")
    rect(cell, "metal1", left, vnw_y - 0.15, right, vnw_y + 0.15)
    via1(cell, EDGE_TRACK, vnw_y, across=True)
    label(cell, "metal1", "VNW", left + 0.2, vnw_y)

    # MOS capacitors on nl and nr, one row of four 1.5 um fingers
    cap_top = vnw_y - 1.8
    device(cell, "nmos", SENSE_AXIS - 2.11, cap_top - 1.5, w="6u", l="0.6u", ng="4")
    cap_gate_y = cap_top + 0.35
    pair(cell, "poly", -0.17, cap_top + 0.18, 1.41, cap_top + 0.31)
    for x in (NL_TRACK, reflected(NL_TRACK)):
        poly_contact(cell, x, cap_gate_y)
        via1(cell, x, cap_gate_y)
        rect(cell, "metal2", x - 0.10, upper_top - 0.5, x + 0.10, cap_gate_y)

    # VSS rail and substrate tie at the bottom
    bottom_rail = cap_top - 1.95
    for x in (-0.36, 0.62, 1.60, 2.58, 3.56):
        rect(cell, "metal1", x - 0.08, bottom_rail, x + 0.08, cap_top - 1.5)
    rect(cell, "metal1", left, bottom_rail - 0.2, right, bottom_rail + 0.2)
    device(cell, "ptap1", SENSE_AXIS - 1.0, bottom_rail - 0.2, w="2u", l="0.3u")
    via1(cell, VSS_TRACK, bottom_rail, across=True)

    # long vertical lines
    # VNW runs on below its rail to the bottom rail, as VSS does beside nr.
    rect(cell, "metal2", VSS_TRACK - 0.10, -0.155, VSS_TRACK + 0.10, bottom_rail)
    rect(cell, "metal2", EDGE_TRACK - 0.10, bottom_rail, EDGE_TRACK + 0.10, vnw_jump)
    rect(cell, "metal2", VDDP_TRACK - 0.10, -0.85, VDDP_TRACK + 0.10, vddp_y)
    rect(cell, "metal2", D_TRACK - 0.10, PERIPHERY_BOTTOM, D_TRACK + 0.10, gate_y)
    for x, name in ((SAOB_TRACK, "SAOB"), (reflected(SAOB_TRACK), "SAO")):
        rect(cell, "metal2", x - 0.10, PERIPHERY_BOTTOM, x + 0.10, latch_gate_y)
        label(cell, "metal2", name, x, PERIPHERY_BOTTOM + 0.1)
    label(cell, "metal2", "D", D_TRACK, PERIPHERY_BOTTOM + 0.1)


# Periphery placed and flattened one level, so its labels are the top cell's
periphery = layout.create_cell("napwell_column_periphery")
draw_periphery(periphery)
placed = column.insert(db.DCellInstArray(periphery.cell_index(), db.DTrans(db.DVector(0, PERIPHERY_TOP))))
placed.flatten(1)
periphery.delete()

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))


# Tile of three abutted columns
# The tile checks that a column keeps its bitline balance between neighbours
# and at either edge of the array. Its columns are the drawn column with the
# column's own labels taken off, and the tile labels the per-column ports
# with the column's index (BL0, SAO2) and the shared ones once.
PER_COLUMN = ("BL", "BLB", "D", "SAO", "SAOB")

column_labels = []
for name in ("metal1", "metal2", "metal3", "metal4"):
    shapes = column.shapes(layer[name + "_label"])
    column_labels += [(name, shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                      for shape in shapes.each()]
    shapes.clear()

tile = layout.create_cell("napwell_tile")
for index in range(TILE_COLUMNS):
    tile.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DVector(index * PITCH, 0))))
for metal, text, x, y in column_labels:
    if text in PER_COLUMN:
        for index in range(TILE_COLUMNS):
            label(tile, metal, f"{text}{index}", x + index * PITCH, y)
    else:
        label(tile, metal, text, x, y)

options = db.SaveLayoutOptions()
options.select_cell(tile.cell_index())
layout.write(str(TILE_OUT), options)
