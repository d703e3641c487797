import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from dalrail import model
from dalrail.model import ModelError


# CONTROLLER START-UP

START_N = 12
START_BAND = 16
SHORT_CYCLES = 64
FS_COUNT_MIN, FS_COUNT_MAX = 17, 106
SETTLE_WAIT = 1325
FAIL_CYCLES = 16384
SYNC_STAGES = 2                  # FB Gray count through two reference flops
WINDOW_CYCLES = 64               # ring periods in a window of the coldstart bench's log
G_ESTIMATE_BUDGET = 0.02
ACQUIRE_CYCLES = 16384

# One N of calibration in reference cycles. The trim division is counted at its longest, so the
# schedule can run a few cycles late against a drift of microseconds.
SEARCH_STEP_CYCLES = 1 + model.SETTLE_CYCLES + model.SEARCH_CYCLES + 1
GAIN_STEP_CYCLES = model.SETTLE_CYCLES + model.GAIN_CYCLES + 1
TRIM_CYCLES = 36
CAL_N_CYCLES = 1 + 6 * SEARCH_STEP_CYCLES + 1 + 2 * GAIN_STEP_CYCLES + TRIM_CYCLES


# RING DRIFT

@dataclass(frozen=True)
class Drift:
    """Ring frequency f_final x (1 + e(t)) at band 16 and 0.30 V, t from EN.

    While FS is high every term holds its amplitude, or the ring follows start_cycles where they
    are given. From FS release each term decays with its own time constant, so
    e = sum of a exp(-(t - release) / tau).
    """
    f_final_hz: float
    terms: tuple = ()            # (relative error at FS release, time constant in s)
    ring_start_s: float = 0.0
    start_cycles: tuple = ()     # (time from EN, ring cycles) measured while FS is high

    def __post_init__(self):
        model._positive(self.f_final_hz, "f_final_hz")
        if not math.isfinite(self.ring_start_s) or self.ring_start_s < 0:
            raise ModelError(f"ring_start_s must be finite and at least 0, not {self.ring_start_s}")
        if self.start_cycles:
            table = np.array(self.start_cycles, dtype=float)
            if (table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table))
                    or table[0, 0] != self.ring_start_s or table[0, 1] != 0
                    or np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) < 0)):
                raise ModelError("start_cycles must rise in time from (ring_start_s, 0) with cycles never falling")
        for amplitude, tau in self.terms:
            if not math.isfinite(amplitude):
                raise ModelError(f"drift amplitude {amplitude} is not finite")
            model._positive(tau, "drift time constant")

        # Two terms on close poles can be large and of opposite sign, so the sum is checked over the decay.
        if self.terms:
            longest = max(tau for _, tau in self.terms)
            if min(self.error(s, 0.0) for s in np.linspace(0, 20 * longest, 401)) <= -1:
                raise ModelError("the drift amplitudes stop the ring")

    def error(self, t, release_s):
        since = max(t - release_s, 0.0)
        return sum(amplitude * math.exp(-since / tau) for amplitude, tau in self.terms)

    def cycles(self, t, release_s):
        """Ring cycles from the ring's start to t."""
        start = self.ring_start_s
        if t <= start:
            return 0.0
        held = sum(amplitude for amplitude, _ in self.terms)
        cycles = 0.0
        if release_s > start:
            held_until = min(t, release_s)
            if not self.start_cycles:
                cycles = self.f_final_hz * (1 + held) * (held_until - start)
            else:
                # Past the last measured point the ring runs on at its held frequency.
                times, counts = (np.array(column, dtype=float) for column in zip(*self.start_cycles))
                if held_until <= times[-1]:
                    cycles = float(np.interp(held_until, times, counts))
                else:
                    cycles = counts[-1] + self.f_final_hz * (1 + held) * (held_until - times[-1])
        if t > release_s:
            begin = max(start, release_s)
            decayed = sum(amplitude * tau * (math.exp(-(begin - release_s) / tau) - math.exp(-(t - release_s) / tau))
                          for amplitude, tau in self.terms)
            cycles += self.f_final_hz * ((t - begin) + decayed)
        return cycles


# START-UP RULE

