import bisect
import csv
import math
from pathlib import Path
from typing import NamedTuple

from dalrail import model

CASES = Path(__file__).resolve().parents[1] / "cases"
ORDERED = ("band", "n", "pfd_en", "pre_en", "pre_sel", "fs", "en")
CUT_DELAY = 3  # FB edges from the watchdog's alarm to its cut of PFD_EN


class BenchError(RuntimeError):
    """A garbled test input or a plant the bench cannot drive."""


# TEST INPUTS

def _rows(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return list(csv.reader(lines))


def load_bands(path=CASES / "bands_tt.csv"):
    """Band table (32 bands against VCTRL) as the model's Bands."""
    rows = _rows(path)
    if not rows or rows[0][0] != "band":
        raise BenchError(f"{path}: first row must be the header band,<vctrl>...")
    try:
        vctrl = [float(x) for x in rows[0][1:]]
        table = {int(row[0]): [float(x) for x in row[1:]] for row in rows[1:]}
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if sorted(table) != list(range(model.BAND_COUNT)):
        raise BenchError(f"{path}: bands must be 0 to {model.BAND_COUNT - 1}, each once")
    if any(len(values) != len(vctrl) for values in table.values()):
        raise BenchError(f"{path}: a row has the wrong number of columns")
    return model.Bands(vctrl, [table[band] for band in range(model.BAND_COUNT)])


class Window(NamedTuple):
    corner: str
    temp_c: float
    plus_s: float
    minus_s: float


def load_ldw_windows(path=CASES / "ldw_window.csv"):
    rows = _rows(path)
    if not rows or rows[0] != ["corner", "temp_c", "edge_plus_ps", "edge_minus_ps"]:
        raise BenchError(f"{path}: header must be corner,temp_c,edge_plus_ps,edge_minus_ps")
    windows = []
    for row in rows[1:]:
        try:
            corner, temp, plus, minus = row
            window = Window(corner, float(temp), float(plus) * 1e-12, float(minus) * 1e-12)
        except ValueError as error:
            raise BenchError(f"{path}: {row}: {error}") from None
        if not (window.plus_s > 0 and window.minus_s > 0):
            raise BenchError(f"{path}: {row}: edges must be positive magnitudes")
        windows.append(window)
    if not windows:
        raise BenchError(f"{path}: no window")
    return windows


# The corners move IREF, and with it every band, from 0.83 to 1.25 times tt.
SWEEP_SCALES = [round(1 + 0.005 * step, 3) for step in range(-34, 51)]
LOCK_WINDOW = (0.21, 0.39)


def scaled_table(bands, factor):
    """The band table with every frequency scaled by factor."""
    return model.Bands(bands.vctrl, bands.frequency * factor)


def expected_count(bands, band, vctrl, n, cycles):
    """FB edges the ring gives in a window of reference cycles."""
    return bands.frequency_at(band, vctrl) / n / model.F_REF * cycles


# CONTROLLER OUTPUTS

class Outputs(NamedTuple):
    band: int
    trim: int
    n: int
    fs: int
    en: int
    pfd_en: int
    pre_en: int
    pre_sel: int
    clk_en: int
    lock: int
    lol: int

    @classmethod
    def decode(cls, value):
        fields = ((18, 5), (13, 5), (9, 4), (8, 1), (7, 1), (6, 1), (5, 1), (3, 2), (2, 1), (1, 1), (0, 1))
        return cls(*((value >> low) & ((1 << width) - 1) for low, width in fields))


# LOCK RULE

def lock_rule_mismatches(ldw, outputs, latency=4):
    """Compare LOCK with the rule applied to the LDW the bench drove, from the first acquisition.

    LDW driven at tick i is counted by the reference edge latency ticks later (the bench's
    one-tick lag and two synchroniser flops), and LOCK moves one edge after the count. An
    acquisition starts at the tick where PFD_EN rises, which also clears the run.
    """
    if len(ldw) != len(outputs):
        raise BenchError("LDW and outputs must cover the same ticks")
    mismatches = []
    run, expected, state, started = 0, 0, "idle", False
    for i in range(1, len(outputs)):
        now, before = outputs[i], outputs[i - 1]
        if now is None or before is None:
            raise BenchError(f"tick {i}: unknown outputs")
        if now.pfd_en and not before.pfd_en:
            state, run, expected, started = "acquiring", 0, 0, True
        elif state == "acquiring":
            acquired = run == model.LOCK_CYCLES
            run = min(run + 1, model.LOCK_CYCLES) if ldw[i - latency] else 0
            if acquired:
                state, expected = "locked", 1
        elif state == "locked":
            window = ldw[max(i - latency - 16, 0):i - latency]
            if len(window) - sum(window) >= 4:
                state, expected = "idle", 0
        if started and now.lock != expected:
            mismatches.append(f"tick {i}: LOCK {now.lock}, the LDW rule gives {expected}")
            state, run, expected = ("locked", run, 1) if now.lock else ("idle", 0, 0)
    return mismatches


# WATCHDOG CUT

def _in_order(times, name):
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{name} out of time order")


def cut_rule_violations(changes, ref_edges, fb_edges, alarm, cut_delay=CUT_DELAY):
    """Moves of the analog controls between reference edges, against the watchdog's cut.

    changes holds (ps, Outputs) at the start and after each change of the outputs, ref_edges and
    fb_edges the rising edges in ps, and alarm (ps, level) at the start and at each change of the
    watchdog's alarm. Between reference edges the cut alone may move an analog control: PFD_EN
    falls on the cut_delay-th FB edge after the alarm rose, unless the alarm has cleared by then.
    PFD_EN still high at that edge is a missed cut. Moves on a reference edge are left to the
    guard rule.
    """
    if not changes:
        raise BenchError("no outputs to judge")
    if any(outputs is None for _, outputs in changes):
        raise BenchError("unknown outputs among the changes")
    _in_order([time for time, _ in changes], "output changes")
    _in_order(ref_edges, "reference edges")
    _in_order(fb_edges, "FB edges")
    _in_order([time for time, _ in alarm], "alarm changes")
    levels = [level for _, level in alarm]
    if any(level not in (0, 1) for level in levels):
        raise BenchError(f"alarm levels must be 0 or 1, not {levels}")
    if any(level == before for before, level in zip(levels, levels[1:])):
        raise BenchError("alarm changes must alternate")

    cuts = []
    for index, (time, level) in enumerate(alarm):
        if not level:
            continue
        cleared = alarm[index + 1][0] if index + 1 < len(alarm) else math.inf
        later = fb_edges[bisect.bisect_right(fb_edges, time):]
        if len(later) >= cut_delay and later[cut_delay - 1] < cleared:
            cuts.append(later[cut_delay - 1])

    violations = []
    references, cut_times = set(ref_edges), set(cuts)
    for (_, before), (time, now) in zip(changes, changes[1:]):
        moved = [name for name in ORDERED if getattr(now, name) != getattr(before, name)]
        if not moved or time in references:
            continue
        if moved == ["pfd_en"] and not now.pfd_en and time in cut_times:
            continue
        violations.append(f"{time / 1e3:.3f} ns: {', '.join(moved)} moved between reference edges")

    times = [time for time, _ in changes]
    for cut in cuts:
        index = bisect.bisect_right(times, cut) - 1
        if index >= 0 and changes[index][1].pfd_en:
            violations.append(f"{cut / 1e3:.3f} ns: PFD_EN still high {cut_delay} FB edges after the alarm")
    return violations
