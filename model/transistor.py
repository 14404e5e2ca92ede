"""The transistor reads of the model bench: the timing that the model takes, and the read that it is compared with."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import ngspice as spice
from sim import resume

COLUMNS = 16


@dataclass
class ReadTiming:
    """The wordline from its 2 % point to SAE's half-supply crossing, times from the wordline's half crossing."""
    time: np.ndarray
    wordline: np.ndarray
    interval: float
    start: dict
    vdda: float
    vddp_least: float


@dataclass
class TransistorRead:
    split_mv: np.ndarray
    interval_ps: float
    bit_errors: float
    restarts: int

    def least(self, sign):
        """Least split magnitude among the columns that discharge one side (sign of BL - BLB)."""
        chosen = self.split_mv[np.sign(self.split_mv) == sign]
        if chosen.size == 0:
            raise spice.SimulationError("no column of the read discharged that bitline")
        return float(np.min(np.abs(chosen)))


def deck_path(root):
    return Path(root) / "benches" / "model_read.sp"


def run_read(path, header, netlist_path, folder, names):
    """Runs a read deck through the resuming runner; returns its printed values and its count of restarts."""
    deck = resume.Deck.read(path, resume.netlist_cells(netlist_path))
    run = resume.Segments(deck, header, netlist_path, folder, minutes=40).run()
    return spice.parse_values(run.output, names, source=Path(path).stem), len(run.restarts)


def marked_windows(root):
    """(first, last) time of each run of the bench's time marks, in seconds."""
    for line in deck_path(root).read_text().splitlines():
        if line.startswith("vmark "):
            marks = np.array([float(value[:-1]) for value in line.split("(")[1].split()[0::2]]) * 1e-9
            breaks = np.flatnonzero(np.diff(marks) > 1e-9)
            firsts = np.concatenate([[0], breaks + 1])
            lasts = np.concatenate([breaks, [len(marks) - 1]])
            return [(marks[a], marks[b]) for a, b in zip(firsts, lasts)]
    raise spice.SimulationError("benches/model_read.sp has no marker source")


def measure(root, header, netlist_path, folder):
    """The read that the model is compared with (the bench's last) and the timing that it takes (the one before)."""
    names = ["vdda_read", "vddp_least", "bit_errors"]
    for number in (1, 2):
        names += [f"wordline_half{number}", f"wordline_start{number}", f"sae_half{number}"]
        names += [f"split{number}_{bit}" for bit in range(COLUMNS)]
    names += [f"start_bl{bit}" for bit in range(COLUMNS)] + [f"start_blb{bit}" for bit in range(COLUMNS)]
    values, restarts = run_read(deck_path(root), header, netlist_path, folder, names)
    windows = marked_windows(root)
    if len(windows) != 2:
        raise spice.SimulationError(f"benches/model_read.sp marks {len(windows)} reads, not 2")
    for number, (marked_from, marked_to) in enumerate(windows, 1):
        if values[f"wordline_start{number}"] < marked_from or values[f"sae_half{number}"] > marked_to:
            raise spice.SimulationError(f"read {number} lies outside the bench's marked time points")

    table = spice.read_table(Path(folder) / "wordline.txt", 1)
    first = max(np.searchsorted(table[:, 0], values["wordline_start1"]) - 1, 0)
    last = np.searchsorted(table[:, 0], values["sae_half1"])
    if last >= len(table):
        raise spice.SimulationError("the wordline record ends before SAE")
    window = np.arange(first, last + 1)
    if len(window) < 20:
        raise spice.SimulationError(f"only {len(window)} time points between the wordline's start and SAE")

    # start levels of each side in the timed read, over the columns that discharge it
    first_splits = np.array([values[f"split1_{bit}"] for bit in range(COLUMNS)])
    start = {}
    for side, sign in (("BL", -1), ("BLB", 1)):
        columns = [bit for bit in range(COLUMNS) if np.sign(first_splits[bit]) == sign]
        if not columns:
            raise spice.SimulationError(f"no column of the timed read discharged {side}")
        reading = [values[f"start_{side.lower()}{bit}"] for bit in columns]
        other = [values[f"start_{'blb' if side == 'BL' else 'bl'}{bit}"] for bit in columns]
        start[side] = (float(np.mean(reading)), float(np.mean(other)))

    interval = values["sae_half1"] - values["wordline_half1"]
    timing = ReadTiming(table[window, 0] - values["wordline_half1"], table[window, 1], interval, start,
                        values["vdda_read"], values["vddp_least"])
    splits = np.array([1e3 * values[f"split2_{bit}"] for bit in range(COLUMNS)])
    compared = 1e12 * (values["sae_half2"] - values["wordline_half2"])
    return TransistorRead(splits, compared, values["bit_errors"], restarts), timing