@dataclass
class StartUp:
    release_edge: int | None     # FS falls on this reference edge after EN
    cal_edge: int | None         # calibration starts on this edge
    failed: str                  # phase that timed out to CAL_FAIL, empty when none did
    short_counts: list = field(default_factory=list)
    long_counts: list = field(default_factory=list)


def _agrees(count, previous):
    return previous is not None and abs(count - previous) <= 1


def start_up(drift, f_ref=model.F_REF, n=START_N):
    """The sequencer's start-up on a drifting ring, edge by edge as the RTL counts them.

    EN and FS rise on edge 0. A count started on edge b ends on edge b + L, the sequencer acts in
    the cycle after it, and the next count starts on the edge that ends that cycle.
    """
    period = 1 / model._positive(f_ref, "f_ref")
    release = math.inf

    def fb(edge):
        t = (edge - SYNC_STAGES) * period
        return math.floor(drift.cycles(t, release) / n) if t > 0 else 0

    def plausible(count):
        return FS_COUNT_MIN <= count <= FS_COUNT_MAX

    # FS HELD UNTIL TWO COUNTS AGREE
    result = StartUp(None, None, "")
    base, previous = 1, None
    while True:
        end = base + SHORT_CYCLES
        if end - 1 >= FAIL_CYCLES - 1:
            result.failed = "fast settle"
            return result
        count = fb(end) - fb(base)
        result.short_counts.append(count)
        if plausible(count) and _agrees(count, previous):
            break
        previous = count if plausible(count) else None
        base = end + 1
    result.release_edge = end + 1
    release = result.release_edge * period

    # WAIT, THEN TWO LONG COUNTS AGREE
    first = result.release_edge + SETTLE_WAIT
    base, previous = first, None
    while True:
        end = base + model.GAIN_CYCLES
        if end - first >= FAIL_CYCLES - 1:
            result.failed = "agreement"
            return result
        count = fb(end) - fb(base)
        result.long_counts.append(count)
        if count != 0 and _agrees(count, previous):
            break
        previous = count if count != 0 else None
        base = end + 1
    result.cal_edge = end + 1
    return result


def at_speed_starts(f_final_hz, terms, release_edge, f_ref=model.F_REF, step_s=10e-9):
    """(earliest, latest) start of a ring at its held frequency from which the rule releases FS on
    release_edge, on a grid of step_s, or None when no start on the grid does."""
    period = 1 / f_ref
    starts = [k * step_s for k in range(int(release_edge * period / step_s) + 1)
              if start_up(Drift(f_final_hz, terms, k * step_s), f_ref).release_edge == release_edge]
    return (starts[0], starts[-1]) if starts else None


# CALIBRATION ON THE DRIFT

@dataclass
class NCheck:
    n: int
    band: int
    band_settled: int
    g_drift: float               # relative g error from the drift between the two gain counts
    g_quantisation: float        # one FB count of d

    @property
    def g_error(self):
        return abs(self.g_drift) + self.g_quantisation


def calibration_check(drift, bands, release_s, cal_start_s, f_ref=model.F_REF, n_values=model.N_VALUES):
    """Band search and gain counts of every N at their times after cal_start_s, drifting and settled.

    The drift scales every band alike, because it comes from the ring's bias current lines.
    """
    period = 1 / f_ref
    checks = []
    for index, n in enumerate(n_values):
        n_start = cal_start_s + index * CAL_N_CYCLES * period

        def search(settled):
            steps = []

            def count_at(band):
                begin = n_start + (1 + len(steps) * SEARCH_STEP_CYCLES + 1 + model.SETTLE_CYCLES) * period
                middle = begin + model.SEARCH_CYCLES * period / 2
                error = 0.0 if settled else drift.error(middle, release_s)
                steps.append(band)
                frequency = bands.frequency_at(band, model.VCTRL_PRESET) * (1 + error)
                return round(frequency * model.SEARCH_CYCLES * period / n)
            return model.search_band(count_at)[0]

        band, band_settled = search(False), search(True)

        # GAIN COUNTS
        low_begin = n_start + (1 + 6 * SEARCH_STEP_CYCLES + 1 + model.SETTLE_CYCLES) * period
        window = model.GAIN_CYCLES * period
        low_middle = low_begin + window / 2
        high_middle = low_middle + GAIN_STEP_CYCLES * period
        f_low = bands.frequency_at(band, model.VCTRL_LOW)
        f_high = bands.frequency_at(band, model.VCTRL_HIGH)
        if not f_high > f_low:
            raise ModelError(f"band {band} has no rising gain at N {n}")
        d = (f_high - f_low) * window / n
        d_drift = (f_high * drift.error(high_middle, release_s) - f_low * drift.error(low_middle, release_s)) * window / n
        checks.append(NCheck(n, band, band_settled, d_drift / d, 1 / d))
    return checks


