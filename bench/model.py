#!/usr/bin/env python3
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from dalrail import coldstart, measure, model, ngspice  # noqa: E402

F_REF = model.F_REF
GAIN_POINTS = (model.VCTRL_LOW, model.VCTRL_PRESET, model.VCTRL_HIGH)
FILTER_SWEEP = "dec 1 1e6 1e8"
FILTER_POINTS = 3
FILTER_TOLERANCE = 0.01
TRIM_CODES = (0, 1, 2, 4, 8, 12, 16, 21, 26, 31)
COARSE_BANDS = (0, 8, 16, 24, 31)
SWEEP_STEP = 3e-12  # 4 ps runs stop at random points with "timestep too small"
RESCUE_STEPS = (2e-12, 1.5e-12)
SHUNT_OHM = 1e12
# At ff and -40 C the coarse sweep's operating point fails without the shunt, and a 3 ps step stopped
# five of seven band decks, most of them after 95% of the run, so every sweep there begins with the
# first rescue.
RESCUED_CORNERS = ("ff",)
RAMP = 20e-12
SETTLE_PERIODS = 1.0  # after a step, and after the ring's start from its initial condition
WINDOW_PERIODS = 3.05  # three edges or more; the period wanders by +-0.2% from edge to edge at 3 ps
COARSE_WINDOW_PERIODS = 2.05
COARSE_GUESS = 0.85e9  # band 0 at 0.30 V, below every corner's, for window lengths only
GUESS_MARGIN = 0.95  # on an interpolated frequency, for window lengths only
DESIGN_GAIN = 0.6  # per volt, for the first search only
EXTRA_BANDS = 4  # measured beyond the first choice, where the rule moves on the measured table
DETECTOR_START = 1e-9
DETECTOR_ERRORS = (0.0, -20e-12)
RELOCK_FROM, RELOCK_TO = 6, 12
JITTER_N = 12
DJ_AMPLITUDE = 10e-3
DJ_FREQUENCIES = np.logspace(5, math.log10(200e6), 241)
RJ_BAND = (10e3, 125e6)
PRESET_START = 20e-9
PRESET_HOLD = 2e-6  # VZ within PRESET_WITHIN by about 1 us at ss and 125 C
PRESET_WITHIN = 5e-3
# The ring's start and the slow term of its drift at FS release, at each corner's own temperature,
# come from the coldstart bench's runs on the ring with its centre replica (coldstart note). FS
# falls there on REF edge 326 at tt, 391 at ss and 261 at ff, and each start is about the
# earliest at which a ring at full speed releases FS on that edge, since an earlier release
# leaves the drift less time to settle.
COLDSTART_RING_START = {"tt": 540e-9, "ss": 790e-9, "ff": 290e-9}
COLDSTART_RELEASE_ERROR = {"tt": -1.20e-3, "ss": -6.00e-3, "ff": 9.44e-3}


class BenchError(RuntimeError):
    """A figure of the model bench cannot be measured or computed."""


# READING ECHOED FIGURES

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Values of the named figures echoed as `name = number`, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"figure {name} appears twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


TRAN_LINE = re.compile(r"^(\.tran \S+ \S+ 0 )(\S+)$", re.M)
TRAP_LINE = ".option method=trap\n"


def rescues(deck):
    """(label, deck) with a 1 Tohm shunt on every node and each finer step, for a deck that
    ngspice gave up on. The shunt moves a band's frequency by about 1e-5."""
    match = TRAN_LINE.search(deck)
    if not match or TRAP_LINE not in deck:
        return []
    shunted = deck.replace(TRAP_LINE, f".option method=trap rshunt={SHUNT_OHM:g}\n")
    result = []
    for step in RESCUE_STEPS:
        step = min(step, float(match.group(2)))
        result.append((f"a {SHUNT_OHM:g} ohm shunt on every node and a {step * 1e12:g} ps step",
                       shunted.replace(match.group(0), f"{match.group(1)}{step:g}")))
    return result


def attempts(deck, rescued=False):
    """(label, deck) in the order they are tried: the deck and then its rescues, or the rescues
    alone where the deck is rescued from the start."""
    tried = [("", deck)] + rescues(deck)
    return tried[1:] if rescued and len(tried) > 1 else tried


def run_deck(deck, folder, name, data=None, stop=None, rescued=False):
    """Run a deck, and its rescues where ngspice gives up on a time step; the table, the log
    text and the CPU seconds of the last run."""
    tried = attempts(deck, rescued)
    for number, (label, text) in enumerate(tried):
        if number:
            print(f"# {name}: time step too small, run again with {label}", file=sys.stderr)
        try:
            table, cpu = ngspice.run(text, folder, name, data=data, stop=stop)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error) or number == len(tried) - 1:
                raise
        else:
            return table, Path(folder, f"{name}.log").read_text(), cpu


# FILTER

def filter_deck(corner):
    """Two copies of the filter cell, each driven at one port with the other held, so that the
    currents give its admittance matrix."""
    echoes = []
    for index in range(FILTER_POINTS):
        for name, expression in (("y11", "-i(vpa_ctrl)"), ("y21", "-i(vpa_z)"), ("y22", "-i(vpb_z)"),
                                 ("y12", "-i(vpb_ctrl)")):
            for part in ("real", "imag"):
                echoes.append(f"let value = {part}({expression}[{index}])\necho {name}_{part}_{index} = $&value")
        echoes.append(f"let value = real(frequency[{index}])\necho frequency_{index} = $&value")
    lines = "\n".join(echoes)
    return f"""filter admittance
.include {corner['header']}
.include {corner['netlist']}
Xfilter_a a_ctrl a_z 0 filter
Vpa_ctrl a_ctrl 0 dc {model.VCTRL_PRESET} ac 1
Vpa_z a_z 0 dc {model.VCTRL_PRESET} ac 0
Xfilter_b b_ctrl b_z 0 filter
Vpb_ctrl b_ctrl 0 dc {model.VCTRL_PRESET} ac 0
Vpb_z b_z 0 dc {model.VCTRL_PRESET} ac 1
.ac {FILTER_SWEEP}
.control
run
option numdgt=12
{lines}
.endc
.end
"""


