"""model/sense_amp.py without a simulator: header rewrite, offset search and integration time."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import sense_amp  # noqa: E402
from model.sense_amp import OffsetError, Run  # noqa: E402

HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear
.temp -40
.param vdd=1.08
"""


# Header
def test_header_switches_every_mos_library():
    lines = sense_amp.mismatch_header(HEADER, 17).splitlines()
    before = HEADER.splitlines()
    assert len(lines) == len(before)
    assert lines[1] == ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch"
    assert lines[2] == ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch"
    assert lines[7] == ".option seed=17 method=gear"
    for index in (0, 3, 4, 5, 6, 8, 9):
        assert lines[index] == before[index]


def test_header_already_on_mismatch_stays_single():
    text = sense_amp.mismatch_header(sense_amp.mismatch_header(HEADER, 2), 3)
    assert "mos_ss_mismatch_mismatch" not in text
    assert text.count("_mismatch") == 2
    assert ".option seed=3 method=gear" in text


def test_header_without_seed_gets_one():
    text = sense_amp.mismatch_header(HEADER.replace(".option seed=1 method=gear\n", ""), 5)
    assert text.splitlines()[-1] == ".option seed=5"


@pytest.mark.parametrize("text", [
    "* empty\n.temp 27\n.param vdd=1.2\n",
    "* other kit\n.lib /nokit/models/mos.lib mos_tt\n.temp 27\n",
    HEADER.replace("cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_ss_stat").replace("cornerMOShv.lib mos_ss", "cornerMOShv.lib mos_ss_stat"),
])
def test_header_without_mos_library_raises(text):
    with pytest.raises(ValueError):
        sense_amp.mismatch_header(text, 1)


def test_header_values():
    assert sense_amp.header_value(HEADER, "vdd") == pytest.approx(1.08)
    assert sense_amp.header_temperature(HEADER) == pytest.approx(-40)
    with pytest.raises(ValueError):
        sense_amp.header_value(HEADER + ".param vdd=1.2\n", "vdd")
    with pytest.raises(ValueError):
        sense_amp.header_temperature(HEADER.replace(".temp -40\n", ""))


def test_bench_circuit():
    circuit = sense_amp.bench_circuit()
    assert ".control" not in circuit and ".include" not in circuit
    assert circuit.count(".param dv=") == 1 and ".param dv=1\n" in circuit
    assert "\nipull_bl " in circuit and "\nipull_blb " in circuit and "\nxcol " in circuit


# A made-up amplifier
# The output difference is g(t) (split - flip(t)) through a tanh rail, with a
# gain that grows exponentially and a flip point that settles over time, as
# the extracted column's does. Requests map to splits as 0.72 dv + 0.1 mV.
TIMES = np.linspace(0, 6.5e-9, 1301)


def amplifier(flip, rising=True, scale=0.72, vdd=1.2):
    sign = 1 if rising else -1

    def simulate(request):
        split = scale * request + 1e-4
        gain = np.exp((TIMES - 1.3e-9) / 0.19e-9)
        moving = flip + 1e-3 * np.exp(-(TIMES - 1.3e-9) / 0.15e-9)
        difference = sign * vdd * np.tanh(gain * (split - moving) / vdd)
        decided = np.nonzero(np.abs(difference) >= 0.8 * vdd)[0]
        end = decided[0] + 1 if decided.size else len(TIMES)
        decision = int(np.sign(difference[end - 1])) if decided.size else 0
        return Run(request, split, decision, TIMES[:end], difference[:end])
    return simulate


def straight_run(split, difference):
    return Run(split, split, int(np.sign(difference[-1])), TIMES, difference)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("first, second", [(-3e-3, 5e-3), (2e-3, 9e-3), (-7e-3, -2e-4)])
def test_linear_root(rising, first, second):
    flip = 1.234e-3
    gain = np.exp((TIMES - 1.3e-9) / 0.19e-9)
    sign = 1 if rising else -1
    runs = [straight_run(split, sign * 1.2 * np.tanh(gain * (split - flip) / 1.2)) for split in (first, second)]
    assert sense_amp.linear_root(runs[0], runs[1], 0.24, rising) == pytest.approx(flip, abs=2e-5)
    assert sense_amp.linear_root(runs[0], runs[1], 0.24, not rising) is None


