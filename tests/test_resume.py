import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ngspice, rawfile, resume  # noqa: E402
from sim.ngspice import SimulationError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "resume"
CHAIN_FIGURES = ["chain_rise_ns", "chain_fall_ns", "latch_rise_ns", "held_high", "held_low", "supply_ua"]


# Numbers and PWL sources

def test_seconds_reads_scale_factors():
    assert resume.seconds("10.50n") == pytest.approx(10.5e-9)
    assert resume.seconds("2") == 2.0
    assert resume.seconds("5p") == pytest.approx(5e-12)
    assert resume.seconds("1meg") == pytest.approx(1e6)
    assert resume.seconds("3ms") == pytest.approx(3e-3)
    with pytest.raises(SimulationError):
        resume.seconds("{vdd}")


def test_pwl_on_a_ramp_starts_at_the_level_between_its_points():
    line = "vdata data 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd})"
    moved = resume.shift_pwl(line, 1.075e-9)
    assert moved == ("vdata data 0 pwl(0.000000n {(0)+((vdd)-(0))*0.750000000} "
                     "0.025000n {vdd} 1.925000n {vdd})")


def test_pwl_on_a_falling_ramp_keeps_the_direction():
    moved = resume.shift_pwl("v1 a 0 pwl(0 1.2 2n 1.2 4n 0.2)", 3e-9)
    assert moved == "v1 a 0 pwl(0.000000n {(1.2)+((0.2)-(1.2))*0.500000000} 1.000000n 0.2)"


def test_pwl_on_a_flat_stretch_and_after_its_last_point():
    assert resume.shift_pwl("v1 a 0 pwl(0 0 1n 0 1.1n {vdd})", 0.5e-9) == \
        "v1 a 0 pwl(0.000000n 0 0.500000n 0 0.600000n {vdd})"
    assert resume.shift_pwl("v1 a 0 pwl(0 0 1n 0 1.1n {vdd})", 5e-9) == "v1 a 0 pwl(0.000000n {vdd})"


def test_pwl_that_starts_after_the_restart_holds_its_first_level():
    moved = resume.shift_pwl("vmark mark 0 pwl(330.450n 0 330.460n 0)", 100e-9)
    assert moved == "vmark mark 0 pwl(0.000000n 0 230.450000n 0 230.460000n 0)"


def test_lines_without_a_source_are_left_alone():
    for line in ["* vclk pwl(0 0 1n 1)", ".ic v(a)=1", "xbuf a b vdd 0 sg13g2_buf_1", "vsupply vdd 0 {vdd}"]:
        assert resume.shift_pwl(line, 1e-9) == line


def test_pwl_with_options_or_an_odd_count_is_refused():
    with pytest.raises(SimulationError):
        resume.shift_pwl("v1 a 0 pwl(0 0 1n 1 r=0)", 0.5e-9)
    with pytest.raises(SimulationError):
        resume.shift_pwl("v1 a 0 pwl(0 0 1n)", 0.5e-9)


# Decks

DECK = """Title
.include $ROOT/circuits/napwell_column.spice
.include $ROOT/circuits/napwell_sram.spice
.if (macro_run == 0)
vreplica r 0 1
.else
vclk clk 0 pwl(0 0 10n 0 10.1n {vdd})
.ic v(a)=1 v(b)=0
.ic v(c)=1
.endif
.control
set num_threads=1
op
save r
reset
save clk
save a b
tran 0.1n 100n 0 2n uic
let half = 0.6
print half
.endc
.end
"""


def write_deck(tmp_path, text=DECK):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_deck_parts(tmp_path):
    deck = resume.Deck.read(write_deck(tmp_path), {"napwell_column"})
    root = str(Path(resume.__file__).resolve().parent.parent)
    assert deck.title == "Title"
    assert deck.circuit[0] == f".include {root}/circuits/napwell_sram.spice"
    assert not any("napwell_column" in line for line in deck.circuit)
    assert deck.setup == ["set num_threads=1", "op", "save r", "reset"]
    assert deck.saves == ["save clk", "save a b"]
    assert deck.transient == resume.Transient("0.1n", pytest.approx(100e-9), "2n", True)
    assert deck.measures == ["let half = 0.6", "print half"]
    assert deck.printed() == {"half"}


