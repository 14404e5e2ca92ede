"""measure/snm.py: squares of known side, mirrored wings, and every way a butterfly can be unusable.

Curves are given as the benches give them: curve 1 is (V(Q), V(QB)) with Q forced,
curve 2 is (V(QB), V(Q)) with QB forced, as swept (snm.py mirrors it).
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
import snm  # noqa: E402


def inverter(corners, rail=1.0, points=201):
    """A piecewise-linear transfer curve through (input, output) corners, sampled on a
    grid that holds every corner, so the sampled curve is exactly the drawn one."""
    vin = np.round(np.linspace(0.0, rail, points), 12)
    xs, ys = zip(*corners)
    assert all(np.isclose(vin, x).any() for x in xs)
    return vin, np.interp(vin, xs, ys)


# Two inverters of gain -5 with unequal thresholds, worked by hand:
#   curve 1: V(QB) = 1 up to V(Q) = 0.3, falling to 0 at 0.5
#   curve 2: V(Q) = 1 up to V(QB) = 0.4, falling to 0 at 0.6
# Lobe Q=0 (upper left): the square stands on X = 0 and Y = 0.6 and reaches curve 1 on
#   its falling part: 0.6 + s = 1 - 5 (s - 0.3), so s = 1.9 / 6.
# Lobe Q=1 (lower right): it stands on Y = 0 and X = 0.5 and reaches curve 2 on its
#   falling part: 0.5 + s = 1 - 5 (s - 0.4), so s = 2.5 / 6.
PWL_1 = inverter([(0, 1), (0.3, 1), (0.5, 0), (1, 0)])
PWL_2 = inverter([(0, 1), (0.4, 1), (0.6, 0), (1, 0)])
PWL_Q0, PWL_Q1 = 1.9 / 6, 2.5 / 6


def test_piecewise_linear_square_by_hand():
    result = snm.butterfly_snm(PWL_1, PWL_2, rail=1.0)
    assert result.lobe_q0 == pytest.approx(PWL_Q0, abs=1e-9)
    assert result.lobe_q1 == pytest.approx(PWL_Q1, abs=1e-9)
    assert result.snm == pytest.approx(PWL_Q0, abs=1e-9)


def test_mirrored_wings_in_both_orders():
    # Swapping the two inverters reflects the butterfly in X = Y: the lobes trade places.
    swapped = snm.butterfly_snm(PWL_2, PWL_1, rail=1.0)
    assert swapped.lobe_q0 == pytest.approx(PWL_Q1, abs=1e-9)
    assert swapped.lobe_q1 == pytest.approx(PWL_Q0, abs=1e-9)
    assert swapped.snm == pytest.approx(snm.butterfly_snm(PWL_1, PWL_2).snm, abs=1e-12)


@pytest.mark.parametrize("rail", [1.0, 1.2])
def test_step_inverters_unequal_lobes(rail):
    # Near-ideal steps: curve 1 switches at V(Q) = 0.4 rail, curve 2 at V(QB) = 0.3 rail.
    # Butterfly: Q=0 lobe is the box 0 < X < 0.4, 0.3 < Y < 1 (square 0.4),
    # Q=1 lobe the box 0.4 < X < 1, 0 < Y < 0.3 (square 0.3), in units of the rail.
    # The ramps, 2 mV wide, cost the squares at most 2 mV.
    ramp, points = 0.001, round(2000 * rail) + 1  # 0.5 mV steps
    step_1 = inverter([(0, rail), (0.4 * rail - ramp, rail), (0.4 * rail + ramp, 0), (rail, 0)], rail, points)
    step_2 = inverter([(0, rail), (0.3 * rail - ramp, rail), (0.3 * rail + ramp, 0), (rail, 0)], rail, points)
    for first, second, q0, q1 in ((step_1, step_2, 0.4, 0.3), (step_2, step_1, 0.3, 0.4)):
        result = snm.butterfly_snm(first, second, rail=rail)
        assert result.lobe_q0 == pytest.approx(q0 * rail, abs=0.002)
        assert result.lobe_q1 == pytest.approx(q1 * rail, abs=0.002)
        assert result.snm == pytest.approx(0.3 * rail, abs=0.002)


def test_a_real_read_butterfly():
    # tt, one mismatch sample of benches/read_snm.sp, thinned to 5 mV steps. The lobes were
    # checked against a brute-force search for the largest square on the same points.
    curve1, curve2, rail = snm.read_butterfly(CASES / "snm_read_tt" / "butterfly.txt")
    result = snm.butterfly_snm(curve1, curve2, rail=rail)
    assert rail == pytest.approx(1.2)
    assert result.lobe_q0 == pytest.approx(0.2751, abs=5e-4)
    assert result.lobe_q1 == pytest.approx(0.2355, abs=5e-4)


def test_truncated_sweep_raises():
    keep = 140  # of 201 points: the sweeps stop at 0.695 V
    cut_1, cut_2 = (tuple(part[:keep] for part in curve) for curve in (PWL_1, PWL_2))
    with pytest.raises(snm.SnmError, match="not 0 to the rail"):
        snm.butterfly_snm(cut_1, cut_2, rail=1.0)
    # Without the rail to compare against, the lobe left open by the cut still stops it.
    with pytest.raises(snm.SnmError, match="open"):
        snm.butterfly_snm(cut_1, cut_2)
    with pytest.raises(snm.SnmError, match="not 0 to the rail"):
        snm.butterfly_snm(cut_1, PWL_2, rail=1.0)
    # A sweep that does not start at 0 is as short.
    late = tuple(part[3:] for part in PWL_2)
    with pytest.raises(snm.SnmError, match="not 0 to the rail"):
        snm.butterfly_snm(PWL_1, late, rail=1.0)


def test_curves_that_form_no_two_lobes_raise():
    # Gain -0.5 on both sides: one stable crossing, no metastable point.
    weak = inverter([(0, 1), (1, 0.5)])
    with pytest.raises(snm.SnmError, match="no two lobes"):
        snm.butterfly_snm(weak, weak, rail=1.0)


@pytest.mark.parametrize("damage", ["few", "nan", "falling", "shape", "bump"])
def test_unusable_curves_raise(damage):
    vin, vout = PWL_1
    curve = {
        "few": (vin[::20], vout[::20]),
        "bump": (vin, np.where(vin > 0.7, 0.2013, vout)),  # rises 0.2 V in one 5 mV step
        "nan": (vin, np.where(vin > 0.5, np.nan, vout)),
        "falling": (vin[::-1], vout[::-1]),
        "shape": (vin, vout[:-1]),
    }[damage]
    with pytest.raises(snm.SnmError):
        snm.butterfly_snm(curve, PWL_2, rail=1.0)


@pytest.mark.parametrize("case, message", [("snm_garbled", "not a number"), ("snm_short_line", "columns"),
                                           ("snm_truncated", "not 0 to the rail")])
def test_damaged_files_raise(case, message):
    with pytest.raises(snm.SnmError, match=message):
        snm.measure(CASES / case)


def test_missing_file_raises(tmp_path):
    with pytest.raises(snm.SnmError, match="can't read"):
        snm.measure(tmp_path)


def run(mode, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "measure/snm.py", mode], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_one_figure():
    done = run("read", CASES / "snm_pwl")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "read_snm_mv = 316.667\n"
    done = run("hold", CASES / "snm_read_tt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("hold_snm_mv = 235.")


@pytest.mark.parametrize("case", ["snm_garbled", "snm_short_line", "snm_truncated", "snm_transient_op", None, "missing"])
def test_command_fails_without_a_figure(case, tmp_path):
    folder = {None: None, "missing": tmp_path}.get(case, CASES / str(case))
    done = run("hold", folder)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout
    assert "snm: failed" in done.stderr


def test_command_refuses_an_unknown_mode():
    done = run("write", CASES / "snm_pwl")
    assert done.returncode != 0 and done.stdout == ""
