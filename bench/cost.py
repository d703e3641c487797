#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG = "signoff/dalrail.toml"
FOLDER = ROOT / "build/cost"
CORES = (2, 8)
BUDGET_MINUTES = 180  # the whole CI run, user and system CPU
RUN_LIMIT_MINUTES = 40  # any one bench run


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
    """CPU seconds of a command and every child that it waits for, its wall seconds, exit code
    and output. The usage comes from the command's own wait, so jobs can run side by side."""
    start = time.monotonic()
    with open(os.devnull) as nothing:
        process = subprocess.Popen(command, cwd=cwd, stdin=nothing, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime, time.monotonic() - start, process.returncode, output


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
    parser = argparse.ArgumentParser(description="Projects the whole CI run from measured CPU times.")
    parser.add_argument("--jobs", type=int, default=1, help="bench runs measured side by side")
    arguments = parser.parse_args()
    config = read_configuration()
    FOLDER.mkdir(parents=True, exist_ok=True)
    incomplete = []

    install, install_wall = install_job()
    tests, tests_wall = tests_job()

    # MEASURED RUNS
    planned = [(bench, corner, temperature, own) for bench in config.get("bench", [])
               for corner, temperature, own in bench_runs(bench, config)]
    first_runs = {}
    for bench, corner, temperature, own in planned:
        first_runs.setdefault((bench["name"], corner["name"], temperature), (bench, corner, temperature, own))
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = dict(zip(first_runs, pool.map(lambda run: sim_job(*run), first_runs.values())))

    spec_jobs = []
    measured = {}
    for bench, corner, temperature, own in planned:
        key = bench["name"], corner["name"], temperature
        if key in measured:
            first = measured[key]
            job = Job(bench["name"], where(corner, temperature, own), first.minutes,
                      f"as the {first.where} run, at the same conditions")
        else:
            job, failed = results[key]
            if failed:
                incomplete.append(f"{bench['name']} at {job.where}")
        if bench.get("minutes") and job.minutes > bench["minutes"]:
            job.basis += f"; over the bench's {bench['minutes']}-minute limit"
        if job.minutes > RUN_LIMIT_MINUTES:
            job.basis += f"; over the {RUN_LIMIT_MINUTES} minutes that any one run may take"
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

    # PROJECTION
    print("| job | corner | CPU min | basis |")
    print("|---|---|---|---|")
    for job in [install, tests] + spec_jobs + fault_jobs + unmeasured:
        minutes = "not measured" if job.minutes is None else f"{job.minutes:.1f}"
        print(f"| {job.name} | {job.where} | {minutes} | {job.basis} |")

    known = [job for job in [install, tests] + spec_jobs + fault_jobs if job.minutes is not None]
    total = sum(job.minutes for job in known)
    print(f"\nTotal {total:.0f} CPU minutes over {len(known)} jobs; {len(unmeasured)} not measured and left out.")
    verdict = "within" if total <= BUDGET_MINUTES else "over"
    print(f"Budget: {BUDGET_MINUTES} CPU minutes for the whole run, the controller's flow and its fault "
          f"included; this projection is {verdict} it.")
    longest = max(spec_jobs + fault_jobs, key=lambda job: job.minutes)
    print(f"Longest run: {longest.name} at {longest.where}, {longest.minutes:.1f} CPU minutes "
          f"(at most {RUN_LIMIT_MINUTES}).")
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
    if total > BUDGET_MINUTES or longest.minutes > RUN_LIMIT_MINUTES:
        sys.exit(1)


if __name__ == "__main__":
    main()
