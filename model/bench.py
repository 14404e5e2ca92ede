#!/usr/bin/env python3
"""Read-path model bench at one corner: block parameters, the transistor read, the split and read-failure sigma."""
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.stats import chi2

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bitline, cell, readpath, sampling, sense_amp, transistor  # noqa: E402
from sim import ngspice as spice  # noqa: E402

DRAWS = 20000
SEED = 1
MOST_RELATIVE_ERROR = 0.1
CONFIDENCE = 0.95
SPLIT_FLOOR = 0.090
SIDES = (("BL", -1), ("BLB", 1))


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]))


def failure(model, sae):
    """Worst side's importance-sampling estimate at one SAE instant."""
    worst = None
    for side in model.sides:
        estimate = sampling.importance_sampling(model.margin(side, sae), 3, DRAWS, SEED)
        if not model.inside_table(estimate.shift):
            raise spice.SimulationError(f"{side.name}: the design point {np.round(estimate.shift, 2)} "
                                        "lies outside the cell table")
        if estimate.relative_error >= MOST_RELATIVE_ERROR:
            raise spice.SimulationError(f"{side.name}: the estimator's relative error is "
                                        f"{estimate.relative_error:.3f}, not below {MOST_RELATIVE_ERROR}")
        if worst is None or estimate.sigma < worst[1].sigma:
            worst = (side, estimate)
    return worst


def agreement(model, read):
    """(error, model, transistor, side) of each side, in mV, and the worst of them."""
    rows = []
    for side, (name, sign) in zip(model.sides, SIDES):
        predicted = 1e3 * float(model.split(0.0, 0.0, side)[0])
        measured = read.least(sign)
        rows.append((abs(predicted - measured), predicted, measured, name))
    return rows, max(rows)


def offset_bounds(samples):
    """Factors on the offset sigma of its two-sided confidence interval from the sample count."""
    freedom = samples - 1
    return (np.sqrt(freedom / chi2.ppf(0.5 + CONFIDENCE / 2, freedom)),
            np.sqrt(freedom / chi2.ppf(0.5 - CONFIDENCE / 2, freedom)))


def build(root, header, netlist, folder, vdd):
    """The transistor read and the model at one corner, every parameter simulated in folder."""
    read, timing = transistor.measure(root, header, netlist, folder / "transistor")
    table = cell.measure(header, netlist, folder / "cell", vdd, timing.vdda)
    maps = {name: bitline.measure(header, netlist, folder / f"bitline_{name.lower()}", name, table.read_current)
            for name, _ in SIDES}
    offsets = sense_amp.offset_samples(header, netlist, folder / "offset")
    noise = sense_amp.input_noise(header, netlist, folder / "noise", 1e15 * maps["BL"].capacitance(0.1))
    # offset_mv is the BL - BLB split at which the decision flips, so it works
    # against a read that discharges BLB and for one that discharges BL
    sides = [readpath.Side(name, maps[name], 1.0 if sign > 0 else -1.0) for name, sign in SIDES]
    model = readpath.ReadPath(table, timing, sides, 1e-3 * offsets.mean_mv, 1e-3 * offsets.sigma_mv,
                              1e-3 * noise.total_mv)
    return read, model, offsets, noise


def main():
    header, netlist, folder, vdd = environment()
    read, model, offsets, noise = build(Path.cwd(), header, netlist, folder, vdd)
    table, timing, sides = model.cell, model.timing, model.sides
    maps = {side.name: side.bitline for side in sides}

    # agreement with the transistor read, side by side
    rows, worst = agreement(model, read)
    for _, predicted, measured, name in rows:
        print(f"split_model_{name.lower()}_mv = {predicted:.3f}")
        print(f"split_transistor_{name.lower()}_mv = {measured:.3f}")
    print(f"split_model_mv = {min(row[1] for row in rows):.3f}")
    print(f"split_transistor_mv = {min(row[2] for row in rows):.3f}")
    print(f"split_error_mv = {worst[0]:.3f}")
    print(f"wordline_to_sae_model_ps = {1e12 * timing.interval:.2f}")
    print(f"wordline_to_sae_transistor_ps = {read.interval_ps:.2f}")
    print(f"transistor_bit_errors = {read.bit_errors:.0f}")
    print(f"restarts = {read.restarts}")

    # parameters
    print(f"read_current_ua = {1e6 * table.read_current:.3f}")
    print(f"bitline_bl_ff = {1e15 * maps['BL'].capacitance(0.1):.3f}")
    print(f"bitline_blb_ff = {1e15 * maps['BLB'].capacitance(0.1):.3f}")
    print(f"access_sigma_mv = {1e3 * table.access_sigma:.2f}")
    print(f"pulldown_sigma_mv = {1e3 * table.pulldown_sigma:.2f}")
    print(f"offset_mean_mv = {offsets.mean_mv:.3f}")
    print(f"offset_sigma_mv = {offsets.sigma_mv:.3f}")
    print(f"noise_amplifier_estimate_mv = {noise.amplifier_mv:.3f}")
    print(f"noise_bitline_ktc_mv = {noise.bitline_ktc_mv:.3f}")
    print(f"noise_estimate_mv = {noise.total_mv:.3f}")

    # read-failure sigma at the design split and with SAE moved to a 90 mV split
    side, design = failure(model, None)
    print(f"read_fail_sigma = {design.sigma:.3f}")
    print(f"read_fail_relative_error = {design.relative_error:.4f}")
    early = min(model.sae_for_split(SPLIT_FLOOR, side) for side in sides)
    print(f"sae_for_90mv_ps = {1e12 * early:.2f}")
    print(f"read_fail_sigma_90mv = {failure(model, early)[1].sigma:.3f}")

    # bounds from the offset sigma's confidence interval, at both instants
    low_factor, high_factor = offset_bounds(len(offsets.offsets_mv))
    for label, factor in (("low", high_factor), ("high", low_factor)):
        bounded = readpath.ReadPath(table, timing, sides, model.offset_mean, factor * model.offset_sigma,
                                    model.noise_sigma, surfaces=model.surfaces)
        print(f"read_fail_sigma_{label} = {failure(bounded, None)[1].sigma:.3f}")
        print(f"read_fail_sigma_90mv_{label} = {failure(bounded, early)[1].sigma:.3f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, sense_amp.OffsetError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
