#!/usr/bin/env python3
"""Types out doc/crossings.md from what `signoff sim` left at each crossing."""
import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SCRIPT = "crossings/crossings_table.py"
COMMAND = "make crossings"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
STATUS = re.compile(r"(met|missed) on the [\w ]+?( \(stretch\))?")
FIGURE = re.compile(r"(\w+)=([-+\w.]+(?:\.\.[-+\w.]+\(sigma [-+\w.]+\))?)")
SPREAD = re.compile(r"([-+\w.]+)\.\.([-+\w.]+)\(sigma ([-+\w.]+)\)")


class CrossingsError(Exception):
    """An output of the run is missing or can't be read."""


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    bench: str
    stretch: bool
    samples: bool


@dataclass(frozen=True)
class Config:
    corners: list
    ci_corners: list
    benches: list
    rows: list


@dataclass(frozen=True)
class Line:
    bench: str
    crossing: str
    figure: str
    row: str
    limit: str
    result: str
    failed: bool = False
    missed: bool = False


# Configuration

def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None


def load_config(path, root):
    """Own corners of the crossings file, and benches and rows over every include."""
    top = _toml(path)
    corners = top.get("corner", [])
    if not corners:
        raise CrossingsError(f"{path}: defines no corner of its own")
    benches, rows, ci_corners = [], [], []
    pending, seen = [path], set()
    while pending:
        current = Path(pending.pop(0))
        if current in seen:
            continue
        seen.add(current)
        data = top if current == Path(path) else _toml(current)
        included = data.get("include", [])
        pending.extend(root / name for name in ([included] if isinstance(included, str) else included))
        benches.extend(bench["name"] for bench in data.get("bench", []))
        if data is not top:
            ci_corners.extend(data.get("corner", []))
        for spec in data.get("spec", []):
            bench = spec["figure"].split(".", 1)[0]
            rows.append(Row(spec["name"], spec.get("about", spec["name"]), bench,
                            bool(spec.get("stretch", False)), "samples" in spec))
    return Config(corners, ci_corners, benches, rows)


def crossings_of(config, only):
    """The own corners, then any included corner that --only names for a bench."""
    named = {name for crossings in only.values() for name in crossings}
    own = [corner["name"] for corner in config.corners]
    return config.corners + [corner for corner in config.ci_corners
                             if corner["name"] in named and corner["name"] not in own]


def group_of(config, bench):
    """'mismatch' for a bench with a row that has samples, else 'nominal'.

    The two groups run as separate `signoff sim` calls, because --samples
    draws samples of every bench in the call, the long ones too.
    """
    return "mismatch" if any(row.samples for row in config.rows if row.bench == bench) else "nominal"


def groups_of(config, benches):
    """{group: benches}, leaving out groups with no bench."""
    groups = {}
    for bench in benches:
        groups.setdefault(group_of(config, bench), []).append(bench)
    return groups


# Outputs of one crossing

def read_table(path):
    """spec/table.md as a list of dicts, one a row."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise CrossingsError(f"{path}: missing") from None
    if len(lines) < 2:
        raise CrossingsError(f"{path}: no table header")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if tuple(cells[0]) != TABLE_COLUMNS or not all(re.fullmatch(r"-+", cell) for cell in cells[1]):
        raise CrossingsError(f"{path}: header is not {' | '.join(TABLE_COLUMNS)}")
    entries = []
    for number, row in enumerate(cells[2:], start=3):
        if not lines[number - 1].startswith("|") or len(row) != len(TABLE_COLUMNS):
            raise CrossingsError(f"{path}:{number}: {len(row)} cells, {len(TABLE_COLUMNS)} expected")
        entries.append(dict(zip(TABLE_COLUMNS, row)))
    return entries


def read_values(path):
    """spec/values.csv as {row: netlists}."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except FileNotFoundError:
        raise CrossingsError(f"{path}: missing") from None
    if not records or tuple(records[0]) != VALUES_COLUMNS:
        raise CrossingsError(f"{path}: header is not {','.join(VALUES_COLUMNS)}")
    netlists = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_COLUMNS):
            raise CrossingsError(f"{path}:{number}: {len(record)} fields, {len(VALUES_COLUMNS)} expected")
        try:
            float(record[2])
        except ValueError:
            raise CrossingsError(f"{path}:{number}: value {record[2]!r} is not a number") from None
        netlists.setdefault(record[0], set()).add(record[4])
    return netlists


