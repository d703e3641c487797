#!/usr/bin/env python3
"""Block benches with the passive spread set against the process, run by ngspice outside signoff."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dalrail import ngspice  # noqa: E402

LIMITS = ROOT / "signoff" / "dalrail.limits.toml"
BLOCKS = ROOT / "bench" / "blocks.toml"
BENCHES = ("bias", "pump", "pfd")

# Each condition is a corner of the limits file with its resistors and capacitors at the other end
# of their spread.
CONDITIONS = {"ss_rc08": ("ss", 0.8), "ff_rc12": ("ff", 1.2)}

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE | re.MULTILINE)


def header(corner, scale):
    params = dict(corner["params"], res_scale=scale, cap_scale=scale)
    models = Path(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", f"7nm_{corner['process'].upper()}.pm")
    if not models.is_file():
        raise ngspice.SimulationError(f"no model cards at {models}")
    lines = [f".include {models}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines)


def deck(bench, corner, scale, cells):
    title, body = (ROOT / "bench" / f"{bench}.sp").read_text().split("\n", 1)
    includes = "\n".join(f".include {ROOT / 'spice' / cell}.sp" for cell in cells)
    return f"{title}\n{header(corner, scale)}\n{includes}\n{body}"


def figures(log):
    text = log.read_text()
    if re.search(r"failed!|stopped early|stopped at|not bracketed|not found|simulation failed|fewer than", text):
        raise ngspice.SimulationError(f"a measure failed or a run stopped, see {log}")
    found = FIGURE.findall(text)
    if not found:
        raise ngspice.SimulationError(f"no figure printed, see {log}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "passives"))
    parser.add_argument("--bench", choices=BENCHES, action="append")
    parser.add_argument("--condition", choices=sorted(CONDITIONS), action="append")
    args = parser.parse_args()

    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    cells = tomllib.loads(BLOCKS.read_text())["library"]["cells"]
    failed = 0
    for bench in args.bench or BENCHES:
        for condition in args.condition or sorted(CONDITIONS):
            name, scale = CONDITIONS[condition]
            folder = Path(args.out) / f"{bench}_{condition}"
            ngspice.write_spiceinit(folder)
            try:
                _, cpu = ngspice.run(deck(bench, corners[name], scale, cells), folder, "run")
                found = figures(folder / "run.log")
            except ngspice.SimulationError as error:
                print(f"{bench} {condition}: FAILED, {error}")
                failed += 1
                continue
            print(f"{bench} {condition} ({cpu:.1f} CPU s): " + ", ".join(f"{key}={value}" for key, value in found))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