# LOCK AFTER CALIBRATION

@dataclass(frozen=True)
class LoopInputs:
    """What the cycle-step loop needs at the corner, as the model bench measures it."""
    icp_per_trim: tuple
    filter: model.Filter
    preset_ohm: float
    static_offset_s: float       # FB - REF with no net charge
    ldw_window_s: float          # half width

    def corner_kwargs(self):
        return {"static_offset_s": -self.static_offset_s, "ldw_window_s": (-self.ldw_window_s, self.ldw_window_s),
                "preset_ohm": self.preset_ohm}


@dataclass
class Lock:
    table: dict                  # {n: (band, trim, valid)} on the drifting ring
    settled_table: dict          # the same on a settled ring
    band: int                    # found by the search at START_N
    time_s: float                # LOCK after EN, inf when it never came
    vctrl: float                 # at LOCK

    @property
    def table_step(self):
        """Largest move of a band or a trim from the settled ring's table.

        One step can come from the counts' phase alone, since a count that lies on a boundary
        turns on a shift of the ring's phase of far less than a cycle.
        """
        return max(max(abs(self.table[n][0] - self.settled_table[n][0]), abs(self.table[n][1] - self.settled_table[n][1]))
                   for n in self.table)

    @property
    def locked(self):
        return math.isfinite(self.time_s)


def _settle_kwargs(drift, t, release_s):
    """The cycle-step model's settling term at t: the whole drift error, on the slowest time constant."""
    error = drift.error(t, release_s)
    if error == 0 or not drift.terms:
        return {}
    return {"settle_error": error, "settle_tau_s": max(tau for _, tau in drift.terms)}


def lock_after_calibration(drift, bands, loop, release_s, cal_start_s, f_ref=model.F_REF,
                           n_values=model.N_VALUES):
    """Calibration of every N and the relock at START_N that follows it, cycle by cycle on the drift.

    Calibration leaves the preset at the upper gain level, and the relock searches at START_N with
    the preset at 0.30 V, loads TRIM from the table and acquires.
    """
    period = 1 / f_ref
    corner = loop.corner_kwargs()
    table = model.calibrate(bands, loop.icp_per_trim, loop.filter, n_values,
                            **corner, **_settle_kwargs(drift, cal_start_s, release_s))
    settled = model.calibrate(bands, loop.icp_per_trim, loop.filter, n_values, **corner)
    trim = table[START_N][1]
    if not all(entry[2] for entry in table.values()):
        return Lock(table, settled, table[START_N][0], math.inf, math.nan)

    # RELOCK AT START_N
    relock_start = cal_start_s + len(n_values) * CAL_N_CYCLES * period
    cycle = model.CycleModel(bands, loop.icp_per_trim, loop.filter, n=START_N, band=START_BAND, trim=trim,
                             vctrl=model.VCTRL_HIGH, vz=model.VCTRL_HIGH, f_ref=f_ref,
                             **corner, **_settle_kwargs(drift, relock_start, release_s))
    band, valid, _ = model._run_search(cycle)
    if not valid:
        return Lock(table, settled, band, math.inf, math.nan)
    cycle.pre_en, cycle.pfd_en = False, True
    run = 0
    for _ in range(ACQUIRE_CYCLES):
        run = run + 1 if cycle.step().ldw else 0
        if run == model.LOCK_CYCLES:
            return Lock(table, settled, band, relock_start + cycle.time, cycle.vctrl)
    return Lock(table, settled, band, math.inf, cycle.vctrl)


