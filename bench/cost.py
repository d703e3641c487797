#!/usr/bin/env python3
import contextlib
import io
import math
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from dalrail import ngspice  # noqa: E402

CONFIG = "signoff/dalrail.toml"
FOLDER = ROOT / "build/cost"
SLICE = 4e-9
CORES = (2, 8)


@dataclass
class Job:
    name: str
    where: str
    minutes: float | None  # None when not measured
    basis: str


# CONFIGURATION

def read_configuration(path=ROOT / CONFIG):
    """The configuration with its included files merged in, lists joined."""
    config = tomllib.loads(Path(path).read_text())
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in tomllib.loads((ROOT / name).read_text()).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


def runs_for_rows(rows, corners):
    """(corner, temperature, own) of each run that signoff makes for the rows: at every corner
    that a row names (all without corners), one run at each temperature of a row's at, and one
    at the corner's own conditions for a row without at. signoff keeps the two apart even where
    their temperatures agree (own is then True for the second)."""
    runs = []
    for corner in corners:
        temperatures = set()
        own = False
        for row in rows:
            if corner["name"] not in row.get("corners", [c["name"] for c in corners]):
                continue
            at = row.get("at", {})
            if set(at) - {"temp"}:
                raise SystemExit(f"cost: row {row['name']} sweeps {sorted(set(at) - {'temp'})}, "
                                 "which this projection does not handle")
            if "temp" in at:
                temperatures.update(at["temp"])
            else:
                own = True
        runs += [(corner, temperature, False) for temperature in sorted(temperatures)]
        if own:
            runs.append((corner, corner["temp"], True))
    return runs


def bench_runs(bench, config):
    corners = config["corner"]
    if "no_corners" in bench:
        return [(corners[0], corners[0]["temp"], True)]
    rows = [row for row in config.get("spec", []) if row["figure"].split(".")[0] == bench["name"]]
    if not rows:
        return [(corner, corner["temp"], True) for corner in corners]
    return runs_for_rows(rows, corners)


def fault_target(fault, config):
    """The bench and runs that a fault reruns, or None where it names no row."""
    fails = fault.get("fails", "")
    if not fails.startswith("spec:"):
        return None
    rows = [row for row in config.get("spec", []) if row["name"] == fails[len("spec:"):]]
    if not rows:
        raise SystemExit(f"cost: fault {fault_name(fault)} fails row {fails}, which the configuration lacks")
    return rows[0]["figure"].split(".")[0], runs_for_rows(rows, config["corner"])


def fault_name(fault):
    return fault.get("name") or Path(fault.get("patch", "unnamed")).stem


def where(corner, temperature, own=False):
    return f"{corner['name']} ({temperature:g} C)" if own else f"{corner['name']} {temperature:g} C"


# MEASUREMENT

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command, cwd=ROOT):
    """CPU seconds of a command and its children, its wall seconds, exit code and output."""
    before = cpu_seconds()
    start = time.monotonic()
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return cpu_seconds() - before, time.monotonic() - start, result.returncode, result.stdout


def install_job():
    """The Makefile's Python environment, built afresh as CI builds it, with no package cache."""
    venv = FOLDER / "venv"
    shutil.rmtree(venv, ignore_errors=True)
    python = str(venv / "bin/python")
    steps = [["python3", "-m", "venv", str(venv)],
             [python, "-m", "pip", "install", "-q", "--no-cache-dir", "--upgrade", "pip"],
             [python, "-m", "pip", "install", "-q", "--no-cache-dir", "-r", "requirements.txt"]]
    cpu = wall = 0.0
    for step in steps:
        seconds, elapsed, code, _ = timed(step)
        cpu += seconds
        wall += elapsed
        if code != 0:
            return Job("install", "", None, f"not measured: '{' '.join(step[-2:])}' failed"), 0.0
    return Job("install", "", cpu / 60, f"Python environment built afresh in {wall / 60:.1f} min; "
               "apt-get not measured"), wall / 60


