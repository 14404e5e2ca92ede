"""The bitcell's read current over wordline, bitline and threshold shifts, from DC runs of one cell."""
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from model import netlist
from sim import ngspice as spice

MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_KEYS = {"delvto": "threshold", "factuo": "current_factor", "dw": "width", "dl": "length"}
WORDLINE_STEP = 0.01
BITLINE_STEP = 0.02
BITLINE_ABOVE = 0.1
BITLINE_RANGE = 0.5
SHIFT_RANGE = 0.6
SHIFT_STEP = 0.02


@dataclass
class CellTable:
    wordline: np.ndarray
    bitline: np.ndarray
    pulldown_shift: np.ndarray
    current: np.ndarray
    access_sigma: float
    pulldown_sigma: float
    access_threshold_sigma: float
    pulldown_threshold_sigma: float
    read_current: float

    def __post_init__(self):
        self.interpolate = RegularGridInterpolator(
            (self.pulldown_shift, self.wordline, self.bitline), self.current, bounds_error=True)

    def read(self, v_wordline, v_bitline, access_shift, pulldown_shift):
        """I_read = I_table(V_WL - dVt_access, V_BL, dVt_pulldown).

        An access threshold shift acts exactly as the same drop of its gate
        voltage, and its gate is the wordline.
        """
        shape = np.broadcast(v_wordline, v_bitline, access_shift, pulldown_shift).shape
        points = np.stack([np.broadcast_to(pulldown_shift, shape),
                           np.broadcast_to(np.asarray(v_wordline) - access_shift, shape),
                           np.broadcast_to(v_bitline, shape)], axis=-1)
        for axis, grid, name in ((0, self.pulldown_shift, "pull-down shift"), (1, self.wordline, "gate voltage"),
                                 (2, self.bitline, "bitline voltage")):
            if np.any(points[..., axis] < grid[0]) or np.any(points[..., axis] > grid[-1]):
                raise ValueError(f"a {name} lies outside the cell table ({grid[0]:.3f} to {grid[-1]:.3f} V)")
        return self.interpolate(points)

    def leakage(self, v_bitline):
        """Off current of an unselected nominal cell that holds 0 on this bitline."""
        return self.read(0.0, v_bitline, 0.0, 0.0)


def kit_mismatch():
    """One-sigma mismatch coefficients of sg13_lv_nmos from the kit's mismatch library."""
    path = spice.pdk_root() / MISMATCH_LIBRARY
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_nmos_(\w+)_mm\s*=\s*([0-9.eE+-]+)", line)
        if match and match.group(1) in MISMATCH_KEYS:
            found[MISMATCH_KEYS[match.group(1)]] = float(match.group(2))
    missing = set(MISMATCH_KEYS.values()) - set(found)
    if missing:
        raise spice.SimulationError(f"{path} gives no {', '.join(sorted(missing))} coefficient")
    return found


def effective_sigma(width_um, length_um, current_over_gm, coefficients):
    """Threshold sigma in volts, with the current-factor terms folded in at the device's own I/gm.

    The kit draws the threshold (V um), the mobility factor (um) and W and L (m)
    independently for each device. A relative current-factor change d acts on
    the device's current as a threshold shift of d * I/gm, and W and L enter the
    current factor as W/L.
    """
    root_area = np.sqrt(width_um * length_um)
    threshold = coefficients["threshold"] / root_area
    factor = np.sqrt((coefficients["current_factor"] / root_area) ** 2
                     + (1e6 * coefficients["width"] / width_um) ** 2
                     + (1e6 * coefficients["length"] / length_um) ** 2)
    return threshold, float(np.hypot(threshold, factor * current_over_gm))


def grids(vdd):
    """Pull-down shifts, gate voltages and bitline voltages of the table, as the DC sweeps step them."""
    shifts = np.arange(-SHIFT_RANGE, SHIFT_RANGE + SHIFT_STEP / 2, SHIFT_STEP)
    wordline = np.round(np.arange(-(SHIFT_RANGE + 0.1), vdd + SHIFT_RANGE + 0.1 + WORDLINE_STEP / 2,
                                  WORDLINE_STEP), 6)
    bitline = np.round(np.arange(vdd - BITLINE_RANGE, vdd + BITLINE_ABOVE + 0.001 + BITLINE_STEP / 10,
                                 BITLINE_STEP), 6)
    return shifts, wordline, bitline


def deck(header, netlist_path, vdd, vdda):
    text = open(netlist_path).read()
    roles = netlist.read_devices(text)
    # The cell's 1 node is held at VDDA, so that a strong access device on a weak
    # pull-down still gives its read current rather than flipping the cell (read
    # stability is read SNM's to judge).
    parameters, shifted = netlist.shifted_bitcell(text, hold=roles["far_node"])
    access, pulldown = roles["access"], roles["pulldown"]
    shifts, wordline, bitline = grids(vdd)
    lines = [spice.preamble("Napwell bitcell read current table", header, netlist_path), shifted]
    lines += [f".param {name}=0" for name in parameters]
    lines += [
        "xcell bl blb wl vdda 0 napwell_bitcell_shifted",
        "vwl wl 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        f"vvdda vdda 0 {vdda:.6f}",
        f".nodeset v(xcell.{roles['node'].lower()})=0",
        "",
        ".control",
        "set num_threads=1",
        "* nominal read point, for the devices' own I/gm",
        "op",
        f"let access_gm = @n.xcell.{access}.nsg13_lv_nmos[gm]",
        f"let access_id = @n.xcell.{access}.nsg13_lv_nmos[ids]",
        f"let pulldown_gm = @n.xcell.{pulldown}.nsg13_lv_nmos[gm]",
        f"let pulldown_id = @n.xcell.{pulldown}.nsg13_lv_nmos[ids]",
        "let read_current = -i(vbl)",
        "print access_gm access_id pulldown_gm pulldown_id read_current",
    ]
    for index, shift in enumerate(shifts):
        lines += [
            f"alterparam shift_{pulldown} = {shift:.4f}",
            "reset",
            f"dc vwl {wordline[0]:.3f} {wordline[-1]:.3f} {WORDLINE_STEP} "
            f"vbl {bitline[0]:.3f} {bitline[-1] + 0.001:.3f} {BITLINE_STEP}",
            f"wrdata table{index}.txt -i(vbl)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), roles


def measure(header, netlist_path, folder, vdd, vdda):
    text, roles = deck(header, netlist_path, vdd, vdda)
    values = spice.run(text, folder, "cell", ["access_gm", "access_id", "pulldown_gm", "pulldown_id",
                                               "read_current"])
    shifts, wordline, bitline = grids(vdd)
    current = np.empty((len(shifts), len(wordline), len(bitline)))
    for index in range(len(shifts)):
        table = spice.read_table(folder / f"table{index}.txt", 1)
        if table.shape[0] != len(wordline) * len(bitline):
            raise spice.SimulationError(f"table{index}.txt has {table.shape[0]} points, "
                                        f"not {len(wordline)} by {len(bitline)}")
        # ngspice steps the first source fastest
        current[index] = table[:, 1].reshape(len(bitline), len(wordline)).T
    coefficients = kit_mismatch()
    access_threshold, access_sigma = effective_sigma(
        *roles["access_size"], values["access_id"] / values["access_gm"], coefficients)
    pulldown_threshold, pulldown_sigma = effective_sigma(
        *roles["pulldown_size"], values["pulldown_id"] / values["pulldown_gm"], coefficients)
    return CellTable(wordline, bitline, shifts, current, access_sigma, pulldown_sigma,
                     access_threshold, pulldown_threshold, values["read_current"])
