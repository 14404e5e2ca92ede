"""crossings/crossings_table.py on a known run, a missing output and garbled outputs."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "crossings_table.py"
CASE = ROOT / "tests" / "cases" / "crossings"


def run_table(folder, output="crossings.md", benches="margin split", only="split=hot,cold", labels=""):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "table", "crossings.toml", "--runs", "runs", "--logs", "logs",
         "--run", "run.txt", "--cpu", "cpu.txt", "--benches", benches, "--printed", "margin.rail_v",
         "--only", only, "--labels", labels, "-o", output],
        cwd=folder, capture_output=True, text=True)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def result_rows(text):
    rows = text.split("## Results")[1].split("## Misses")[0]
    return [[cell.strip() for cell in line.strip("|").split("|")]
            for line in rows.splitlines() if line.startswith("| ") and "Bench" not in line]


# Known answer

def test_known_run(case):
    done = run_table(case)
    assert done.returncode == 0, done.stderr
    text = (case / "crossings.md").read_text()
    assert text.splitlines()[0].startswith("Typed out by crossings/crossings_table.py")
    assert "commit 0123abc" in text and "2026-12-25" in text and "25.5 CPU-minutes" in text
    assert result_rows(text) == [
        ["margin", "hot", "211.38 mV, schematic, 3sigma of 3 samples", "margin_row", "at least 60 mV", "meets"],
        ["margin", "hot", "236.2 mV, schematic", "margin_stretch (stretch)", "at least 400 mV",
         "misses (stretch)"],
        ["margin", "hot", "rail_v = 1.08 to 1.08 (sigma 0) over the samples, schematic", "none", "",
         "printed only"],
        ["split", "hot", "71.5 mV, schematic", "split_row", "at least 90 mV", "misses"],
        ["margin", "cold", "250.1 mV, schematic, 3sigma of 3 samples", "margin_row", "at least 60 mV", "meets"],
        ["margin", "cold", "255 mV, schematic", "margin_stretch (stretch)", "at least 400 mV",
         "misses (stretch)"],
        ["margin", "cold", "rail_v = 1.32 to 1.32 (sigma 0) over the samples, schematic", "none", "",
         "printed only"],
        ["split", "cold", "", "split_row", "at least 90 mV", "fails: ngspice: exit code 1"],
    ]
    misses = text.split("## Misses and failures")[1]
    assert "split at hot: split_row misses" in misses
    assert "split at cold: split_row fails" in misses
    assert "margin at" not in misses


def test_bench_kept_from_a_crossing(case):
    done = run_table(case, only="split=hot")
    assert done.returncode == 0, done.stderr
    rows = result_rows((case / "crossings.md").read_text())
    assert [row[:2] for row in rows if row[0] == "split"] == [["split", "hot"]]


def test_bench_that_printed_nothing_fails(case):
    log = case / "logs" / "cold.nominal.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("split cold")))
    done = run_table(case)
    assert done.returncode == 0, done.stderr
    rows = result_rows((case / "crossings.md").read_text())
    assert rows[-1][-1] == "fails: signoff printed nothing for this bench"


# Missing and garbled outputs

@pytest.mark.parametrize("name", ["runs/cold/nominal/spec/table.md", "runs/hot/mismatch/spec/values.csv",
                                  "logs/hot.mismatch.log", "logs/cold.nominal.status", "cpu.txt", "run.txt"])
def test_missing_output_fails(case, name):
    (case / name).unlink()
    done = run_table(case)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not (case / "crossings.md").exists()


@pytest.mark.parametrize("name, old, new", [
    ("runs/hot/mismatch/spec/table.md", "| Row | Limit |", "| Row | Bound |"),
    ("runs/hot/mismatch/spec/table.md", "met on the schematic", "fine"),
    ("runs/hot/nominal/spec/table.md", "| 71.5 | mV | hot |", "| 71.5 | mV |"),
    ("runs/hot/mismatch/spec/table.md", "| 211.38 | mV |", "| 2x1.38 | mV |"),
    ("runs/hot/mismatch/spec/table.md", "| hot, 3sigma", "| tt, 3sigma"),
    ("runs/cold/mismatch/spec/values.csv", "250.1,mV", "none,mV"),
    ("runs/hot/nominal/spec/values.csv", "split_row,hot,71.5,mV,schematic\n", ""),
    ("logs/hot.nominal.status", "1", "2"),
    ("cpu.txt", "1500.5 30.0", "a while"),
])
def test_garbled_output_fails(case, name, old, new):
    path = case / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    done = run_table(case)
    assert done.returncode != 0, done.stdout
    assert not (case / "crossings.md").exists()


def test_unknown_bench_fails(case):
    done = run_table(case, benches="margin split wake")
    assert done.returncode != 0
    assert "no bench wake" in done.stderr


def test_runs_split_mismatch_from_nominal(case):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "runs", "crossings.toml", "--benches", "margin split",
         "--only", "split=hot"], cwd=case, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["hot.nominal", "hot.mismatch", "cold.mismatch"]
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "benches", "crossings.toml", "cold.nominal", "--benches", "margin split",
         "--only", "split=hot"], cwd=case, capture_output=True, text=True)
    assert done.returncode != 0


def test_figure_cut_from_the_short_line_comes_from_the_run_log(case):
    log = case / "logs" / "hot.mismatch.log"
    log.write_text(log.read_text().replace("margin hot: rail_v=1.08, margin_mv=236.2",
                                           "margin hot: margin_mv=236.2 and 1 more")
                   .replace("margin hot mismatch: rail_v=1.08..1.08(sigma 0), ", "margin hot mismatch: "))
    run_log = case / "runs" / "hot" / "mismatch" / "spec" / "margin" / "hot" / "run.log"
    run_log.parent.mkdir(parents=True)
    run_log.write_text("margin_mv = 2.362000000e+02\nrail_v = 1.0800000000e+00\n")
    done = run_table(case)
    assert done.returncode == 0, done.stderr
    rows = result_rows((case / "crossings.md").read_text())
    assert rows[2][2] == "rail_v = 1.08, schematic"
    run_log.unlink()
    done = run_table(case)
    rows = result_rows((case / "crossings.md").read_text())
    assert rows[2][2:] == ["rail_v, not printed", "none", "", "fails, no figure"]


def test_extracted_runs_named_for_the_column_or_their_label(case):
    for bench, group in (("margin", "mismatch"), ("split", "nominal")):
        cells = case / "runs" / "hot" / group / "spec" / bench / "hot" / "cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text("* The cells of bench\n* napwell_column, extracted by Magic\n")
    done = run_table(case, labels="margin=schematic cell on the extracted array's VDDA")
    assert done.returncode == 0, done.stderr
    rows = result_rows((case / "crossings.md").read_text())
    assert rows[0][2] == "211.38 mV, schematic cell on the extracted array's VDDA, 3sigma of 3 samples"
    assert rows[3][2] == "71.5 mV, extracted column"
    assert rows[4][2] == "250.1 mV, schematic, 3sigma of 3 samples"


def test_label_of_a_bench_that_does_not_run_fails(case):
    done = run_table(case, labels="nobench=some netlist")
    assert done.returncode != 0
    assert "--labels" in done.stderr
