"""layout/rule_checks.py on small GDS files drawn here, and on files it must refuse."""
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_checks.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def write_gds(path, shapes, cell="napwell_column"):
    """shapes: (layer, (left, bottom, right, top) in um), written in the order given"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options, folder):
    # Run from an unrelated folder: the script must only depend on the path it is given.
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          cwd=folder, capture_output=True, text=True)


def figures(path, folder):
    done = run(path, "--cell", "napwell_column", folder=folder)
    assert done.returncode == 0, done.stderr
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match[1]] = float(match[2])
    return values


def both_orders(shapes):
    return [shapes, shapes[::-1]]


# Substrate ties (LU.b)

def nplus_and_tie(gap):
    # The N+ area's far edge sits at x = 0, so the worst distance is the gap to the tie.
    nplus = [(ACTIV, (0, 0, 0.5, 2))]
    tie = [(ACTIV, (gap, 0, gap + 0.5, 2)), (PSD, (gap - 0.1, -0.1, gap + 0.6, 2.1))]
    return nplus + tie


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gap, passes", [(19.5, True), (20.5, False)])
def test_lu_b_tie_distance(tmp_path, gap, passes, reverse):
    shapes = both_orders(nplus_and_tie(gap))[reverse]
    result = figures(write_gds(tmp_path / "tie.gds", shapes), tmp_path)
    assert result["lu_b_worst_um"] == pytest.approx(gap, abs=0.002)
    assert (result["lu_b_worst_um"] < 20) == passes
    assert result["lu_b_violations"] == (0 if passes else 1)
    assert result["lu_b_nplus_um2"] == pytest.approx(1.0)


@pytest.mark.parametrize("offset", [13.8, 14.3])
def test_lu_b_is_euclidean(tmp_path, offset):
    # Tie placed diagonally, so the far N+ corner (-0.2, -0.2) is (offset + 0.2) * sqrt(2) away
    shapes = [(ACTIV, (-0.2, -0.2, 0, 0)),
              (ACTIV, (offset, offset, offset + 1, offset + 1)),
              (PSD, (offset, offset, offset + 1, offset + 1))]
    result = figures(write_gds(tmp_path / "diagonal.gds", shapes), tmp_path)
    assert result["lu_b_worst_um"] == pytest.approx((offset + 0.2) * 2 ** 0.5, abs=0.003)


def test_lu_b_inside_tie_ring(tmp_path):
    # The N+ area at the center of a 48 um wide hole in a tie ring is 24 um from the ring.
    frame = [(-25, -25, 25, -24), (-25, 24, 25, 25), (-25, -24, -24, 24), (24, -24, 25, 24)]
    shapes = [(layer, box) for box in frame for layer in (ACTIV, PSD)]
    shapes.append((ACTIV, (-0.1, -0.1, 0.1, 0.1)))
    result = figures(write_gds(tmp_path / "ring.gds", shapes), tmp_path)
    assert result["lu_b_worst_um"] == pytest.approx(24.0, abs=0.002)
    assert result["lu_b_violations"] == 1


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    # N+ in an n-well is an n-well tie and falls outside LU.b.
    shapes = nplus_and_tie(5) + [(ACTIV, (-40, 0, -39, 1)), (NWELL, (-41, -1, -38, 2))]
    result = figures(write_gds(tmp_path / "nwell.gds", shapes), tmp_path)
    assert result["lu_b_worst_um"] == pytest.approx(5, abs=0.002)
    assert result["lu_b_nplus_um2"] == pytest.approx(1.0)


def test_lu_b_without_tie_fails(tmp_path):
    done = run(write_gds(tmp_path / "untied.gds", [(ACTIV, (0, 0, 1, 1))]), folder=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# Wide-metal spacing

def beside(layer, gap, wide=0.5, narrow=0.2, overlap=3.0, wide_length=5.0):
    # A wide line at x < 0 and a narrow one across the gap, running alongside over overlap
    return [(layer, (-wide, 0, 0, wide_length)),
            (layer, (gap, 1, gap + narrow, 1 + overlap))]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, count, reverse):
    shapes = both_orders(beside(METAL1, gap))[reverse]
    result = figures(write_gds(tmp_path / "metal1.gds", shapes), tmp_path)
    assert result["wide_spacing_metal1"] == count
    assert result["wide_spacing_violations"] == count


@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.23, 0)])
def test_metal1_between_two_wide_lines(tmp_path, gap, count):
    # The gap is seen from each side and must still count once.
    result = figures(write_gds(tmp_path / "wide.gds", beside(METAL1, gap, narrow=0.5)), tmp_path)
    assert result["wide_spacing_metal1"] == count
    assert result["wide_spacing_violations"] == count


@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, gap, count):
    result = figures(write_gds(tmp_path / "metal2.gds", beside(METAL2, gap)), tmp_path)
    assert result["wide_spacing_metal2"] == count
    assert result["wide_spacing_metal1"] == 0
    assert result["wide_spacing_violations"] == count


@pytest.mark.parametrize("overlap, wide, count", [(0.9, 0.5, 0), (1.2, 0.5, 1), (3.0, 0.3, 0)])
def test_metal1_short_run_or_narrow_line(tmp_path, overlap, wide, count):
    shapes = beside(METAL1, 0.21, wide=wide, overlap=overlap)
    result = figures(write_gds(tmp_path / "short.gds", shapes), tmp_path)
    assert result["wide_spacing_metal1"] == count


@pytest.mark.parametrize("gap, count", [(0.59, 1), (0.61, 0)])
def test_metal3_between_two_wide_lines(tmp_path, gap, count):
    shapes = beside(METAL3, gap, wide=10.5, narrow=10.5, overlap=12, wide_length=14)
    result = figures(write_gds(tmp_path / "metal3.gds", shapes), tmp_path)
    assert result["wide_spacing_metal3"] == count
    assert result["wide_spacing_violations"] == count


@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, count):
    shapes = beside(TOPMETAL2, gap, wide=6, narrow=3, overlap=55, wide_length=60)
    result = figures(write_gds(tmp_path / "topmetal2.gds", shapes), tmp_path)
    assert result["wide_spacing_topmetal2"] == count


# Files the script must refuse

def refused(done):
    return done.returncode != 0 and done.stdout == "" and "rule_checks:" in done.stderr


def test_missing_file(tmp_path):
    assert refused(run(tmp_path / "absent.gds", folder=tmp_path))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert refused(run(path, folder=tmp_path))


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "whole.gds", beside(METAL1, 0.21))
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(path.read_bytes()[:100])
    assert refused(run(cut, "--cell", "napwell_column", folder=tmp_path))


def test_missing_cell(tmp_path):
    path = write_gds(tmp_path / "other.gds", beside(METAL1, 0.21), cell="other")
    assert refused(run(path, "--cell", "napwell_column", folder=tmp_path))


# Netlist of the cell as simulated

def test_netlist_of_the_same_cell(tmp_path):
    path = write_gds(tmp_path / "column.gds", beside(METAL1, 0.23))
    netlist = tmp_path / "column.spice"
    netlist.write_text("* extracted\n.subckt napwell_column BL BLB VSS\n.ends napwell_column\n")
    done = run(path, "--cell", "napwell_column", "--netlist", str(netlist), folder=tmp_path)
    assert done.returncode == 0, done.stderr


def test_netlist_of_another_cell(tmp_path):
    path = write_gds(tmp_path / "column.gds", beside(METAL1, 0.23))
    netlist = tmp_path / "other.spice"
    netlist.write_text("* extracted\n.subckt napwell_precharge BL BLB PRE_N VDDP VNW\n.ends\n")
    assert refused(run(path, "--cell", "napwell_column", "--netlist", str(netlist), folder=tmp_path))


def test_netlist_missing(tmp_path):
    path = write_gds(tmp_path / "column.gds", beside(METAL1, 0.23))
    assert refused(run(path, "--cell", "napwell_column", "--netlist", str(tmp_path / "absent.spice"),
                       folder=tmp_path))
