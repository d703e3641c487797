"""Phase-domain model of the dalrail loop, its cycle-step mode, the controller's rules and jitter."""

import bisect
import math
import operator
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq


# CONSTANTS

F_REF = 250e6
ICP_UNIT = 2e-6
R_FILTER, C1_FILTER, C2_FILTER = 6e3, 22e-12, 1e-12
SEARCH_CYCLES = 64
# Band 0 or 31 is kept up to 2 counts in 64 beyond the target, so that it still locks within about
# 0.21 to 0.39 V at 0.54 per V.
END_TOLERANCE = 1 / 32
SETTLE_CYCLES = 4
GAIN_CYCLES = 1024
LOCK_CYCLES = 64
GUARD_CYCLES = 2
VCTRL_PRESET, VCTRL_LOW, VCTRL_HIGH = 0.30, 0.20, 0.40
TRIM_NUMERATOR = 2560
BAND_COUNT = 32
TRIM_MAX = 31
N_VALUES = tuple(range(6, 13))
VCTRL_RAIL = 0.60                # VDD_CP, the pump cannot take VCTRL beyond it
PRESET_OHM = 1e3
BOLTZMANN = 1.380649e-23

ESTIMATE_NOTE = ("estimate from simulated sensitivities and device noise "
                 "(ngspice .noise and transfer runs through the phase-domain model), "
                 "not a jitter measurement")


class ModelError(ValueError):
    """Missing, garbled or out-of-range input to the model."""


# INPUT CHECKS

def _frequencies(f, name="f"):
    f = np.asarray(f, dtype=float)
    if f.ndim > 1 or f.size == 0:
        raise ModelError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError(f"{name} must be finite and positive")
    return f


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be finite and positive, not {value}")
    return value


def _table(f, values, name, allow_complex=False):
    f = _frequencies(f, f"{name} frequency")
    values = np.asarray(values)
    if np.iscomplexobj(values) and not allow_complex:
        raise ModelError(f"{name} must be real")
    values = values.astype(complex if np.iscomplexobj(values) else float)
    if values.shape != f.shape:
        raise ModelError(f"{name}: {values.size} values against {f.size} frequencies")
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ModelError(f"{name}: frequencies must rise strictly, two points or more")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a non-finite value")
    return f, values


