#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet_template.md and a whole sign-off run: the rows from
the run's spec/values.csv against the locked limits, the power by block from the loop bench's tt
log, the register map from the controller's description and the open items from
signoff/pending. The datasheet says that it is generated, from which run, and by this script."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/dalrail.limits.toml"
CONFIGURATION = ROOT / "signoff/dalrail.toml"
PENDING = ROOT / "signoff/pending"
CONTROLLER = ROOT / "doc/controller.rst"
TEMPLATE = ROOT / "doc/datasheet_template.md"
PLOTS = ("tuning_tt.png", "lock_tt.png", "phase_noise_tt.png", "supply_rejection.png", "controller_layout.png")

# Where each bench's figures come from. The mismatch bench's spur is the model's, fed by the
# pump's and detector's transistor runs of each seed.
BENCH_SOURCE = {"vco": "schematic", "drift": "schematic", "gate": "schematic", "loop": "schematic",
                "mismatch": "schematic", "model": "model", "logic": "RTL", "flow": "layout (routed logic)"}
ROW_SOURCE = {"reference_spur_mismatch": "model"}

BLOCK_NAMES = {"ring": "ring oscillator (VDD_VCO)", "outbuf": "output buffer", "divider": "divider",
               "reg2": "REG2, own", "reg1": "REG1, own", "bias": "bias", "refbuf": "reference buffer",
               "pump": "charge pump (VDD_CP)", "pfd": "PFD (VDD_CP)", "preset": "preset (VDD_CP)",
               "ldwshift": "LDW level shifter"}


class DatasheetError(ValueError):
    pass


# READING THE RUN