def filter_from_admittance(frequencies, y11, y21, y12, y22, tolerance=FILTER_TOLERANCE):
    """R, C1 and C2 of the series R-C1 with C2 beside it, from its two-port admittance
    (port 1 VCTRL, port 2 VZ), checked to fit that shape within tolerance at every frequency."""
    values = []
    for f, a, b, c, d in zip(frequencies, y11, y21, y12, y22):
        omega = 2 * math.pi * f
        if b.real >= 0:
            raise BenchError(f"filter: no series resistance seen at {f:.3g} Hz (Y21 {b:.4g})")
        r = -1 / b.real
        c2 = a.imag / omega
        c1 = d.imag / omega
        checks = {"Y11 real": a.real * r, "Y22 real": d.real * r, "Y12 against Y21": c / b}
        for label, ratio in checks.items():
            if abs(ratio - 1) > tolerance:
                raise BenchError(f"filter: {label} is {ratio:.4f} of the series-RC shape at {f:.3g} Hz")
        if abs(b.imag) > tolerance * abs(b.real):
            raise BenchError(f"filter: the series branch is not a plain resistor at {f:.3g} Hz")
        values.append((r, c1, c2))
    if not values:
        raise BenchError("filter: no frequency point")
    values = np.array(values)
    spread = np.ptp(values, axis=0) / np.mean(values, axis=0)
    if np.any(spread > tolerance) or np.any(values <= 0):
        raise BenchError(f"filter: R, C1, C2 differ across frequency by {np.round(spread * 100, 2)} %")
    r, c1, c2 = np.mean(values, axis=0)
    return model.Filter(float(r), float(c1), float(c2))


def measure_filter(corner, folder):
    _, text, cpu = run_deck(filter_deck(corner), folder, "filter")
    names = [f"{y}_{part}_{index}" for index in range(FILTER_POINTS) for y in ("y11", "y21", "y22", "y12")
             for part in ("real", "imag")]
    names += [f"frequency_{index}" for index in range(FILTER_POINTS)]
    figures = read_figures(text, names)

    def column(name):
        return [complex(figures[f"{name}_real_{i}"], figures[f"{name}_imag_{i}"]) for i in range(FILTER_POINTS)]

    frequencies = [figures[f"frequency_{i}"] for i in range(FILTER_POINTS)]
    return filter_from_admittance(frequencies, column("y11"), column("y21"), column("y12"), column("y22")), cpu


# PUMP CURRENT AGAINST TRIM

def pump_deck(corner, codes, vctrl):
    """Bias, REG1 and the pump as the loop has them, VCTRL held, each switch in turn held on by
    an inverter on VDD_CP at every trim code; DC operating points only."""
    bits = "\n".join(f".param bit{i}={{floor(trim/{2 ** i})-2*floor(trim/{2 ** (i + 1)})}}" for i in range(5))
    trim_lines = "\n".join(f"Vt{i}_in t{i}_in 0 {{vdd*(1-bit{i})}}\nXdrive_t{i} vbench 0 t{i}_in t{i} logic_drive"
                           for i in range(5))
    sweep = []
    for code in codes:
        for switch, sign in (("up", 1), ("dn", -1)):
            sweep.append(f"""alterparam trim={code}
alterparam up_on={int(switch == 'up')}
alterparam dn_on={int(switch == 'dn')}
reset
op
let value = {sign}*i(vhold)
echo {switch}_{code} = $&value""")
    steps = "\n".join(sweep)
    return f"""pump current against trim
{loop.head(corner)}
.param vhold={vctrl} trim=0 up_on=0 dn_on=0
{bits}
{loop.CHARGE_PATH}
{loop.drivers({"en": 1, "fs": 0})}
{trim_lines}
Vup_in up_in 0 {{vdd*(1-up_on)}}
Vdn_in dn_in 0 {{vdd*(1-dn_on)}}
Xdrive_up vddcp 0 up_in up logic_drive
Xdrive_dn vddcp 0 dn_in dn logic_drive
.nodeset v(vref)=0.4 v(vddcp)=0.6
.option method=trap
.control
option numdgt=12
{steps}
.endc
.end
"""


def trim_table(codes, currents):
    """Pump current at every trim code, straight between the measured codes, with the unit of
    the law TRIM x unit (least-squares slope through zero) and the largest departure from it."""
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape or codes.ndim != 1 or not np.all(np.isfinite(currents)):
        raise BenchError("pump: garbled trim codes or currents")
    order = np.argsort(codes)
    codes, currents = codes[order].astype(int), currents[order]
    if codes[0] != 0 or codes[-1] != model.TRIM_MAX or np.any(np.diff(codes) <= 0):
        raise BenchError(f"pump: trim codes {list(codes)} must run from 0 to {model.TRIM_MAX} without repeats")
    if np.any(np.diff(currents) <= 0):
        raise BenchError("pump: the current does not rise with every trim code measured")
    table = np.interp(np.arange(model.TRIM_MAX + 1), codes, currents)
    table[0] = 0.0
    trims = codes[1:].astype(float)
    unit = float(np.dot(trims, currents[1:]) / np.dot(trims, trims))
    departure = float(np.max(np.abs(currents[1:] / (unit * trims) - 1)))
    return [float(current) for current in table], unit, departure