@dataclass
class ColdStart:
    start: StartUp
    release_s: float
    cal_start_s: float
    error_at_cal: float
    checks: list
    lock: Lock | None = None

    @property
    def refused(self):
        return bool(self.start.failed)

    @property
    def band_changes(self):
        return sum(check.band != check.band_settled for check in self.checks)

    @property
    def g_error_worst(self):
        return max(check.g_error for check in self.checks)

    @property
    def within_budget(self):
        return not self.refused and self.band_changes == 0 and self.g_error_worst <= G_ESTIMATE_BUDGET


def cold_start(drift, bands, f_ref=model.F_REF, n_values=model.N_VALUES, loop=None):
    """Start-up and calibration of one corner, and the lock after it when loop is given.

    A refused start carries no calibration figures.
    """
    start = start_up(drift, f_ref)
    period = 1 / f_ref
    release = math.nan if start.release_edge is None else start.release_edge * period
    if start.failed:
        return ColdStart(start, release, math.nan, math.nan, [])
    cal_start = start.cal_edge * period
    checks = calibration_check(drift, bands, release, cal_start, f_ref, n_values)
    lock = None if loop is None else lock_after_calibration(drift, bands, loop, release, cal_start, f_ref, n_values)
    return ColdStart(start, release, cal_start, drift.error(cal_start, release), checks, lock)


def figure_values(result):
    """(name, value, digits) of one start, without the refused start's calibration figures."""
    values = [("refused", int(result.refused), 0)]
    if result.start.release_edge is not None:
        values.append(("fs_release_us", result.release_s * 1e6, 4))
    if result.refused:
        return values
    worst = max(result.checks, key=lambda check: check.g_error)
    values += [("cal_us", result.cal_start_s * 1e6, 4),
               ("error_pct", result.error_at_cal * 100, 4),
               ("g_drift_pct", max(abs(check.g_drift) for check in result.checks) * 100, 4),
               ("g_error_pct", worst.g_error * 100, 4),
               ("g_error_n", worst.n, 0),
               ("band_changes", result.band_changes, 0),
               ("within_budget", int(result.within_budget), 0)]
    if result.lock is not None:
        values += [("table_step", result.lock.table_step, 0), ("locked", int(result.lock.locked), 0)]
        if result.lock.locked:
            values.append(("lock_us", result.lock.time_s * 1e6, 4))
    return values


def figures(result, corner):
    """name = number lines of one corner."""
    return [f"coldstart_{corner}_{name} = {value:.{digits}f}" for name, value, digits in figure_values(result)]


# DRIFT FROM TRANSISTOR RUNS

@dataclass
class WindowLog:
    ring_start_s: float
    release_s: float
    times: np.ndarray            # window middles from EN
    frequencies: np.ndarray
    ends: np.ndarray             # window ends from EN, 64 ring cycles apart
    short_counts: list = field(default_factory=list)

    def start_cycles(self):
        """(time from EN, ring cycles) from the ring's first edge to the last window end before FS release."""
        held = self.ends <= self.release_s
        points = [(self.ring_start_s, 0.0)]
        points += [(float(end), float(WINDOW_CYCLES * (k + 1))) for k, end in enumerate(self.ends[held])]
        return tuple(points)


_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read_window_log(text):
    """Windows of the coldstart bench's log. Missing figures or fewer than 8 windows fail."""
    values = {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+) = {_NUMBER}\s*$", text)}
    reference = values.get("f_settled_ghz", values.get("f_tail_ghz"))
    for name, value in (("ring_start_ns", values.get("ring_start_ns")), ("fs_at_ns", values.get("fs_at_ns")),
                        ("f_settled_ghz or f_tail_ghz", reference)):
        if value is None:
            raise ModelError(f"coldstart log has no {name}")
    rows = re.findall(rf"(?m)^\s*window (\d+) ends {_NUMBER} ns error {_NUMBER} pct\s*$", text)
    if len(rows) < 8:
        raise ModelError(f"coldstart log has {len(rows)} windows, fewer than 8")
    indices = [int(row[0]) for row in rows]
    if indices != list(range(len(rows))):
        raise ModelError("coldstart log windows are not numbered 0, 1, 2 and on")
    ends = np.array([float(row[1]) for row in rows]) * 1e-9
    frequencies = reference * 1e9 * (1 + np.array([float(row[2]) for row in rows]) / 100)
    if np.any(np.diff(ends) <= 0) or np.any(frequencies <= 0):
        raise ModelError("coldstart log windows do not advance or have no frequency")
    if not 0 < values["ring_start_ns"] < ends[0] * 1e9:
        raise ModelError("coldstart log's ring start does not come before its first window end")
    times = ends - WINDOW_CYCLES / 2 / frequencies
    counts = [int(count) for count in re.findall(r"(?m)^\s*short count \d+ from edge \d+ counts (\d+)\s*$", text)]
    return WindowLog(values["ring_start_ns"] * 1e-9, values["fs_at_ns"] * 1e-9, times, frequencies, ends, counts)


