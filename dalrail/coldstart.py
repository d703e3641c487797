import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares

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
G_ESTIMATE_BUDGET = 0.02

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

    While FS is high every term holds its amplitude. From FS release each term decays with its
    own time constant, so e = sum of a exp(-(t - release) / tau).
    """
    f_final_hz: float
    terms: tuple = ()            # (relative error at FS release, time constant in s)
    ring_start_s: float = 0.0

    def __post_init__(self):
        model._positive(self.f_final_hz, "f_final_hz")
        if not math.isfinite(self.ring_start_s) or self.ring_start_s < 0:
            raise ModelError(f"ring_start_s must be finite and at least 0, not {self.ring_start_s}")
        for amplitude, tau in self.terms:
            if not math.isfinite(amplitude) or amplitude <= -1:
                raise ModelError(f"drift amplitude {amplitude} is not above -1")
            model._positive(tau, "drift time constant")
        if sum(amplitude for amplitude, _ in self.terms) <= -1:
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
        cycles = self.f_final_hz * (1 + held) * (min(t, release_s) - start) if release_s > start else 0.0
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


@dataclass
class ColdStart:
    start: StartUp
    release_s: float
    cal_start_s: float
    error_at_cal: float
    checks: list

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


def cold_start(drift, bands, f_ref=model.F_REF, n_values=model.N_VALUES):
    """Start-up and calibration of one corner. A refused start carries no calibration figures."""
    start = start_up(drift, f_ref)
    period = 1 / f_ref
    release = math.nan if start.release_edge is None else start.release_edge * period
    if start.failed:
        return ColdStart(start, release, math.nan, math.nan, [])
    cal_start = start.cal_edge * period
    checks = calibration_check(drift, bands, release, cal_start, f_ref, n_values)
    return ColdStart(start, release, cal_start, drift.error(cal_start, release), checks)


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
    times = ends - SHORT_CYCLES / 2 / frequencies
    return WindowLog(values["ring_start_ns"] * 1e-9, values["fs_at_ns"] * 1e-9, times, frequencies)


@dataclass
class DriftFit:
    f_final_hz: float
    amplitude: float             # relative error at FS release
    tau_s: float
    tau_fitted: bool             # False when the pole's time constant was taken
    tau_spread: float            # relative standard error of the fitted tau
    windows: int


def fit_window_log(log, pole_tau_s, spread_limit=0.25):
    """f = F (1 + a exp(-(t - release) / tau)) on the windows that start after FS release.

    Tau is fitted with F and a, and kept when its standard error is within spread_limit of it.
    Otherwise the pole's time constant is taken and only F and a are fitted.
    """
    pole_tau_s = model._positive(pole_tau_s, "pole_tau_s")
    after = log.times - SHORT_CYCLES / 2 / log.frequencies > log.release_s
    t, f = log.times[after] - log.release_s, log.frequencies[after]
    if t.size < 6:
        raise ModelError(f"only {t.size} windows after FS release, fewer than 6")

    def shape(t, final, amplitude, tau):
        return final * (1 + amplitude * np.exp(-t / tau))

    guess = (f[-1], f[0] / f[-1] - 1, pole_tau_s)
    try:
        values, covariance = curve_fit(shape, t, f, p0=guess, maxfev=20000)
        spread = math.sqrt(covariance[2, 2]) / abs(values[2])
    except (RuntimeError, ValueError):
        values, spread = None, math.inf
    if values is not None and values[2] > 0 and math.isfinite(spread) and spread <= spread_limit:
        return DriftFit(values[0], values[1], values[2], True, spread, t.size)

    # POLE TIME CONSTANT
    columns = np.column_stack([np.ones_like(t), np.exp(-t / pole_tau_s)])
    (final, scaled), *_ = np.linalg.lstsq(columns, f, rcond=None)
    return DriftFit(final, scaled / final, pole_tau_s, False, spread, t.size)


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


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start of the model at one corner")
    parser.add_argument("corner")
    parser.add_argument("--model-log", required=True, type=Path, help="model bench command.log")
    parser.add_argument("--supply-ac", required=True, type=Path, help="model bench core_ac_iref.txt")
    parser.add_argument("--window-log", type=Path, help="coldstart bench log of this corner")
    parser.add_argument("--amplitude", type=float, help="relative error at FS release, without a window log")
    parser.add_argument("--ring-start-ns", type=float, help="ring start after EN, without a window log")
    arguments = parser.parse_args(argv)
    try:
        bands = bands_from_model_log(arguments.model_log.read_text())
        poles = fit_line_poles(*read_supply_ac(arguments.supply_ac.read_text()))
        print(f"# {arguments.corner}: IREF_VCO line poles {poles[0] * 1e6:.3f} and {poles[1] * 1e6:.3f} us")
        if arguments.window_log:
            log = read_window_log(arguments.window_log.read_text())
            fit = fit_window_log(log, poles[0])
            source = "fitted to the window log" if fit.tau_fitted else "the slower line pole"
            print(f"# drift {fit.amplitude * 100:+.3f}% at FS release ({log.release_s * 1e9:.1f} ns), "
                  f"tau {fit.tau_s * 1e6:.3f} us from {source} (spread {fit.tau_spread:.3g}), "
                  f"{fit.windows} windows, final {fit.f_final_hz / 1e9:.4f} GHz")
            amplitude, tau, ring_start = fit.amplitude, fit.tau_s, log.ring_start_s
        else:
            if arguments.amplitude is None or arguments.ring_start_ns is None:
                raise ModelError("without a window log both --amplitude and --ring-start-ns are needed")
            amplitude, tau, ring_start = arguments.amplitude, poles[0], arguments.ring_start_ns * 1e-9
            print(f"# drift {amplitude * 100:+.3f}% at FS release, tau {tau * 1e6:.3f} us from the slower line pole")
        drift = Drift(bands.frequency_at(START_BAND, model.VCTRL_PRESET), ((amplitude, tau),), ring_start)
        result = cold_start(drift, bands)
    except (ModelError, OSError) as error:
        print(f"coldstart: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for check in result.checks:
        print(f"# N {check.n}: band {check.band} (settled {check.band_settled}), g drift {check.g_drift * 100:+.3f}%, "
              f"quantisation {check.g_quantisation * 100:.3f}%")
    print("\n".join(figures(result, arguments.corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
