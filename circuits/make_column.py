#!/usr/bin/env python3
"""Types out circuits/napwell_column.spice, a regular netlist of 16 cells."""
from pathlib import Path

ROWS = 16

wordlines = " ".join(f"WL{row}" for row in range(ROWS))
lines = [
    "* Napwell column: 16 bitcells, precharge, write driver and sense amplifier",
    "* Typed out by circuits/make_column.py; edit the script, not this file.",
    f".subckt napwell_column BL BLB {wordlines} DWL PRE_N WEN SAE D SAO SAOB VDDA VDDP VNW VSS",
    "",
    "* cells",
]
lines += [f"xcell{row} BL BLB WL{row} VDDA VSS napwell_bitcell" for row in range(ROWS)]
lines += [
    "",
    "* dummy row load, two access gates as a read sees them",
    "* One has its channel at VSS like the access device on the 0 side, the",
    "* other at VDDP like the one on the precharged 1 side. Neither draws current.",
    "xdummy_low VSS DWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1",
    "xdummy_high VDDP DWL VDDP VSS sg13_lv_nmos w=0.20u l=0.13u ng=1",
    "",
    "* column periphery",
    "xpre BL BLB PRE_N VDDP VNW napwell_precharge",
    "xwd D WEN BL BLB VDDP VNW VSS napwell_write_driver",
    "xsa BL BLB SAE SAO SAOB VDDP VNW VSS napwell_sense_amp",
    "",
    "* The bitline wire comes from extraction of the drawn column.",
    ".ends napwell_column",
    "",
]
Path(__file__).with_name("napwell_column.spice").write_text("\n".join(lines))
