#!/usr/bin/env python3
"""Sequencer bench in Icarus, on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "rtl" / "tb"
RTL = ROOT / "rtl" / "napwell_sequencer.sv"
GATES = ROOT / "build" / "rtl" / "napwell_sequencer.v"
SCHEMATIC = ROOT / "build" / "rtl" / "napwell_sequencer.spice"
TOP = "napwell_sequencer"
TOOL_SECONDS = 600
ICARUS_MAJOR = 13

MAIN_TOP = "napwell_sequencer_tb"
RESET_TOP = "napwell_sequencer_reset_tb"
MAIN_FIELDS = ["seed", "wake_cycles", "directed_cycles", "random_cycles",
               "mismatches", "high_phase_moves", "stimulus_errors", "late_wakes"]
RESET_FIELDS = ["cycles", "reset_checks", "unknown_samples", "unknown_outputs"]


class BenchError(Exception):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"the kit's cell model {path} is missing")
    return files


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")


def check_icarus_version():
    # Icarus 12 leaves the delayed nets of the cell models' $setuphold
    # undriven, so every flip-flop of the netlist stays unknown.
    result = subprocess.run(["iverilog", "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    match = re.search(r"Icarus Verilog version (\d+)\.", result.stdout)
    if not match or int(match.group(1)) < ICARUS_MAJOR:
        found = result.stdout.splitlines()[0] if result.stdout else "no version"
        raise BenchError(f"the cell models need Icarus Verilog {ICARUS_MAJOR} or later, found {found}")


# Netlists
def spice_cells(text, top=TOP):
    text = re.sub(r"\n\+", " ", text)
    cells = Counter()
    inside = False
    found = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == top
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            cells[[field for field in fields if "=" not in field][-1]] += 1
    if not found:
        raise BenchError(f"no subcircuit {top} in the netlist")
    return cells


def verilog_cells(text, top=TOP):
    match = re.search(rf"^module\s+{top}\b(.*?)^endmodule", text, re.S | re.M)
    if not match:
        raise BenchError(f"no module {top} in the gate-level netlist")
    return Counter(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", match.group(1), re.M))


def check_netlists(spice_path, verilog_path):
    """The gate-level run must simulate the cells that the SPICE benches use."""
    for path in (Path(spice_path), verilog_path):
        if not path.is_file():
            raise BenchError(f"{path} is missing, run make rtl")
    spice = spice_cells(Path(spice_path).read_text())
    gates = verilog_cells(verilog_path.read_text())
    if not spice:
        raise BenchError(f"the subcircuit {TOP} holds no cells")
    if spice != gates:
        differing = sorted(name for name in set(spice) | set(gates) if spice[name] != gates[name])
        raise BenchError(f"{verilog_path.name} and the SPICE netlist differ in {', '.join(differing)}")
    return sum(spice.values())


# Simulation
def parse_summary(text, fields):
    lines = [line for line in text.splitlines() if line.startswith("SUMMARY ")]
    if not lines:
        raise BenchError("the bench printed no summary")
    words = lines[-1].split()[1:]
    values = dict(zip(words[0::2], words[1::2]))
    try:
        return {field: int(values[field]) for field in fields}
    except (KeyError, ValueError):
        raise BenchError(f"the summary lacks one of {', '.join(fields)}: {lines[-1]}") from None


def run_tool(command, log_path):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TOOL_SECONDS, cwd=log_path.parent)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TOOL_SECONDS} s, see {log_path}") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(name, top, sources, fields, folder, defines=(), parameters=(), plusargs=()):
    program = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(program)]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [f"-P{top}.{parameter}" for parameter in parameters]
    run_tool(compile_command + [str(source) for source in sources], folder / f"{name}.compile.log")

    log_path = folder / f"{name}.log"
    text = run_tool(["vvp", "-n", str(program)] + list(plusargs), log_path)
    if re.search(r"^(ERROR|FATAL)", text, re.M):
        raise BenchError(f"vvp reported an error, see {log_path}")
    summary = parse_summary(text, fields)

    # Coverage, and the first messages of a failing run
    lines = text.splitlines()
    for line in [line for line in lines if line.startswith("coverage: ")]:
        print(f"{name} {line}")
    for line in [line for line in lines if " ns: " in line][:5]:
        print(f"  {name}: {line}")
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, help="seed of the random sequences, else the bench's own")
    parser.add_argument("--rtl-only", action="store_true", help="leave out the synthesised netlist")
    options = parser.parse_args()

    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer_bench."))
    folder.mkdir(parents=True, exist_ok=True)
    check_tools()

    main_sources = [BENCH_DIR / "sequencer_model.sv", BENCH_DIR / "napwell_sequencer_tb.sv"]
    reset_sources = [BENCH_DIR / "napwell_sequencer_reset_tb.sv"]
    plusargs = [f"+seed={options.seed}"] if options.seed is not None else []

    # RTL at the design's WAKE_CYCLES and at one more, then the netlist
    runs = [("rtl", [RTL], (), ()), ("rtl_wake3", [RTL], (), ("WAKE_CYCLES=3",))]
    if not options.rtl_only:
        check_icarus_version()
        cells = check_netlists(os.environ.get("SIGNOFF_NETLIST", SCHEMATIC), GATES)
        print(f"netlist: {cells} cells, the same in {GATES.name} and the SPICE netlist")
        runs.append(("gates", [GATES] + cell_models(), ("GATE_LEVEL",), ()))

    failures = 0
    unknown_outputs = 0
    for name, design, defines, parameters in runs:
        bench = simulate(name, MAIN_TOP, main_sources + design, MAIN_FIELDS, folder,
                         defines, parameters, plusargs)
        reset = simulate(f"{name}_reset", RESET_TOP, reset_sources + design, RESET_FIELDS, folder,
                         defines, parameters)
        if not (bench["directed_cycles"] and bench["random_cycles"] and reset["reset_checks"]):
            raise BenchError(f"{name}: a sequence of the bench ran no cycles")
        failures += bench["mismatches"] + bench["high_phase_moves"] + bench["stimulus_errors"] + bench["late_wakes"]
        unknown_outputs += reset["unknown_outputs"]
        print(f"{name}: WAKE_CYCLES {bench['wake_cycles']}, seed {bench['seed']}, "
              f"{bench['directed_cycles']} directed and {bench['random_cycles']} random cycles, "
              f"{bench['mismatches']} mismatches, {bench['high_phase_moves']} moves with CLK high, "
              f"{bench['stimulus_errors']} stimulus errors, {bench['late_wakes']} late wakes after a reset in retention")
        print(f"{name}: reset test of {reset['cycles']} cycles, {reset['reset_checks']} checks, "
              f"{reset['unknown_samples']} unknown samples in {reset['unknown_outputs']} outputs")

    print(f"run time {time.monotonic() - started:.1f} s in {folder}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        sys.exit(1)
