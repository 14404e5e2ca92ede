"""rtl/tb/sequencer_bench.py: its summary, its netlist comparison, and no figure from a failed run."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer"
RUNNER = ROOT / "rtl" / "tb" / "sequencer_bench.py"

spec = importlib.util.spec_from_file_location("sequencer_bench", RUNNER)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_summary_fields():
    text = ("coverage: 537 returns from ENTER to ACTIVE\n"
            "SUMMARY seed 1 wake_cycles 2 directed_cycles 202 random_cycles 20000 "
            "mismatches 3 high_phase_moves 1 stimulus_errors 0 late_wakes 2\n")
    summary = bench.parse_summary(text, bench.MAIN_FIELDS)
    assert summary["random_cycles"] == 20000
    assert summary["mismatches"] == 3
    assert summary["high_phase_moves"] == 1
    assert summary["late_wakes"] == 2


def test_truncated_log_has_no_summary():
    with pytest.raises(bench.BenchError, match="no summary"):
        bench.parse_summary((CASES / "truncated.log").read_text(), bench.MAIN_FIELDS)


def test_summary_without_every_field():
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.parse_summary((CASES / "short_summary.log").read_text(), bench.MAIN_FIELDS)


def test_netlists_agree():
    assert bench.check_netlists(CASES / "cells.spice", CASES / "gates.v") == 3


def test_netlists_differ():
    with pytest.raises(bench.BenchError, match="sg13g2_buf_1"):
        bench.check_netlists(CASES / "cells.spice", CASES / "gates_without_buffer.v")


def test_no_figures_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(RUNNER)], env=environment, cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert " = " not in result.stdout
