import argparse
import csv
import datetime
import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dalrail.toml"
RUNS = "build/wireloads"
OUTPUT = "doc/wire_loads.md"
CWIRE = 0.15e-15
CWIRE_DOUBLED = 0.30e-15
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
DECK_NAMES = ("run.sp", "header.spice")
PARAMETER_LINE = re.compile(r"^\s*\.param\s+cwire\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class TableError(ValueError):
    """A sign-off table that cannot be read at all."""


# CONFIGURATION

def load_config(path):
    """The configuration with its included files merged: corners, benches and spec rows."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        included = load_config(ROOT / include)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def place_key(corner, settings):
    return (corner, tuple(sorted((name, float(value)) for name, value in settings.items())))


def expected_places(config):
    """Each spec row with the places its figure must come from, and the rows whose bench is not
    in the configuration."""
    corners = [corner["name"] for corner in config["corner"]]
    benches = {bench["name"] for bench in config["bench"]}
    rows, unbenched = [], []
    for spec in config["spec"]:
        if spec["figure"].split(".")[0] not in benches:
            unbenched.append(spec)
            continue
        sweeps = spec.get("at", {})
        names = sorted(sweeps)
        values = [sweeps[name] if isinstance(sweeps[name], list) else [sweeps[name]] for name in names]
        places = []
        for corner in spec.get("corners", corners):
            for combination in itertools.product(*values):
                places.append(place_key(corner, dict(zip(names, combination))))
        rows.append((spec, places))
    return rows, unbenched


# SIGN-OFF TABLES

def parse_where(text):
    """A place as signoff writes it ("tt", "tt temp=25.0", "tt cwire=3e-16 temp=25.0"), with the
    wire load left out, since it is the one setting that differs between the two columns."""
    words = text.split()
    if not words or "=" in words[0]:
        raise ValueError(f"no corner in '{text}'")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ValueError(f"'{word}' is not NAME=VALUE")
        number = float(value)
        if name in settings:
            raise ValueError(f"{name} given twice")
        if name != "cwire":
            settings[name] = number
    return place_key(words[0], settings)


def read_values(path):
    """Figures of one values.csv by (row, place). An entry that cannot be read is kept as None,
    and every line that is not read is described in the returned list."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    records = list(csv.reader(lines))
    if not records or records[0] != CSV_HEADER:
        raise TableError(f"{path}: the first line is not {','.join(CSV_HEADER)}")
    figures, problems = {}, []
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        key = None
        try:
            if len(record) != len(CSV_HEADER):
                raise ValueError(f"{len(record)} fields, not {len(CSV_HEADER)}")
            row, where, value = record[0].strip(), record[1], record[2]
            if not row:
                raise ValueError("no row name")
            key = (row, parse_where(where))
            figure = float(value)
            if not math.isfinite(figure):
                raise ValueError(f"value '{value}' is not finite")
        except ValueError as error:
            problems.append(f"{path} line {number}: {error}")
            if key is not None:
                figures[key] = None
            continue
        if key in figures:
            problems.append(f"{path} line {number}: {row} at {where} given twice")
            figures[key] = None
            continue
        figures[key] = figure
    return figures, problems


def collect(folders, replace=False):
    """Figures of several runs together, with the count of figures that a later run replaced. A
    place measured in two runs is kept as None, unless replace is set, when the later run's figure
    stands."""
    figures, problems, replaced = {}, [], 0
    for folder in folders:
        found, trouble = read_values(Path(folder) / "spec" / "values.csv")
        problems += trouble
        for key, value in found.items():
            if key in figures:
                if replace:
                    replaced += 1
                else:
                    problems.append(f"{folder}: {key[0]} at {show_place(key[1])} is also in another run")
                    value = None
            figures[key] = value
    return figures, problems, replaced


def deck_parameters(folder, expected):
    """Count the run folders whose deck or header sets cwire to expected, and describe the rest."""
    runs = sorted(path for path in Path(folder, "spec").glob("*/*") if path.is_dir())
    good, problems = 0, []
    for run in runs:
        values = []
        for name in DECK_NAMES:
            deck = run / name
            if deck.is_file():
                values += [float(value) for value in PARAMETER_LINE.findall(deck.read_text())]
        if not values:
            problems.append(f"{run}: no .param cwire line in {' or '.join(DECK_NAMES)}")
        elif any(not math.isclose(value, expected, rel_tol=1e-9) for value in values):
            problems.append(f"{run}: cwire = {', '.join(f'{value:g}' for value in values)}, not {expected:g}")
        else:
            good += 1
    if not runs:
        problems.append(f"{folder}: no run folders under spec/")
    return good, len(runs), problems


# MARGINS

def margin(spec, value):
    """Distance from the limit in the row's unit, positive when the row is met."""
    if value is None:
        return None
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = spec.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def figure_text(value):
    return "missing" if value is None else f"{value:.5g}"


def margin_text(distance):
    if distance is None:
        return "missing"
    text = f"{distance:+.4g}"
    return f"{text} (fails)" if distance < 0 else text


def change_text(first, second):
    if first is None or second is None:
        return ""
    return f"{second - first:+.3g}"


def show_place(key):
    corner, settings = key
    words = [corner]
    for name, value in settings:
        words.append(f"{value:g} C" if name == "temp" else f"{name}={value:g}")
    return " ".join(words)


# REPORT

def run_stamp(folder):
    path = Path(folder) / "spec" / "values.csv"
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, tz=datetime.timezone.utc)
    return f"{display_path(folder)} ({stamp:%Y-%m-%d %H:%M} UTC)"


