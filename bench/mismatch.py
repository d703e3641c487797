#!/usr/bin/env python3
"""Mismatch bench: eight fixed seeds of threshold offsets on every transistor of the cells, each
judged for band overlap on the vco bench's circuit and for the reference spur that its pump and
detector give in lock."""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import model as model_bench  # noqa: E402
from dalrail import measure, model, ngspice  # noqa: E402
from loop import F_TARGET, RATIO, corner_filter, corner_from_environment  # noqa: E402

SEEDS = tuple(range(1, 9))
MIN_LENGTH = 20e-9  # length of the device that sigma_vt is given for
VCO_DECK = ROOT / "bench" / "vco.sp"
SOURCES = ("Vctl", "Vb0", "Vb1", "Vb2", "Vb3", "Vb4")
STAGES = tuple(f"v(xring.r{stage})" for stage in range(1, 6))

# BAND POINTS AND WINDOWS
WINDOW = (0.15, 0.45)  # the vco bench's sweep ends
LOW_PAIRS = 4  # overlaps of bands 0-1 to 3-4
LOCK_BELOW, LOCK_ABOVE = 2, 0  # at 0.45 V, the estimated lock band and two below, as the estimate runs up to two bands high
RELOCK_BELOW, RELOCK_ABOVE = 1, 1  # the same, at 0.15 V from the bands measured at 0.45 V
EXTRA_ROUNDS = 2
START = 0.9e-9  # the ring's start from its initial condition, as the vco bench's first band, and a jump over bands
EDGE = 50e-12
SETTLE = 0.25e-9  # after the edge of the next band; the period read then is within 0.02% of the settled one
WINDOW_PERIODS = 1.2  # one period from the first of the stages' ten crossings, with an estimate 4% high
START_GUESS = 0.92e9  # below band 0 at 0.15 V of every seed, for the start run's window only
START_CEILING = 1e-12
CEILING_MAX = 1.5e-12
NOTCH = 0.05e-12
PERIOD_STEPS = 400
HIGH_FACTOR = 1.13  # least ratio of any band at 0.45 V to 0.15 V in the vco bench


class BenchError(RuntimeError):
    """A seed's figure cannot be measured."""


# THRESHOLD DRAWS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
DEVICE_PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device_sigma(sigma_vt, nfin, nf, length):
    """One-sigma threshold offset of a device, scaled from the minimum device by its area."""
    if min(sigma_vt, nfin, nf, length) <= 0:
        raise BenchError(f"sigma_vt {sigma_vt}, nfin {nfin}, nf {nf} and l {length} must be positive")
    return sigma_vt / math.sqrt(nfin * nf * length / MIN_LENGTH)


def device_size(fields):
    """nfin, nf and l of a device instance from its name=value fields."""
    values = {}
    for field in fields:
        match = DEVICE_PARAMETER.match(field)
        if match:
            values[match.group(1).lower()] = match.group(2)
    if "delvtrand" in values:
        raise BenchError(f"device {fields[0]} already carries delvtrand")
    if "m" in values:
        raise BenchError(f"device {fields[0]} carries m=, which would share one draw")
    if "nfin" not in values or "l" not in values:
        raise BenchError(f"device {fields[0]} gives no nfin or no l")
    return spice_number(values["nfin"]), spice_number(values.get("nf", "1")), spice_number(values["l"])


def seeded_netlist(text, seed, sigma_vt):
    """The netlist with delvtrand on every device instance (lines starting with N), each its own
    draw from PCG64(seed) in the order of the file. Returns the text and the draws."""
    generator = np.random.Generator(np.random.PCG64(seed))
    lines = text.splitlines()
    draws = []
    for index, line in enumerate(lines):
        if not line.strip() or line.lstrip()[0] not in "Nn":
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise BenchError(f"device line {index + 1} continues on the next line")
        body, comment = (line.split(";", 1) + [None])[:2]
        fields = body.split()
        if len(fields) < 6:
            raise BenchError(f"device line {index + 1} has {len(fields)} fields: {line!r}")
        sigma = device_sigma(sigma_vt, *device_size(fields))
        offset = sigma * generator.standard_normal()
        draws.append(offset)
        lines[index] = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" ;{comment}" if comment is not None else "")
    if not draws:
        raise BenchError("the netlist holds no device line")
    return "\n".join(lines) + "\n", np.array(draws)