@dataclass
class DriftFit:
    f_final_hz: float
    terms: tuple                 # (relative error at FS release, time constant in s), fast then slow
    windows: int
    residual: float              # relative rms of what the fit leaves

    @property
    def amplitude(self):
        return sum(amplitude for amplitude, _ in self.terms)


def _pole_fit(t, f, taus):
    """F and relative amplitudes on fixed time constants by least squares, with the residual."""
    columns = np.column_stack([np.ones_like(t)] + [np.exp(-t / tau) for tau in taus])
    values, *_ = np.linalg.lstsq(columns, f, rcond=None)
    residual = math.sqrt(float(np.mean((columns @ values / f - 1) ** 2)))
    return values[0], tuple((value / values[0], tau) for value, tau in zip(values[1:], taus)), residual


def fit_window_log(log, pole_tau_s, fast_points=60):
    """f = F (1 + a exp(-t / tau) + b exp(-t / pole)) on the windows after FS release, t from it.

    The slow term is the bias line that FS leaves off its final value, settling on the line's
    slower pole, which a run of a microsecond cannot resolve. The fast term's tau is searched on a
    grid from 20 ns to a third of the pole and then refined, with F, a and b solved by least squares
    at each tau, because a free fit of all four often fails to converge on these logs.
    """
    pole_tau_s = model._positive(pole_tau_s, "pole_tau_s")
    after = log.times - WINDOW_CYCLES / 2 / log.frequencies > log.release_s
    t, f = log.times[after] - log.release_s, log.frequencies[after]
    if t.size < 6:
        raise ModelError(f"only {t.size} windows after FS release, fewer than 6")
    if not pole_tau_s / 3 > 20e-9:
        raise ModelError("the pole leaves no room for a fast term above 20 ns")

    def residual(log_tau):
        return _pole_fit(t, f, (math.exp(log_tau), pole_tau_s))[2]

    grid = np.linspace(math.log(20e-9), math.log(pole_tau_s / 3), fast_points)
    index = int(np.argmin([residual(point) for point in grid]))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, fast_points - 1)]
    best = minimize_scalar(residual, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    log_tau = best.x if best.fun <= residual(grid[index]) else grid[index]
    final, terms, left = _pole_fit(t, f, (math.exp(log_tau), pole_tau_s))
    return DriftFit(final, terms, t.size, left)


def read_supply_ac(text):
    """(frequency, w) of the model bench's IREF_VCO line transfer, w the ring's relative response."""
    rows = []
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(value) for value in fields[:3]])
        except ValueError:
            raise ModelError(f"unparsed line in the supply transfer: {line[:80]}") from None
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] < 3:
        raise ModelError("supply transfer has fewer than 10 points")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit_line_poles(frequency, response, f_max=2e6):
    """Time constants (s) of two real poles and a zero fitted to the IREF_VCO line's transfer.

    The line passes the bias cell's oscillator sink filter and then the ring's NF filter.
    """
    keep = frequency <= f_max
    f, h = frequency[keep], response[keep]
    if f.size < 8 or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ModelError("supply transfer has too few usable points below 2 MHz")
    s = 2j * np.pi * f

    def shape(p):
        gain, log_tau1, log_tau2, log_zero = p
        return gain * (1 + s * np.exp(log_zero)) / ((1 + s * np.exp(log_tau1)) * (1 + s * np.exp(log_tau2)))

    def residual(p):
        relative = (shape(p) - h) / np.abs(h)
        return np.concatenate([relative.real, relative.imag])

    # A single start at 4 and 1 us settles in a false minimum when the faster pole is below 1 us.
    fits = [least_squares(residual, [h[0].real, math.log(slow), math.log(fast), math.log(1e-7)])
            for slow, fast in ((4e-6, 1e-6), (2e-6, 0.3e-6), (10e-6, 3e-6))]
    fit = min(fits, key=lambda candidate: candidate.cost)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.1:
        raise ModelError(f"the two-pole shape misses the supply transfer by {np.max(np.abs(fit.fun)):.3g}")
    return tuple(sorted((math.exp(fit.x[1]), math.exp(fit.x[2])), reverse=True))