def measure_pump(corner, folder, vctrl=model.VCTRL_PRESET):
    _, text, cpu = run_deck(pump_deck(corner, TRIM_CODES, vctrl), folder, "pump")
    names = [f"{switch}_{code}" for code in TRIM_CODES for switch in ("up", "dn")]
    figures = read_figures(text, names)
    for name in names:
        code = int(name.split("_")[1])
        if code and figures[name] <= 0:
            raise BenchError(f"pump: {name} current is {figures[name]:.4g} A, not positive")
    currents = [(figures[f"up_{code}"] + figures[f"dn_{code}"]) / 2 for code in TRIM_CODES]
    mismatch = max(abs(figures[f"up_{code}"] / figures[f"dn_{code}"] - 1) for code in TRIM_CODES if code)
    table, unit, departure = trim_table(TRIM_CODES, currents)
    up, dn = switch_tables(figures)
    return {"table": table, "unit": unit, "departure": departure, "mismatch": mismatch, "up": up, "dn": dn,
            "measured": dict(zip(TRIM_CODES, currents))}, cpu


def switch_tables(figures, codes=TRIM_CODES):
    """UP and DN currents at every trim code, each straight between the measured codes."""
    missing = [f"{switch}_{code}" for switch in ("up", "dn") for code in codes if f"{switch}_{code}" not in figures]
    if missing:
        raise BenchError(f"pump: no current for {', '.join(missing)}")
    return tuple(trim_table(codes, [figures[f"{switch}_{code}"] for code in codes])[0] for switch in ("up", "dn"))


# PRESET OUTPUT RESISTANCE

def preset_deck(corner):
    """Bias, REG1 and the preset as the loop has them, driving the filter from the mid level to the
    low level and then to the high level, each held for PRESET_HOLD."""
    edge = corner["ref_edge_s"] / 0.8
    low, high = PRESET_START, PRESET_START + PRESET_HOLD
    stop = PRESET_START + 2 * PRESET_HOLD
    sel0 = pwl([(0, 0), (low, 0), (low + edge, "{vdd}"), (high, "{vdd}"), (high + edge, 0)])
    sel1 = pwl([(0, 0), (high, 0), (high + edge, "{vdd}")])
    deck = f"""preset driving the filter from one level to the next
{loop.head(corner)}
Xbias vdd 0 en fs vref ireg1 ireg2 icp ivco ipre bias
Xreg1 vdd 0 en vref ireg1 vddcp reg1
Nmp_reg2 ireg2 ireg2 vdd vdd pmos_lvt l=60n nfin=8
Nmp_cp icp icp vdd vdd pmos_lvt l=40n nfin=8
Nmp_vco ivco ivco vdd vdd pmos_lvt l=40n nfin=6
Xpreset vddcp 0 preen sel0 sel1 ipre vctrl preset
Xfilter vctrl vz 0 filter
Cw_vref vref 0 {{cwire*cap_scale}}
Cw_ireg1 ireg1 0 {{cwire*cap_scale}}
Cw_ireg2 ireg2 0 {{cwire*cap_scale}}
Cw_icp icp 0 {{cwire*cap_scale}}
Cw_ivco ivco 0 {{cwire*cap_scale}}
Cw_ipre ipre 0 {{cwire*cap_scale}}
Cw_vddcp vddcp 0 {{cwire*cap_scale}}
Cw_vctrl vctrl 0 {{cwire*cap_scale}}
Cw_vz vz 0 {{cwire*cap_scale}}
{loop.drivers({"en": 1, "fs": 0, "preen": 1})}
Vsel0_in sel0_source 0 {sel0}
Vsel1_in sel1_source 0 {sel1}
Rsel0 sel0_source sel0 {{ref_ohm}}
Rsel1 sel1_source sel1 {{ref_ohm}}
Cw_sel0 sel0 0 {{cwire*cap_scale}}
Cw_sel1 sel1 0 {{cwire*cap_scale}}
{loop.enable_start(corner, "")}
.nodeset v(vref)=0.4 v(vddcp)=0.6
{loop.preset_guess("xpreset.")}
.option method=trap
.save v(vctrl) v(vz)
.tran 5e-10 {stop:.12g} 0 2e-09
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata preset.txt v(vctrl) v(vz)
.endc
.end
"""
    return deck, stop, [(low, high), (high, stop)]