def read_log(path, crossing):
    """signoff's own lines for each bench at this crossing: {bench: [text after the colon]}."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CrossingsError(f"{path}: missing") from None
    pattern = re.compile(rf"^(\w+) {re.escape(crossing)}( mismatch)?: (.*)$")
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(3))
    return found


def read_status(path):
    try:
        text = Path(path).read_text().strip()
    except FileNotFoundError:
        raise CrossingsError(f"{path}: missing") from None
    if not re.fullmatch(r"\d+", text):
        raise CrossingsError(f"{path}: exit status {text!r} is not a number")
    status = int(text)
    # 0 is all met, 1 a miss or a failed run, both shown in the table; 2 and up
    # mean that signoff could not read the configuration or the command line.
    if status > 1:
        raise CrossingsError(f"{path}: signoff sim exited with {status}")
    return status


def figures_of(texts):
    """name -> value from signoff's lines; a line that is not all name=value is a failure."""
    figures, failures = {}, []
    for text in texts:
        # signoff shortens a long line to its first figures and "and N more"
        items = re.sub(r" and \d+ more$", "", text).split(", ")
        if all(FIGURE.fullmatch(item) for item in items):
            figures.update(FIGURE.fullmatch(item).groups() for item in items)
        else:
            failures.append(text)
    return figures, failures


# One crossing

def crossing_lines(config, crossing, runs, logs, benches, printed, labels=None):
    table, values, log = [], {}, {}
    for group in groups_of(config, benches):
        folder = Path(runs) / crossing / group / "spec"
        table += read_table(folder / "table.md")
        values.update(read_values(folder / "values.csv"))
        log.update(read_log(Path(logs) / f"{crossing}.{group}.log", crossing))
        read_status(Path(logs) / f"{crossing}.{group}.status")

    by_about = {}
    for row in config.rows:
        by_about.setdefault(row.about, []).append(row)
    entries = {}
    for entry in table:
        matches = by_about.get(entry["Row"], [])
        if len(matches) != 1:
            raise CrossingsError(f"{crossing}: table row {entry['Row']!r} names no single row of the configuration")
        row = matches[0]
        if entry["Status"] != "not measured" and not entry["Where"].startswith(crossing):
            raise CrossingsError(f"{crossing}: row {row.name} was judged at {entry['Where']!r}")
        entries[row.name] = entry

    lines = []
    for bench in benches:
        figures, failures = figures_of(log.get(bench, []))
        if bench not in log:
            failures.append("signoff printed nothing for this bench")
        rows = [row for row in config.rows if row.bench == bench]
        if not rows and not failures:
            failures.append("no row of the configuration judges this bench")
        extracted = None
        if _extracted_column(runs, crossing, group_of(config, bench), bench):
            extracted = (labels or {}).get(bench, "extracted column")
        for row in rows:
            lines.append(_row_line(bench, crossing, row, entries.get(row.name), values, failures, extracted))
        netlists = set().union(*(values.get(row.name, set()) for row in rows))
        source = _netlist_name(netlists.pop(), extracted) if len(netlists) == 1 else "netlist not named"
        for name in printed.get(bench, []) if not failures else []:
            value = figures.get(name) or _from_run_log(runs, crossing, group_of(config, bench), bench, name)
            if value and SPREAD.fullmatch(value):
                value = "{} to {} (sigma {}) over the samples".format(*SPREAD.fullmatch(value).groups())
            lines.append(Line(bench, crossing,
                              f"{name} = {value}, {source}" if value else f"{name}, not printed",
                              "none", "", "printed only" if value else "fails, no figure",
                              failed=value is None))
        if failures and not rows:
            lines.append(Line(bench, crossing, "", "", "", "fails: " + _short(failures[0]), failed=True))
    return lines


def _from_run_log(runs, crossing, group, bench, name):
    """A figure that signoff left out of its shortened line, from the nominal run's own logs."""
    folder = Path(runs) / crossing / group / "spec" / bench / crossing
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            match = re.search(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.MULTILINE)
            if match:
                try:
                    return f"{float(match.group(1)):.5g}"
                except ValueError:
                    return None
    return None


def _extracted_column(runs, crossing, group, bench):
    """Whether the bench's runs at this crossing simulated the column as extracted from its layout."""
    folder = Path(runs) / crossing / group / "spec" / bench
    return any("napwell_column, extracted by" in path.read_text()
               for path in folder.glob(f"{crossing}*/cells.spice"))


def _netlist_name(netlist, extracted):
    # signoff calls a run "schematic" when any block in it is one, so a run
    # on the extracted column is named for the column, or as --labels names it
    # for a bench whose figure comes from a schematic block beside that column
    # or from some rows of it.
    return extracted if extracted and netlist == "schematic" else netlist