_BAND = re.compile(rf"(?m)^# band (\d+): {_NUMBER} GHz at 0\.20 V, {_NUMBER} GHz at 0\.30 V, {_NUMBER} GHz at 0\.40 V")
_COARSE = re.compile(rf"(?m)^# band (\d+) at 0\.30 V: {_NUMBER} GHz \(coarse sweep\)")


def bands_from_model_log(text):
    """Band table from the model bench's printed sweeps; the other bands are filled by model.Bands."""
    frequency = np.full((model.BAND_COUNT, 3), np.nan)
    for band, value in _COARSE.findall(text):
        frequency[int(band), 1] = float(value) * 1e9
    swept = _BAND.findall(text)
    if len(swept) < 2:
        raise ModelError("model log has fewer than two swept bands")
    for band, low, middle, high in swept:
        frequency[int(band)] = [float(low) * 1e9, float(middle) * 1e9, float(high) * 1e9]
    return model.Bands([model.VCTRL_LOW, model.VCTRL_PRESET, model.VCTRL_HIGH], frequency)


_FIGURE = re.compile(rf"(?m)^(\w+) = {_NUMBER}\s*$")
_ICP = re.compile(rf"TRIM (\d+) {_NUMBER} uA")


def loop_from_model_log(text):
    """Filter, pump table, preset, static offset and LDW window from the model bench's log.

    The pump table runs straight between the measured trim codes, as the model bench takes it.
    """
    values = {}
    for name, value in _FIGURE.findall(text):
        if name in values:
            raise ModelError(f"model log gives {name} twice")
        values[name] = float(value)
    names = ("filter_r_kohm", "filter_c1_pf", "filter_c2_pf", "preset_kohm", "static_offset_ps", "ldw_window_ps")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"model log has no {', '.join(missing)}")
    lines = [line for line in text.splitlines() if line.startswith("# Icp at 0.30 V on REG1: ")]
    if len(lines) != 1:
        raise ModelError(f"model log has {len(lines)} pump lines, not one")
    points = sorted((int(code), float(current) * 1e-6) for code, current in _ICP.findall(lines[0]))
    codes = [code for code, _ in points]
    currents = [current for _, current in points]
    if (len(codes) < 3 or codes[0] != 0 or codes[-1] != model.TRIM_MAX or len(set(codes)) != len(codes)
            or np.any(np.diff(currents) <= 0)):
        raise ModelError("model log's pump line does not run from TRIM 0 to 31 with a rising current")
    table = np.interp(np.arange(model.TRIM_MAX + 1), codes, currents)
    table[0] = 0.0
    return LoopInputs(tuple(float(current) for current in table),
                      model.Filter(values["filter_r_kohm"] * 1e3, values["filter_c1_pf"] * 1e-12,
                                   values["filter_c2_pf"] * 1e-12),
                      model._positive(values["preset_kohm"] * 1e3, "preset resistance"),
                      values["static_offset_ps"] * 1e-12,
                      model._positive(values["ldw_window_ps"] * 1e-12, "LDW window"))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start of the model at one corner")
    parser.add_argument("corner")
    parser.add_argument("--model-log", required=True, type=Path, help="model bench command.log")
    parser.add_argument("--supply-ac", type=Path, help="model bench core_ac_iref.txt")
    parser.add_argument("--slow-pole-us", type=float, help="slower line pole, in place of the supply transfer's")
    parser.add_argument("--window-log", type=Path, help="coldstart bench log of this corner")
    parser.add_argument("--amplitude", type=float, help="relative error at FS release, without a window log")
    parser.add_argument("--ring-start-ns", type=float, help="ring start after EN, without a window log")
    arguments = parser.parse_args(argv)
    try:
        text = arguments.model_log.read_text()
        bands, loop = bands_from_model_log(text), loop_from_model_log(text)
        f_start = bands.frequency_at(START_BAND, model.VCTRL_PRESET)
        if arguments.slow_pole_us is not None:
            poles = (model._positive(arguments.slow_pole_us, "slow pole") * 1e-6,)
            print(f"# {arguments.corner}: slower IREF_VCO line pole {poles[0] * 1e6:.3f} us as given, "
                  f"band {START_BAND} at {f_start / 1e9:.4f} GHz")
        elif arguments.supply_ac is not None:
            poles = fit_line_poles(*read_supply_ac(arguments.supply_ac.read_text()))
            print(f"# {arguments.corner}: IREF_VCO line poles {poles[0] * 1e6:.3f} and {poles[1] * 1e6:.3f} us, "
                  f"band {START_BAND} at {f_start / 1e9:.4f} GHz")
        else:
            raise ModelError("either --supply-ac or --slow-pole-us is needed")
        log = None
        if arguments.window_log:
            log = read_window_log(arguments.window_log.read_text())
            fit = fit_window_log(log, poles[0])
            terms = " and ".join(f"{amplitude * 100:+.3f}% on {tau * 1e6:.3f} us" for amplitude, tau in fit.terms)
            print(f"# drift at FS release ({log.release_s * 1e9:.1f} ns): {terms}, sum {fit.amplitude * 100:+.3f}%, "
                  f"{fit.windows} windows, residual {fit.residual * 1e6:.1f} ppm rms, final {fit.f_final_hz / 1e9:.4f} GHz")
            print(f"# ring start: first edge {log.ring_start_s * 1e9:.1f} ns, the deck's short counts "
                  f"{log.short_counts}")
            drift = Drift(f_start, fit.terms, log.ring_start_s, log.start_cycles())
        else:
            if arguments.amplitude is None or arguments.ring_start_ns is None:
                raise ModelError("without a window log both --amplitude and --ring-start-ns are needed")
            print(f"# drift {arguments.amplitude * 100:+.3f}% at FS release on the slower line pole")
            drift = Drift(f_start, ((arguments.amplitude, poles[0]),), arguments.ring_start_ns * 1e-9)
        result = cold_start(drift, bands, loop=loop)
    except (ModelError, OSError) as error:
        print(f"coldstart: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    # REPORT
    release = result.start.release_edge
    print(f"# model's short counts {result.start.short_counts}, FS released on edge {release}"
          + ("" if log is None else f" against the deck's {log.release_s * model.F_REF:.2f} edges after EN"))
    if result.start.long_counts:
        print(f"# long counts {result.start.long_counts}")
    if release is not None:
        starts = at_speed_starts(drift.f_final_hz, drift.terms, release)
        print("# no ring at speed from a single time releases FS on that edge" if starts is None else
              f"# a ring at speed from {starts[0] * 1e9:.0f} to {starts[1] * 1e9:.0f} ns releases FS on that edge")
    for check in result.checks:
        print(f"# N {check.n}: band {check.band} (settled {check.band_settled}), g drift {check.g_drift * 100:+.4f}%, "
              f"quantisation {check.g_quantisation * 100:.3f}%")
    lock = result.lock
    if lock is not None:
        for n in sorted(lock.table):
            band, trim, valid = lock.table[n]
            settled = lock.settled_table[n]
            print(f"# table N {n}: band {band}, trim {trim}, valid {int(valid)} (settled ring: band {settled[0]}, "
                  f"trim {settled[1]})")
        where = f"LOCK at {lock.time_s * 1e6:.3f} us" if lock.locked else "no LOCK"
        print(f"# relock at N {START_N}: band {lock.band}, {where}, VCTRL {lock.vctrl:.3f} V")
    print("\n".join(figures(result, arguments.corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
