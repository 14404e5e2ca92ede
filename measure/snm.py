#!/usr/bin/env python3
"""Static noise margin of a 6T cell from its butterfly curve."""
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

SQRT2 = math.sqrt(2.0)
FILE_NAME = "butterfly.txt"
VECTORS = ("q_fwd", "qb_fwd", "qb_rev", "q_rev", "rail")
FIGURES = {"read": "read_snm_mv", "hold": "hold_snm_mv"}
MIN_POINTS = 21            # fewer points a sweep cannot resolve a square
COVER = 0.01               # a sweep starts within 1 % of 0 and ends within 1 % of the rail
ZERO_V = 1e-9              # |d| below this counts as the curves touching
OPEN_END = 0.2             # a lobe cut by the sweep's end may still be this share of its square there


class SnmError(Exception):
    """The curves or the file can't give a noise margin."""


@dataclasses.dataclass(frozen=True)
class Snm:
    """Square sides in volts: lobe_q0 around Q = 0 (X < Y), lobe_q1 around Q = 1."""
    lobe_q0: float
    lobe_q1: float

    @property
    def snm(self):
        return min(self.lobe_q0, self.lobe_q1)


def _curve(name, curve, rail):
    """One transfer curve (input as swept, output) as checked float arrays."""
    try:
        vin, vout = (np.asarray(part, dtype=float) for part in curve)
    except (TypeError, ValueError) as error:
        raise SnmError(f"{name}: not a pair of numeric arrays ({error})") from None
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise SnmError(f"{name}: input and output must be 1-D arrays of one length")
    if len(vin) < MIN_POINTS:
        raise SnmError(f"{name}: {len(vin)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise SnmError(f"{name}: a value is not finite")
    if np.any(np.diff(vin) <= 0):
        raise SnmError(f"{name}: the swept input does not rise strictly")
    if rail is not None and (vin[0] > COVER * rail or vin[-1] < (1 - COVER) * rail):
        raise SnmError(f"{name}: the sweep covers {vin[0]:.4g} V to {vin[-1]:.4g} V, "
                       f"not 0 to the rail {rail:.4g} V (a truncated sweep?)")
    return vin, vout


def _rotated(name, x, y):
    """(u, v) of the points (x, y) of a curve, in its order or reversed so that u rises; it must rise strictly."""
    u, v = (x - y) / SQRT2, (x + y) / SQRT2
    if u[0] > u[-1]:  # curve 2, mirrored: u falls as its swept input rises
        u, v = u[::-1], v[::-1]
    if np.any(np.diff(u) <= 0):
        raise SnmError(f"{name}: not a decreasing transfer curve (slope of 1 or more somewhere)")
    return u, v


def _runs(sign):
    """Runs of one sign as [sign, first index, last index]; touching points (0) join their neighbours."""
    runs = []
    for index in np.flatnonzero(sign):
        if runs and runs[-1][0] == sign[index]:
            runs[-1][2] = index
        else:
            runs.append([int(sign[index]), int(index), int(index)])
    return runs


def butterfly_snm(curve1, curve2, rail=None):
    """The two lobes' squares of a butterfly, as Snm.

    We work in the plane X = V(Q), Y = V(QB), rotated by 45 degrees to
    u = (X - Y) / sqrt2, v = (X + Y) / sqrt2. A square with sides parallel to
    the axes has its opposite corners on one line of slope 1, so they share u
    and lie side * sqrt2 apart in v, and the largest square of a lobe has the
    side max |v1(u) - v2(u)| / sqrt2 over that lobe. The difference falls
    through zero at the metastable point and the lobes lie either side of it.

    curve1: (V(Q), V(QB)) of the sweep with Q forced, the QB-side inverter.
    curve2: (V(QB), V(Q)) of the sweep with QB forced, the Q-side inverter, as swept
            (input first); it is mirrored here.
    rail:   the cell's supply; when given, each sweep must cover 0 to the rail.
    """
    if rail is not None and not (np.isfinite(rail) and rail > 0):
        raise SnmError(f"the rail {rail} is not a positive voltage")
    q1, qb1 = _curve("curve 1 (Q forced, QB read)", curve1, rail)
    qb2, q2 = _curve("curve 2 (QB forced, Q read)", curve2, rail)
    # X = V(Q), Y = V(QB) for both: curve 2 mirrored by taking its output as X.
    u1, v1 = _rotated("curve 1", x=q1, y=qb1)
    u2, v2 = _rotated("curve 2", x=q2, y=qb2)
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        raise SnmError("the two curves share no range of X - Y")
    # Both curves are straight between their points, in (u, v) as in (X, Y), so d is straight
    # between the points of either: its largest |d| in a lobe lies on one of them.
    u = np.unique(np.concatenate([u1, u2, [low, high]]))
    u = u[(u >= low) & (u <= high)]
    d = np.interp(u, u1, v1) - np.interp(u, u2, v2)
    runs = _runs(np.where(d > ZERO_V, 1, np.where(d < -ZERO_V, -1, 0)))
    size = [float(np.max(np.abs(d[first:last + 1]))) for _, first, last in runs]
    # Metastable crossings: d falls from a positive run into a negative one.
    middles = [k for k in range(len(runs) - 1) if runs[k][0] > 0 and runs[k + 1][0] < 0]
    if not middles:
        raise SnmError("the curves do not cross at a metastable point, so they form no two lobes "
                       "(a monostable cell, or swapped curves)")
    # Crossings of noise near the rails bound a sliver on one side; the butterfly's has two lobes.
    k = max(middles, key=lambda k: min(size[k], size[k + 1]))
    for lobe, end in ((k, 0), (k + 1, len(u) - 1)):
        _, first, last = runs[lobe]
        if end in (first, last) and abs(d[end]) > OPEN_END * size[lobe]:
            raise SnmError("a lobe is still open where the sweeps end: the curves do not close it "
                           "(a truncated sweep, or curves that do not reach the rails)")
    return Snm(lobe_q0=size[k] / SQRT2, lobe_q1=size[k + 1] / SQRT2)


def read_butterfly(path):
    """(curve1, curve2, rail) from the benches' wrdata file.

    The file has a header of names, then a (sweep, value) pair of columns for
    each of q_fwd, qb_fwd (Q forced), qb_rev, q_rev (QB forced) and rail.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SnmError(f"can't read {path}: {error.strerror or error}") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise SnmError(f"{path} is empty")
    header = lines[0][1].split()
    names = header[1::2]
    if len(header) != 2 * len(VECTORS) or sorted(names) != sorted(VECTORS):
        raise SnmError(f"{path}: the header names {names}, not the pairs of {list(VECTORS)}")
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise SnmError(f"{path}, line {number}: {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SnmError(f"{path}, line {number}: not a number in '{line.strip()[:60]}'") from None
    if not rows:
        raise SnmError(f"{path} has a header and no data")
    table = np.array(rows)
    column = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    rails = column["rail"]
    if not np.all(np.isfinite(rails)) or np.ptp(rails) > 1e-6 * max(1.0, abs(rails[0])):
        raise SnmError(f"{path}: the rail is not one level through the sweeps")
    return (column["q_fwd"], column["qb_fwd"]), (column["qb_rev"], column["q_rev"]), float(rails[0])


def measure(folder):
    """The Snm of the butterfly that a bench wrote in folder."""
    folder = Path(folder)
    log = folder / "run.log"
    if log.is_file() and "transient op" in log.read_text(errors="replace").lower():
        raise SnmError(f"{log}: an operating point came from ngspice's transient fallback")
    curve1, curve2, rail = read_butterfly(folder / FILE_NAME)
    return butterfly_snm(curve1, curve2, rail=rail)


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        print("usage: python3 measure/snm.py read|hold  (with $SIGNOFF_DIR the run folder)", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SnmError("$SIGNOFF_DIR is not set")
        result = measure(folder)
    except SnmError as error:
        print(f"snm: failed: {error}", file=sys.stderr)
        return 1
    print(f"{FIGURES[argv[0]]} = {1000 * result.snm:.3f}")
    print(f"snm: lobe Q=0 {1000 * result.lobe_q0:.3f} mV, lobe Q=1 {1000 * result.lobe_q1:.3f} mV", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
