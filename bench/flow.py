#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
STAGE = Path("asap7") / "ctrl" / "base"

# OpenSTA gives about 1e30 for a corner with no constrained path.
NO_PATH_PS = 1e20


class FlowError(Exception):
    pass


# REPORT PARSING

def parse_timing(text):
    corners = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            match = re.fullmatch(r"corner (\w+) setup_ps (\S+) hold_ps (\S+)", line.strip())
            if not match:
                raise FlowError(f"timing report line {number} is garbled: {line!r}")
            name = match.group(1)
            if name in corners:
                raise FlowError(f"corner {name} is reported twice")
            corners[name] = (_slack(match.group(2), name), _slack(match.group(3), name))
        elif words[0] in ("cells", "area_um2"):
            if len(words) != 2 or words[0] in counts:
                raise FlowError(f"timing report line {number} is garbled: {line!r}")
            try:
                counts[words[0]] = int(words[1]) if words[0] == "cells" else float(words[1])
            except ValueError:
                raise FlowError(f"timing report line {number} is garbled: {line!r}") from None
        else:
            raise FlowError(f"timing report line {number} is not known: {line!r}")

    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    extra = [name for name in corners if name not in CORNERS]
    if extra:
        raise FlowError(f"unexpected corner {', '.join(extra)}")
    for key in ("cells", "area_um2"):
        if key not in counts:
            raise FlowError(f"no {key} in the timing report")
    if counts["cells"] <= 0 or not counts["area_um2"] > 0:
        raise FlowError("the routed design holds no cells")
    return corners, counts["cells"], counts["area_um2"]


def _slack(word, corner):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"slack {word!r} at corner {corner} is not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_PS:
        raise FlowError(f"no constrained path at corner {corner}")
    return value


def parse_route(log_text, drc_text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed route log does not reach the end of routing")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_text, re.M))
    if listed != final:
        raise FlowError(f"the route's last count ({final}) differs from its DRC report ({listed})")
    return final


def figures(corners, cells, area, violations):
    lines = []
    for name in CORNERS:
        setup, hold = corners[name]
        lines.append((f"setup_slack_{name}_ns", f"{setup / 1000:.4f}"))
        lines.append((f"hold_slack_{name}_ns", f"{hold / 1000:.4f}"))
    lines.append(("cells", str(cells)))
    lines.append(("area_um2", f"{area:.2f}"))
    lines.append(("setup_slack_ns", f"{min(setup for setup, _ in corners.values()) / 1000:.4f}"))
    lines.append(("hold_slack_ns", f"{min(hold for _, hold in corners.values()) / 1000:.4f}"))
    lines.append(("route_violations", str(violations)))
    return lines


# FLOW RUN

def run_directory():
    base = os.environ.get("SIGNOFF_DIR")
    directory = Path(base) / "flow" if base else ROOT / "build" / "flow"
    if directory.exists():
        shutil.rmtree(directory)
    directory.mkdir(parents=True)
    return directory


def make(flow_home, work, log, *targets, env=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={os.environ.get('FLOW_CORES', '1')}", *targets]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command)} stopped with exit {done.returncode}; see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")

    directory = run_directory()
    work = directory / "orfs"
    make(flow_home, work, directory / "flow.log")

    results = work / "results" / STAGE
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow ended without {results / name}")

    report = directory / "timing.txt"
    env = dict(os.environ, CTRL_SDC=str(SDC), CTRL_TIMING_REPORT=str(report))
    make(flow_home, work, directory / "timing.log", "run", f"RUN_SCRIPT={TIMING_SCRIPT}", env=env)
    corners, cells, area = parse_timing(read(report))

    violations = parse_route(read(work / "logs" / STAGE / "5_2_route.log"),
                             read(work / "reports" / STAGE / "5_route_drc.rpt"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures(corners, cells, area, violations):
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(2)
