#!/usr/bin/env python3
"""Checks of the read-path model outside CI: its estimator against plain Monte Carlo, and its physics against shifted-threshold transistor reads."""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, netlist, sampling, sense_amp, transistor  # noqa: E402
from sim import ngspice as spice  # noqa: E402

REDUCED_SPLIT = 0.020
PLAIN_DRAWS = 200000
SHIFTS = [(0, 0), (3, 0), (6, 0), (0, 3), (0, 6)]
PROBE_COLUMN = 0
# the row of the bench's compared read
PROBE_ROW = 15


def estimator_check(model):
    """Importance sampling against plain Monte Carlo of the same model, SAE moved to a 20 mV split."""
    rows = []
    for side in model.sides:
        sae = model.sae_for_split(REDUCED_SPLIT, side)
        margin = model.margin(side, sae)
        weighted = sampling.importance_sampling(margin, 3, bench.DRAWS, bench.SEED)
        plain = sampling.plain_monte_carlo(margin, 3, PLAIN_DRAWS, bench.SEED + 1)
        combined = np.hypot(weighted.relative_error * weighted.probability, plain.relative_error * plain.probability)
        rows.append({"side": side.name, "sae_ps": 1e12 * sae,
                     "importance_probability": weighted.probability,
                     "importance_relative_error": weighted.relative_error, "importance_sigma": weighted.sigma,
                     "plain_probability": plain.probability, "plain_relative_error": plain.relative_error,
                     "plain_failures": plain.failures, "plain_sigma": plain.sigma,
                     "difference_in_errors": abs(weighted.probability - plain.probability) / combined})
    return rows


def probe_macro(root, shifted):
    """The macro with column 0's cell in the compared row replaced by the gate-shifted bench copy of the bitcell.

    The column's own cell in that row keeps its place on the bitlines with its
    wordline tied low, so the bitlines carry one more access drain than in the
    macro. The probe cell holds 0, so BL discharges.
    """
    wordline = f"WL{PROBE_ROW}"
    lines = []
    for line in (Path(root) / "circuits" / "napwell_sram.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [f"xcol{PROBE_COLUMN}"]:
            if words[3 + PROBE_ROW] != wordline:
                raise spice.SimulationError(f"unexpected column line: {line}")
            words[3 + PROBE_ROW] = "VSS"
            lines.append(" ".join(words))
            lines.append(f"xprobe bl{PROBE_COLUMN} blb{PROBE_COLUMN} {wordline} VDDA VSS napwell_bitcell_shifted")
            continue
        lines.append(line)
    return shifted + "\n".join(lines) + "\n"


def shifted_read(root, header, netlist_path, folder, access, pulldown):
    """The model bench's transistor read with the probe cell's access and pull-down shifted, in volts."""
    text = Path(netlist_path).read_text()
    parameters_of_cell, shifted = netlist.shifted_bitcell(text)
    roles = netlist.read_devices(text)
    deck = transistor.deck_path(root).read_text()
    sram = "$ROOT/circuits/napwell_sram.spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe_macro.spice").write_text(probe_macro(root, shifted))
    if f".include {sram}" not in deck:
        raise spice.SimulationError("the transistor read does not include the macro's netlist")
    deck = deck.replace(f".include {sram}", f".include {folder.resolve() / 'probe_macro.spice'}")
    values = {name: 0.0 for name in parameters_of_cell}
    values[f"shift_{roles['access']}"] = access
    values[f"shift_{roles['pulldown']}"] = pulldown
    deck = deck.replace(".control", "\n".join(f".param {name}={value:.6f}" for name, value in values.items())
                        + "\n.ic v(xmacro.xprobe.q)=0 v(xmacro.xprobe.qb)={vdd}\n.control", 1)
    path = folder / "shifted_read.sp"
    path.write_text(deck)
    compared = f"split2_{PROBE_COLUMN}"
    result, restarts = transistor.run_read(path, header, netlist_path, folder, [compared])
    return 1e3 * result[compared], restarts


def physics_check(root, header, netlist_path, folder, model, jobs):
    """Split of the probe cell against its shifts, transistor reads beside the model."""
    side = model.sides[0]
    cases = [(k_access * model.cell.access_sigma, k_pulldown * model.cell.pulldown_sigma, k_access, k_pulldown)
             for k_access, k_pulldown in SHIFTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        measured = list(pool.map(lambda case: shifted_read(root, header, netlist_path,
                                                           folder / f"shift_{case[2]}_{case[3]}", case[0], case[1]),
                                 cases))
    rows = []
    for (access, pulldown, k_access, k_pulldown), (split, restarts) in zip(cases, measured):
        predicted = 1e3 * float(model.split(access, pulldown, side)[0])
        rows.append({"access_sigma": k_access, "pulldown_sigma": k_pulldown, "access_shift_mv": 1e3 * access,
                     "pulldown_shift_mv": 1e3 * pulldown, "transistor_mv": abs(split), "model_mv": predicted,
                     "restarts": restarts})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--inputs", type=Path, required=True, help="folder with header.spice and cells.spice")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    header = options.inputs / "header.spice"
    netlist_path = options.inputs / "cells.spice"
    vdd = sense_amp.header_value(header.read_text(), "vdd")
    root = Path.cwd()
    options.out.mkdir(parents=True, exist_ok=True)

    started = time.time()
    _, model, _, _ = bench.build(root, header, netlist_path, options.out, vdd)
    report = {"corner": options.corner, "estimator": estimator_check(model)}
    report["physics"] = physics_check(root, header, netlist_path, options.out, model, options.jobs)
    report["wall_s"] = time.time() - started
    (options.out / "checks.json").write_text(json.dumps(report, indent=2))
    print(json.dumps(report, indent=2))


if __name__ == "__main__":
    main()