def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a run's values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: not a table of row, where, value, unit and netlist")
            values = {}
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}, line {number}: value {record['value']!r} is not a number") from None
                values.setdefault(record["row"], []).append((record["where"], value, record["unit"],
                                                             record["netlist"]))
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error})") from None
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def read_verdict(path):
    """The verdict of the run from its report.json."""
    try:
        verdict = json.loads(Path(path).read_text())["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"no verdict in {path} ({error})") from None
    return str(verdict)


def read_figures(log, prefix):
    """{name: value} of the lines 'PREFIXname = value' in a bench log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {log} ({error})") from None
    return read_figures_text(text, prefix, log)


def read_figures_text(text, prefix, log="the log"):
    figures = {}
    for match in re.finditer(rf"^{prefix}(\w+) = (\S+)$", text, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{log}: {match.group(0)!r} is not a figure") from None
    return figures


def read_pending(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def list_table(text, heading):
    """Rows of the first RST list-table after heading, each a list of cells."""
    start = text.find(f"\n{heading}\n")
    if start < 0:
        raise DatasheetError(f"no section {heading!r} in the controller's description")
    body = text[start:].split(".. list-table::", 1)
    if len(body) < 2:
        raise DatasheetError(f"no table in the section {heading!r}")
    rows = []
    for line in body[1].splitlines()[1:]:
        if line.strip() == "":
            continue
        if not line.startswith("   "):
            break
        stripped = line.strip()
        if stripped.startswith(":"):
            continue
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("- "):
            rows[-1].append(stripped[2:])
        else:
            rows[-1][-1] += " " + stripped
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"the table in the section {heading!r} is garbled")
    return rows


# TABLES

def markdown(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(str(cell).replace("``", "") for cell in row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def number(value):
    return f"{value:.4g}"


def judge(spec, figures):
    """Worst figure, every place where it was found, margin (in the row's unit, positive when met)
    and status."""
    if not figures:
        return None, "", None, "no figure"
    if "max" in spec:
        value = max(value for _, value, *_ in figures)
        margin = spec["max"] - value
    elif "min" in spec:
        value = min(value for _, value, *_ in figures)
        margin = value - spec["min"]
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    where = ", ".join(place for place, figure, *_ in figures if figure == value)
    status = "met" if margin >= 0 else "not met"
    if spec.get("stretch"):
        status = "stretch " + status
    return value, where, margin, status


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return f"at most {spec['max']:g}{unit}" if "max" in spec else f"at least {spec['min']:g}{unit}"


def rows_table(specs, values, commit):
    rows = [["Row", "Limit", "Figure", "Margin", "Where", "Source", "Run", "Status"]]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in BENCH_SOURCE:
            raise DatasheetError(f"row {spec['name']}: no source known for bench {bench}")
        value, where, margin, status = judge(spec, values.get(spec["name"], []))
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        rows.append([spec["about"], limit_text(spec),
                     "none" if value is None else number(value) + unit,
                     "" if margin is None else number(margin) + unit,
                     where, ROW_SOURCE.get(spec["name"], BENCH_SOURCE[bench]),
                     f"{bench}, {commit}", status])
    return markdown(rows)


def corners_table(limits):
    rows = [["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors", "Wire load (fF)"]]
    for corner in limits["corner"]:
        params = corner.get("params", {})
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     f"x {params['res_scale']:g}, x {params['cap_scale']:g}", f"{params['cwire'] * 1e15:g}"])
    return markdown(rows) + ("\n\nThe vco bench also runs every corner at -40, 25 and 125 C, and the drift bench holds a "
                             "band from one temperature end to the other.")


def power_table(figures, commit):
    blocks = {name[:-3]: value for name, value in figures.items()
              if name.endswith("_mw") and name[:-3] not in ("blocks", "split_run", "")}
    for name in ("blocks", "split_run"):
        if f"{name}_mw" not in figures:
            raise DatasheetError(f"the loop bench's log has no power_{name}_mw")
    unknown = set(blocks) - set(BLOCK_NAMES)
    if unknown or not blocks:
        raise DatasheetError(f"power of unknown blocks {sorted(unknown)} or of none")
    total = figures["blocks_mw"]
    if abs(total - sum(blocks.values())) > 1e-3 or abs(total - figures["split_run_mw"]) > 1e-3 * max(total, 1):
        raise DatasheetError("the blocks' power does not add up to VDD's")
    rows = [["Block", "Power (mW)", "Share"]]
    for name, value in sorted(blocks.items(), key=lambda item: -item[1]):
        rows.append([BLOCK_NAMES[name], f"{value:.4f}", f"{100 * value / total:.1f}%"])
    rows.append(["total from VDD", f"{total:.4f}", "100%"])
    return (markdown(rows) + f"\n\nAt 3.0 GHz, tt 25 C, locked at N = 12 with CLK_EN high, over two reference periods "
            f"after the lock run of the loop bench ({commit}). Each block on VDD_CP or VDD_VCO is charged with the "
            "power that its current takes from VDD through its regulator, and each regulator keeps the rest of "
            "what it draws. The power row is the lock run's own window, with the controller driving its pins.")


def registers_table(text):
    rows = list_table(text, "Register map")
    return markdown(rows)


def pending_list(rows):
    if not rows:
        return "None: signoff/pending is empty."
    return "\n".join(f"- {key}: {reason}" for key, reason in rows)


# DATASHEET

def datasheet(run, commit, template=TEMPLATE):
    run = Path(run)
    values = read_values(run / "spec/values.csv")
    verdict = read_verdict(run / "report.json")
    power = read_figures(run / "spec/loop/tt/command.log", "power_")
    limits = tomllib.loads(LIMITS.read_text())
    own = tomllib.loads(CONFIGURATION.read_text()).get("spec", [])
    for plot in PLOTS:
        if not (ROOT / "doc" / plot).is_file():
            raise DatasheetError(f"plot doc/{plot} is missing")
    fields = {
        "generated": (f"Generated by doc/datasheet.py from the whole sign-off run of commit {commit} "
                      f"(`signoff run signoff/dalrail.toml`, verdict {verdict}); edit the template or the "
                      "design, never this file."),
        "registers": registers_table(CONTROLLER.read_text()),
        "corners": corners_table(limits),
        "rows": (rows_table(limits["spec"], values, commit) + "\n\nThe margin is the distance from the worst figure "
                 "to the limit, in the row's unit, and is negative where the row is not met. Where names the corner, "
                 "and for the vco rows the temperature, of the worst figure. A stretch row gates nothing. The flow "
                 "rows run once and time the slow and fast corners themselves, so their place is tt. The design's "
                 "own rows, which the sign-off also holds:\n\n" + rows_table(own, values, commit)),
        "power": power_table(power, commit),
        "plot_runs": (f"doc/plots.py made the tuning curves, the lock transient and the phase noise from the "
                      f"vco bench at tt 25 C, the loop bench at tt and the model bench at tt of the sign-off run of "
                      f"commit {commit}, and doc/layout.py the layout from the same run's routed GDS. "
                      "doc/supply_rejection.py made the supply rejection, and its document names the runs "
                      "(doc/supply_rejection.md)."),
        "pending": pending_list(read_pending(PENDING)),
    }
    text = Path(template).read_text()
    for name, value in fields.items():
        if "{{" + name + "}}" not in text:
            raise DatasheetError(f"the template has no place for {name}")
        text = text.replace("{{" + name + "}}", value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise DatasheetError(f"the template's {left} have no value")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/dalrail"), help="the sign-off run's folder")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv)
    try:
        text = datasheet(args.run, args.commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
