"""Datasheet plots from fresh simulations: butterflies, a read at ss_cold, offsets, retention shares."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from snm import read_butterfly  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import rawfile  # noqa: E402

CONFIG = "signoff/napwell.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
READ_CORNER = "ss_cold"
OFFSET_CORNER = "tt"
OFFSET_SAMPLES = 30
FIGURE_SIZE = (5.0, 3.6)
DPI = 110

# first read of read_split, column 0 (reads row 0, which holds 1 on BL)
READ_FROM_NS = 329.5
READ_TO_NS = 342.0
READ_NODES = ["xmacro.wl0", "xmacro.sae", "xmacro.bl0", "xmacro.blb0", "xmacro.sao0", "xmacro.saob0"]
READ_LABELS = ["WL0", "SAE", "BL", "BLB", "SAO", "SAOB"]


def simulate(bench, corner, out, samples=None):
    """One signoff sim run; its printed lines are returned."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"signoff sim {bench} at {corner} failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"no run folder {folder}")
    return folder


def butterfly(kind, corner, out, axes):
    simulate(f"{kind}_snm", corner, out, samples=0)
    path = run_folder(out, f"{kind}_snm", corner) / "butterfly.txt"
    if not path.is_file():
        sys.exit(f"no butterfly in {path.parent}")
    (q_forward, qb_forward), (qb_reverse, q_reverse), _ = read_butterfly(path)
    axes.plot(q_forward, qb_forward, label="QB against Q")
    axes.plot(q_reverse, qb_reverse, label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"{kind} butterfly, {corner}")
    axes.set_aspect("equal")
    axes.legend(fontsize=8)


def read_waveform(out, target):
    simulate("read_split", READ_CORNER, out, samples=0)
    waves = rawfile.read(run_folder(out, "read_split", READ_CORNER) / "joined.raw")
    missing = [node for node in READ_NODES if f"v({node})" not in waves.names]
    if missing:
        sys.exit(f"read_split saved no {', '.join(missing)}")
    data = np.column_stack([waves.time] + [waves.values[:, waves.names.index(f"v({node})")] for node in READ_NODES])
    time_ns = data[:, 0] * 1e9
    keep = (time_ns >= READ_FROM_NS) & (time_ns <= READ_TO_NS)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for column, label in enumerate(READ_LABELS, start=1):
        axes.plot(time_ns[keep], data[keep, column], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"read of row 0, column 0, {READ_CORNER}, extracted column")
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def offsets(out, target):
    simulate("sa_offset", OFFSET_CORNER, out, samples=OFFSET_SAMPLES)
    found = []
    for sample in range(1, OFFSET_SAMPLES + 1):
        log = run_folder(out, "sa_offset", f"{OFFSET_CORNER}_sample_{sample}") / "run.log"
        found.append(figure_value(log.read_text(), "offset_mv"))
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.hist(found, bins=12)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"sense amplifier offset, {OFFSET_SAMPLES} samples, {OFFSET_CORNER}, sigma {np.std(found, ddof=1):.1f} mV")
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def figure_value(printed, name):
    match = re.search(rf"(?:^|[\s,:]){name}\s*=\s*([-+0-9.eE]+)", printed, re.M)
    if match is None:
        sys.exit(f"no {name} printed")
    return float(match.group(1))


RETENTION_SHARES = {"array": "rewake_array_ua", "periphery header": "rewake_periphery_ua",
                    "always-on": "rewake_always_on_ua"}


def retention_shares(printed_by_corner):
    """nA of each share at each corner, from what signoff sim printed."""
    return {share: [1000.0 * figure_value(printed_by_corner[corner], name) for corner in CORNERS]
            for share, name in RETENTION_SHARES.items()}


def draw_retention(shares, target):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    bottom = np.zeros(len(CORNERS))
    for share, values in shares.items():
        axes.bar(CORNERS, values, bottom=bottom, label=share)
        bottom += np.array(values)
    axes.set_yscale("log")
    axes.set_ylabel("retention current (nA)")
    axes.set_title("retention current by share, extracted column")
    axes.set_ylim(top=1e4)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def retention(out, target):
    printed = {}
    for corner in CORNERS:
        folder = Path(out) / f"retention_{corner}"
        simulate("retention", corner, folder, samples=0)
        printed[corner] = (run_folder(folder, "retention", corner) / "command.log").read_text()
    draw_retention(retention_shares(printed), target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/datasheet_plots")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--read-snm-corner", required=True)
    parser.add_argument("--hold-snm-corner", required=True)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    doc = Path(arguments.doc)
    out.mkdir(parents=True, exist_ok=True)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.8))
    butterfly("read", arguments.read_snm_corner, out / "read_snm", left)
    butterfly("hold", arguments.hold_snm_corner, out / "hold_snm", right)
    figure.tight_layout()
    figure.savefig(doc / "datasheet_butterflies.png", dpi=DPI)
    plt.close(figure)

    read_waveform(out / "read_split", doc / "datasheet_read_ss_cold.png")
    offsets(out / "sa_offset", doc / "datasheet_offsets.png")
    retention(out, doc / "datasheet_retention.png")


if __name__ == "__main__":
    main()