def tests_job():
    cpu, wall, code, _ = timed([str(ROOT / "build/venv/bin/python"), "-m", "pytest", "-q", "tests"])
    note = "" if code == 0 else f", pytest exit {code}"
    return Job("unit tests", "", cpu / 60, f"one whole run in {wall / 60:.1f} min{note}"), wall / 60


def sim_job(bench, corner, temperature, own):
    out = FOLDER / bench["name"] / f"{corner['name']}_{temperature:g}"
    command = ["signoff", "sim", CONFIG, bench["name"], "--out", str(out)]
    if "no_corners" not in bench:
        command += ["--corner", corner["name"], "--at", f"temp={temperature:g}"]
    cpu, _, code, output = timed(command)
    # signoff names ngspice in its summary where an error voided the run, which then stopped early
    failed = ": ngspice: " in output
    if failed:
        basis = f"the run failed in ngspice (see {out}); CPU until it failed"
    elif code != 0:
        basis = f"one whole run; signoff sim exit {code}, a row missed or not measured there (see {out})"
    else:
        basis = "one whole run"
    return Job(bench["name"], where(corner, temperature, own), cpu / 60, basis), failed


def loop_setting(corner, temperature, cells, folder):
    """The corner as the loop bench reads it from signoff, with the header and cells written here."""
    model = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}[corner["process"]]
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/{model}", ".option seed=1",
             f".temp {temperature}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    for part in ("", "pump", "charge", "slice"):
        ngspice.write_spiceinit(folder / part)
    return {"corner": corner["name"], "vdd": corner["vdd"], "temp": temperature, **corner["params"],
            "header": header, "netlist": netlist, "dir": folder}


def lock_length(setting, setup):
    """The first lock run's stop time, by the loop bench's own rule: the model's settling time
    with a quarter added, within its limit."""
    bands = loop.model_bands(setup["band"], loop.GAIN_POINTS, setup["frequencies"])
    prediction = loop.model_trajectory(bands, setup["icp"], setup["trim"], setting, setup["band"],
                                       setup["static_offset"], setup["first_error"], loop.MODEL_CYCLES)
    cycles = loop.predicted_cycles(prediction, setup["static_offset"])
    longest = math.floor((loop.FIRST_STOP_LIMIT - setup["first_edge"]) / loop.PERIOD - 0.75)
    return loop.lock_stop(setup["first_edge"], longest if cycles is None else min(longest, 1.25 * cycles + 4))


def loop_job(bench, corner, temperature, own):
    """The loop bench's short runs (band search, gains, pump, charge, free run) measured whole; the
    lock run projected from a slice of its own deck over the length that the bench chooses."""
    folder = FOLDER / "loop" / f"{corner['name']}_{temperature:g}"
    setting = loop_setting(corner, temperature, bench["cell"], folder)
    start = cpu_seconds()
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            setup = loop.prepare_transistor(setting, folder)
        prepared = cpu_seconds() - start
        stop = lock_length(setting, setup)
        levels = loop.start_levels(setup["band"], setup["trim"])
        controller = (loop.compile_controller(folder / "slice", setup["band"], setup["trim"], levels), levels)
        _, sliced = loop.simulate(loop.lock_deck(setting, setup["band"], setup["trim"], setup["ref_delay"],
                                                 setup["enable_time"], SLICE, controller=controller),
                                  folder / "slice", "slice", "lock.txt", SLICE)
    except (ngspice.SimulationError, SystemExit) as error:
        spent = (cpu_seconds() - start) / 60
        basis = f"the bench stops: {error}; CPU until it stops"
        return Job("loop", where(corner, temperature, own), spent, basis), True
    per_ns = sliced / (SLICE * 1e9)
    lock = per_ns * stop * 1e9
    cycles = (stop - setup["first_edge"]) / loop.PERIOD
    extension = per_ns * min(loop.STOP_LIMIT - stop, max(0.5 * cycles, 2 * loop.LOCK_CYCLES) * loop.PERIOD) * 1e9
    basis = (f"short runs measured whole, {prepared / 60:.1f} min; {per_ns:.2f} s per simulated ns in a "
             f"{SLICE * 1e9:.0f} ns slice of the lock deck, its operating point included, over a "
             f"{stop * 1e9:.0f} ns lock run; an extension would add up to {extension / 60:.0f} min")
    return Job("loop", where(corner, temperature, own), (prepared + lock) / 60, basis), False


