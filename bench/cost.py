#!/usr/bin/env python3
"""Projected CPU time of every sign-off bench at every corner, from short slices of the whole
transistor loop and one timed run of each deck bench at the typical corner."""

import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from dalrail import ngspice  # noqa: E402

CELLS = ["bias", "reg1", "reg2", "refbuf", "pfd", "pump", "filter", "ring", "divider", "outbuf"]
SLICE = 3e-9
BAND_RUNS = 8  # five search steps, the neighbour and two gain points
CORES = 8


def corners():
    limits = tomllib.loads((ROOT / "signoff/dalrail.limits.toml").read_text())
    return limits["corner"]


def write_header(folder, corner):
    model = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}[corner["process"]]
    lines = [f".include $PDK_ROOT/asap7/models/ngspice/{model}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines).replace("$PDK_ROOT", os.environ["PDK_ROOT"]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS))
    return header, netlist


def loop_slice(corner):
    folder = ROOT / "build/cost" / corner["name"]
    header, netlist = write_header(folder, corner)
    ngspice.write_spiceinit(folder)
    setting = {"corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"], **corner["params"],
               "header": header, "netlist": netlist, "dir": folder}
    _, band_cpu = loop.simulate(loop.band_deck(setting, 16, loop.VCTRL_PRESET, 4e-9), folder, "band", "band.txt",
                                4e-9)
    table, lock_cpu = loop.simulate(loop.lock_deck(setting, 16, 21, 1e-9, 0.5e-9, SLICE), folder, "slice",
                                    "lock.txt", SLICE)
    points = table["time"].size
    return band_cpu, lock_cpu, points


def deck_bench(name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(["signoff", "sim", "signoff/dalrail.toml", name, "--corner", "tt", "--at", "temp=25"], cwd=ROOT,
                   check=True, capture_output=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def main():
    jobs = []
    print("| job | corner | CPU min | basis |")
    print("|---|---|---|---|")
    for corner in corners():
        band_cpu, lock_cpu, points = loop_slice(corner)
        per_ns = lock_cpu / (SLICE * 1e9)
        stop_ns = 450  # the longest run the behavioural prediction gave at any corner, rounded up
        minutes = (BAND_RUNS * band_cpu + (stop_ns + 14) * per_ns) / 60
        jobs.append(("loop", corner["name"], minutes))
        print(f"| loop | {corner['name']} | {minutes:.1f} | {per_ns:.1f} s per simulated ns, "
              f"{1e3 * lock_cpu / points:.1f} ms per time point with the operating point, {stop_ns} ns run |")
    # vco runs at three temperatures a corner; gate runs once a corner and again under its fault
    for bench, runs in (("vco", 3), ("gate", 2)):
        seconds = deck_bench(bench)
        for corner in corners():
            for run in range(runs):
                jobs.append((bench, corner["name"], seconds / 60))
        print(f"| {bench} | every corner, {runs} runs each | {seconds / 60:.1f} | one whole run at tt 25 C |")
    total = sum(job[2] for job in jobs)
    longest = max(job[2] for job in jobs)
    print(f"\nTotal {total:.0f} CPU minutes; on {CORES} cores at least {max(longest, total / CORES):.0f} minutes "
          f"of wall time, the longest job being {longest:.0f} minutes.")


if __name__ == "__main__":
    main()
