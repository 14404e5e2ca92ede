"""ngspice's binary raw files of real transient data: read, join in time and write."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim.ngspice import SimulationError


@dataclass
class Waveforms:
    title: str
    names: list
    kinds: list
    values: np.ndarray

    @property
    def time(self):
        return self.values[:, 0]


def read(path):
    """One plot of a binary raw file written by ngspice's write command."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = {}
    lines = data[:marker].decode(errors="replace").split("\n")
    variables = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables = lines[number + 1:]
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("Flags") != "real":
        raise SimulationError(f"{path}: only real data is read, not '{header.get('Flags')}'")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: a garbled header ({error})") from None
    columns = [line.split() for line in variables if line.strip()]
    if len(columns) != count or any(len(column) < 3 or column[0] != str(index) for index, column in enumerate(columns)):
        raise SimulationError(f"{path}: the variable list does not match its count of {count}")
    if columns[0][2] != "time":
        raise SimulationError(f"{path}: the first variable is {columns[0][1]}, not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SimulationError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count).copy()
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} holds a value that is not a number")
    if points > 1 and np.any(np.diff(values[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not rise from point to point")
    return Waveforms(header.get("Title", ""), [column[1] for column in columns],
                     [column[2] for column in columns], values)


def join(parts, offsets):
    """Segments run one after another, each shifted by its offset in seconds.

    A segment's first point is the operating point that it started from,
    which repeats the last accepted point of the segment before, so it is
    left out.
    """
    if not parts or len(parts) != len(offsets):
        raise SimulationError("joining needs one offset for each of one or more segments")
    first = parts[0]
    pieces = []
    for number, (part, offset) in enumerate(zip(parts, offsets)):
        if part.names != first.names:
            raise SimulationError(f"segment {number} saved other vectors than segment 0")
        values = part.values.copy()
        values[:, 0] += offset
        if number:
            values = values[1:]
            if values.size and values[0, 0] <= pieces[-1][-1, 0]:
                raise SimulationError(f"segment {number} starts before segment {number - 1} ends")
        pieces.append(values)
    return Waveforms(first.title, list(first.names), list(first.kinds), np.vstack(pieces))


def write(waveforms, path):
    lines = [f"Title: {waveforms.title}", "Date: joined segments", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(waveforms.names)}", f"No. Points: {len(waveforms.values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(waveforms.names, waveforms.kinds))]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    Path(path).write_bytes(header + np.ascontiguousarray(waveforms.values, dtype="<f8").tobytes())