# SCHEDULE

def schedule(jobs, cores):
    """Longest job first, each onto the core that frees first. Returns the time when the last
    job ends and that job."""
    free = [0.0] * cores
    end, last = 0.0, None
    for job in sorted(jobs, key=lambda job: -job.minutes):
        core = free.index(min(free))
        free[core] += job.minutes
        if free[core] > end:
            end, last = free[core], job
    return end, last


def main():
    config = read_configuration()
    FOLDER.mkdir(parents=True, exist_ok=True)
    incomplete = []

    install, install_wall = install_job()
    tests, tests_wall = tests_job()

    spec_jobs = []
    measured = {}
    for bench in config.get("bench", []):
        for corner, temperature, own in bench_runs(bench, config):
            key = bench["name"], corner["name"], temperature
            if key in measured:
                first = measured[key]
                job = Job(bench["name"], where(corner, temperature, own), first.minutes,
                          f"as the {first.where} run, at the same conditions")
            elif bench["name"] == "loop":
                job, failed = loop_job(bench, corner, temperature, own)
                if failed:
                    incomplete.append(f"loop at {job.where}")
            else:
                job, failed = sim_job(bench, corner, temperature, own)
                if failed:
                    incomplete.append(f"{bench['name']} at {job.where}")
            if bench.get("minutes") and job.minutes > bench["minutes"]:
                job.basis += f"; over the bench's {bench['minutes']}-minute limit"
            spec_jobs.append(job)
            measured.setdefault(key, job)

    benches = {bench["name"] for bench in config.get("bench", [])}
    missing = sorted({row["figure"].split(".")[0] for row in config.get("spec", [])} - benches)
    unmeasured = [Job(name, "every run", None, "not measured: no [[bench]] entry yet") for name in missing]

    fault_jobs = []
    for fault in config.get("fault", []):
        target = fault_target(fault, config)
        if target is None:
            unmeasured.append(Job(f"fault {fault_name(fault)}", "", None, "not measured: it names no row"))
            continue
        bench, runs = target
        for corner, temperature, own in runs:
            clean = measured.get((bench, corner["name"], temperature))
            if clean is None:
                unmeasured.append(Job(f"fault {fault_name(fault)}", where(corner, temperature, own), None,
                                      f"not measured: the {bench} bench has no measured run there"))
            else:
                fault_jobs.append(Job(f"fault {fault_name(fault)}", where(corner, temperature, own), clean.minutes,
                                      f"as the clean {bench} run there"))

    print("| job | corner | CPU min | basis |")
    print("|---|---|---|---|")
    for job in [install, tests] + spec_jobs + fault_jobs + unmeasured:
        minutes = "not measured" if job.minutes is None else f"{job.minutes:.1f}"
        print(f"| {job.name} | {job.where} | {minutes} | {job.basis} |")

    known = [job for job in [install, tests] + spec_jobs + fault_jobs if job.minutes is not None]
    print(f"\nTotal {sum(job.minutes for job in known):.0f} CPU minutes over {len(known)} jobs; "
          f"{len(unmeasured)} not measured and left out.")
    setup = install_wall + tests_wall
    for cores in CORES:
        spec_end, spec_last = schedule(spec_jobs, cores)
        fault_end, fault_last = schedule(fault_jobs, cores) if fault_jobs else (0.0, None)
        path = f"install and unit tests {setup:.1f} min, then the benches until {spec_last.name} at " \
               f"{spec_last.where} ends at {spec_end:.1f} min"
        if fault_last is not None:
            path += f", then the faults until {fault_last.name} at {fault_last.where} ends at {fault_end:.1f} min"
        print(f"On {cores} cores, longest job first: {setup + spec_end + fault_end:.0f} minutes of wall time. "
              f"Critical path: {path}.")

    if incomplete:
        print(f"\nIncomplete: runs stop at {', '.join(incomplete)}, so only the CPU until they stop is counted.")
        sys.exit(1)


if __name__ == "__main__":
    main()