# BAND RUNS

def circuit_part(deck):
    """The vco deck's circuit without its title and control section, checked for the sources
    that the band runs rewrite."""
    lines = deck.splitlines()
    controls = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise BenchError(f"the vco deck holds {len(controls)} control sections, not one")
    body = lines[1:controls[0]]
    for name in SOURCES:
        found = [line for line in body if line.split()[:1] == [name]]
        if len(found) != 1:
            raise BenchError(f"the vco deck holds {len(found)} lines of source {name}, not one")
    return body


def band_bits(band):
    if not 0 <= band < model.BAND_COUNT:
        raise BenchError(f"band {band} does not exist")
    return [(band >> place) & 1 for place in range(5)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def segment_plan(points, estimates, jumps=()):
    """Band edge, window start and window end of each (band, vctrl) point of one run. The first
    point waits START for the ring to start, a point in jumps the band edge and START, every other
    point the band edge and SETTLE, and each window lasts WINDOW_PERIODS periods of its estimate."""
    if len(points) != len(estimates) or not points:
        raise BenchError("a band run needs one estimate for each of its points")
    if len({vctrl for _, vctrl in points}) != 1:
        raise BenchError("a band run holds one control voltage")
    plan = []
    time = 0.0
    for index, (point, estimate) in enumerate(zip(points, estimates)):
        if not (math.isfinite(estimate) and estimate > 0):
            raise BenchError(f"no usable frequency estimate for band {point[0]}")
        band_bits(point[0])
        begin = time + (START if index == 0 else EDGE + (START if index in jumps else SETTLE))
        end = begin + WINDOW_PERIODS / estimate
        plan.append((point, time, begin, end))
        time = end
    return plan


def band_run_deck(body, header, netlist, title, plan, ceiling, data):
    """The vco deck's circuit with VCTRL held and the band lines stepped through the plan; the
    deck and its stop time. The operating point is taken at band 0, as in the vco bench, and the
    first band follows within one edge."""
    vctrl = plan[0][0][1]
    stop = plan[-1][3]
    # the deck's band sources drive their lines through a resistor, not an inverter, so a source
    # is high for a bit that is set
    levels = {bit: [(0.0, "0")] for bit in range(5)}
    for index, ((band, _), edge, _, _) in enumerate(plan):
        if index == 0 and band == 0:
            continue
        for bit, value in enumerate(band_bits(band)):
            if index:
                levels[bit].append((edge, levels[bit][-1][1]))
            levels[bit].append((edge + EDGE, "{vsup}" if value else "0"))
    sources = {"Vctl": f"Vctl vctl_set 0 {vctrl:.6g}"}
    sources.update({f"Vb{bit}": f"Vb{bit} b{bit}_src 0 {pwl(points + [(stop, points[-1][1])])}"
                    for bit, points in levels.items()})
    lines = [sources.get(line.split()[0], line) if line.split() else line for line in body]
    control = f""".control
set num_threads=1
tran 1p {stop:.12g} 0 {ceiling:.6g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} v(vdd_vco) {" ".join(STAGES)}
.endc
.end"""
    save = ".save " + " ".join(STAGES)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines + [save, control]) + "\n", stop


def node_period(time, wave, level, begin, end):
    """(start, period) of one node inside the window, from its first crossing of the level after
    begin, either way, to its next crossing the same way; None where the window holds no period."""
    crossings = sorted([(edge, 1) for edge in measure.crossings(time, wave, level)]
                       + [(edge, -1) for edge in measure.crossings(time, wave, level, rising=False)])
    inside = [(edge, way) for edge, way in crossings if begin <= edge <= end]
    if len(inside) < 3:
        return None
    (first, way), (_, middle), (last, again) = inside[:3]
    if middle == way or again != way:
        raise BenchError(f"the crossings between {begin * 1e9:.3f} and {end * 1e9:.3f} ns do not alternate")
    return first, last - first