def test_deck_without_its_parts_is_refused(tmp_path):
    for text in [DECK.replace("tran 0.1n 100n 0 2n uic\n", ""),
                 DECK.replace("let half = 0.6\n", "tran 0.1n 10n 0 1n\n"),
                 DECK.replace("save a b\n", "echo no saves\n").replace("save clk\n", ""),
                 DECK.replace(".control\n", "").replace(".endc\n", ""),
                 DECK.replace("0 2n uic", "5n 2n uic")]:
        with pytest.raises(SimulationError):
            resume.Deck.read(write_deck(tmp_path, text))


def test_transient_of_each_segment():
    transient = resume.Transient.parse("tran 0.1n 100n 0 2n uic")
    assert transient.line(0.0, 100e-9) == "tran 0.1n 100.000000n 0 2n uic"
    assert transient.line(40e-9, 100e-9) == "tran 0.1n 60.000000n 0 2n"
    assert resume.Transient.parse("tran 1p 5n 0 10p").line(0.0, 5e-9) == "tran 1p 5.000000n 0 10p"


def test_restart_puts_the_state_where_the_first_initial_condition_was(tmp_path):
    deck = resume.Deck.read(write_deck(tmp_path), {"napwell_column"})
    lines = deck.restarted(40e-9, {"b": "0.5", "a": "1.1"})
    assert ".ic v(a)=1 v(b)=0" not in lines and ".ic v(c)=1" not in lines
    at = lines.index("* state at the restart")
    assert lines[at + 1] == ".ic v(a)=1.1 v(b)=0.5"
    assert lines[at - 1].startswith("vclk") and lines[at + 2] == ".endif"
    assert lines[at - 1] == "vclk clk 0 pwl(0.000000n {vdd})"


# Raw files

def waveforms(times, columns):
    values = np.column_stack([times] + columns)
    return rawfile.Waveforms("test", ["time", "v(a)", "i(vsupply)"], ["time", "voltage", "current"], values)


def test_raw_file_written_and_read_back(tmp_path):
    written = waveforms(np.array([0.0, 1e-9, 2.5e-9]), [np.array([0.0, 0.6, 1.2]), np.array([-1e-6, 2e-6, 3e-6])])
    rawfile.write(written, tmp_path / "a.raw")
    read = rawfile.read(tmp_path / "a.raw")
    assert read.names == written.names and read.kinds == written.kinds
    np.testing.assert_array_equal(read.values, written.values)


def test_join_moves_each_segment_and_drops_its_starting_point():
    first = waveforms(np.array([0.0, 1e-9, 2e-9]), [np.array([0.0, 0.5, 0.9]), np.zeros(3)])
    second = waveforms(np.array([0.0, 0.5e-9, 3e-9]), [np.array([0.9, 1.0, 1.2]), np.ones(3)])
    joined = rawfile.join([first, second], [0.0, 2e-9])
    np.testing.assert_allclose(joined.time, [0.0, 1e-9, 2e-9, 2.5e-9, 5e-9])
    np.testing.assert_array_equal(joined.values[:, 1], [0.0, 0.5, 0.9, 1.0, 1.2])
    np.testing.assert_array_equal(joined.values[:, 2], [0, 0, 0, 1, 1])


def test_join_refuses_other_vectors_and_overlapping_times():
    first = waveforms(np.array([0.0, 1e-9, 2e-9]), [np.zeros(3), np.zeros(3)])
    other = rawfile.Waveforms("test", ["time", "v(b)", "i(vsupply)"], first.kinds, first.values)
    with pytest.raises(SimulationError):
        rawfile.join([first, other], [0.0, 2e-9])
    with pytest.raises(SimulationError):
        rawfile.join([first, first], [0.0, 0.5e-9])
    with pytest.raises(SimulationError):
        rawfile.join([first, first], [0.0])


