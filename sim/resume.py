"""Runs a bench deck's transient in segments, resuming where ngspice stops."""
import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ngspice, rawfile  # noqa: E402
from sim.ngspice import SimulationError  # noqa: E402

MOST_RESTARTS = 3
PROGRESS_SECONDS = 10
PROBE = "tran 1p 2p 0 1p uic"
SAVE_CHUNK = 40
TIME_RESOLUTION = 1e-15
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
STOP = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: (?:trouble with node \"([^\"]+)\"|(.*))")
TRACED_TIME = re.compile(r"^\s*time:\s*(\S+?)(?:\x1b|\s|$)")
DISPLAYED = re.compile(r"^\s+(\S+)\s*: voltage, real, \d+ long")
PRINTED = re.compile(r"^v\((\S+)\)\[restart_point\]\s*=\s*(\S+)\s*$")
PWL = re.compile(r"pwl\s*\(([^)]*)\)", re.IGNORECASE)


def seconds(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SimulationError(f"'{text}' is not a plain number of seconds")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def nanoseconds(value):
    return f"{value * 1e9:.6f}n"


@dataclass
class Transient:
    step: str
    stop: float
    largest: str
    uic: bool

    @classmethod
    def parse(cls, line):
        words = line.split()
        uic = words[-1].lower() == "uic"
        numbers = words[1:-1] if uic else words[1:]
        if len(numbers) != 4 or seconds(numbers[2]) != 0:
            raise SimulationError(f"the transient must read 'tran STEP STOP 0 LARGEST [uic]': {line}")
        return cls(numbers[0], seconds(numbers[1]), numbers[3], uic)

    def line(self, start, stop):
        """The transient of a segment from start to stop, in seconds of the whole run."""
        uic = " uic" if self.uic and start == 0 else ""
        return f"tran {self.step} {nanoseconds(stop - start)} 0 {self.largest}{uic}"


@dataclass
class Deck:
    name: str
    title: str
    circuit: list
    setup: list
    saves: list
    transient: Transient
    measures: list

    @classmethod
    def read(cls, path, netlist_cells=()):
        """A bench deck, less the includes of cells that the netlist brings.

        Its control block is read as the setup, the saves just before the one
        transient, which are the waveforms that the measures read, the
        transient, and the measures after it.
        """
        lines = Path(path).read_text().splitlines()
        root = str(Path(__file__).resolve().parent.parent)
        try:
            begin = next(n for n, line in enumerate(lines) if line.strip().lower() == ".control")
            end = next(n for n, line in enumerate(lines) if line.strip().lower() == ".endc")
        except StopIteration:
            raise SimulationError(f"{path} has no .control block") from None
        circuit = []
        for line in lines[1:begin]:
            included = re.match(r"\s*\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", line, re.IGNORECASE)
            if included and included.group(1).lower() in netlist_cells:
                continue
            circuit.append(line.replace("$ROOT", root))
        control = lines[begin + 1:end]
        transients = [n for n, line in enumerate(control) if re.match(r"\s*tran\s", line, re.IGNORECASE)]
        if len(transients) != 1:
            raise SimulationError(f"{path} must run exactly one transient, not {len(transients)}")
        at = transients[0]
        first_save = at
        while first_save > 0 and re.match(r"\s*save\s", control[first_save - 1], re.IGNORECASE):
            first_save -= 1
        if first_save == at:
            raise SimulationError(f"{path} saves nothing right before its transient")
        return cls(Path(path).stem, lines[0], circuit, control[:first_save], control[first_save:at],
                   Transient.parse(control[at]), control[at + 1:])

    def printed(self):
        """The names that the measures print, which are the bench's figures."""
        names = set()
        for line in self.measures:
            words = line.split()
            if words and words[0].lower() == "print" and ">" not in words:
                names.update(words[1:])
        return names

    def held(self):
        """Nodes that a voltage source at the top level holds against ground.

        Their level at a restart is the source's own, and a node that only
        sources and a switch's control touch (the retention bench's hold
        control) has no diagonal element in KLU's matrix, where an initial
        condition would need one.
        """
        nodes, depth = set(), 0
        for line in self.circuit:
            words = line.lower().split()
            if not words:
                continue
            if words[0] == ".subckt":
                depth += 1
            elif words[0] == ".ends":
                depth -= 1
            elif depth == 0 and words[0].startswith("v") and len(words) >= 3 and "0" in words[1:3]:
                nodes.update(node for node in words[1:3] if node != "0")
        return nodes

    def restarted(self, start, state):
        """The circuit lines of a segment that starts at start (s) from state, {node: volts}."""
        lines = []
        placed = False
        held = self.held()
        conditions = [".ic " + " ".join(f"v({node})={volts}" for node, volts in chunk)
                      for chunk in chunks(sorted((node, volts) for node, volts in state.items()
                                                 if node.lower() not in held), 4)]
        for line in self.circuit:
            if re.match(r"\s*\.ic\s", line, re.IGNORECASE):
                if not placed:
                    lines += ["* state at the restart"] + conditions
                    placed = True
                continue
            lines.append(shift_pwl(line, start))
        if not placed:
            lines += ["* state at the restart"] + conditions
        return lines


def chunks(items, size):
    return [items[n:n + size] for n in range(0, len(items), size)]


def shift_pwl(line, start):
    """The line with each PWL source's points moved back by start (s), its level at start first."""
    if re.match(r"\s*[*.]", line) or not PWL.search(line):
        return line

    def moved(match):
        words = match.group(1).split()
        if len(words) % 2 or any("=" in word for word in words):
            raise SimulationError(f"a PWL with options or an odd count can't be moved in time: {line}")
        points = [(seconds(words[n]), words[n + 1]) for n in range(0, len(words), 2)]
        level = points[0][1] if start < points[0][0] else points[-1][1]
        for (before, low), (after, high) in zip(points, points[1:]):
            if before <= start < after:
                fraction = (start - before) / (after - before)
                level = low if low == high or fraction == 0 else f"{{({bare(low)})+(({bare(high)})-({bare(low)}))*{fraction:.9f}}}"
                break
        later = [(time - start, value) for time, value in points if time > start]
        return "pwl(" + " ".join(f"{nanoseconds(time)} {value}" for time, value in [(0.0, level)] + later) + ")"

    return PWL.sub(moved, line)


def bare(value):
    return value[1:-1] if value.startswith("{") and value.endswith("}") else value


@dataclass
class Restart:
    time: float
    node: str
    forced: bool


@dataclass
class Run:
    """What the measures printed (output), the lines of it that print figures, and the restarts."""
    output: str
    figures: list
    restarts: list = field(default_factory=list)


class Segments:
    """The segments of one bench run, each its own ngspice session in folder."""

    def __init__(self, deck, header, netlist, folder, minutes=60, forced=(), progress=None, label=None):
        self.deck = deck
        self.label = label or deck.name
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.minutes = minutes
        self.forced = sorted(forced)
        self.progress = progress
        self.nodes = None

    def text(self, circuit):
        return ngspice.preamble(self.deck.title, self.header, self.netlist, stdcells=True) + "\n".join(circuit) + "\n.end\n"

    def run(self):
        # The kit's PSP model can overflow on one Newton iteration, after which
        # ngspice fails every shorter step although the state at its last accepted
        # point is sound. The run starts again from there: every node's voltage
        # becomes an initial condition and every PWL source moves back in time.
        start, state, restarts, parts, offsets = 0.0, None, [], [], []
        while True:
            number = len(parts)
            circuit = self.deck.circuit if number == 0 else self.deck.restarted(start, state)
            forced = [time for time in self.forced if start + TIME_RESOLUTION < time < self.deck.transient.stop]
            stop = forced[0] if forced else self.deck.transient.stop
            with ngspice.Session(self.text(circuit), self.folder, f"segment{number}", self.minutes) as session:
                if self.deck.setup:
                    session.command("\n".join(self.deck.setup))
                if self.nodes is None:
                    self.nodes = probe(session)
                session.command("destroy all\ndelete all")
                session.command("\n".join(self.deck.saves))
                for chunk in chunks(self.nodes, SAVE_CHUNK):
                    session.command("save " + " ".join(chunk))
                ended, node = self.transient(session, start, stop, number)
                parts.append(self.waveforms(session, number))
                offsets.append(start)
                if ended >= self.deck.transient.stop * (1 - 1e-9):
                    output = self.measure(session, parts, offsets)
                    return Run(output, figure_lines(self.deck, output), restarts)
                if len(restarts) == MOST_RESTARTS:
                    cause = f"ngspice stopped on node {node}" if node else "a forced stop"
                    raise SimulationError(f"a fourth restart at {ended * 1e9:.3f} ns, after {cause}; at most "
                                          f"{MOST_RESTARTS} are allowed (see {session.log_path})")
                restarts.append(Restart(ended, node, node is None))
                state = self.state(session)
                start = ended

    def transient(self, session, start, stop, number):
        """Runs one segment's transient, reporting progress; returns where it ended (s) and the node of a stop."""
        # A trace prints every accepted time point as it comes, which is the
        # progress. A stop and resume would do it too, but a resumed ngspice
        # transient does not step as an uninterrupted one does.
        reported = [0.0]

        def progress(line):
            if "\x1b[" not in line:
                return False
            traced = TRACED_TIME.search(line)
            if traced and time.monotonic() - reported[0] > PROGRESS_SECONDS:
                self.report(start + float(traced.group(1)), number)
                reported[0] = time.monotonic()
            return True

        session.command(f"trace {self.nodes[0]}")
        output = session.command(self.deck.transient.line(start, stop), allowed=ngspice.STOPS, watch=progress)
        stopped = STOP.search(output)
        if not stopped and any(pattern.search(output) for pattern in ngspice.STOPS):
            said = [line.strip() for line in output.splitlines() if re.search(r"warning|error|memory", line, re.I)]
            raise SimulationError(f"segment {number} was aborted, not stopped on its time step"
                                  f"{': ' + '; '.join(said) if said else ''} (see {session.log_path})")
        ended = start + last_time(session)
        self.report(ended, number)
        session.command("rusage all")
        if stopped:
            return ended, stopped.group(2) or stopped.group(3).strip()
        if ended < stop * (1 - 1e-9):
            raise SimulationError(f"segment {number} ended at {ended * 1e9:.3f} ns without a stop that names "
                                  f"its node (see {session.log_path})")
        return ended, None

    def report(self, simulated, number):
        if self.progress:
            Path(self.progress).write_text(f"{self.label}: {simulated * 1e9:.1f} of {self.deck.transient.stop * 1e9:.1f} "
                                           f"ns simulated, segment {number}, run folder {self.folder}\n")

    def state(self, session):
        """Every node's voltage at the segment's last accepted point."""
        session.command("let restart_point = length(time) - 1\nset numdgt=16")
        state = {}
        for chunk in chunks(self.nodes, SAVE_CHUNK):
            for line in session.command("print " + " ".join(f"v({node})[restart_point]" for node in chunk)).splitlines():
                match = PRINTED.match(line.strip())
                if match:
                    state[match.group(1)] = match.group(2)
        missing = [node for node in self.nodes if node not in state]
        if missing:
            raise SimulationError(f"no value at the restart for {len(missing)} nodes, first {missing[0]}")
        return state

    def waveforms(self, session, number):
        path = self.folder / f"segment{number}.raw"
        names = " ".join(word for line in self.deck.saves for word in line.split()[1:])
        session.command(f"set filetype=binary\nwrite {path.name} {names}")
        return rawfile.read(path)

    def measure(self, session, parts, offsets):
        joined = self.folder / "joined.raw"
        rawfile.write(rawfile.join(parts, offsets), joined)
        session.command(f"destroy all\nload {joined.name}")
        return session.command("\n".join(self.deck.measures))


def probe(session):
    """The circuit's own nodes, from a transient of two time points that saves everything."""
    session.command("save all\n" + PROBE)
    nodes = []
    for line in session.command("display").splitlines():
        match = DISPLAYED.match(line)
        if match and "#" not in match.group(1):
            nodes.append(match.group(1))
    if not nodes:
        raise SimulationError("the probe transient listed no node voltages")
    bad = [node for node in nodes if not re.fullmatch(r"[\w.\-]+", node)]
    if bad:
        raise SimulationError(f"node names that an initial condition can't take: {bad[:3]}")
    return nodes


def scalar(session, name, expression):
    text = session.command(f"let {name} = {expression}\nprint {name}")
    return ngspice.parse_values(text, [name], source=session.name)[name]


def last_time(session):
    return scalar(session, "segment_end", "time[length(time) - 1]")


def figure_lines(deck, output):
    """The last line that gives each printed name, since a measure prints its result before the print does."""
    printed = deck.printed()
    lines = {}
    for line in output.splitlines():
        match = ngspice.VALUE_LINE.match(line)
        if match and match.group(1) in printed:
            lines[match.group(1)] = line.strip()
    return list(lines.values())


def netlist_cells(path):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--minutes", type=float, default=60)
    parser.add_argument("--restart-at", nargs="*", default=[], type=seconds,
                        help="force a restart at these times, to compare with a run that has none")
    arguments = parser.parse_args()
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = Deck.read(arguments.deck, netlist_cells(netlist))
    segments = Segments(deck, os.environ["SIGNOFF_HEADER"], netlist, folder, arguments.minutes,
                        arguments.restart_at, folder / "progress.txt",
                        f"{deck.name} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}")
    try:
        run = segments.run()
    except SimulationError as error:
        print(f"{Path(arguments.deck).stem}: {error}", file=sys.stderr)
        raise SystemExit(1)
    print("\n".join(run.figures))
    for number, restart in enumerate(run.restarts, 1):
        cause = "forced" if restart.forced else f"after ngspice stopped on node {restart.node}"
        print(f"restart {number} at {restart.time * 1e9:.3f} ns, {cause}")
    print(f"restarts = {len(run.restarts)}")


if __name__ == "__main__":
    main()