def segment_period(time, waves, level, begin, end):
    """One period of the ring inside the window, at the stage node that crosses the level first.
    The five stages cross ten times a period, so a period ends soon after one has passed."""
    found = [result for wave in waves if (result := node_period(time, wave, level, begin, end))]
    if not found:
        raise BenchError(f"no stage completes a period between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    return min(found)[1]


def run_frequencies(table, plan):
    """{(band, vctrl): frequency} of every point of a band run, each from one period of the ring
    at half of VDD_VCO's starting value, the vco bench's level."""
    time = measure.column(table, "time")
    waves = [measure.column(table, name) for name in STAGES]
    level = measure.column(table, "v(vdd_vco)")[0] / 2
    result = {}
    for point, _, begin, end in plan:
        try:
            result[point] = 1 / segment_period(time, waves, level, begin, end)
        except BenchError as error:
            raise BenchError(f"band {point[0]} at {point[1]:.2f} V: {error}") from None
    return result


def ceiling_from_period(frequency):
    """The vco bench's step ceiling, 1/400 of band 0's period in 0.05 ps notches, held to at most
    1.5 ps, the finest ceiling that the band runs' settling and windows were sized with."""
    if not frequency > 0:
        raise BenchError(f"no step ceiling from a band-0 frequency of {frequency} Hz")
    ceiling = min(CEILING_MAX, NOTCH * math.floor(1 / (PERIOD_STEPS * frequency) / NOTCH + 1e-9))
    if ceiling <= 0:
        raise BenchError(f"band 0 at {frequency / 1e9:.3f} GHz leaves no step ceiling")
    return ceiling


def estimate(f_zero, band, vctrl):
    """Frequency for window lengths: band 0 at 0.15 V times ((10 + band) / 10)^0.85, as the vco
    bench estimates, and HIGH_FACTOR times that at 0.45 V."""
    return f_zero * ((10 + band) / 10) ** 0.85 * (HIGH_FACTOR if vctrl == WINDOW[1] else 1.0)


# OVERLAP AND LOCK POINT

def least_overlap(lows, highs, pairs=LOW_PAIRS):
    """Least overlap (%) of the band pairs 0-1 to (pairs - 1)-pairs and the lower band of that
    pair, from the band frequencies at 0.15 V (lows) and 0.45 V (highs)."""
    overlaps = []
    for band in range(pairs):
        for ends, needed, name in ((lows, band, "0.15"), (highs, band, "0.45"), (lows, band + 1, "0.15")):
            if needed not in ends:
                raise BenchError(f"band {needed} is not measured at {name} V")
            if not (math.isfinite(ends[needed]) and ends[needed] > 0):
                raise BenchError(f"band {needed} has no finite frequency at {name} V")
        low, high, upper = lows[band], highs[band], lows[band + 1]
        if high <= low or upper <= low:
            raise BenchError(f"band {band} does not rise with VCTRL or with the band code")
        overlaps.append(100 * (high - upper) / (high - low))
    worst = int(np.argmin(overlaps))
    return float(overlaps[worst]), worst


class MissingBand(BenchError):
    """The lock point needs a band that has not been measured at both ends."""

    def __init__(self, band):
        super().__init__(f"the lock point needs band {band} at both ends")
        self.band = band


def band_line(low, high, vctrl):
    """A band's frequency taken as straight between the two window ends."""
    return low + (vctrl - WINDOW[0]) / (WINDOW[1] - WINDOW[0]) * (high - low)


def rising(ends):
    bands = sorted(ends)
    return all(ends[later] > ends[earlier] for earlier, later in zip(bands, bands[1:]))


def lock_band(lows, highs):
    """The controller's search at the preset on the bands' straight lines: the highest band at or
    below the target, then the nearer of it and the next. On bands that rise with the code this
    is the binary search's result, and only the two bands around the target decide it."""
    if not (rising(lows) and rising(highs)):
        raise BenchError("the measured bands do not rise with the band code")
    bands = sorted(set(lows) & set(highs))
    if not bands:
        raise BenchError("no band is measured at both ends")
    middle = {band: band_line(lows[band], highs[band], model.VCTRL_PRESET) for band in bands}
    below = [band for band in bands if middle[band] <= F_TARGET]
    if not below:
        if bands[0] == 0:
            raise BenchError(f"every band is above {F_TARGET / 1e9:.1f} GHz at the preset")
        raise MissingBand(bands[0] - 1)
    band = below[-1]
    if band == model.BAND_COUNT - 1:
        if middle[band] < F_TARGET:
            raise BenchError(f"no band reaches {F_TARGET / 1e9:.1f} GHz")
        return band
    if band + 1 not in middle:
        raise MissingBand(band + 1)
    if abs(middle[band + 1] - F_TARGET) < abs(middle[band] - F_TARGET):
        band += 1
    return band


def lock_point(lows, highs):
    """Band, VCTRL at 3.0 GHz, Kvco (Hz/V) and TRIM by the controller's rule from its counts at
    0.20 and 0.40 V, all on the lock band's straight line."""
    band = lock_band(lows, highs)
    low, high = lows[band], highs[band]
    kvco = (high - low) / (WINDOW[1] - WINDOW[0])
    vctrl = WINDOW[0] + (F_TARGET - low) / kvco
    counts = [round(band_line(low, high, v) * model.GAIN_CYCLES / model.F_REF)
              for v in (model.VCTRL_LOW, model.VCTRL_HIGH)]
    trim = model.trim_rule(RATIO, *counts)
    if trim == 0:
        raise BenchError(f"band {band} gives no trim")
    return band, float(vctrl), float(kvco), trim


def around_target(middle, bands, below, above):
    """The bands from below under to above over the highest of bands whose middle(band) is at or
    below the target, or over the lowest where none is."""
    bands = sorted(bands)
    under = [band for band in bands if middle(band) <= F_TARGET]
    centre = under[-1] if under else bands[0]
    return [band for band in range(centre - below, centre + above + 1) if band in bands]


# PUMP AND DETECTOR

def pump_currents(corner, folder, trim, vctrl):
    """UP and DN currents (A) with each switch held on, VCTRL held at the lock point."""
    _, text, cpu = model_bench.run_deck(model_bench.pump_deck(corner, (trim,), vctrl), folder, "pump")
    figures = model_bench.read_figures(text, [f"up_{trim}", f"dn_{trim}"])
    up, down = figures[f"up_{trim}"], figures[f"dn_{trim}"]
    if min(up, down) <= 0:
        raise BenchError(f"pump currents UP {up:.4g} A and DN {down:.4g} A are not both positive")
    return up, down, cpu


# SEEDS

class Seed:
    """One seed's band runs, in its own folder on its own netlist."""

    def __init__(self, corner, folder, seed, body, netlist):
        self.corner, self.folder, self.seed = corner, folder, seed
        self.body, self.netlist = body, netlist
        self.lows, self.highs = {}, {}
        self.cpu = 0.0
        self.f_zero = None
        self.ceiling = None

    def run(self, name, points, estimates, ceiling, jumps=()):
        plan = segment_plan(points, estimates, jumps)
        title = f"band run {name}, mismatch seed {self.seed}"
        deck, stop = band_run_deck(self.body, self.corner["header"], self.netlist, title, plan, ceiling, f"{name}.txt")
        table, cpu = ngspice.run(deck, self.folder, name, data=f"{name}.txt", stop=stop)
        self.cpu += cpu
        for (band, vctrl), frequency in run_frequencies(table, plan).items():
            (self.lows if vctrl == WINDOW[0] else self.highs)[band] = frequency
        return table, plan

    def start(self):
        """Band 0 at 0.15 V at the vco bench's first step ceiling: its frequency and the ceiling
        of every later run."""
        table, plan = self.run("start", [(0, WINDOW[0])], [START_GUESS], START_CEILING)
        self.f_zero = self.lows[0]
        self.ceiling = ceiling_from_period(self.f_zero)

    def measure(self, name, vctrl, bands):
        """The bands in the order given at one end, a START wait wherever the code moves by more
        than one."""
        if len(set(bands)) != len(bands):
            raise BenchError(f"run {name} lists a band twice")
        jumps = [index for index in range(1, len(bands)) if abs(bands[index] - bands[index - 1]) != 1]
        points = [(band, vctrl) for band in bands]
        self.run(name, points, [estimate(self.f_zero, band, vctrl) for band in bands], self.ceiling, jumps)


def run_seed(corner, folder, seed, sigma_vt, vco_deck):
    folder = Path(folder) / f"seed{seed}"
    ngspice.write_spiceinit(folder)
    text, draws = seeded_netlist(Path(corner["netlist"]).read_text(), seed, sigma_vt)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    seeded = dict(corner, netlist=str(netlist))
    runs = Seed(corner, folder, seed, circuit_part(vco_deck), netlist)

    # BAND RUNS
    runs.start()
    guess = around_target(lambda band: estimate(runs.f_zero, band, WINDOW[0]) * (1 + HIGH_FACTOR) / 2,
                          range(LOW_PAIRS + 2, model.BAND_COUNT), LOCK_BELOW, LOCK_ABOVE)
    runs.measure("high", WINDOW[1], list(range(LOW_PAIRS)) + guess)
    ratio = runs.highs[0] / runs.lows[0]
    near = around_target(lambda band: runs.highs[band] * (1 + 1 / ratio) / 2, guess, RELOCK_BELOW, RELOCK_ABOVE)
    # A band reads a little low after a step up and high after a step down. The high run steps up
    # and the low run down from band 5, so that band 4 too follows a step down, and the net error
    # lowers the overlap rather than raising it.
    runs.measure("low", WINDOW[0], list(range(LOW_PAIRS + 1, 0, -1)) + near)

    # LOCK POINT
    for round_number in range(EXTRA_ROUNDS + 1):
        try:
            band, vctrl, kvco, trim = lock_point(runs.lows, runs.highs)
            break
        except MissingBand as missing:
            if round_number == EXTRA_ROUNDS:
                raise
            for name, end in (("high", WINDOW[1]), ("low", WINDOW[0])):
                runs.measure(f"{name}_{missing.band}", end, [missing.band])
    overlap, pair = least_overlap(runs.lows, runs.highs)
    cpu = runs.cpu

    # PUMP AND DETECTOR
    up, down, seconds = pump_currents(seeded, folder, trim, vctrl)
    cpu += seconds
    detector, seconds = model_bench.measure_detector(seeded, folder, trim, vctrl)
    cpu += seconds
    spur = model.offset_spur_dbc(up, down, detector["offset"], kvco, corner_filter(corner))

    print(f"# seed {seed}: {draws.size} draws, largest {1e3 * np.max(np.abs(draws)):.2f} mV; "
          f"least overlap {overlap:.2f}% (bands {pair} and {pair + 1}); f_low {runs.lows[0] / 1e9:.4f} GHz; "
          f"step ceiling {runs.ceiling * 1e12:.2f} ps; band {band} at {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
          f"TRIM {trim}; UP {up * 1e6:.3f} uA, DN {down * 1e6:.3f} uA "
          f"({200 * (up - down) / (up + down):+.2f}%); static offset {detector['offset'] * 1e12:+.2f} ps; "
          f"spur {spur:.2f} dBc; {cpu:.0f} CPU s", flush=True)
    return overlap, spur, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first SEEDS of the fixed seeds")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    corner = corner_from_environment()
    sigma = os.environ.get("SIGNOFF_SIGMA_VT", "")
    if not sigma:
        raise SystemExit("mismatch: SIGNOFF_SIGMA_VT is not set; run this bench through signoff")
    folder = Path(args.folder or corner["dir"])
    if not 1 <= args.seeds <= len(SEEDS):
        raise SystemExit(f"mismatch: --seeds must lie between 1 and {len(SEEDS)}")

    results = []
    try:
        for seed in SEEDS[:args.seeds]:
            results.append(run_seed(corner, folder, seed, float(sigma), VCO_DECK.read_text()))
    except (ngspice.SimulationError, model_bench.BenchError, BenchError, model.ModelError,
            measure.MeasurementError) as error:
        print(f"mismatch: seed {SEEDS[len(results)]}: {error}", file=sys.stderr)
        return 1

    overlaps, spurs, cpus = zip(*results)
    worst_overlap = int(np.argmin(overlaps))
    worst_spur = int(np.argmax(spurs))
    print(f"# least overlap at seed {SEEDS[worst_overlap]}, largest spur at seed {SEEDS[worst_spur]}")
    print(f"overlap_min_pct = {overlaps[worst_overlap]:.3f}")
    print(f"spur_dbc = {spurs[worst_spur]:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