def test_broken_raw_files_are_refused(tmp_path):
    good = waveforms(np.array([0.0, 1e-9]), [np.zeros(2), np.zeros(2)])
    rawfile.write(good, tmp_path / "good.raw")
    data = (tmp_path / "good.raw").read_bytes()
    cases = {
        "short.raw": data[:-8],
        "garbled.raw": data.replace(b"No. Points: 2", b"No. Points: two"),
        "complex.raw": data.replace(b"Flags: real", b"Flags: complex"),
        "text.raw": data.replace(b"Binary:", b"Values:"),
    }
    for name, content in cases.items():
        (tmp_path / name).write_bytes(content)
        with pytest.raises(SimulationError):
            rawfile.read(tmp_path / name)
    with pytest.raises(SimulationError):
        rawfile.read(tmp_path / "missing.raw")
    backwards = waveforms(np.array([1e-9, 0.0]), [np.zeros(2), np.zeros(2)])
    rawfile.write(backwards, tmp_path / "backwards.raw")
    with pytest.raises(SimulationError):
        rawfile.read(tmp_path / "backwards.raw")
    missing_value = waveforms(np.array([0.0, 1e-9]), [np.array([0.0, np.nan]), np.zeros(2)])
    rawfile.write(missing_value, tmp_path / "nan.raw")
    with pytest.raises(SimulationError):
        rawfile.read(tmp_path / "nan.raw")


# The chain and latch on the kit's devices, plain and restarted

def chain_run(folder, forced=()):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f".lib {ngspice.pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".option seed=1 method=gear\n.temp 27\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells of the project\n")
    deck = resume.Deck.read(CASES / "chain.sp")
    run = resume.Segments(deck, header, netlist, folder, minutes=2, forced=forced).run()
    return run, ngspice.parse_values("\n".join(run.figures), CHAIN_FIGURES)


@pytest.fixture(scope="module")
def plain_chain(tmp_path_factory):
    return chain_run(tmp_path_factory.mktemp("chain") / "plain")


def test_chain_runs_plain(plain_chain):
    run, figures = plain_chain
    assert run.restarts == []
    assert 1.5 < figures["chain_rise_ns"] < 3.0 and 6.5 < figures["chain_fall_ns"] < 8.0
    assert 4.0 < figures["latch_rise_ns"] < 4.5
    assert figures["held_high"] > 1.1 and figures["held_low"] < 0.1


def test_restarts_inside_an_edge_and_inside_the_latch_change_no_figure(plain_chain, tmp_path):
    # 2.15 ns lies inside the chain's rising edge, 4.05 ns inside the latch's write
    run, figures = chain_run(tmp_path / "restarted", forced=(2.15e-9, 4.05e-9))
    assert [restart.time for restart in run.restarts] == [pytest.approx(2.15e-9), pytest.approx(4.05e-9)]
    assert all(restart.forced for restart in run.restarts)
    plain = plain_chain[1]
    for name in ["chain_rise_ns", "chain_fall_ns", "latch_rise_ns"]:
        assert figures[name] == pytest.approx(plain[name], abs=0.01)
    for name in ["held_high", "held_low"]:
        assert figures[name] == pytest.approx(plain[name], abs=1e-3)
    assert figures["supply_ua"] == pytest.approx(plain["supply_ua"], rel=0.01)


def test_a_fourth_restart_fails_the_run(tmp_path):
    with pytest.raises(SimulationError, match="fourth"):
        chain_run(tmp_path / "four", forced=(3e-9, 6e-9, 9e-9, 12e-9))


def test_the_command_needs_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(Path(resume.__file__)), str(CASES / "chain.sp")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_stop_messages_name_their_node_or_cause():
    named = 'doAnalyses: TRAN:  Timestep too small; time = 2.71e-06, timestep = 1.25e-21: trouble with node "xmacro.array_sleep"'
    unnamed = "doAnalyses: TRAN:  Timestep too small; time = 1.14259e-06, timestep = 2.5e-21: cause unrecorded."
    assert resume.STOP.search(named).group(2) == "xmacro.array_sleep"
    assert resume.STOP.search(unnamed).group(2) is None
    assert resume.STOP.search(unnamed).group(3).strip() == "cause unrecorded."


def test_figures_are_the_last_printed_value_of_each_printed_name(tmp_path):
    deck = resume.Deck.read(write_deck(tmp_path), {"napwell_column"})
    output = "half                =  5.000000e-01\nother = 1\nhalf = 6.0000000000e-01"
    assert resume.figure_lines(deck, output) == ["half = 6.0000000000e-01"]
