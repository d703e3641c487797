#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
VENV = ROOT / "build" / "venv"
VENV_PYTHON = VENV / "bin" / "python"
CASE_MODULE = "controller_cases"
RESET_BENCH = "ctrl_reset_tb"
SWEEP_CASE = "band_sweep_against_the_model"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(2)


# PYTHON ENVIRONMENT
# cocotb lives in the project's venv; a bare python3 from the PATH starts this script again there.
try:
    from cocotb_tools.runner import get_runner
except ImportError:
    if VENV_PYTHON.is_file() and Path(sys.prefix).resolve() != VENV.resolve():
        os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), __file__, *sys.argv[1:]])
    fail("cocotb is not installed; run make build/venv/ready")


def run_directory(name="logic"):
    base = os.environ.get("SIGNOFF_DIR")
    directory = Path(base) / name if base else ROOT / "build" / name
    directory.mkdir(parents=True, exist_ok=True)
    return directory


def expected_cases():
    text = (TESTS / f"{CASE_MODULE}.py").read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


# COCOTB CASES

def run_cases(directory, only=None, extra_env=None):
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [TESTS / "ctrl_bench.sv"]
    for path in (TESTS, ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    results = directory / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="ctrl_bench", build_dir=directory / "cases",
                     timescale=("1ps", "1ps"), always=True, log_file=directory / "build.log")
        runner.test(test_module=CASE_MODULE, hdl_toplevel="ctrl_bench", build_dir=directory / "cases",
                    test_dir=directory, results_xml=str(results), log_file=directory / "cases.log",
                    test_filter=only, extra_env={"COCOTB_RANDOM_SEED": "1", **(extra_env or {})})
    except SystemExit as error:
        fail(f"the cocotb run stopped ({error.code}); see {directory}")
    except Exception as error:  # noqa: BLE001, a crash of the runner is never a result
        fail(f"the cocotb run failed: {error!r}")
    if not results.is_file():
        fail(f"no results from the cocotb run in {results}")

    outcome = {}
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        fail(f"{results} is garbled: {error}")
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[case.get("name")] = "skipped" if skipped else "fail" if failed else "pass"
    missing = [name for name in ([only] if only else expected_cases()) if name not in outcome]
    if missing:
        fail(f"cases missing from the results (the simulation stopped early): {', '.join(missing)}")
    return outcome


# ICARUS RESET TEST

def run_reset_test(directory):
    image = directory / "reset.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", RESET_BENCH, *sources,
                               str(TESTS / f"{RESET_BENCH}.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=directory)
    (directory / "reset.log").write_text(run.stdout + run.stderr)
    match = re.search(r"^reset test: checks = (\d+), unknown = (\d+), wrong = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not match:
        fail(f"the reset test did not finish (exit {run.returncode}); see {directory / 'reset.log'}")
    checks, unknown, wrong = (int(x) for x in match.groups())
    if checks == 0:
        fail("the reset test made no checks")
    return "pass" if unknown == 0 and wrong == 0 else "fail"


# BAND SWEEP AT EVERY SCALE

def sweep_summary(directory):
    table = directory / "band_sweep.csv"
    if not table.is_file():
        fail(f"the band sweep wrote no table in {table}")
    with table.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{table} holds no entry")
    try:
        scales = sorted({float(row["scale"]) for row in rows})
        bands = sum(row["band"] == row["model_band"] for row in rows)
        trims = sum(row["trim"] == row["model_trim"] for row in rows)
        lock = [float(row["lock_v"]) for row in rows]
    except (KeyError, ValueError) as error:
        fail(f"{table} is garbled: {error!r}")
    print(f"scales = {len(scales)} ({scales[0]:.3f} to {scales[-1]:.3f})")
    print(f"entries = {len(rows)}")
    print(f"band equal to the model's = {bands}")
    print(f"trim equal to the model's = {trims}")
    print(f"lock VCTRL = {min(lock):.4f} to {max(lock):.4f} V")


def band_sweep():
    directory = run_directory("band_sweep")
    (directory / "band_sweep.csv").unlink(missing_ok=True)
    outcome = run_cases(directory, only=SWEEP_CASE, extra_env={"DALRAIL_BAND_SWEEP": "all"})
    sweep_summary(directory)
    print(f"case {SWEEP_CASE}: {outcome[SWEEP_CASE]}")
    print(f"failures = {sum(result != 'pass' for result in outcome.values())}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band-sweep", action="store_true",
                        help="run the band sweep alone, at every scale of the model's lock sweep")
    if parser.parse_args().band_sweep:
        band_sweep()
        return
    directory = run_directory()
    outcome = run_cases(directory)
    outcome["reset_test_in_icarus"] = run_reset_test(directory)
    for name, result in outcome.items():
        print(f"case {name}: {result}")
    print(f"cases = {len(outcome)}")
    print(f"failures = {sum(result != 'pass' for result in outcome.values())}")


if __name__ == "__main__":
    main()