def _loglog(f_new, f, y, name):
    """y (>= 0) at f_new, straight in log-log between points, linear where a point is zero."""
    if f_new.min() < f[0] * (1 - 1e-9) or f_new.max() > f[-1] * (1 + 1e-9):
        raise ModelError(f"{name} covers {f[0]:.4g} to {f[-1]:.4g} Hz, asked "
                         f"{f_new.min():.4g} to {f_new.max():.4g} Hz")
    if np.any(y < 0):
        raise ModelError(f"{name} holds a negative density or magnitude")
    f_new = np.clip(f_new, f[0], f[-1])
    index = np.clip(np.searchsorted(f, f_new, side="right") - 1, 0, f.size - 2)
    f0, f1, y0, y1 = f[index], f[index + 1], y[index], y[index + 1]
    share = np.log(f_new / f0) / np.log(f1 / f0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = y0 * (y1 / y0) ** share
    linear = y0 + (f_new - f0) / (f1 - f0) * (y1 - y0)
    return np.where((y0 > 0) & (y1 > 0), logarithmic, linear)


def _transfer(f_new, f, values, name):
    """Complex values interpolated in log-log magnitude and unwrapped phase, real ones by magnitude."""
    magnitude = _loglog(f_new, f, np.abs(values), name)
    if not np.iscomplexobj(values):
        return magnitude
    phase = np.unwrap(np.angle(values))
    return magnitude * np.exp(1j * np.interp(np.log(f_new), np.log(f), phase))


# FILTER AND LOOP

@dataclass
class Filter:
    r: float = R_FILTER
    c1: float = C1_FILTER
    c2: float = C2_FILTER

    def __post_init__(self):
        _positive(self.r, "R")
        _positive(self.c1, "C1")
        if not math.isfinite(self.c2) or self.c2 < 0:
            raise ModelError(f"C2 must be finite and not negative, not {self.c2}")

    def impedance(self, f):
        s = 2j * math.pi * _frequencies(f)
        return 1 / (s * self.c2 + 1 / (self.r + 1 / (s * self.c1)))


@dataclass
class Loop:
    n: int
    icp: float
    kvco: float
    filter: Filter
    f_ref: float = F_REF

    def __post_init__(self):
        _positive(self.n, "N")
        _positive(self.icp, "Icp")
        _positive(self.kvco, "Kvco")
        _positive(self.f_ref, "f_ref")

    @property
    def f_out(self):
        return self.n * self.f_ref

    def open_loop(self, f):
        """G(f) with C2 and the half-period sampling delay."""
        f = _frequencies(f)
        z = self.filter.impedance(f)
        delay = np.exp(-2j * math.pi * f / (2 * self.f_ref))
        return self.icp / (2 * math.pi) * z * 2 * math.pi * self.kvco / (2j * math.pi * f) / self.n * delay

    def closed_loop(self, f):
        """Output phase over N times reference phase."""
        g = self.open_loop(f)
        return g / (1 + g)

    def _grid(self):
        return np.logspace(2, math.log10(2 * self.f_ref), 3000)

    def _last_fall(self, function, level):
        f = self._grid()
        above = function(f) > level
        falls = np.nonzero(above[:-1] & ~above[1:])[0]
        if falls.size == 0:
            raise ModelError("no crossing found between 100 Hz and 2 f_ref")
        i = falls[-1]
        return brentq(lambda x: function(np.array([x]))[0] - level, f[i], f[i + 1], xtol=1e-6, rtol=1e-12)

    def bandwidth_hz(self):
        """Highest frequency at which abs(closed loop) falls through 1/sqrt(2)."""
        return self._last_fall(lambda f: np.abs(self.closed_loop(f)), 1 / math.sqrt(2))

    def crossover_hz(self):
        return self._last_fall(lambda f: np.abs(self.open_loop(f)), 1.0)

    def phase_margin_deg(self):
        # G = (s Z) x 2 pi Kvco Icp / (2 pi N s^2) x delay, and the phase of s Z lies within +-90
        # degrees, so the margin is taken unwrapped as angle(s Z) minus the delay's phase
        f = self.crossover_hz()
        s = 2j * math.pi * f
        sz = s * self.filter.impedance(np.array([f]))[0]
        return math.degrees(math.atan2(sz.imag, sz.real)) - 360 * f / (2 * self.f_ref)

    def step_response(self, error_s, cycles, static_offset_s=0.0):
        """FB - REF (s) at each REF edge after a reference step that makes FB error_s late.

        The cycle-step loop with a linear ring (Kvco about VCTRL 0.30 V) starts in lock, where
        the error is -static_offset_s, and the first value is error_s - static_offset_s.
        """
        cycles = operator.index(cycles)
        if cycles < 1:
            raise ModelError("cycles must be at least 1")
        start = float(error_s) - float(static_offset_s)
        if not math.isfinite(start) or abs(start) >= 1 / self.f_ref:
            raise ModelError("the first error must lie within one reference period")
        vctrl = np.array([0.0, VCTRL_RAIL])
        line = self.f_out + self.kvco * (vctrl - VCTRL_PRESET)
        bands = Bands(vctrl, np.tile(line, (BAND_COUNT, 1)))
        model = CycleModel(bands, [self.icp] * BAND_COUNT, self.filter, n=self.n, band=0, trim=1,
                           static_offset_s=static_offset_s, f_ref=self.f_ref)
        model.pfd_en = True
        model.place_fb_edge(start)
        return np.array([model.step().phase_error_s for _ in range(cycles)])

    @classmethod
    def at_lock(cls, bands, band, n, icp, filter, f_ref=F_REF):
        """Loop with Kvco taken as the band's local slope at the VCTRL where it gives n x f_ref."""
        vctrl = bands.vctrl_at(band, n * f_ref)
        return cls(n, icp, bands.slope_at(band, vctrl), filter, f_ref)


@dataclass
class LoopExtremes:
    bandwidth_min_hz: float
    bandwidth_min_n: int
    bandwidth_max_hz: float
    bandwidth_max_n: int
    phase_margin_min_deg: float
    phase_margin_min_n: int


def loop_extremes(loops):
    """Lowest and highest bandwidth and lowest phase margin over {n: Loop}."""
    if not loops:
        raise ModelError("no loop given")
    bandwidth = {n: loop.bandwidth_hz() for n, loop in loops.items()}
    margin = {n: loop.phase_margin_deg() for n, loop in loops.items()}
    low = min(bandwidth, key=bandwidth.get)
    high = max(bandwidth, key=bandwidth.get)
    worst = min(margin, key=margin.get)
    return LoopExtremes(bandwidth[low], low, bandwidth[high], high, margin[worst], worst)


# TRIM RULE

def trim_rule(n, count_low, count_high):
    """TRIM from 1024-cycle counts at VCTRL 0.20 and 0.40 V; 0 means invalid.

    The counts are of the output clock, N times the FB counts that the controller takes, so
    that the target count is n x 1024 and TRIM = 2560 n/d holds Icp x R x g at 0.15.
    """
    n, count_low, count_high = operator.index(n), operator.index(count_low), operator.index(count_high)
    d = count_high - count_low
    if d <= 0:
        return 0
    trim = (2 * TRIM_NUMERATOR * n + d) // (2 * d)
    return min(max(trim, 1), TRIM_MAX)


# BAND TABLE

@dataclass
class Bands:
    vctrl: np.ndarray
    frequency: np.ndarray

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 2:
            raise ModelError("vctrl must be a 1-D array of two points or more")
        if not np.all(np.isfinite(self.vctrl)) or np.any(np.diff(self.vctrl) <= 0):
            raise ModelError("vctrl must be finite and rise strictly")
        if self.frequency.shape != (BAND_COUNT, self.vctrl.size):
            raise ModelError(f"frequency must be {BAND_COUNT} x {self.vctrl.size}, "
                             f"not {self.frequency.shape}")
        measured = np.isfinite(self.frequency)
        if np.any(np.isinf(self.frequency)) or np.any(self.frequency[measured] <= 0):
            raise ModelError("a measured frequency is infinite, zero or negative")
        if not measured.any():
            raise ModelError("no band has a measured point")
        self._curves = [self._curve(band, measured) for band in range(BAND_COUNT)]

    def _curve(self, band, measured):
        """(vctrl points, frequencies, interior breakpoints, offsets, slopes) of one band."""
        own = measured[band]
        if own.sum() >= 2:
            points = self.vctrl[own], self.frequency[band, own]
        else:
            # fewer than two own points: every column without one is filled from the
            # nearest measured bands, in log(frequency) against log(10 + band)
            columns, values = [], []
            for column in range(self.vctrl.size):
                if own[column]:
                    value = self.frequency[band, column]
                else:
                    value = self._fill(band, column, measured[:, column])
                if value is not None:
                    columns.append(self.vctrl[column])
                    values.append(value)
            if len(columns) < 2:
                raise ModelError(f"band {band} cannot be filled from its neighbours")
            points = np.array(columns), np.array(values)
        v, f = points
        slopes = np.diff(f) / np.diff(v)
        offsets = f[:-1] - slopes * v[:-1]
        return v, f, [float(x) for x in v[1:-1]], [float(x) for x in offsets], [float(x) for x in slopes]

    def _fill(self, band, column, measured):
        others = [b for b in range(BAND_COUNT) if measured[b] and b != band]
        if not others:
            return None
        below = [b for b in others if b < band]
        above = [b for b in others if b > band]
        if below and above:
            pair = below[-1], above[0]
        elif len(others) >= 2:
            pair = (below[-2], below[-1]) if below else (above[0], above[1])
        else:
            return float(self.frequency[others[0], column]) * (10 + band) / (10 + others[0])
        x = [math.log(10 + b) for b in pair]
        y = [math.log(self.frequency[b, column]) for b in pair]
        return math.exp(y[0] + (math.log(10 + band) - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))

    def _band(self, band):
        band = operator.index(band)
        if not 0 <= band < BAND_COUNT:
            raise ModelError(f"band {band} outside 0 to {BAND_COUNT - 1}")
        return self._curves[band]

    def segment(self, band, vctrl):
        """(offset, slope) of the straight piece that holds vctrl, frequency = offset + slope x vctrl."""
        _, _, breaks, offsets, slopes = self._band(band)
        index = bisect.bisect_right(breaks, vctrl)
        return offsets[index], slopes[index]

    def frequency_at(self, band, vctrl):
        """Output frequency (Hz), piecewise linear through the band's points, extrapolated beyond."""
        scalar = np.ndim(vctrl) == 0
        v = np.atleast_1d(np.asarray(vctrl, dtype=float))
        if not np.all(np.isfinite(v)):
            raise ModelError("vctrl must be finite")
        _, _, breaks, offsets, slopes = self._band(band)
        index = np.searchsorted(np.array(breaks), v, side="right")
        f = np.array(offsets)[index] + np.array(slopes)[index] * v
        return float(f[0]) if scalar else f

    def slope_at(self, band, vctrl):
        return self.segment(band, float(vctrl))[1]

    def gain(self, band):
        """Relative gain g (1/V) from the window ends about the preset."""
        high, low, middle = (self.frequency_at(band, v) for v in (VCTRL_HIGH, VCTRL_LOW, VCTRL_PRESET))
        return (high - low) / (VCTRL_HIGH - VCTRL_LOW) / middle

    def vctrl_at(self, band, frequency):
        """VCTRL at which the band gives frequency, on the first piece that reaches it."""
        v, _, _, offsets, slopes = self._band(band)
        edges = [-math.inf] + list(v[1:-1]) + [math.inf]
        for index, (offset, slope) in enumerate(zip(offsets, slopes)):
            if slope > 0:
                x = (frequency - offset) / slope
                if edges[index] <= x <= edges[index + 1]:
                    return x
        raise ModelError(f"band {band} never gives {frequency:.6g} Hz")


# CYCLE-STEP MODE

class CycleResult(NamedTuple):
    time: float
    fb_edges: tuple
    ldw: bool
    phase_error_s: float
    vctrl: float


def _grow(rate, time):
    return time if rate == 0.0 else math.expm1(rate * time) / rate


class CycleModel:
    """One reference period per step() of the loop with a tri-state PFD, the filter and the ring.

    The pump charge of each comparison goes onto C2 as an impulse at the later edge of the pair,
    and the filter (series R-C1 beside C2, with the preset when it is on) is integrated exactly.
    The ring's phase is the analytic integral of the band's straight piece at the interval's mean
    VCTRL, times the bias settling factor. FB divides that phase by N, and a new N is taken at
    the next FB edge, as the divider does at its terminal count.
    """

    def __init__(self, bands, icp_per_trim, filter, n=12, band=16, trim=21, vctrl=0.30, vz=0.30,
                 static_offset_s=0.0, ldw_window_s=(-55e-12, 55e-12), ring_start_s=0.0,
                 settle_tau_s=0.0, settle_error=0.0, f_ref=F_REF, preset_ohm=PRESET_OHM):
        if not isinstance(bands, Bands):
            raise ModelError("bands must be a Bands table")
        currents = [float(i) for i in icp_per_trim]
        if len(currents) != BAND_COUNT or not all(math.isfinite(i) and i >= 0 for i in currents):
            raise ModelError(f"icp_per_trim must hold {BAND_COUNT} finite currents of at least 0 A")
        if filter.c2 <= 0:
            raise ModelError("the cycle-step mode needs C2 above zero")
        low, high = (float(x) for x in ldw_window_s)
        if not (low < high) or not all(math.isfinite(x) for x in (low, high, vctrl, vz, static_offset_s,
                                                                 ring_start_s, settle_error)):
            raise ModelError("garbled window, voltage, offset or start input")
        if settle_tau_s < 0 or (settle_error and not settle_tau_s > 0):
            raise ModelError("settle_tau_s must be above zero when settle_error is set")
        self.bands = bands
        self.icp_per_trim = currents
        self.filter = filter
        self.f_ref = _positive(f_ref, "f_ref")
        self.period = 1 / self.f_ref
        self.preset_ohm = _positive(preset_ohm, "preset_ohm")
        self.static_offset_s = float(static_offset_s)
        self.ldw_window_s = (low, high)
        self.ring_start_s = float(ring_start_s)
        self.settle_tau_s = float(settle_tau_s)
        self.settle_error = float(settle_error)
        self.settle_start_s = 0.0

        # controller inputs
        self.n = n
        self.band = band
        self.trim = trim
        self.pfd_en = False
        self.pre_en = False
        self.pre_vctrl = VCTRL_PRESET
        self.ref_running = True
        self.ring_running = True

        # state
        self.vctrl = float(vctrl)
        self.vz = float(vz)
        self.ldw = False
        self.cycles = 0
        self._phase = 0.0                # ring cycles since the last FB edge
        self._modulus = operator.index(n)
        self._ring_started = self.ring_start_s <= 0
        self._pending = 0                # +1 UP waiting for FB, -1 DN waiting for REF
        self._pending_since = 0.0
        self._modes = {}

    @property
    def time(self):
        return self.cycles * self.period

    # FILTER

    def _mode(self):
        key = (self.pre_en, self.pre_vctrl if self.pre_en else None)
        mode = self._modes.get(key)
        if mode is None:
            mode = self._modes[key] = self._decompose(*key)
        return mode

    def _decompose(self, preset, target):
        """Steady state, rates, eigenvectors V and their inverse W of the two-state filter."""
        r, c1, c2 = self.filter.r, self.filter.c1, self.filter.c2
        total = c1 + c2
        if not preset:
            # charge mode (rate 0) and the R-C1-C2 difference mode
            tau = r * c1 * c2 / total
            return (0.0, 0.0, 0.0, -1 / tau,
                    1.0, c1 / total, 1.0, -c2 / total,
                    c2 / total, c1 / total, 1.0, -1.0)
        target = float(target)
        if not 0 <= target <= VCTRL_RAIL:
            raise ModelError(f"preset voltage {target} outside the rail")
        g = 1 / self.preset_ohm
        a = np.array([[-(g + 1 / r) / c2, 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
        rates, vectors = np.linalg.eig(a)
        inverse = np.linalg.inv(vectors)
        return (target, target, float(rates[0].real), float(rates[1].real),
                *(float(x.real) for x in vectors.ravel()), *(float(x.real) for x in inverse.ravel()))

    def _modal(self, mode):
        steady_v, steady_z, _, _, _, _, _, _, w00, w01, w10, w11 = mode
        dv, dz = self.vctrl - steady_v, self.vz - steady_z
        return w00 * dv + w01 * dz, w10 * dv + w11 * dz

    def _advance(self, mode, duration):
        steady_v, steady_z, rate1, rate2, v00, v01, v10, v11 = mode[:8]
        m1, m2 = self._modal(mode)
        e1, e2 = math.exp(rate1 * duration), math.exp(rate2 * duration)
        self.vctrl = steady_v + v00 * m1 * e1 + v01 * m2 * e2
        self.vz = steady_z + v10 * m1 * e1 + v11 * m2 * e2

    def _charge(self, charge):
        self.vctrl = min(max(self.vctrl + charge / self.filter.c2, 0.0), VCTRL_RAIL)

    # RING

    def _frequency_terms(self, mode, start, duration):
        """[(weight, rate)] with ring frequency = sum of weight x exp(rate x s) over the interval."""
        steady_v, _, rate1, rate2, v00, v01 = mode[:6]
        m1, m2 = self._modal(mode)
        c1, c2 = v00 * m1, v01 * m2
        mean = steady_v + (c1 * _grow(rate1, duration) + c2 * _grow(rate2, duration)) / duration
        offset, slope = self.bands.segment(self.band, mean)
        terms = [(offset + slope * steady_v, 0.0), (slope * c1, rate1), (slope * c2, rate2)]
        if self.settle_error:
            k = self.settle_error * math.exp(-(start - self.settle_start_s) / self.settle_tau_s)
            decay = -1 / self.settle_tau_s
            terms += [(k * weight, rate + decay) for weight, rate in terms]
        return terms

    @staticmethod
    def _ring_phase(terms, s):
        return sum(weight * _grow(rate, s) for weight, rate in terms)

    @staticmethod
    def _ring_frequency(terms, s):
        return sum(weight * math.exp(rate * s) for weight, rate in terms)

    def _edge_after(self, terms, target, duration):
        """Time into the interval at which the ring phase reaches target (Newton, kept bracketed)."""
        low, high = 0.0, duration
        frequency = self._ring_frequency(terms, 0.0)
        s = target / frequency if frequency > 0 else 0.5 * duration
        s = min(max(s, low), high)
        for _ in range(60):
            error = self._ring_phase(terms, s) - target
            if error == 0:
                break
            if error > 0:
                high = s
            else:
                low = s
            frequency = self._ring_frequency(terms, s)
            following = s - error / frequency if frequency > 0 else -1.0
            if not low <= following <= high:
                following = 0.5 * (low + high)
            done = abs(following - s) < 1e-19 or high - low < 1e-19
            s = following
            if done:
                break
        return s

    # PFD

    def _pump_current(self):
        return self.icp_per_trim[operator.index(self.trim)]

    def _compare(self, error, time):
        error = max(-self.period, min(self.period, error))
        self._charge(self._pump_current() * (error + self.static_offset_s))
        self.ldw = self.ldw_window_s[0] <= error <= self.ldw_window_s[1]
        return error

    def _continue(self, sign, time):
        # the earlier edge's pulse is still on when its own kind comes again: take the charge
        # so far, clipped to one period, and go on from this edge
        self._charge(sign * self._pump_current() * min(time - self._pending_since, self.period))
        self._pending_since = time

    def _ref_edge(self, time):
        if self._pending == -1:
            self._pending = 0
            return self._compare(self._pending_since - time, time)
        if self._pending == 1:
            self._continue(1, time)
        else:
            self._pending, self._pending_since = 1, time
        return None

    def _fb_edge(self, time):
        if self._pending == 1:
            self._pending = 0
            return self._compare(time - self._pending_since, time)
        if self._pending == -1:
            self._continue(-1, time)
        else:
            self._pending, self._pending_since = -1, time
        return None

    def place_fb_edge(self, offset_s):
        """Set the divider's phase so that FB rises offset_s after the present REF edge.

        A negative offset means that FB rose before it, so the PFD (if enabled) holds DN.
        """
        offset_s = float(offset_s)
        if not math.isfinite(offset_s) or abs(offset_s) >= self.period:
            raise ModelError("offset must lie within one reference period")
        frequency = self.bands.frequency_at(self.band, self.vctrl)
        self._ring_started = True
        self._modulus = operator.index(self.n)
        self._pending = 0
        if offset_s >= 0:
            self._phase = self._modulus - frequency * offset_s
        else:
            self._phase = -frequency * offset_s
            if self.pfd_en:
                self._pending, self._pending_since = -1, self.time + offset_s
        if not 0 <= self._phase <= self._modulus:
            raise ModelError("offset out of reach at this frequency and N")

    # STEP

    def step(self):
        """Advance one reference period from the REF edge at self.time."""
        start = self.time
        end = (self.cycles + 1) * self.period
        mode = self._mode()
        error = None

        if self._pending and not self.pfd_en:
            self._charge(self._pending * self._pump_current() * min(start - self._pending_since, self.period))
            self._pending = 0
        if self.ref_running and self.pfd_en:
            error = self._ref_edge(start)

        edges = []
        now = start
        while now < end:
            if not self.ring_running:
                self._advance(mode, end - now)
                break
            if not self._ring_started:
                if self.ring_start_s >= end:
                    self._advance(mode, end - now)
                    break
                if self.ring_start_s > now:
                    self._advance(mode, self.ring_start_s - now)
                    now = self.ring_start_s
                self._ring_started = True
                self._phase = 0.0

            duration = end - now
            terms = self._frequency_terms(mode, now, duration)
            target = self._modulus - self._phase
            gained = self._ring_phase(terms, duration)
            if gained < target:
                self._advance(mode, duration)
                self._phase += max(gained, 0.0)
                break

            s = self._edge_after(terms, target, duration)
            self._advance(mode, s)
            now += s
            edges.append(now)
            self._phase = 0.0
            self._modulus = operator.index(self.n)
            if self.pfd_en:
                compared = self._fb_edge(now)
                if compared is not None:
                    error = compared

        self.cycles += 1
        return CycleResult(start, tuple(edges), self.ldw, math.nan if error is None else error, self.vctrl)


# CONTROLLER RULES

def search_band(count_at, target=SEARCH_CYCLES):
    """Binary search of the highest band counting at most target, then the neighbour, nearer kept.

    count_at(band) gives one FB count. The sixth count goes to whichever of band and band + 1 the
    fifth did not count, so every search takes six counts. The search fails only at the ends, when
    band 31 counts below the target or band 0 above it by more than END_TOLERANCE of the target.
    Returns (band, valid, counts).
    """
    counts = []
    band = 0
    accepted = False
    for bit in (16, 8, 4, 2, 1):
        trial = band | bit
        count = count_at(trial)
        counts.append((trial, count))
        accepted = count <= target
        if accepted:
            band = trial
    slack = target * END_TOLERANCE
    low_count = counts[-1][1] if accepted else None
    high_count = None if accepted else counts[-1][1]
    if accepted and band == BAND_COUNT - 1:
        low_count = count_at(band)
        counts.append((band, low_count))
        return band, low_count >= target - slack, counts
    if accepted:
        high_count = count_at(band + 1)
        counts.append((band + 1, high_count))
    else:
        low_count = count_at(band)
        counts.append((band, low_count))
    valid = not (band == 0 and not accepted and low_count > target + slack)
    if abs(high_count - target) < abs(low_count - target):
        band += 1
    return band, valid, counts


def _count(model, cycles):
    return sum(len(model.step().fb_edges) for _ in range(cycles))


def _run_search(model):
    def count_at(band):
        model.band = band
        for _ in range(SETTLE_CYCLES):
            model.step()
        return _count(model, SEARCH_CYCLES)
    model.pre_en, model.pre_vctrl, model.pfd_en = True, VCTRL_PRESET, False
    band, valid, counts = search_band(count_at)
    model.band = band
    return band, valid, counts


def _nominal(icp_per_trim, filter):
    if icp_per_trim is None:
        icp_per_trim = [trim * ICP_UNIT for trim in range(BAND_COUNT)]
    return icp_per_trim, filter if filter is not None else Filter()


def calibrate(bands, icp_per_trim=None, filter=None, n_values=N_VALUES, **corner_kwargs):
    """{n: (band, trim, valid)} by the controller's rule: search, neighbour, two gain counts, trim_rule."""
    icp_per_trim, filter = _nominal(icp_per_trim, filter)
    model = CycleModel(bands, icp_per_trim, filter, n=n_values[0], vctrl=VCTRL_PRESET, vz=VCTRL_PRESET,
                       **corner_kwargs)
    table = {}
    for n in n_values:
        model.n = n
        band, valid, _ = _run_search(model)
        gain_counts = []
        for level in (VCTRL_LOW, VCTRL_HIGH):
            model.pre_vctrl = level
            for _ in range(SETTLE_CYCLES):
                model.step()
            gain_counts.append(_count(model, GAIN_CYCLES))
        trim = trim_rule(n, n * gain_counts[0], n * gain_counts[1])
        table[n] = (band, trim, valid and trim > 0)
    return table


@dataclass
class RelockResult:
    time_s: float                    # write of N to LOCK, inf when LOCK never came
    band: int
    trim: int
    valid: bool
    vctrl: float                     # at LOCK
    counts: list


def relock(bands, icp_per_trim, filter, trim_table, n_from=6, n_to=12, vctrl_from=None,
           acquire_cycles=16384, **corner_kwargs):
    """Relock from lock at n_from to n_to by the controller's sequence, in the cycle-step mode."""
    band_from, trim_from, valid_from = trim_table[n_from]
    _, trim_to, valid_to = trim_table[n_to]
    if not (valid_from and valid_to):
        return RelockResult(math.inf, band_from, trim_to, False, math.nan, [])
    model = CycleModel(bands, icp_per_trim, filter, n=n_from, band=band_from, trim=trim_from,
                       **corner_kwargs)
    lock_v = bands.vctrl_at(band_from, n_from * model.f_ref) if vctrl_from is None else vctrl_from
    model.vctrl = model.vz = float(lock_v)
    model.pfd_en = True
    model.place_fb_edge(-model.static_offset_s)
    for _ in range(LOCK_CYCLES):
        model.step()

    # write of N, CLK_EN falls, guard
    written = model.time
    for _ in range(GUARD_CYCLES):
        model.step()

    model.n = n_to
    band, valid, counts = _run_search(model)
    if not valid:
        return RelockResult(math.inf, band, trim_to, False, math.nan, counts)

    # acquire and count LDW
    model.trim = trim_to
    model.pre_en, model.pfd_en = False, True
    run = 0
    for _ in range(acquire_cycles):
        run = run + 1 if model.step().ldw else 0
        if run == LOCK_CYCLES:
            return RelockResult(model.time - written, band, trim_to, True, model.vctrl, counts)
    return RelockResult(math.inf, band, trim_to, True, model.vctrl, counts)


def relock_time(bands, icp_per_trim, filter, trim_table, n_from=6, n_to=12, **corner_kwargs):
    """Seconds from the write of N to LOCK; inf when the search or the lock fails."""
    return relock(bands, icp_per_trim, filter, trim_table, n_from, n_to, **corner_kwargs).time_s


# NOISE AND JITTER

def integrate_jitter(f, phase_psd, f_carrier, f_low=10e3, f_high=125e6):
    """RMS jitter (s) of a single-sided output phase PSD (rad^2/Hz) over f_low to f_high.

    The result is an estimate from simulated sensitivities and device noise (ESTIMATE_NOTE).
    Each interval is integrated exactly as a straight line in log-log.
    """
    f, psd = _table(f, phase_psd, "phase PSD")
    f_carrier = _positive(f_carrier, "carrier frequency")
    f_low, f_high = _positive(f_low, "f_low"), _positive(f_high, "f_high")
    if not f_low < f_high:
        raise ModelError("f_low must lie below f_high")
    inner = f[(f > f_low) & (f < f_high)]
    grid = np.concatenate(([f_low], inner, [f_high]))
    density = _loglog(grid, f, psd, "phase PSD")
    f0, f1, y0, y1 = grid[:-1], grid[1:], density[:-1], density[1:]
    trapezoid = 0.5 * (y0 + y1) * (f1 - f0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(y1 / y0) / np.log(f1 / f0)
        power = np.where(np.abs(slope + 1) > 1e-9,
                         y0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1),
                         y0 * f0 * np.log(f1 / f0))
    area = np.where((y0 > 0) & (y1 > 0), power, trapezoid)
    return math.sqrt(area.sum()) / (2 * math.pi * f_carrier)


def _current_to_phase(loop, f):
    """Output phase (rad) per ampere into VCTRL, closed loop."""
    g = loop.open_loop(f)
    return loop.filter.impedance(f) * 2 * math.pi * loop.kvco / (2j * math.pi * f) / (1 + g)


def output_phase_noise(loop, sources, f, temperature_c=25.0):
    """{name: output phase PSD (rad^2/Hz)} of each source, of the filter resistor, and their total.

    The result is an estimate from simulated sensitivities and device noise (ESTIMATE_NOTE).
    Kinds: "vco" output phase PSD, "current" A^2/Hz into VCTRL, "input" s^2/Hz at the PFD,
    "output" s^2/Hz after the loop. The filter resistor's 4kTR is added as "filter_resistor".
    """
    f = _frequencies(f)
    if not sources:
        raise ModelError("no noise source given")
    g = loop.open_loop(f)
    h = g / (1 + g)
    to_phase = 2 * math.pi * loop.f_out
    current_gain = np.abs(_current_to_phase(loop, f)) ** 2
    result = {}
    for name, source in sources.items():
        if name in ("filter_resistor", "total"):
            raise ModelError(f"source name {name} is taken by the model")
        try:
            kind, f_source, psd = source
        except (TypeError, ValueError):
            raise ModelError(f"source {name} must be (kind, f_array, psd_array)") from None
        density = _loglog(f, *_table(f_source, psd, f"source {name}"), f"source {name}")
        if kind == "vco":
            result[name] = density / np.abs(1 + g) ** 2
        elif kind == "current":
            result[name] = density * current_gain
        elif kind == "input":
            result[name] = density * np.abs(h) ** 2 * to_phase ** 2
        elif kind == "output":
            result[name] = density * to_phase ** 2
        else:
            raise ModelError(f"source {name} has unknown kind {kind!r}")

    # resistor noise in series with C1, seen as a current into VCTRL
    kt = BOLTZMANN * (temperature_c + 273.15)
    r, c1 = loop.filter.r, loop.filter.c1
    omega_c1 = 2 * math.pi * f * c1
    resistor_current = 4 * kt * r * omega_c1 ** 2 / (1 + (omega_c1 * r) ** 2)
    result["filter_resistor"] = resistor_current * current_gain
    result["total"] = sum(result.values())
    return result


class WorstJitter(tuple):
    """(worst_pp_s, worst_f) with the way paths were added and each path's share at worst_f."""

    def __new__(cls, worst_pp_s, worst_f, combination, by_path, pp_s, frequencies):
        result = super().__new__(cls, (worst_pp_s, worst_f))
        result.combination = combination
        result.by_path = by_path
        result.pp_s = pp_s
        result.frequencies = frequencies
        return result


PATH_KINDS = {"ring": "ring", "current": "current", "pump": "current", "input": "ref",
              "ref": "ref", "divider": "divider", "output": "output"}


def detector_offset_per_volt(up_width_s_per_v, dn_width_s_per_v, i_up, i_dn):
    """Static offset (FB - REF, s) per volt of VDD_CP from the change of the lock pulses.

    A change of the UP and DN widths puts i_up dw_up - i_dn dw_dn of charge on VCTRL at every
    comparison, and the loop takes that charge back at the mean pump current, so a wider UP pulse
    settles FB earlier.
    """
    widths = [float(up_width_s_per_v), float(dn_width_s_per_v)]
    if not all(math.isfinite(width) for width in widths):
        raise ModelError("the pulse widths per volt must be finite")
    i_up, i_dn = _positive(i_up, "UP current"), _positive(i_dn, "DN current")
    return -(i_up * widths[0] - i_dn * widths[1]) / ((i_up + i_dn) / 2)


def detector_path(f, vddcp_per_vdd, offset_s_per_v):
    """Supply path ("input", f, s per V of VDD) through the detector's timing on VDD_CP.

    vddcp_per_vdd is REG1's complex transfer from VDD to VDD_CP. The static offset follows
    VDD_CP by offset_s_per_v, and a later offset moves the output as a later REF edge does.
    """
    f, vddcp_per_vdd = _table(f, vddcp_per_vdd, "VDD_CP transfer", allow_complex=True)
    offset_s_per_v = float(offset_s_per_v)
    if not math.isfinite(offset_s_per_v):
        raise ModelError("the detector's offset per volt must be finite")
    return "input", f, offset_s_per_v * vddcp_per_vdd.astype(complex)


def supply_edges(loop, paths, frequencies):
    """{name: (edge, phasor)} of each supply path: the output edge displacement (s, later
    positive) per volt of VDD at each frequency, and whether the path's transfer is complex, so
    that the edge is a phasor, or a magnitude alone.

    paths: {name: (kind, f_array, transfer_array)} per volt of VDD. "input" and "ref" delay REF,
    so the output follows by H; "divider" delays FB, so the output moves by -H.
    """
    f = _frequencies(frequencies, "frequencies")
    if not paths:
        raise ModelError("no supply path given")
    g = loop.open_loop(f)
    h = g / (1 + g)
    to_time = 1 / (2 * math.pi * loop.f_out)
    edges = {}
    for name, path in paths.items():
        try:
            kind, f_path, transfer = path
        except (TypeError, ValueError):
            raise ModelError(f"path {name} must be (kind, f_array, transfer_array)") from None
        if kind not in PATH_KINDS:
            raise ModelError(f"path {name} has unknown kind {kind!r}")
        f_path, transfer = _table(f_path, transfer, f"path {name}", allow_complex=True)
        value = _transfer(f, f_path, transfer, f"path {name}")
        kind = PATH_KINDS[kind]
        if kind == "ring":
            edge = -value / (1j * f) / (1 + g) * to_time
        elif kind == "current":
            edge = -value * _current_to_phase(loop, f) * to_time
        elif kind == "ref":
            edge = value * h
        elif kind == "divider":
            edge = -value * h
        else:
            edge = value * (1 + 0j)
        edges[name] = (edge, np.iscomplexobj(transfer))
    return edges


def deterministic_jitter_pp(loop, paths, amplitude_pp=10e-3, frequencies=None):
    """Worst peak-to-peak output jitter (s) for a supply sine of amplitude_pp, and its frequency.

    paths: {name: (kind, f_array, transfer_array)} per volt of VDD, as supply_edges takes them.
    Complex transfers add as phasors, real ones (magnitude only) add by magnitude on top.
    """
    if frequencies is None:
        frequencies = np.logspace(5, math.log10(200e6), 241)
    f = _frequencies(frequencies, "frequencies")
    amplitude_pp = _positive(amplitude_pp, "amplitude")
    if not paths:
        raise ModelError("no supply path given")
    phasors, magnitudes, shares = np.zeros(f.size, complex), np.zeros(f.size), {}
    for name, (edge, phasor) in supply_edges(loop, paths, f).items():
        shares[name] = np.abs(edge) * amplitude_pp
        if phasor:
            phasors += edge
        else:
            magnitudes += np.abs(edge)
    pp = (np.abs(phasors) + magnitudes) * amplitude_pp
    worst = int(np.argmax(pp))
    kinds = {np.iscomplexobj(np.asarray(path[2])) for path in paths.values()}
    combination = {frozenset([True]): "phasors", frozenset([False]): "magnitudes",
                   frozenset([True, False]): "phasors, then magnitudes"}[frozenset(kinds)]
    by_path = {name: float(share[worst]) for name, share in shares.items()}
    return WorstJitter(float(pp[worst]), float(f[worst]), combination, by_path, pp, f)


# REFERENCE SPUR FROM A STATIC OFFSET

def offset_spur_dbc(i_up, i_dn, static_offset_s, kvco, filter, f_ref=F_REF):
    """Reference spur (dBc) of a loop locked at a static phase offset, from narrow pump pulses.

    In lock the loop sits at the static offset t_s (FB - REF), where detector and pump put no net
    charge on VCTRL over a period. One source runs alone for |t_s| before the other joins it, UP
    when t_s > 0 and DN when t_s < 0, and the overlap that follows returns its charge:

        Q = i_up t_s      (t_s >= 0)
        Q = i_dn |t_s|    (t_s < 0)

    Q is taken as one narrow pulse a period with its return spread over the period. A train of
    narrow pulses has i(t) = Q f_ref [1 + 2 sum_k cos(2 pi k f_ref t)], so the first harmonic's
    amplitude is 2 Q f_ref and the ripple on VCTRL is

        v1 = 2 Q f_ref |Z(j 2 pi f_ref)|,    Z = (R + 1/(s C1)) || 1/(s C2).

    The ring's frequency then swings by Kvco v1, a phase modulation of index
    beta = Kvco v1 / f_ref, whose first sidebands stand at J1(beta)/J0(beta), about beta/2:

        spur = 20 log10(beta / 2) dBc.

    The real return is a second narrow pulse tau later, whose pair has a first harmonic of
    4 Q f_ref sin(pi f_ref tau). That stays below 2 Q f_ref while tau is under a sixth of a period,
    so the estimate is an upper bound for pulses of tens of picoseconds.
    """
    i_up = _positive(i_up, "UP current")
    i_dn = _positive(i_dn, "DN current")
    kvco = _positive(kvco, "Kvco")
    f_ref = _positive(f_ref, "f_ref")
    static_offset_s = float(static_offset_s)
    if not math.isfinite(static_offset_s) or abs(static_offset_s) * f_ref >= 0.5:
        raise ModelError(f"static offset {static_offset_s} s is not a fraction of half a period")
    charge = i_up * static_offset_s if static_offset_s >= 0 else -i_dn * static_offset_s
    if charge == 0:
        return -math.inf
    ripple = 2 * charge * f_ref * abs(filter.impedance([f_ref])[0])
    beta = kvco * ripple / f_ref
    return 20 * math.log10(beta / 2)