def display_path(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def table_rows(rows, baseline, doubled):
    lines = []
    for spec, places in rows:
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        for place in places:
            first = baseline.get((spec["name"], place))
            second = doubled.get((spec["name"], place))
            first_margin, second_margin = margin(spec, first), margin(spec, second)
            lines.append(f"| {name} | {show_place(place)} | {limit_text(spec)} | {figure_text(first)} | "
                         f"{margin_text(first_margin)} | {figure_text(second)} | {margin_text(second_margin)} | "
                         f"{change_text(first_margin, second_margin)} |")
    return lines


def report(config, baseline_folders, doubled_folders, command, baseline_made, failures=(), replace=False):
    """The text of the wire-load note, the count of problems it lists and the count of missing
    figures in both columns."""
    rows, unbenched = expected_places(config)
    baseline, problems, replaced_baseline = collect(baseline_folders, replace)
    doubled, trouble, replaced_doubled = collect(doubled_folders, replace)
    problems += trouble
    expected = {(spec["name"], place) for spec, places in rows for place in places}
    # A run of one corner (signoff sim --corner) judges every row there, so its table can hold rows
    # at places that the whole configuration does not run. They are listed, not compared.
    outside = sorted((set(baseline) | set(doubled)) - expected)

    checks = []
    for folders, value in ((baseline_folders, CWIRE), (doubled_folders, CWIRE_DOUBLED)):
        for folder in folders:
            good, total, trouble = deck_parameters(folder, value)
            checks.append(f"- {display_path(folder)}: {good} of {total} runs set cwire = {value:g}")
            problems += trouble
    problems += list(failures)

    source = "the baseline run that the target made" if baseline_made else "the runs named on the command line"
    lines = [
        "# Doubled wire loads",
        "",
        f"This file is generated by `{command}`. Do not edit it by hand.",
        "",
        f"Runs at 0.15 fF ({source}): {', '.join(run_stamp(folder) for folder in baseline_folders)}.",
        "",
        f"Runs at 0.30 fF: {', '.join(run_stamp(folder) for folder in doubled_folders)}.",
        "",
    ]
    if replace:
        lines += [
            "Within each column a later run's figure replaces an earlier run's at the same place "
            f"({replaced_baseline} figures replaced at 0.15 fF and {replaced_doubled} at 0.30 fF).",
            "",
        ]
    lines += [
        "Every local net carries a wire load of cwire before cap_scale, 0.15 fF at every corner. "
        "We run every sign-off bench again with cwire = 0.30 fF and compare each row's margin against "
        "its limit. A margin is the figure less the limit for a lower limit and the limit less the "
        "figure for an upper one, in the row's unit, so it is negative when the row fails. The change "
        "column is the margin at 0.30 fF less the margin at 0.15 fF.",
        "",
        "| row | where | limit | figure at 0.15 fF | margin | figure at 0.30 fF | margin | change |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += table_rows(rows, baseline, doubled)
    missing = [sum(1 for key in expected if figures.get(key) is None) for figures in (baseline, doubled)]
    lines += [
        "",
        f"Of {len(expected)} figures, {missing[0]} are missing at 0.15 fF and {missing[1]} at 0.30 fF. "
        "A figure is missing when its run gave no value or its line could not be read. Note that the "
        "sign-off table leaves out a row at every place when any of its runs gave no value.",
    ]
    if unbenched:
        names = ", ".join(spec["name"] for spec in unbenched)
        lines += ["", f"These rows have no bench in the configuration and are not run: {names}."]
    if outside:
        lines += ["", "These figures lie at places where the configuration does not run their row, and are "
                  "left out of the table: " + ", ".join(f"{row} at {show_place(place)}" for row, place in outside) + "."]
    lines += ["", "## Wire load in the decks", "", "We read the cwire parameter back from each run's deck or header.", ""]
    lines += checks
    if problems:
        lines += ["", "## Problems", ""]
        lines += [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n", len(problems), sum(missing)


# SIMULATION

def simulate(benches, runs, jobs):
    """Run the columns side by side, one signoff sim each with its share of the jobs, and give
    each run's exit status. A column whose cwire is None keeps the corners' own wire load."""
    share = max(1, jobs // len(runs))
    processes = []
    for folder, cwire in runs:
        command = ["signoff", "sim", CONFIG, *benches, "-j", str(share), "--out", str(folder)]
        if cwire is not None:
            command += ["--at", f"cwire={cwire:g}"]
        print(" ".join(command), flush=True)
        processes.append(subprocess.Popen(command, cwd=ROOT))
    return [process.wait() for process in processes]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sign-off rows with every wire load doubled.")
    parser.add_argument("--baseline", nargs="+", help="sign-off run folders for 0.15 fF (default: run them)")
    parser.add_argument("--doubled", nargs="+", help="run folders at 0.30 fF (default: run them)")
    parser.add_argument("--jobs", type=int, default=4, help="processes for both signoff sim runs together")
    parser.add_argument("--replace", action="store_true",
                        help="a later run folder's figure replaces an earlier one's at the same place")
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args(arguments)
    command = " ".join(["python3 doc/wire_loads.py"] + (sys.argv[1:] if arguments is None else arguments))

    config = load_config(ROOT / CONFIG)
    benches = [bench["name"] for bench in config["bench"]]
    failures = []
    runs = []
    doubled = options.doubled
    if doubled is None:
        doubled = [ROOT / RUNS / "doubled"]
        runs.append(("0.30 fF", doubled[0], CWIRE_DOUBLED))
    baseline = options.baseline
    if baseline is None:
        baseline = [ROOT / RUNS / "baseline"]
        runs.append(("0.15 fF", baseline[0], None))
    if runs:
        statuses = simulate(benches, [(folder, cwire) for _, folder, cwire in runs], options.jobs)
        for (label, _, _), status in zip(runs, statuses):
            if status:
                failures.append(f"signoff sim at {label} exited with status {status}")

    try:
        text, problems, missing = report(config, baseline, doubled, command, options.baseline is None, failures,
                                          options.replace)
    except (TableError, OSError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    Path(ROOT / options.output).write_text(text)
    print(f"wrote {options.output} with {problems} problems listed and {missing} figures missing")
    return 1 if problems or missing else 0


if __name__ == "__main__":
    sys.exit(main())