def divider_resistance(time, vctrl, vz, start, end, r_filter, within=PRESET_WITHIN):
    """Output resistance from one settling step of the preset into the filter. Once VZ stands
    within `within` of its end value the current in R is small, and VCTRL stands off its own end
    value by the divider of the output resistance against R."""
    time, vctrl, vz = (np.asarray(x, dtype=float) for x in (time, vctrl, vz))
    inside = np.flatnonzero((time > start) & (time < end))
    if inside.size < 10:
        raise BenchError(f"preset: {inside.size} points between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    vctrl_end, vz_end = vctrl[inside[-1]], vz[inside[-1]]
    away = inside[np.abs(vz[inside] - vz_end) > within]
    if away.size == 0:
        raise BenchError(f"preset: VZ did not move in the step from {start * 1e9:.1f} ns")
    late = away[-1] + 1
    if time[late] > start + 0.8 * (end - start):
        raise BenchError(f"preset: VZ still moves at {time[late] * 1e9:.1f} ns, late in the step to {end * 1e9:.1f} ns")
    ratio = (vctrl[late] - vctrl_end) / (vz[late] - vz_end)
    if not 0 < ratio < 1:
        raise BenchError(f"preset: VCTRL does not lie between VZ and its end value (share {ratio:.3g})")
    return float(r_filter * ratio / (1 - ratio)), float(vctrl_end)


def preset_resistance(table, steps, r_filter):
    """The largest output resistance over the steps, which the model takes at every level, with
    each step's resistance and end level."""
    results = [divider_resistance(table["time"], table["v(vctrl)"], table["v(vz)"], start, end, r_filter)
               for start, end in steps]
    return max(resistance for resistance, _ in results), results


def measure_preset(corner, folder, r_filter):
    deck, stop, steps = preset_deck(corner)
    table, _, cpu = run_deck(deck, folder, "preset", "preset.txt", stop)
    resistance, results = preset_resistance(table, steps, r_filter)
    return {"resistance": resistance, "steps": results}, cpu


# OSCILLATOR SWEEPS

def segment_plan(points, expected, periods=WINDOW_PERIODS):
    """Start, window start and end of each (band, vctrl) segment of one sweep. Each window opens
    once the ring has settled and lasts the given number of periods at the expected frequency."""
    plan = []
    start = 0.0
    for point in points:
        settle = SETTLE_PERIODS / expected[point]
        window = periods / expected[point]
        plan.append((point, start, start + settle, start + settle + window))
        start += settle + window
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def sweep_deck(corner, plan):
    """Bias, REG2, ring, outbuf and divider as the loop bench's band deck, with BAND and VCTRL
    stepped from one segment to the next."""
    control, lines = [], {i: [] for i in range(5)}
    for index, ((band, vctrl), start, _, end) in enumerate(plan):
        begin = start + (RAMP if index else 0.0)
        control += [(begin, vctrl), (end, vctrl)]
        for i, bit in enumerate(loop.bits(band, 5)):
            level = "0" if bit else "{vdd}"
            lines[i] += [(begin, level), (end, level)]
    band_lines = "\n".join(f"Vb{i}_in b{i}_in 0 {pwl(points)}\nXdrive_b{i} vbench 0 b{i}_in b{i} logic_drive"
                           for i, points in lines.items())
    pins = {"en": 1, "fs": 0, "clken": 0, "rstb": 1, **{f"n{i}": bit for i, bit in enumerate(loop.bits(loop.RATIO, 4))}}
    stop = plan[-1][3]
    return f"""oscillator frequency over a schedule of bands and control voltages
{loop.head(corner)}
Xbias vdd 0 en fs vref ireg1 ireg2 icp ivco ipre bias
Xreg2 vdd 0 en vref ireg2 vddvco reg2
Xring vddvco 0 vctrl ivco fs b0 b1 b2 b3 b4 ringout ring
Xoutbuf vdd vddvco 0 ringout clken rstb ckdiv clkout outbuf
Xdivider vdd 0 ckdiv n0 n1 n2 n3 fb divider
Vctrl vctrl_source 0 {pwl(control)}
Rctrl vctrl_source vctrl 1k
{loop.SPINE_LOAD}
{loop.drivers(pins)}
{band_lines}
{loop.start_conditions(corner, "")}
.option method=trap
.save v(ckdiv)
.tran 1p {stop:.12g} 0 {SWEEP_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.txt v(ckdiv)
.endc
.end
""", stop


def edge_frequency(edges):
    """Frequency from the least-squares slope of edge times against edge number."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"{edges.size} edges do not give a frequency")
    return float(1 / np.polyfit(np.arange(edges.size), edges, 1)[0])


def segment_frequencies(time, wave, level, plan, minimum_edges):
    """{(band, vctrl): frequency} over each segment's window from its rising edges."""
    edges = measure.crossings(time, wave, level)
    result = {}
    for point, _, begin, end in plan:
        inside = measure.edges_within(edges, begin, end)
        if inside.size < minimum_edges:
            raise BenchError(f"sweep: {inside.size} edges at band {point[0]}, {point[1]:.2f} V between "
                             f"{begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        result[point] = edge_frequency(inside)
    return result


def measure_sweep(corner, folder, name, points, expected, periods=WINDOW_PERIODS):
    plan = segment_plan(points, expected, periods)
    deck, stop = sweep_deck(corner, plan)
    table, _, cpu = run_deck(deck, folder, name, "sweep.txt", stop, rescued=corner.get("corner") in RESCUED_CORNERS)
    minimum = math.floor(periods)
    return segment_frequencies(table["time"], table["v(ckdiv)"], corner["vdd"] / 2, plan, minimum), cpu


# DETECTOR OFFSET AND LOCK WINDOW

def detector_deck(corner, trim, vctrl, errors):
    """Detector and pump on REG1 with VCTRL held, as the loop bench's charge deck, but with one
    comparison a reference period and FB built of one pulse a comparison, so that each has its
    own phase error. The first comparison only wakes the detector and is not measured."""
    edge = corner["ref_edge_s"] / 0.8
    period = 1 / F_REF
    times = [DETECTOR_START + k * period for k in range(len(errors) + 1)]
    errors = [0.0] + list(errors)
    nodes = [f"fb_sum{k}" for k in range(len(times))] + ["0"]
    pulses = "\n".join(f"Vfb{k} {nodes[k]} {nodes[k + 1]} pulse(0 {{vdd}} {time + error:.6g} {edge:.6g} {edge:.6g} "
                       f"{0.5 * period - edge:.6g} 1)" for k, (time, error) in enumerate(zip(times, errors)))
    stop = times[-1] + period - 0.3e-9
    deck = f"""detector and pump charge over several comparisons
{loop.head(corner)}
.param vhold={vctrl}
{loop.CHARGE_PATH}
Xrefbuf vdd 0 ref refb refbuf
Xfbbuf vdd 0 fbin fb refbuf
Xpfd vddcp 0 pfden refb fb up dn ldw pfd
Cw_refb refb 0 {{cwire*cap_scale}}
Cw_fb fb 0 {{cwire*cap_scale}}
Cw_ldw ldw 0 {{cwire*cap_scale}}
{loop.drivers({"en": 1, "fs": 0, **loop.trim_pins(trim)})}
Vpfden_in pfden_in 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.33n 0)
Xdrive_pfden vbench 0 pfden_in pfden logic_drive
Rref ref_source ref {{ref_ohm}}
Vref ref_source 0 pulse(0 {{vdd}} {DETECTOR_START:.6g} {edge:.6g} {edge:.6g} {0.5 * period - edge:.6g} {period:.6g})
Rfb fb_sum0 fbin {{ref_ohm}}
{pulses}
.nodeset v(vref)=0.4 v(vddcp)=0.6
.option method=trap
.save i(vhold) v(refb) v(fb) v(vddcp) v(xpfd.any) v(xpfd.ck)
.tran 1p {stop:.12g} 0 {loop.CHARGE_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata detector.txt i(vhold) v(refb) v(fb) v(vddcp) v(xpfd.any) v(xpfd.ck)
.endc
.end
"""
    windows = [(time - 0.5e-9, time + period - 0.5e-9) for time in times[1:]]
    return deck, stop, windows


def comparison_charges(time, current, ref_edges, fb_edges, windows):
    """(FB - REF, net charge into VCTRL) of the one comparison inside each window."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    result = []
    for start, end in windows:
        ref = measure.edges_within(ref_edges, start, end)
        fb = measure.edges_within(fb_edges, start, end)
        if ref.size != 1 or fb.size != 1:
            raise BenchError(f"detector: {ref.size} REF and {fb.size} FB edges between {start * 1e9:.2f} and "
                             f"{end * 1e9:.2f} ns")
        if not time[0] <= start < end <= time[-1]:
            raise BenchError("detector: a comparison window lies outside the run")
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        values = np.interp(grid, time, current)
        result.append((float(fb[0] - ref[0]), float(np.trapezoid(values, grid))))
    return result


def lock_window_estimate(time, pulse_or, sampler_clock, level, start, end):
    """Largest phase error that still reads as in lock, estimated from one comparison at zero
    error: the delay from the pulse OR rising to the sampler clock rising, less the OR pulse
    width. A wider pulse is still high when the sampler takes it."""
    rises = measure.edges_within(measure.crossings(time, pulse_or, level), start, end)
    falls = measure.edges_within(measure.crossings(time, pulse_or, level, rising=False), start, end)
    clocks = measure.edges_within(measure.crossings(time, sampler_clock, level), start, end)
    if rises.size != 1 or clocks.size != 1:
        raise BenchError(f"detector: {rises.size} pulse OR and {clocks.size} sampler clock edges in one comparison")
    falls = falls[falls > rises[0]]
    if falls.size == 0 or clocks[0] <= rises[0]:
        raise BenchError("detector: the pulse OR does not end, or the sampler clock comes before it")
    window = (clocks[0] - rises[0]) - (falls[0] - rises[0])
    if window <= 0:
        raise BenchError(f"detector: the lock pulse outlasts the sampler delay by {-window * 1e12:.1f} ps")
    return float(window)


def measure_detector(corner, folder, trim, vctrl):
    deck, stop, windows = detector_deck(corner, trim, vctrl, DETECTOR_ERRORS)
    table, _, cpu = run_deck(deck, folder, "detector", "detector.txt", stop)
    time = table["time"]
    level = corner["vdd"] / 2
    ref = measure.crossings(time, table["v(refb)"], level)
    fb = measure.crossings(time, table["v(fb)"], level)
    points = comparison_charges(time, table["i(vhold)"], ref, fb, windows)
    offset, gain = measure.static_offset([error for error, _ in points], [charge for _, charge in points])
    rail = float(np.mean(table["v(vddcp)"]))
    zero = windows[DETECTOR_ERRORS.index(0.0)]
    window = lock_window_estimate(time, table["v(xpfd.any)"], table["v(xpfd.ck)"], rail / 2, *zero)
    return {"points": points, "offset": offset, "gain": gain, "window": window}, cpu


# BAND TABLE

def provisional_bands(measured):
    """A table for the first search only: the coarse bands at the preset voltage, and the window
    ends drawn from them with the relative gain that the ring was designed for."""
    table = np.full((model.BAND_COUNT, len(GAIN_POINTS)), np.nan)
    for band, frequency in measured.items():
        for column, vctrl in enumerate(GAIN_POINTS):
            table[band, column] = frequency * (1 + DESIGN_GAIN * (vctrl - model.VCTRL_PRESET))
    return model.Bands(np.array(GAIN_POINTS), table)


def band_table(frequencies):
    """model.Bands from {(band, vctrl): frequency} at the gain points."""
    table = np.full((model.BAND_COUNT, len(GAIN_POINTS)), np.nan)
    for (band, vctrl), frequency in frequencies.items():
        table[band, GAIN_POINTS.index(vctrl)] = frequency
    return model.Bands(np.array(GAIN_POINTS), table)


def complete_bands(frequencies):
    return {band for band in range(model.BAND_COUNT)
            if all((band, vctrl) in frequencies for vctrl in GAIN_POINTS)}


def measure_band(corner, folder, band, estimate):
    """One band at the preset voltage and the window ends, from its own operating point."""
    points = [(band, vctrl) for vctrl in (model.VCTRL_PRESET, model.VCTRL_LOW, model.VCTRL_HIGH)]
    expected = {(band, vctrl): GUESS_MARGIN * estimate * (1 + DESIGN_GAIN * (vctrl - model.VCTRL_PRESET))
                for band, vctrl in points}
    return measure_sweep(corner, folder, f"band{band}", points, expected)


# NOISE AND SUPPLY PATHS

def characterisation(module_name, corner, folder, band, trim, **measured):
    """Noise sources or supply paths at one band and trim, and the details behind them, from
    the characterisation module's measure_all(). It runs its own decks in its own folder and
    takes any further figures it needs from the bench by name."""
    try:
        module = __import__(module_name)
    except ImportError as error:
        raise BenchError(f"{module_name} is not available ({error})") from None
    if not hasattr(module, "measure_all"):
        raise BenchError(f"{module_name} has no measure_all()")
    Path(folder).mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    result, details = module.measure_all(corner, Path(folder), band, trim, **measured)
    if not result:
        raise BenchError(f"{module_name} gave nothing")
    return result, details


# RUN

class Clock:
    """CPU seconds of this process and of every simulator it started, by part."""

    def __init__(self):
        self.start = self.now()
        self.mark = self.start
        self.parts = []

    @staticmethod
    def now():
        total = 0.0
        for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
            usage = resource.getrusage(who)
            total += usage.ru_utime + usage.ru_stime
        return total

    def lap(self, name):
        now = self.now()
        self.parts.append((name, now - self.mark))
        self.mark = now

    def total(self):
        return self.now() - self.start


def figure(name, value, digits):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}f}", flush=True)


def calibrated_bands(corner, folder, pump, loop_filter, preset_ohm, clock):
    """Band table measured where the controller's rule needs it, and the rule's {n: (band,
    trim, valid)} on it."""
    if corner.get("corner") in RESCUED_CORNERS:
        print(f"# every sweep at {corner['corner']} runs with a {SHUNT_OHM:g} ohm shunt on every node and a "
              f"{min(RESCUE_STEPS[0], SWEEP_STEP) * 1e12:g} ps step from the start")
    coarse_points = [(band, model.VCTRL_PRESET) for band in COARSE_BANDS]
    expected = {point: COARSE_GUESS * (10 + point[0]) / 10 for point in coarse_points}
    coarse, _ = measure_sweep(corner, folder, "coarse", coarse_points, expected, COARSE_WINDOW_PERIODS)
    for (band, _), frequency in sorted(coarse.items()):
        print(f"# band {band} at {model.VCTRL_PRESET:.2f} V: {frequency / 1e9:.4f} GHz (coarse sweep)")
    clock.lap("coarse band sweep")

    frequencies = dict(coarse)
    measured = {band: frequency for (band, _), frequency in coarse.items()}
    first = model.calibrate(provisional_bands(measured), pump["table"], loop_filter, preset_ohm=preset_ohm)
    wanted = sorted({band for band, _, _ in first.values()})
    budget = len(wanted) + EXTRA_BANDS
    while True:
        if len(wanted) > budget:
            raise BenchError(f"the rule still chose unmeasured bands {wanted}, beyond the {EXTRA_BANDS} more allowed")
        budget -= len(wanted)
        guide = provisional_bands(measured)
        for band in wanted:
            estimate = guide.frequency_at(band, model.VCTRL_PRESET)
            result, _ = measure_band(corner, folder, band, estimate)
            frequencies.update(result)
            measured[band] = result[(band, model.VCTRL_PRESET)]
            print(f"# band {band}: " + ", ".join(f"{result[(band, v)] / 1e9:.4f} GHz at {v:.2f} V"
                                                for v in GAIN_POINTS))
        bands = band_table(frequencies)
        table = model.calibrate(bands, pump["table"], loop_filter, preset_ohm=preset_ohm)
        wanted = sorted({band for band, _, _ in table.values()} - complete_bands(frequencies))
        if not wanted:
            clock.lap("band sweeps")
            return bands, table
        print(f"# the rule chose band {', '.join(map(str, wanted))} on the measured table; measured next")


def run(corner, folder, clock):
    loop_filter, _ = measure_filter(corner, folder)
    print(f"# filter: R {loop_filter.r / 1e3:.3f} kohm, C1 {loop_filter.c1 * 1e12:.3f} pF, "
          f"C2 {loop_filter.c2 * 1e12:.4f} pF (AC admittance of the filter cell)")
    figure("filter_r_kohm", loop_filter.r / 1e3, 4)
    figure("filter_c1_pf", loop_filter.c1 * 1e12, 4)
    figure("filter_c2_pf", loop_filter.c2 * 1e12, 4)
    clock.lap("filter")

    pump, _ = measure_pump(corner, folder)
    print("# Icp at 0.30 V on REG1: " + ", ".join(f"TRIM {code} {current * 1e6:.2f} uA"
                                                  for code, current in pump["measured"].items()))
    print(f"# law TRIM x {pump['unit'] * 1e6:.4f} uA, largest departure {pump['departure'] * 100:.1f}% "
          f"(the model takes every code straight between the measured ones); UP/DN differ by at most "
          f"{pump['mismatch'] * 100:.2f}%")
    figure("icp_unit_ua", pump["unit"] * 1e6, 4)
    clock.lap("pump")

    preset, _ = measure_preset(corner, folder, loop_filter.r)
    print("# preset on REG1 into the filter: " + ", ".join(f"{level:.4f} V with {resistance / 1e3:.3f} kohm"
                                                           for resistance, level in preset["steps"])
          + " (the model takes the largest)")
    figure("preset_kohm", preset["resistance"] / 1e3, 4)
    clock.lap("preset")

    bands, table = calibrated_bands(corner, folder, pump, loop_filter, preset["resistance"], clock)
    invalid = [n for n, (_, _, valid) in table.items() if not valid]
    if invalid:
        raise BenchError(f"the controller's rule finds no valid band and trim for N = {invalid}")

    # LOOP AFTER TRIM
    loops = {}
    for n, (band, trim, _) in sorted(table.items()):
        loops[n] = model.Loop.at_lock(bands, band, n, pump["table"][trim], loop_filter)
        vctrl = bands.vctrl_at(band, n * F_REF)
        where = "" if model.VCTRL_PRESET - 0.15 <= vctrl <= model.VCTRL_PRESET + 0.15 else ", outside 0.15 to 0.45 V"
        print(f"# N {n}: band {band}, trim {trim}, VCTRL {vctrl:.3f} V{where}, Kvco {loops[n].kvco / 1e9:.3f} GHz/V, "
              f"Icp {loops[n].icp * 1e6:.2f} uA, bandwidth {loops[n].bandwidth_hz() / 1e6:.2f} MHz, "
              f"phase margin {loops[n].phase_margin_deg():.1f} deg")
    extremes = model.loop_extremes(loops)
    print(f"# least bandwidth at N {extremes.bandwidth_min_n}, greatest at N {extremes.bandwidth_max_n}, "
          f"least phase margin at N {extremes.phase_margin_min_n}")
    figure("bw_min_mhz", extremes.bandwidth_min_hz / 1e6, 3)
    figure("bw_max_mhz", extremes.bandwidth_max_hz / 1e6, 3)
    figure("pm_min_deg", extremes.phase_margin_min_deg, 2)
    clock.lap("model loops")

    # DETECTOR AT THE RELOCK TARGET
    band, trim, _ = table[RELOCK_TO]
    vctrl = bands.vctrl_at(band, RELOCK_TO * F_REF)
    detector, _ = measure_detector(corner, folder, trim, vctrl)
    for error, charge in detector["points"]:
        print(f"# detector and pump at TRIM {trim}, {vctrl:.3f} V: {charge * 1e15:+.3f} fC at "
              f"{error * 1e12:+.2f} ps of phase error")
    print(f"# static offset: no net charge at {detector['offset'] * 1e12:+.2f} ps (FB - REF), "
          f"detector gain {detector['gain'] * 1e3:.4f} fC/ps; lock window estimated at "
          f"+-{detector['window'] * 1e12:.1f} ps (sampler delay less the lock pulse)")
    figure("static_offset_ps", detector["offset"] * 1e12, 3)
    figure("ldw_window_ps", detector["window"] * 1e12, 2)
    clock.lap("detector")

    # RELOCK
    result = model.relock(bands, pump["table"], loop_filter, table, RELOCK_FROM, RELOCK_TO,
                          static_offset_s=-detector["offset"],
                          ldw_window_s=(-detector["window"], detector["window"]),
                          preset_ohm=preset["resistance"])
    if not math.isfinite(result.time_s):
        raise BenchError(f"no relock from N {RELOCK_FROM} to {RELOCK_TO} (band {result.band}, "
                         f"valid {result.valid})")
    print(f"# relock N {RELOCK_FROM} to {RELOCK_TO}: band {result.band} found by the search, trim {result.trim}, "
          f"VCTRL {result.vctrl:.3f} V at LOCK; the preset is modelled as its measured "
          f"{preset['resistance'] / 1e3:.3f} kohm to its level with C1 following through R")
    figure("relock_us", result.time_s * 1e6, 3)
    clock.lap("relock")

    # RANDOM JITTER
    jitter_band, jitter_trim, _ = table[JITTER_N]
    jitter_loop = loops[JITTER_N]
    sources, noise_details = characterisation("model_noise", corner, folder / "noise", jitter_band, jitter_trim)
    clock.lap("noise characterisation")
    grid = np.logspace(math.log10(RJ_BAND[0]), math.log10(RJ_BAND[1]), 400)
    spectra = model.output_phase_noise(jitter_loop, sources, grid, temperature_c=corner["temp"])
    rj = model.integrate_jitter(grid, spectra["total"], jitter_loop.f_out, *RJ_BAND)
    shares = {name: model.integrate_jitter(grid, psd, jitter_loop.f_out, *RJ_BAND)
              for name, psd in spectra.items() if name != "total"}
    print(f"# random jitter at N {JITTER_N}, {jitter_loop.f_out / 1e9:.1f} GHz, 10 kHz to 125 MHz: "
          f"{model.ESTIMATE_NOTE}")
    print("# by source (ps rms): " + ", ".join(f"{name} {value * 1e12:.3f}"
                                               for name, value in sorted(shares.items(), key=lambda item: -item[1])))
    figure("rj_ps", rj * 1e12, 3)
    write_phase_noise(folder / "phase_noise.txt", grid, spectra)

    # DETERMINISTIC JITTER
    paths, supply_details = characterisation("model_supply", corner, folder / "supply", jitter_band, jitter_trim,
                                             pump_currents=(pump["up"][jitter_trim], pump["dn"][jitter_trim]),
                                             noise_details=noise_details)
    clock.lap("supply characterisation")
    print_detector(supply_details, pump, jitter_trim)
    edges = supply_details["figures"]
    print("# edge delay per volt of VDD, each edge at half its own rail: " + ", ".join(
        f"{name} {edges[f'{name}_s_per_v'] * 1e12:+.1f} ps/V" for name in ("reference", "shared", "divider", "outbuf")))
    worst = model.deterministic_jitter_pp(jitter_loop, paths, DJ_AMPLITUDE, DJ_FREQUENCIES)
    print(f"# deterministic jitter at N {JITTER_N} for {DJ_AMPLITUDE * 1e3:.0f} mV pp on VDD: worst at "
          f"{worst[1] / 1e6:.3f} MHz, paths added as {worst.combination}; at that frequency "
          + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in worst.by_path.items()))
    if "detector" not in paths:
        raise BenchError("the supply paths have no detector path")
    alone = model.deterministic_jitter_pp(jitter_loop, {"detector": paths["detector"]}, DJ_AMPLITUDE, DJ_FREQUENCIES)
    print(f"# detector path: {worst.by_path['detector'] * 1e15:.2f} fs pp at that frequency, and alone at most "
          f"{alone[0] * 1e15:.2f} fs pp at {alone[1] / 1e6:.3f} MHz")
    figure("dj_pp_ps", worst[0] * 1e12, 3)
    clock.lap("deterministic jitter")

    # COLD START
    poles, start = cold_start(bands, paths, COLDSTART_RELEASE_ERROR[corner["corner"]],
                              COLDSTART_RING_START[corner["corner"]])
    print(f"# cold start: IREF_VCO line poles {poles[0] * 1e6:.3f} and {poles[1] * 1e6:.3f} us, the ring starting "
          f"{COLDSTART_RING_START[corner['corner']] * 1e9:.0f} ns after EN and "
          f"{COLDSTART_RELEASE_ERROR[corner['corner']] * 100:+.2f}% "
          f"off at FS release")
    for check in start.checks:
        print(f"# cold start N {check.n}: band {check.band} (settled {check.band_settled}), "
              f"g drift {check.g_drift * 100:+.3f}%, quantisation {check.g_quantisation * 100:.3f}%")
    if start.refused:
        print(f"# cold start refused in its {start.start.failed} phase")
    for name, value, digits in coldstart.figure_values(start):
        figure(f"coldstart_{name}", value, digits)


def print_detector(details, pump, trim):
    figures = details["figures"]
    frequency, h_reg1 = details["ring"]["frequency"], details["ring"]["h_reg1"]
    print(f"# detector on VDD_CP {figures['vddcp']:.4f} V, lock pulses UP {figures['lock_up_s'] * 1e12:.2f} ps and "
          f"DN {figures['lock_dn_s'] * 1e12:.2f} ps, widths per volt of VDD_CP UP "
          f"{figures['detector_up_width_s_per_v'] * 1e12:+.2f} ps/V and "
          f"DN {figures['detector_dn_width_s_per_v'] * 1e12:+.2f} ps/V; with UP {pump['up'][trim] * 1e6:.2f} uA and "
          f"DN {pump['dn'][trim] * 1e6:.2f} uA at TRIM {trim} the static offset moves by "
          f"{figures['detector_offset_s_per_v'] * 1e12:+.2f} ps/V")
    print(f"# net lock charge {figures['lock_charge_c_per_v'] * 1e15:+.3f} fC per volt of VDD_CP, "
          f"{figures['lock_charge_offset_s_per_v'] * 1e12:+.2f} ps/V of static offset with the pump's own switching; "
          f"the model takes the pulse widths alone")
    magnitude = np.abs(h_reg1)
    print("# VDD_CP/VDD through REG1: " + ", ".join(
        f"{np.interp(np.log(point), np.log(frequency), magnitude):.4f} at {point / 1e6:.3g} MHz"
        for point in (1e6, 6.75e6, 10e6)))


def cold_start(bands, paths, release_error, ring_start):
    """The controller's start-up and calibration with band 16 at full speed from ring_start and
    drifting on the IREF_VCO line's slower pole from release_error at FS release, as (poles,
    coldstart.ColdStart)."""
    if "iref_ring" not in paths:
        raise BenchError("the supply paths have no IREF_VCO line")
    _, frequency, transfer = paths["iref_ring"]
    poles = coldstart.fit_line_poles(np.asarray(frequency, dtype=float), np.asarray(transfer))
    f_start = bands.frequency_at(coldstart.START_BAND, model.VCTRL_PRESET)
    drift = coldstart.Drift(f_start, ((release_error, poles[0]),), ring_start)
    return poles, coldstart.cold_start(drift, bands)


def write_phase_noise(path, grid, spectra):
    """Output phase noise by source, L(f) = S_phi / 2 in dBc/Hz, for the datasheet's plot."""
    names = sorted(spectra)
    columns = [10 * np.log10(spectra[name] / 2) for name in names]
    with open(path, "w") as handle:
        handle.write("# " + model.ESTIMATE_NOTE + "\n")
        handle.write("frequency " + " ".join(names) + "\n")
        for row, frequency in enumerate(grid):
            handle.write(f"{frequency:.6e} " + " ".join(f"{column[row]:.3f}" for column in columns) + "\n")


def main(name="model", bench=None):
    """Runs a bench of the model's kind (by default this one) at the corner that signoff gives,
    prints the CPU time of each part and exits non-zero when a figure could not be made."""
    corner = loop.corner_from_environment()
    folder = Path(corner["dir"])
    ngspice.write_spiceinit(folder)
    clock = Clock()
    try:
        (bench or run)(corner, folder, clock)
    # the characterisation modules raise their own RuntimeError and ValueError kinds
    except (RuntimeError, ValueError) as error:
        print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
        failed = True
    else:
        failed = False
    clock.lap("rest")
    for name, seconds in clock.parts:
        print(f"# CPU {name}: {seconds:.1f} s")
    print(f"cpu_s = {clock.total():.0f}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
