#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing of the SG13G2 kit, measured with KLayout regions."""
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# Layers as numbered in the kit's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_UM = 20.0

# Wide-metal spacing: rule, layer, minimum space, width above, parallel run above (um)
WIDE_SPACING = [
    ("M1.e", "metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "metal1", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", "metal2", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", "metal2", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", "metal3", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", "metal3", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", "metal4", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", "metal4", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", "metal5", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", "metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", "topmetal2", (134, 0), 5.0, 5.0, 50.0),
]
LAYER_NAMES = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def fail(message):
    print(f"rule_checks: {message}", file=sys.stderr)
    sys.exit(2)


def read_cell(path, name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    with open(path, "rb") as stream:
        # GDS HEADER record
        if stream.read(4) != b"\x00\x06\x00\x02":
            fail(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            fail(f"no cell {name} in {path}")
    if cell.bbox().empty():
        fail(f"cell {cell.name} is empty")
    return layout, cell


def same_cell(path, name):
    """Refuses a netlist that does not define the cell measured, so the figures belong to the circuit simulated."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"cannot read netlist {path}: {error}")
    defined = [line.split()[1].lower() for line in text.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if name.lower() not in defined:
        fail(f"netlist {path} does not define {name}")


def disk(radius):
    # Vertices are truncated toward the center, so the polygon lies inside the circle and
    # the ties' reach is never overstated. The side count keeps the sagitta within 1 dbu.
    sides = max(8, math.ceil(math.pi / math.acos(1 - 1 / radius))) if radius > 2 else 8
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                 int(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])


def grown(region, radius):
    """The region grown by radius: a band along each edge and a disk at each vertex."""
    circle = disk(radius)
    parts = region.dup()
    parts.insert(region.edges().extended(0, 0, radius, radius, False))
    for polygon in region.each():
        contours = [polygon.each_point_hull()]
        contours += [polygon.each_point_hole(hole) for hole in range(polygon.holes())]
        for contour in contours:
            for point in contour:
                parts.insert(circle.moved(point.x, point.y))
    return parts.merged()


def lu_b(layer, extent, dbu):
    # Derivations of the kit's ihp-sg13g2.drc
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = extent - layer(PWELL_BLOCK) - layer(NWELL) - digisub_gap
    nactiv = layer(ACTIV) - (layer(PSD) | layer(NSD_BLOCK))
    pactiv = layer(ACTIV) & layer(PSD)
    nact_fet = nactiv & pwell
    ptap = pactiv & pwell

    nplus_um2 = nact_fet.area() * dbu * dbu
    if nact_fet.is_empty():
        return 0.0, 0, nplus_um2
    if ptap.is_empty():
        fail("N+ active outside n-well but no substrate tie (pSD active in p-well)")

    def beyond(radius):
        return nact_fet - grown(ptap, radius)

    # The worst distance is the smallest radius at which the grown ties cover every N+ area.
    # We double the radius until they do, then bisect down to 1 dbu.
    reach = 2 * (nact_fet + ptap).bbox().perimeter()
    near, far = 0, 100
    while not beyond(far).is_empty():
        if far > reach:
            fail("substrate ties grown past the layout still leave N+ active uncovered")
        near, far = far, 2 * far
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(middle).is_empty():
            far = middle
        else:
            near = middle

    limit = round(LU_B_UM / dbu)
    violations = beyond(limit) if far > limit else db.Region()
    for area in violations.each():
        box = area.bbox().to_dtype(dbu)
        print(f"LU.b: N+ active {box} lies more than {LU_B_UM:g} um from a substrate tie",
              file=sys.stderr)
    return far * dbu, violations.count(), nplus_um2


def wide_spacing(layer, dbu):
    counts = dict.fromkeys(LAYER_NAMES, 0)
    inductor = layer(IND)
    for rule, name, number, space, width, run in WIDE_SPACING:
        metal = layer(number)
        wide_source = metal - inductor if name == "topmetal2" else metal

        # Parts wider than width
        half = round(width / 2 / dbu)
        wide = wide_source.sized(-half).sized(half)

        # Any line closer than space to a wide part over a projected run above run.
        # Shielding is turned off because the wide part's edges lie on the line's own edges and
        # would hide the gap between two wide lines (the kit's sep misses that case).
        pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Region.Projection,
                                       min_projection=round(run / dbu) + 1, shielded=False)

        # Markers are merged because a gap between two wide lines is found from both sides.
        markers = pairs.polygons().merged()
        counts[name] += markers.count()
        for marker in markers.each():
            box = marker.bbox().to_dtype(dbu)
            print(f"{rule}: {name} space below {space:g} um beside a line wider than {width:g} um"
                  f" over a run above {run:g} um, at {box}", file=sys.stderr)
    return counts


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist of the cell as simulated, which must define the same cell")
    args = parser.parse_args()

    layout, cell = read_cell(args.gds, args.cell)
    if args.netlist:
        same_cell(args.netlist, cell.name)
    dbu = layout.dbu

    def layer(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    extent = db.Region(cell.bbox())
    worst_um, lu_b_violations, nplus_um2 = lu_b(layer, extent, dbu)
    counts = wide_spacing(layer, dbu)

    print(f"lu_b_worst_um = {worst_um:.3f}")
    print(f"lu_b_violations = {lu_b_violations}")
    print(f"lu_b_nplus_um2 = {nplus_um2:.3f}")
    print(f"wide_spacing_violations = {sum(counts.values())}")
    for name in LAYER_NAMES:
        print(f"wide_spacing_{name} = {counts[name]}")


if __name__ == "__main__":
    main()