def test_linear_root_needs_a_difference():
    flat = np.zeros_like(TIMES)
    assert sense_amp.linear_root(straight_run(1e-3, flat), straight_run(2e-3, flat), 0.24) is None


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("flip", [3e-4, -1.45e-2, 4.1e-2, -1e-6])
def test_search_finds_flip(rising, flip):
    offset, runs = sense_amp.search_offset(amplifier(flip, rising), 0.24, rising)
    assert abs(offset - flip) <= sense_amp.RESOLUTION / 2
    below = [run.split for run in runs if (run.decision < 0) == rising]
    above = [run.split for run in runs if (run.decision < 0) != rising]
    assert max(below) < flip < min(above)
    assert min(above) - max(below) <= sense_amp.RESOLUTION
    assert len(runs) <= 8


def test_search_outside_range_raises():
    with pytest.raises(OffsetError, match="outside"):
        sense_amp.search_offset(amplifier(0.075), 0.24)


def test_search_without_decision_raises():
    def simulate(request):
        return Run(request, request, 0, TIMES, np.zeros_like(TIMES))
    with pytest.raises(OffsetError, match="no decision"):
        sense_amp.search_offset(simulate, 0.24)


def test_search_split_against_request_raises():
    with pytest.raises(OffsetError, match="does not follow"):
        sense_amp.search_offset(amplifier(3e-3, scale=-0.72), 0.24)


def test_search_decision_flipping_twice_raises():
    search = sense_amp.FlipSearch(0.24)
    flat = np.zeros_like(TIMES)
    search.add(Run(0.0, 0.0, 1, TIMES, flat))
    with pytest.raises(OffsetError, match="more than once"):
        search.add(Run(0.01, 0.01, -1, TIMES, flat))


def test_search_steps_outward_without_estimate():
    search = sense_amp.FlipSearch(0.24, step=0.01)
    flat = np.zeros_like(TIMES)
    search.add(Run(0.0, 0.0, 1, TIMES, flat))
    assert search.next_split() == pytest.approx(-0.01)
    search.add(Run(-0.01, -0.01, 1, TIMES, flat))
    assert search.next_split() == pytest.approx(-0.03)


def test_search_bisects_without_estimate():
    search = sense_amp.FlipSearch(0.24, resolution=1e-4)
    flat = np.zeros_like(TIMES)
    search.add(Run(0.0, 0.0, 1, TIMES, flat))
    search.add(Run(-0.01, -0.01, -1, TIMES, flat))
    assert search.estimate is None
    assert search.next_split() == pytest.approx(-0.005 + 0.45e-4)


# Integration time
def test_integration():
    time = np.linspace(0, 3.5e-9, 3501)
    vdd, balanced, start = 1.2, 0.42, 0.9e-9
    sae = vdd * np.clip((time - 0.85e-9) / 0.1e-9, 0, 1)
    falling = np.clip(time - start, 0, None)
    common = balanced + (vdd - balanced) * np.exp(-falling / 0.16e-9)
    end = start + 0.16e-9 * np.log(1 / sense_amp.SETTLED_SHARE)
    difference = 1.5e-4 * np.exp((time - end) / 0.15e-9)
    duration, gain = sense_amp.integration(time, sae, common + difference / 2, common - difference / 2, vdd, balanced, 1e-4)
    assert duration == pytest.approx(end - start, abs=2e-12)
    assert gain == pytest.approx(1.5, rel=0.02)


def test_integration_without_growth_raises():
    time = np.linspace(0, 3.5e-9, 3501)
    sae = np.where(time > 0.9e-9, 1.2, 0.0)
    common = np.where(time > 1.0e-9, 0.42, 1.2)
    with pytest.raises(sense_amp.NoiseError):
        sense_amp.integration(time, sae, common, common, 1.2, 0.42, 1e-4)
