"""Runs ngspice decks for the benches and the read-path model, and reads back what they print."""
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
FATAL = [
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
    re.compile(r"^\s*ERROR", re.IGNORECASE),
    re.compile(r"no such command available", re.IGNORECASE),
]
# What ngspice prints when a transient gives up on its time step
STOPS = [
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's OSDI models can't be loaded")
    return Path(root)


def spiceinit(folder):
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SimulationError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def preamble(title, header, netlist, stdcells=False):
    """Title, corner header and cells, as every model deck starts."""
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    if stdcells:
        lines.append(f".include {pdk_root() / 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}")
    return "\n".join(lines) + "\n"


def parse_values(text, names, source="ngspice"):
    """The numbers printed as 'name = value', every one of names required once."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise SimulationError(f"{source} printed {match.group(1)} twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source} printed no value for {', '.join(missing)}")
    for name, value in values.items():
        if not np.isfinite(value):
            raise SimulationError(f"{source} printed {name} = {value}")
    return values


def check_fatal(lines, name, log_path, allowed=()):
    """Raises on the first line that voids a run, unless it matches one of allowed."""
    for line in lines:
        if any(pattern.search(line) for pattern in allowed):
            continue
        if any(pattern.search(line) for pattern in FATAL):
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")


def run(deck, folder, name, names=(), minutes=20):
    """Runs one deck in folder and returns the values that it must print."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran past {minutes} minutes") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    check_fatal(log.splitlines(), name, folder / f"{name}.log")
    return parse_values(log, names, source=name)


def read_table(path, columns):
    """A wrdata file as an array of its value columns, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} can't be read: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise SimulationError(f"{path} holds {table.shape} values, not {columns} pairs of columns")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not a number")
    return np.column_stack([table[:, 0]] + [table[:, 2 * k + 1] for k in range(columns)])


PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """An interactive ngspice on one deck, fed commands over a pipe.

    The deck is parsed once, so every command sees the same mismatch draw.
    Each command's output is checked for the same fatal lines as run().
    """

    def __init__(self, deck, folder, name, minutes=20):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        self.name = name
        self.log_path = self.folder / f"{name}.log"
        (self.folder / f"{name}.sp").write_text(deck)
        self.deadline = time.monotonic() + 60 * minutes
        self.count = 0
        self.log = open(self.log_path, "w")
        environment = dict(os.environ, HOME=str(self.folder))
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            self.log.close()
            raise SimulationError("ngspice is not on PATH") from error
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command("echo parsed")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text, allowed=(), watch=None):
        """Sends one or more command lines and returns what ngspice printed for them.

        A line that matches one of allowed is not fatal; the caller judges it.
        A line for which watch returns true is taken by it and left out.
        """
        self.count += 1
        marker = f"@@{self.name}_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"{self.name}: ngspice has quit, see {self.log_path}") from error
        output = []
        while True:
            left = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.001))
            except queue.Empty:
                self.close()
                raise SimulationError(f"{self.name} ran past its time, see {self.log_path}") from None
            if line is None:
                self.close()
                raise SimulationError(f"{self.name}: ngspice quit, see {self.log_path}")
            if watch and watch(line):
                continue
            self.log.write(line)
            line = PROMPT.sub("", line.rstrip("\n"))
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        try:
            check_fatal(output, self.name, self.log_path, allowed)
        except SimulationError:
            self.close()
            raise
        return "\n".join(output)

    def values(self, text, names):
        """Runs the commands and returns the values that they must print."""
        return parse_values(self.command(text), names, source=self.name)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()