def _row_line(bench, crossing, row, entry, values, failures, extracted=None):
    label = row.name + (" (stretch)" if row.stretch else "")
    if entry is None:
        reason = failures[0] if failures else "the row is missing from spec/table.md"
        return Line(bench, crossing, "", label, "", "fails: " + _short(reason), failed=True)
    limit = f"{entry['Limit']} {entry['Unit']}".strip()
    if entry["Status"] == "not measured" or not entry["Worst"]:
        reason = failures[0] if failures else "no figure"
        return Line(bench, crossing, "", label, limit, "fails: " + _short(reason), failed=True)
    match = STATUS.fullmatch(entry["Status"])
    if not match:
        raise CrossingsError(f"{crossing}: row {row.name} has the status {entry['Status']!r}")
    try:
        float(entry["Worst"])
    except ValueError:
        raise CrossingsError(f"{crossing}: row {row.name} has the figure {entry['Worst']!r}") from None
    netlists = values.get(row.name, set())
    if len(netlists) != 1:
        raise CrossingsError(f"{crossing}: row {row.name} has {len(netlists)} netlists in spec/values.csv")
    netlist = _netlist_name(next(iter(netlists)), extracted)
    how = entry["Where"][len(crossing):].lstrip(", ")
    figure = f"{entry['Worst']} {entry['Unit']}, {netlist}" + (f", {how}" if how else "")
    met = match.group(1) == "met"
    if failures:
        return Line(bench, crossing, figure, label, limit, "fails: " + _short(failures[0]), failed=True)
    if row.stretch:
        return Line(bench, crossing, figure, label, limit, "meets (stretch)" if met else "misses (stretch)")
    return Line(bench, crossing, figure, label, limit, "meets" if met else "misses", missed=not met)


def _short(text, length=110):
    text = re.sub(r"; see \S+", "", text).replace("|", "/")
    return text if len(text) <= length else text[:length - 3].rstrip() + "..."


# Document

def _run_facts(run_file, cpu_file):
    facts = {}
    try:
        for line in Path(run_file).read_text().splitlines():
            key, _, value = line.partition("=")
            facts[key.strip()] = value.strip()
    except FileNotFoundError:
        raise CrossingsError(f"{run_file}: missing") from None
    for key in ("date", "commit", "changes", "samples"):
        if not facts.get(key):
            raise CrossingsError(f"{run_file}: no {key}")
    try:
        user, system = (float(part) for part in Path(cpu_file).read_text().split()[-2:])
    except FileNotFoundError:
        raise CrossingsError(f"{cpu_file}: missing") from None
    except ValueError:
        raise CrossingsError(f"{cpu_file}: not two CPU times in seconds") from None
    facts["cpu_minutes"] = (user + system) / 60
    return facts


def _passives(corner):
    chosen = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(chosen) if chosen else "typical"


def document(config, only, lines, facts):
    changes = "" if facts["changes"] == "0" else " with uncommitted changes"
    run = (f"`{COMMAND}` on {facts['date']}, commit {facts['commit']}{changes}, "
           f"{facts['cpu_minutes']:.1f} CPU-minutes")
    out = [f"Typed out by {SCRIPT} through `{COMMAND}`. Edit the script, not this file.", "",
           "# Crossings", "",
           "Each block's shortest bench is run once at the crossings of process, supply, temperature "
           "and passives that CI leaves out, and each figure is held to the row that judges it at the "
           f"CI corners. Every figure below comes from one run, {run}. "
           f"Benches with mismatch rows ran {facts['samples']} fixed-seed samples at each crossing, so "
           "their sigma is a rough estimate and a figure near its limit needs the full 30-sample run. "
           "The other benches ran once with nominal devices. The netlist of each figure is named "
           "beside it, and a run that crashed, timed out or printed no figure is listed as failing.", "",
           "| Crossing | Process | VDD (V) | Temperature (C) | Passives |",
           "|---|---|---|---|---|"]
    own = [corner["name"] for corner in config.corners]
    for corner in crossings_of(config, only):
        name = corner["name"] if corner["name"] in own else f"{corner['name']} (CI corner)"
        out.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                   f"| {_passives(corner)} |")
    if only:
        out += ["", "Some benches ran at a few crossings only, to keep the run short. A CI corner "
                "is listed where a bench runs that CI does not run there.", ""]
        out += [f"- {bench} at {', '.join(crossings)}" for bench, crossings in only.items()]
    out += ["", "## Results", "",
            "| Bench | Crossing | Figure | Row | Limit | Result |",
            "|---|---|---|---|---|---|"]
    for line in lines:
        out.append(f"| {line.bench} | {line.crossing} | {line.figure} | {line.row} | {line.limit} "
                   f"| {line.result} |")
    bad = [line for line in lines if line.failed or line.missed]
    out += ["", "## Misses and failures", ""]
    if bad:
        for line in bad:
            what = line.row if line.row not in ("", "none") else line.figure or "the run"
            out.append(f"- {line.bench} at {line.crossing}: {what} {line.result}")
    else:
        out.append("None in this run.")
    return "\n".join(out) + "\n"


