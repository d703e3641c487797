"""Running ngspice decks in batch mode and reading back what they wrote."""

import os
import re
import resource
import subprocess
from pathlib import Path

from . import measure

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
# ngspice drops a line it cannot read with only a warning and runs on, so that counts as a failure too
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "could not be simulated", "no such vector",
                 "iteration limit reached", "error:", "fatal error", "simulation interrupted",
                 "is not a valid", "unknown subckt", "d_cosim failed", "mismatched xspice/co-simulator")


class SimulationError(RuntimeError):
    """ngspice stopped, failed a measure, or did not reach its stop time. stopped_at is the
    simulated time of a step too small, and cpu the seconds that the failed run took."""

    def __init__(self, message, stopped_at=None, cpu=None):
        super().__init__(message)
        self.stopped_at = stopped_at
        self.cpu = cpu


STOPPED_AT = re.compile(r"timestep too small; time = ([-+0-9.e]+)")


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = OSDI.replace("$PDK_ROOT", pdk)
    if not Path(osdi).is_file():
        raise SimulationError(f"no OSDI model at {osdi}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")


def run(deck, folder, name, data=None, stop=None):
    """Run deck text as NAME.sp in folder; return the wrdata table named data, if any, and the
    CPU seconds used. The run must finish without an error mark and reach stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (result.stdout + result.stderr).lower()
    for mark in FAILURE_MARKS:
        if mark in text:
            found = STOPPED_AT.search(text)
            raise SimulationError(f"{name}: '{mark}' in {log}", stopped_at=float(found.group(1)) if found else None,
                                  cpu=cpu)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    if data is None:
        return None, cpu
    try:
        table = measure.read_table(folder / data)
    except measure.MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from error
    if stop is not None and table["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: run ended at {table['time'][-1]:.4g} s, not {stop:.4g} s")
    return table, cpu
