"""Known-answer tests of the read-path model's equations and its parsing of simulator output."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, bitline, cell, netlist, readpath, transistor  # noqa: E402
from sim import ngspice as spice  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
VDD = 1.2


def constant_cell(current=30e-6, threshold=None, pulldown_weight=0.0):
    wordline = np.round(np.arange(-0.4, 1.61, 0.01), 6)
    bitlines = np.round(np.arange(0.0, 1.31, 0.02), 6)
    shifts = np.round(np.arange(-0.3, 0.31, 0.02), 6)
    pulldown, gate, _ = np.meshgrid(shifts, wordline, bitlines, indexing="ij")
    if threshold is None:
        table = np.full(gate.shape, current)
    else:
        table = current * np.clip(gate - threshold, 0.0, None) * (1.0 - pulldown_weight * pulldown)
    return cell.CellTable(wordline, bitlines, shifts, table, 0.025, 0.02, 0.024, 0.017, current)


def linear_map(capacitance=25e-15, side="BL", start=VDD):
    charge = np.linspace(0.0, 20e-15, 201)
    return bitline.BitlineCharge(charge, start - charge / capacitance, np.full_like(charge, start), side)


def flat_timing(interval=200e-12, start=-100e-12, level=VDD):
    time = np.linspace(start, interval, 61)
    return transistor.ReadTiming(time, np.full_like(time, level), interval,
                                 {"BL": (VDD, VDD), "BLB": (VDD, VDD)}, VDD, VDD)


def model(cell_table, capacitance=25e-15, timing=None, leaking=0):
    sides = [readpath.Side("BL", linear_map(capacitance, "BL"), -1.0),
             readpath.Side("BLB", linear_map(capacitance, "BLB"), 1.0)]
    return readpath.ReadPath(cell_table, timing or flat_timing(), sides, 0.0, 0.006, 0.0005, leaking)


def test_discharge_matches_constant_current():
    path = model(constant_cell(30e-6))
    expected = 30e-6 * 300e-12 / 25e-15
    split = path.split(0.0, 0.0, path.sides[0])[0]
    assert split == pytest.approx(expected, rel=1e-3)


def test_factor_of_two_in_capacitance_or_current_is_seen():
    nominal = model(constant_cell(30e-6)).split(0.0, 0.0, model(constant_cell()).sides[0])[0]
    double_c = model(constant_cell(30e-6), capacitance=50e-15)
    double_i = model(constant_cell(60e-6))
    assert double_c.split(0.0, 0.0, double_c.sides[0])[0] == pytest.approx(nominal / 2, rel=1e-3)
    assert double_i.split(0.0, 0.0, double_i.sides[0])[0] == pytest.approx(nominal * 2, rel=1e-3)


def test_threshold_shifts_weaken_the_cell():
    path = model(constant_cell(20e-6, threshold=0.4, pulldown_weight=1.0))
    side = path.sides[0]
    nominal = path.split(0.0, 0.0, side)[0]
    assert path.split(0.05, 0.0, side)[0] < nominal < path.split(-0.05, 0.0, side)[0]
    assert path.split(0.0, 0.05, side)[0] < nominal < path.split(0.0, -0.05, side)[0]


def test_access_shift_acts_as_a_wordline_drop():
    table = constant_cell(100e-6, threshold=0.4)
    assert table.read(1.0, 1.1, 0.1, 0.0)[0] == pytest.approx(table.read(0.9, 1.1, 0.0, 0.0)[0], rel=1e-9)


def test_starting_imbalance_adds_to_the_split():
    timing = flat_timing()
    timing.start["BL"] = (VDD - 0.010, VDD)
    path = model(constant_cell(30e-6), timing=timing)
    plain = model(constant_cell(30e-6))
    shifted = path.split(0.0, 0.0, path.sides[0])[0]
    assert shifted - plain.split(0.0, 0.0, plain.sides[0])[0] == pytest.approx(0.010, abs=2e-4)


def test_leakage_of_unselected_cells_lowers_the_split():
    table = constant_cell(20e-6, threshold=-0.1)
    quiet = model(table, leaking=0)
    leaky = model(table, leaking=15)
    assert leaky.split(0.0, 0.0, leaky.sides[0])[0] < quiet.split(0.0, 0.0, quiet.sides[0])[0]


def test_sae_for_split_of_a_constant_current():
    path = model(constant_cell(30e-6))
    sae = path.sae_for_split(0.090, path.sides[0])
    assert sae == pytest.approx(-100e-12 + 0.090 * 25e-15 / 30e-6, abs=0.2e-12)


def test_bitline_below_the_cell_table_fails():
    path = model(constant_cell(30e-6))
    path.cell = constant_cell(30e-6)
    path.cell.__init__(path.cell.wordline, path.cell.bitline[50:], path.cell.pulldown_shift,
                       path.cell.current[:, :, 50:], 0.025, 0.02, 0.024, 0.017, 30e-6)
    with pytest.raises(ValueError, match="outside the cell table"):
        path.split(0.0, 0.0, path.sides[0])


def test_split_beyond_the_charge_map_fails():
    path = model(constant_cell(100e-6))
    with pytest.raises(ValueError, match="more charge"):
        path.split(0.0, 0.0, path.sides[0])


@pytest.mark.parametrize("splits, bl, blb", [([150.0, -140.0, 145.0, -160.0], 140.0, 145.0),
                                             ([-160.0, 145.0, -140.0, 150.0], 140.0, 145.0)])
def test_least_split_of_each_side_in_both_orders(splits, bl, blb):
    read = transistor.TransistorRead(np.array(splits), 200.0, 0.0, 0)
    assert read.least(-1) == bl
    assert read.least(1) == blb


def test_least_split_without_that_side_fails():
    read = transistor.TransistorRead(np.array([150.0, 145.0]), 200.0, 0.0, 0)
    with pytest.raises(spice.SimulationError):
        read.least(-1)


class FixedSplit:
    def __init__(self, values):
        self.values = values
        self.sides = [readpath.Side("BL", None, -1.0), readpath.Side("BLB", None, 1.0)]

    def split(self, access, pulldown, side):
        return np.array([self.values[side.name]])


@pytest.mark.parametrize("values, worst", [({"BL": 0.140, "BLB": 0.151}, ("BL", 3.0)),
                                           ({"BL": 0.142, "BLB": 0.147}, ("BLB", 5.0))])
def test_worst_agreement_in_both_orders(values, worst):
    read = transistor.TransistorRead(np.array([-143.0, 152.0]), 200.0, 0.0, 0)
    rows, chosen = bench.agreement(FixedSplit(values), read)
    assert chosen[3] == worst[0]
    assert chosen[0] == pytest.approx(worst[1])
    assert chosen[0] == max(row[0] for row in rows)


class LinearMargins:
    """Two sides whose margins fail at beta_bl and beta_blb along the decision axis."""
    def __init__(self, beta_bl, beta_blb):
        self.sides = [readpath.Side("BL", None, -1.0), readpath.Side("BLB", None, 1.0)]
        self.beta = {"BL": beta_bl, "BLB": beta_blb}

    def margin(self, side, sae):
        beta = self.beta[side.name]
        return lambda x: 10.0 * (beta - x[:, 2])

    def inside_table(self, x):
        return True


@pytest.mark.parametrize("betas, side", [((5.0, 6.0), "BL"), ((6.0, 5.0), "BLB")])
def test_worst_side_of_failure_in_both_orders(betas, side):
    chosen, estimate = bench.failure(LinearMargins(*betas), None)
    assert chosen.name == side
    assert estimate.sigma == pytest.approx(5.0, abs=0.05)


def test_offset_interval_of_thirty_samples():
    low, high = bench.offset_bounds(30)
    assert low == pytest.approx(0.796, abs=0.002)
    assert high == pytest.approx(1.344, abs=0.002)


def test_effective_sigma_of_the_access_device():
    coefficients = {"threshold": 0.0039, "current_factor": 0.005, "width": 4e-9, "length": 2e-9}
    threshold, total = cell.effective_sigma(0.2, 0.13, 0.0, coefficients)
    assert threshold == pytest.approx(0.0039 / np.sqrt(0.026))
    assert total == pytest.approx(threshold)
    _, folded = cell.effective_sigma(0.2, 0.13, 0.4, coefficients)
    factor = np.sqrt((0.005 / np.sqrt(0.026)) ** 2 + 0.02 ** 2 + (0.002 / 0.13) ** 2)
    assert folded == pytest.approx(np.hypot(threshold, 0.4 * factor))


def test_read_devices_found_by_connection():
    text = (CASES / "bitcell_reordered.spice").read_text()
    roles = netlist.read_devices(text, "cell_reordered")
    assert (roles["access"], roles["pulldown"], roles["node"]) == ("xpass_a", "xdown_a", "Q")
    _, shifted = netlist.shifted_bitcell(text, "cell_reordered")
    assert "vshift_xpass_a WL gate_xpass_a dc {shift_xpass_a}" in shifted
    assert "vshift_xup_a gate_xup_a QB dc {shift_xup_a}" in shifted


def test_bitcell_without_pulldown_fails():
    with pytest.raises(spice.SimulationError, match="pull-downs"):
        netlist.read_devices((CASES / "bitcell_no_pulldown.spice").read_text(), "cell_broken")


def test_missing_subcircuit_fails():
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        netlist.subcircuit((CASES / "bitcell_reordered.spice").read_text(), "napwell_bitcell")


def test_printed_values_parsed_and_missing_ones_fail():
    text = "split0 = 1.25e-01\nwordline_half       =  3.3e-07\nvddp_least = 1.02e+00 at=  3.3e-07\n"
    values = spice.parse_values(text, ["split0", "wordline_half", "vddp_least"])
    assert values == {"split0": 0.125, "wordline_half": 3.3e-07, "vddp_least": 1.02}
    with pytest.raises(spice.SimulationError, match="no value for sae_half"):
        spice.parse_values(text, ["split0", "sae_half"])
    with pytest.raises(spice.SimulationError, match="no value"):
        spice.parse_values("split0 = 1.2.5\n", ["split0"])
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.parse_values("split0 = 1\nsplit0 = 2\n", ["split0"])


@pytest.mark.parametrize("name, columns", [("garbled_table.txt", 1), ("short_table.txt", 1),
                                           ("wrong_columns_table.txt", 1), ("absent_table.txt", 1)])
def test_bad_tables_fail(name, columns):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name, columns)
