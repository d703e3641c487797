"""Edge, lock, spur and power measurements on ngspice transient data."""

import functools
import math

import numpy as np
from scipy import stats


class MeasurementError(ValueError):
    """A waveform is missing, garbled or too short for the measurement asked of it."""


# READING WRDATA TABLES

def read_table(path):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no header line starting with 'time'")
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(row)} columns, not {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name} (have {', '.join(sorted(table))})")
    return table[name]


# EDGES

def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal arrays of two points or more")
    above = voltage >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edges_within(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


# LOCK

def phase_offsets(ref_edges, fb_edges):
    """FB edge minus the REF edge it follows or precedes most closely, one per REF edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no REF or FB edges")
    nearest = np.searchsorted(fb_edges, ref_edges)
    offsets = []
    for ref, place in zip(ref_edges, nearest):
        candidates = [fb_edges[i] for i in (place - 1, place) if 0 <= i < fb_edges.size]
        offsets.append(min(candidates, key=lambda fb: abs(fb - ref)) - ref)
    return np.array(offsets)


def lock_status(ref_edges, fb_edges, out_edges, ldw_samples, f_target, static_offset, cycles=16,
                offset_limit=15e-12, ppm_limit=500.0, slope_limit=0.1e-12, settle_limit=5e-12, tone_period=None,
                false_alarm=1e-3):
    """Lock over the last cycles REF periods: REF to FB offset settled (flat, within its spread
    limit, and near the static offset), mean output frequency on target, and LDW high at every
    sample taken in that window. The spread is taken on the offsets as they are, tone included."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasurementError(f"{ref_edges.size} REF edges, need {cycles + 1}")
    window = ref_edges[-(cycles + 1):]
    offsets = phase_offsets(window, fb_edges)
    spread = float(offsets.max() - offsets.min())
    trend = settled(offsets, static_offset, slope_limit=slope_limit, offset_limit=settle_limit,
                    tone_period=tone_period, false_alarm=false_alarm)
    out = edges_within(out_edges, window[0], window[-1])
    frequency = mean_frequency(out)
    error_ppm = (frequency / f_target - 1.0) * 1e6
    ldw_samples = np.asarray(ldw_samples, dtype=bool)
    if ldw_samples.size < cycles:
        raise MeasurementError(f"{ldw_samples.size} LDW samples, need {cycles}")
    ldw_high = bool(np.all(ldw_samples[-cycles:]))
    locked = trend["settled"] and spread <= offset_limit and abs(error_ppm) <= ppm_limit and ldw_high
    return {
        "locked": locked,
        "settled": trend["settled"],
        "trend_ps_per_cycle": trend["slope"] * 1e12,
        "trend_limit_ps_per_cycle": trend["slope_limit"] * 1e12,
        "scatter_ps": trend["scatter"] * 1e12,
        "tone_ps": trend["tone"] * 1e12,
        "offset_spread_ps": spread * 1e12,
        "offset_mean_ps": trend["mean"] * 1e12,
        "frequency_error_ppm": error_ppm,
        "ldw_high": ldw_high,
    }


def trend_slope(offsets):
    """Least-squares slope of a sequence of phase offsets, in seconds a cycle."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 3:
        raise MeasurementError(f"{offsets.size} offsets, need 3 for a trend")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("non-finite phase offset")
    return float(np.polyfit(np.arange(offsets.size), offsets, 1)[0])


SCATTER_DOF = 5  # fewest degrees of freedom for the scatter limit
TONE_INFLATION = 1.5  # largest rise of the trend's standard error from fitting a tone
SHORTEST_SEARCHED_PERIOD = 4.0  # cycles, shorter tones lie where the scatter is taken


@functools.lru_cache(maxsize=1024)
def _window_fit(count, tone_period):
    """Design of a trend, with a tone where given, over count offsets centred on the window, its
    pseudo-inverse, and an orthonormal basis for the scatter. The basis is the half of the space
    left by the fit with the most curvature. Being orthogonal to the fit, it is independent of the
    trend under white noise, so the trend over its standard error follows Student's t."""
    cycle = np.arange(count) - (count - 1) / 2
    columns = [np.ones(count), cycle]
    if tone_period is not None:
        angle = 2 * math.pi * cycle / tone_period
        columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    if np.linalg.cond(design / np.linalg.norm(design, axis=0)) > 1e6:
        raise MeasurementError(f"a tone of {tone_period} cycles cannot be fitted in {count} offsets")
    inverse = np.linalg.pinv(design)

    full, _ = np.linalg.qr(design, mode="complete")
    complement = full[:, design.shape[1]:]
    curvature = np.diff(np.eye(count), n=2, axis=0) @ complement
    _, directions = np.linalg.eigh(curvature.T @ curvature)
    scatter_basis = complement @ directions[:, -(complement.shape[1] // 2):]
    return design, inverse, scatter_basis


@functools.lru_cache(maxsize=64)
def _t_quantile(probability, dof):
    return float(stats.t.ppf(probability, dof))


def _searched_periods(count):
    """Tone periods from SHORTEST_SEARCHED_PERIOD cycles to half the window, on a frequency grid
    an eighth of the window's own resolution apart."""
    cycles = count - 1
    lowest, highest = 2 / cycles, 1 / SHORTEST_SEARCHED_PERIOD
    if lowest > highest:
        raise MeasurementError(f"a window of {cycles} cycles holds two periods of no tone of "
                               f"{SHORTEST_SEARCHED_PERIOD:g} cycles or more")
    frequencies = np.append(np.arange(lowest, highest, 1 / (8 * cycles)), highest)
    return [float(1 / frequency) for frequency in frequencies]


def settled(offsets, static_offset, slope_limit=0.1e-12, offset_limit=5e-12, tone_period=None, false_alarm=1e-3,
            cycles=None):
    """A window of phase offsets is settled when its trend is flat and its level lies near the
    static offset that the detector and pump predict. A short window can be flat at the top of an
    overshoot, which is why the level is checked too.

    The trend is the least-squares slope, fitted together with a tone of tone_period reference
    cycles where one is given ("unknown" searches for one), and the level is the fitted line at
    the window centre. The trend fails only when it exceeds both slope_limit and the bound that
    white noise of the window's own scatter exceeds with probability false_alarm (None leaves
    slope_limit alone). Returns settled, slope, mean (the level), slope_limit (the limit
    applied), scatter, tone (peak) and tone_period (0 and None without a tone), in seconds and
    cycles.

    What a window can separate:

    - Edge noise. Over 16 cycles the trend's standard error is 0.05 ps a cycle for each ps rms, so
      1 ps rms alone exceeds 0.1 ps a cycle about one window in 20. The bound (7 degrees of
      freedom) is 0.27 ps a cycle there, and a smaller trend cannot be told from that noise. Over
      32 cycles the bound is 0.074 ps a cycle and slope_limit governs.
    - A tone. Over less than a period a tone is hard to tell from a trend with some curvature,
      and fitting it raises the trend's standard error, 4.2 times for a 25-cycle tone in 16
      cycles. A rise above TONE_INFLATION is refused, so the window must span about one period
      of the tone (32 cycles for 10 MHz). An unknown tone is searched from 4 cycles to half the
      window, and the search raises the false alarm rate up to 1.6 times (33 and 65 offsets).
    - The transient. The scatter is taken from the upper half of the spectrum that the fit
      leaves, where the start-up response puts little. For exponentials of 1.5 cycles or longer
      and ringing of 15 cycles or longer at a damping of 0.4 or more, the bound that the
      response raises itself stays under 0.3 of its trend. A tone within a few cycles of the
      ringing period can absorb part of the ringing."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1:
        raise MeasurementError(f"offsets of shape {offsets.shape}, need one row")
    if cycles is not None and offsets.size != cycles + 1:
        raise MeasurementError(f"{offsets.size} offsets, need {cycles + 1} for {cycles} cycles")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("non-finite phase offset")
    if not math.isfinite(static_offset):
        raise MeasurementError("no static offset to settle on")
    if false_alarm is not None and not 0 < false_alarm < 1:
        raise MeasurementError(f"false alarm rate {false_alarm} is not a probability")

    # TONE
    if tone_period == "unknown":
        periods = _searched_periods(offsets.size)
    elif tone_period is None:
        periods = [None]
    else:
        try:
            tone_period = float(tone_period)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"tone period {tone_period!r} is not a number of cycles") from error
        if not tone_period > 2 or not math.isfinite(tone_period):
            raise MeasurementError(f"tone period of {tone_period} cycles, need more than 2")
        periods = [tone_period]
    minimum = 2 + (0 if periods == [None] else 2) + 2 * SCATTER_DOF
    if offsets.size < minimum:
        raise MeasurementError(f"{offsets.size} offsets, need {minimum} for the trend and its scatter")

    def residual_power(period):
        design, inverse, _ = _window_fit(offsets.size, period)
        residual = offsets - design @ (inverse @ offsets)
        return float(residual @ residual)

    period = min(periods, key=residual_power) if len(periods) > 1 else periods[0]
    design, inverse, scatter_basis = _window_fit(offsets.size, period)
    plain_error = math.sqrt(12 / (offsets.size * (offsets.size ** 2 - 1)))
    inflation = float(np.linalg.norm(inverse[1])) / plain_error
    if inflation > TONE_INFLATION:
        raise MeasurementError(f"a tone of {period:g} cycles raises the trend's error {inflation:.1f} times "
                               f"in {offsets.size - 1} cycles, a longer window is needed")

    # TREND AND ITS SCATTER
    coefficients = inverse @ offsets
    dof = scatter_basis.shape[1]
    scatter = float(np.linalg.norm(scatter_basis.T @ offsets)) / math.sqrt(dof)
    limit = slope_limit
    if false_alarm is not None:
        limit = max(slope_limit, _t_quantile(1 - false_alarm / 2, dof) * scatter * float(np.linalg.norm(inverse[1])))
    slope, level = float(coefficients[1]), float(coefficients[0])
    return {
        "settled": abs(slope) <= limit and abs(level - static_offset) <= offset_limit,
        "slope": slope,
        "mean": level,
        "slope_limit": limit,
        "scatter": scatter,
        "tone": float(np.hypot(*coefficients[2:4])) if period is not None else 0.0,
        "tone_period": period,
    }


def settled_from(offsets, static_offset, cycles=16, **limits):
    """First index from which every window of cycles + 1 offsets is settled, or None. The limits
    and the tone are those of settled. Every window is a chance of a false alarm, so with 1 ps rms
    of edge noise on a 30 ps tail of 9 cycles, 16-cycle windows over 300 offsets came out more than
    20 cycles late in 21 of 200 seeds, and 32-cycle windows in none."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < cycles + 1:
        raise MeasurementError(f"{offsets.size} offsets, need {cycles + 1}")
    first = None
    for start in range(offsets.size - cycles):
        if settled(offsets[start:start + cycles + 1], static_offset, **limits)["settled"]:
            if first is None:
                first = start
        else:
            first = None
    return first


def static_offset(errors, charges):
    """Phase error at which the net charge a cycle crosses zero, interpolated between the two
    points that bracket it, and the detector gain (charge per error) between them."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 2:
        raise MeasurementError("errors and charges must be equal arrays of two points or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("non-finite error or charge")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("two charge points at the same phase error")
    for place in range(errors.size - 1):
        low, high = charges[place], charges[place + 1]
        if low <= 0 <= high:
            gain = (high - low) / (errors[place + 1] - errors[place])
            if gain <= 0:
                break
            return float(errors[place] - low / gain), float(gain)
    raise MeasurementError("the charge does not rise through zero between the points given")


def step_error_pct(first, second, initial_error):
    """Largest difference between two phase trajectories taken at the same reference edges, as a
    share of the initial error."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise MeasurementError(f"trajectories of {first.size} and {second.size} cycles cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError("non-finite value in a trajectory")
    if not initial_error:
        raise MeasurementError("no initial error to scale by")
    return float(100 * np.max(np.abs(first - second)) / abs(initial_error))


# SPUR

def spur_dbc(out_edges, f_offset):
    """Sideband at f_offset from the carrier, from the phase of rising output edges.

    The edges must span a whole number of f_offset periods (edge count times the mean period).
    The edge-time error against a
    straight-line fit is the sampled phase, and its component at f_offset is a phase
    modulation of peak theta, whose sidebands lie at 20 log10(theta / 2) dBc."""
    edges = np.asarray(out_edges, dtype=float)
    if edges.size < 8:
        raise MeasurementError("fewer than eight output edges")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    phase = 2 * math.pi * (edges - (slope * index + intercept)) / slope
    span = edges.size * slope * f_offset
    if abs(span - round(span)) > 0.05 or round(span) < 1:
        raise MeasurementError(f"edges span {span:.3f} periods of the offset frequency, not a whole number")
    rotation = np.exp(-2j * math.pi * f_offset * slope * index)
    theta = 2 * abs(np.sum(phase * rotation)) / edges.size
    if theta == 0:
        return -math.inf
    return 20 * math.log10(theta / 2)


# SUPPLY TONE

class ToneFit(dict):
    """phasor (s), standard_error (s), residual_rms (s), spread (s) and degree of tone_fit."""


def tone_fit(edges, f_tone, degree=2):
    """Edge displacement at a supply tone of f_tone from a run of edges, as the complex peak X
    for which the edges move by Im(X exp(j 2 pi f_tone t)), fitted by least squares together with
    a polynomial of the given degree in the edge count, which takes the mean period and the
    loop's slow drift.

    The edges must span a whole number of tone periods (edge count times the mean period), so
    that other tones at multiples of f_tone, the reference's among them, fall out of the fit.
    Returns ToneFit with the phasor, its standard error from the residual scatter, the residual's
    rms, and the spread (peak-to-peak) of the edges less the polynomial, tone left in."""
    edges = np.asarray(edges, dtype=float)
    degree = int(degree)
    if edges.ndim != 1 or edges.size < degree + 8:
        raise MeasurementError(f"{edges.size} edges, need {degree + 8} or more in one row")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must be finite and rise strictly")
    if not math.isfinite(f_tone) or f_tone <= 0:
        raise MeasurementError(f"tone frequency {f_tone} is not finite and positive")
    if degree < 1:
        raise MeasurementError("the polynomial must hold at least the mean period (degree 1)")
    index = np.arange(edges.size)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    span = edges.size * period * f_tone
    if abs(span - round(span)) > 0.05 or round(span) < 1:
        raise MeasurementError(f"edges span {span:.3f} periods of the tone, not a whole number")

    # POLYNOMIAL AND TONE
    scaled = (index - (edges.size - 1) / 2) / edges.size
    angle = 2 * math.pi * f_tone * edges
    design = np.column_stack([scaled ** power for power in range(degree + 1)] + [np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(design, edges, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the tone cannot be told from the polynomial in this window")
    residual = edges - design @ coefficients
    freedom = edges.size - design.shape[1]
    scatter = math.sqrt(float(residual @ residual) / freedom)
    covariance = np.linalg.inv(design.T @ design) * scatter ** 2
    cosine, sine = coefficients[-2:]
    phasor = complex(sine, cosine)
    magnitude = abs(phasor)
    if magnitude > 0:
        gradient = np.array([cosine, sine]) / magnitude
        error = math.sqrt(float(gradient @ covariance[-2:, -2:] @ gradient))
    else:
        error = math.sqrt(float(np.trace(covariance[-2:, -2:])) / 2)
    trend = design[:, :degree + 1] @ coefficients[:degree + 1]
    left = edges - trend
    return ToneFit(phasor=phasor, standard_error=error, residual_rms=float(np.sqrt(np.mean(residual ** 2))),
                   spread=float(left.max() - left.min()), degree=degree)


# POWER

def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a source between start and stop. ngspice gives a source's current
    as flowing into its positive terminal, so a supply that delivers power has negative current."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start}..{stop} is outside the run {time[0]}..{time[-1]}")
    mask = (time >= start) & (time <= stop)
    power = -np.asarray(voltage, dtype=float)[mask] * np.asarray(current, dtype=float)[mask]
    return float(np.trapezoid(power, time[mask]) / (time[mask][-1] - time[mask][0]))