def parse_only(text, benches, config):
    """'BENCH=CROSSING,CROSSING ...' as {bench: [crossings]}; other benches run at every crossing."""
    only = {}
    for item in text.split():
        bench, _, names = item.partition("=")
        crossings = [name for name in names.split(",") if name]
        if bench not in benches or not crossings:
            raise CrossingsError(f"--only {item!r} is not BENCH=CROSSING,... of a bench that runs")
        known = [corner["name"] for corner in config.corners + config.ci_corners]
        unknown = [name for name in crossings if name not in known]
        if unknown:
            raise CrossingsError(f"--only {item!r}: no crossing {', '.join(unknown)}")
        only[bench] = crossings
    return only


def benches_at(config, benches, only, crossing):
    """Benches at a crossing. At an included corner only those that --only sends there run."""
    own = crossing in [corner["name"] for corner in config.corners]
    return [bench for bench in benches if crossing in only.get(bench, [crossing] if own else [])]


def parse_labels(text, benches):
    """'BENCH=TEXT;BENCH=TEXT' as {bench: text}."""
    labels = {}
    for item in filter(None, (part.strip() for part in text.split(";"))):
        bench, _, label = item.partition("=")
        if bench not in benches or not label.strip():
            raise CrossingsError(f"--labels {item!r} is not BENCH=TEXT of a bench that runs")
        labels[bench] = label.strip()
    return labels


def build(config_path, runs, logs, benches, printed, only_text, root, labels_text=""):
    config = load_config(config_path, root)
    unknown = [bench for bench in benches if bench not in config.benches]
    if unknown:
        raise CrossingsError(f"no bench {', '.join(unknown)} in {config_path}")
    only = parse_only(only_text, benches, config)
    labels = parse_labels(labels_text, benches)
    named = {}
    for figure in printed:
        bench, _, name = figure.partition(".")
        if bench not in benches or not name:
            raise CrossingsError(f"printed figure {figure!r} is not BENCH.NAME of a bench that runs")
        named.setdefault(bench, []).append(name)
    lines = []
    for corner in crossings_of(config, only):
        lines += crossing_lines(config, corner["name"], runs, logs,
                                benches_at(config, benches, only, corner["name"]), named, labels)
    return config, only, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("runs", help="print the runs as CROSSING.GROUP")
    at = commands.add_parser("benches", help="print the benches of one run CROSSING.GROUP")
    for command in (runs, at):
        command.add_argument("config")
        if command is at:
            command.add_argument("run_name")
        command.add_argument("--benches", required=True)
        command.add_argument("--only", default="")
    table = commands.add_parser("table", help="type out the document")
    table.add_argument("config")
    table.add_argument("--runs", required=True, help="folder of one --out folder a crossing")
    table.add_argument("--logs", required=True, help="folder of CROSSING.log and CROSSING.status")
    table.add_argument("--run", required=True, help="file of date, commit, changes and samples")
    table.add_argument("--cpu", required=True, help="file of user and system CPU seconds")
    table.add_argument("--benches", required=True)
    table.add_argument("--printed", default="")
    table.add_argument("--only", default="", help="BENCH=CROSSING,... for a bench kept to some crossings")
    table.add_argument("--labels", default="",
                       help="BENCH=TEXT;... the netlist named for a bench run on the extracted column")
    table.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        if args.command in ("runs", "benches"):
            config = load_config(args.config, root)
            benches = args.benches.split()
            only = parse_only(args.only, benches, config)
            names = [corner["name"] for corner in crossings_of(config, only)]
            runs = {(crossing, group): group_benches for crossing in names
                    for group, group_benches in
                    groups_of(config, benches_at(config, benches, only, crossing)).items()}
            if args.command == "runs":
                # long nominal runs first, so that make -j fills the other cores with short ones
                print(" ".join(f"{crossing}.{group}" for crossing, group in
                               sorted(runs, key=lambda run: run[1] != "nominal")))
                return 0
            crossing, _, group = args.run_name.partition(".")
            if (crossing, group) not in runs:
                raise CrossingsError(f"no run {args.run_name} in {args.config}")
            print(" ".join(runs[crossing, group]))
            return 0
        config, only, lines = build(args.config, args.runs, args.logs, args.benches.split(),
                                    args.printed.split(), args.only, root, args.labels)
        text = document(config, only, lines, _run_facts(args.run, args.cpu))
    except (CrossingsError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    bad = sum(line.failed or line.missed for line in lines)
    print(f"crossings_table: {len(lines)} lines in {args.output}, {bad} missed or failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
