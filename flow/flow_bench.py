#!/usr/bin/env python3
"""The sequencer through the stock ORFS flow, then timed at the slow and fast Liberty."""
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2") / "napwell_sequencer" / "base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
LOG_TAIL = 40


class BenchError(Exception):
    pass


def tail(path, lines=LOG_TAIL):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def required(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def run_flow(work_home):
    work_home.mkdir(parents=True, exist_ok=True)
    log = work_home / "flow.log"
    started, cpu_before = time.monotonic(), cpu_seconds()
    with open(log, "w") as output:
        result = subprocess.run([str(ROOT / "flow" / "run_flow.sh"), str(work_home)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    wall, cpu = time.monotonic() - started, cpu_seconds() - cpu_before
    if result.returncode != 0:
        raise BenchError(f"the flow stopped with status {result.returncode}. The end of {log}:\n{tail(log)}")
    print(f"flow: {wall:.0f} s of wall time, {cpu / 60:.1f} CPU-minutes, in {work_home}", file=sys.stderr)


def route_violations(work_home):
    """The detailed router's last count, checked against its final DRC report."""
    log = required(work_home / "logs" / DESIGN / "5_2_route.log")
    routing = log.read_text(errors="replace")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", routing)
    if not counts:
        raise BenchError(f"{log} gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in routing:
        raise BenchError(f"{log} does not show the detailed router finishing")

    report = required(work_home / "reports" / DESIGN / "5_route_drc.rpt")
    text = report.read_text(errors="replace")
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and not markers:
        raise BenchError(f"{report} has text but no violation that could be read")
    return max(int(counts[-1]), markers)


def derate_pct(applied):
    """Least early or late derate on cell and net delays, in percent, from the SDC as OpenSTA holds it."""
    factors = {}
    for line in applied.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word.lstrip("-") for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            # A derate on named cells or instances covers only part of the design
            continue
        factor = float(values[0])
        kinds = flags & {"cell_delay", "net_delay", "cell_check"} or {"cell_delay", "net_delay"}
        sides = flags & {"early", "late"} or {"early", "late"}
        paths = flags & {"clock", "data"} or {"clock", "data"}
        edges = flags & {"rise", "fall"} or {"rise", "fall"}
        for kind in kinds:
            for side in sides:
                for path in paths:
                    for edge in edges:
                        factors[(kind, side, path, edge)] = factor

    least = math.inf
    for kind in ("cell_delay", "net_delay"):
        for side in ("early", "late"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factor = factors.get((kind, side, path, edge), 1.0)
                    least = min(least, (1.0 - factor if side == "early" else factor - 1.0) * 100.0)
    return least


def time_corner(work_home, corner, liberty):
    results = work_home / "results" / DESIGN
    out = work_home / "timing" / corner
    out.mkdir(parents=True, exist_ok=True)
    log = out / "openroad.log"
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(required(liberty)),
                       TIMING_ODB=str(required(results / "6_final.odb")),
                       TIMING_SPEF=str(required(results / "6_final.spef")),
                       TIMING_SDC=str(required(ROOT / "flow" / "constraint.sdc")),
                       TIMING_OUT=str(out))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "flow_timing.tcl")]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"timing at {corner} stopped with status {result.returncode}. The end of {log}:\n{tail(log)}")
    if "[ERROR" in log.read_text(errors="replace"):
        raise BenchError(f"timing at {corner} logged an error. The end of {log}:\n{tail(log)}")

    slacks = {}
    for line in required(out / "slack.txt").read_text().splitlines():
        name, value = line.split()
        slacks[name] = float(value)
    for name in ("setup", "hold"):
        value = slacks.get(name)
        if value is None or not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"no constrained {name} path at {corner} ({out / 'slack.txt'})")
    return slacks["setup"], slacks["hold"], derate_pct(required(out / "applied.sdc"))


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work_home = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work_home = ROOT / "build" / "flow"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"

    try:
        run_flow(work_home)
        violations = route_violations(work_home)
        timing = {corner: time_corner(work_home, corner, library / name) for corner, name in CORNERS.items()}
    except (BenchError, OSError, ValueError) as error:
        print(f"sequencer flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold, _) in timing.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _, _ in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold, _ in timing.values()):.4f}")
    print(f"derate_pct = {min(derate for _, _, derate in timing.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
