#!/usr/bin/env python3
"""Held-band drift: a band chosen by the controller's search at one temperature end, held at the
other end, must still reach its frequency inside the control window."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from dalrail import measure, model, ngspice  # noqa: E402
from loop import bits, corner_from_environment  # noqa: E402

F_REF = 250e6
RATIOS = (6, 9, 12)
TEMPERATURES = (-40.0, 125.0)
VCTRL_PRESET = 0.30
WINDOW = (0.15, 0.45)
VCTRL_LIMITS = (0.05, 0.65)  # the transconductor still tunes this far outside the window
SETTLE = 0.3e-9  # periods from the operating point agree within 0.01% from the first edge
PERIODS = 2
SHORTFALL = 0.75  # a run holds PERIODS + 1 periods of a frequency this far below its prediction
FIRST_CEILING = 2.0e-12
FIRST_ESTIMATE = 1.6e9  # band 16 at the preset, below every corner's
# The vco bench steps at 1/400 of the period of band 0 at 0.15 V. Band 16 at the preset runs 2.40
# to 2.63 times as fast at ss and ff and both temperature ends, so 2.4/400 of its period is never
# above that rule.
CEILING_FRACTION = 2.4 / 400
VOLTAGE_TOLERANCE = 2e-3
# At ff a few starts in a hundred run away in Newton, and each hold fails on other decks, so a
# failed start is run again with the next pair held. Band 16 at ff -40 C reads the same to 1 ppm
# with r1 or r3 held.
RING_HOLDS = (("r1", "r2"), ("r3", "r4"), ("r5", "r1"))


# CONTROLLER RULE

def search_band(frequency_at, target):
    """The model's search with frequencies in place of counts. Returns None when no band reaches
    target."""
    band, valid, _ = model.search_band(frequency_at, target)
    return band if valid else None


# HELD BAND

def interpolate(points, target):
    """VCTRL at which the frequency reaches target, from the two measured points nearest it,
    taken as linear between them (or beyond them when target lies outside)."""
    if len(points) < 2:
        raise ValueError("two points or more are needed")
    ordered = sorted(points, key=lambda point: abs(point[1] - target))
    (v1, f1), (v2, f2) = ordered[0], ordered[1]
    if f1 == f2 or v1 == v2:
        raise ValueError(f"no slope between {v1} V and {v2} V")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def find_vctrl(frequency_at, target, start):
    """Secant search from the preset, first toward the window edge on the target's side."""
    points = [(VCTRL_PRESET, start)]
    edge = WINDOW[1] if start < target else WINDOW[0]
    points.append((edge, frequency_at(edge)))
    for _ in range(3):
        estimate = interpolate(points, target)
        estimate = min(max(estimate, VCTRL_LIMITS[0]), VCTRL_LIMITS[1])
        nearest = min(abs(estimate - v) for v, _ in points)
        if nearest < VOLTAGE_TOLERANCE:
            return estimate
        points.append((estimate, frequency_at(estimate)))
    return interpolate(points, target)


def margin_mv(vctrl):
    """Distance of VCTRL inside the nearer window edge in mV, negative outside."""
    return 1e3 * min(vctrl - WINDOW[0], WINDOW[1] - vctrl)


# DECK

def header_at(text, temperature):
    lines = text.splitlines()
    places = [i for i, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(places) != 1:
        raise ValueError(f"the header holds {len(places)} .temp lines, not one")
    lines[places[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def band_deck(header, netlist, band, vctrl, stop, ceiling, hold=RING_HOLDS[0]):
    levels = bits(band, 5)
    band_lines = "\n".join(
        f"Vb{i} b{i}_src 0 {{{'vdd' if level else '0'}}}\n"
        f"Rb{i} b{i}_src b{i} {'1.8k ; PMOS on' if level else '1.3k ; NMOS on'}"
        for i, level in enumerate(levels))
    return f"""held-band drift: band {band} at {vctrl:.4f} V
.include {header}
.include {netlist}
.options method=trap

* SUPPLY AND LOGIC INPUTS
* Each pin is a source behind the on-resistance of the controller's output inverter, measured at
* tt with 0.7 V of gate drive (3.6 kohm for a 2-fin PMOS, 2.6 kohm for a 2-fin NMOS, 1.8 and
* 1.3 kohm at 4 fins). The pins hold still for the whole run, so the resistor is all of the
* inverter that the ring sees.
Vdd vdd 0 {{vdd}}
Ven en_src 0 {{vdd}}
Ren en_src en 3.6k ; PMOS on
Vfs fs_src 0 0
Rfs fs_src fs 2.6k ; NMOS on
{band_lines}

* CONTROL VOLTAGE
Vctl vctl_set 0 {vctrl:.6f}
Rctl vctl_set vctrl {{1k*res_scale}}
Cctl vctrl 0 {{1p*cap_scale}}

* BLOCKS
Xbias vdd 0 en fs vref iref_reg1 iref_reg2 iref_cp iref_vco iref_pre bias
Xreg2 vdd 0 en vref iref_reg2 vdd_vco reg2
Xring vdd_vco 0 vctrl iref_vco fs b0 b1 b2 b3 b4 ring_out ring

* OUTBUF FRONT END
* The ring drives outbuf's input stage and level shifter, the cell that outbuf itself holds. The
* rest of outbuf, the divider clock load and the spine stage run from VDD alone and no figure
* reads them, and their full-swing edges held the step ceiling near 1.5 ps.
Xfront vdd vdd_vco 0 ring_out clk_ls outbuf_front

* LOADS
Nl_reg1 iref_reg1 iref_reg1 vdd vdd pmos_lvt l=40n nfin=4 ; REG1 reference diode
Nl_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 ; pump reference diode
Nl_pre iref_pre iref_pre vdd vdd pmos_lvt l=40n nfin=4 ; preset reference diode
Cw_vref vref 0 {{cwire*cap_scale}}
Cw_vreg vdd_vco 0 {{cwire*cap_scale}}
Cw_ring ring_out 0 {{cwire*cap_scale}}

* START STATE
* The ring's balanced DC point draws milliamperes of crowbar current and does not converge, so
* two adjacent stage nodes are held apart for the operating point.
.ic v(xring.{hold[0]})=0 v(xring.{hold[1]})=0.5
* EN and its inverter output start at their enabled levels
.nodeset v(vref)=0.4 v(vdd_vco)=0.55 v(en)={{vdd}}
.ic v(xbias.enb)=0

.save v(ring_out) v(vdd_vco)
.control
tran 1p {stop:.4g} 0 {ceiling:.4g}
let temperature = @rctl[temp]
echo drift temperature = $&temperature
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata band.txt v(ring_out) v(vdd_vco)
.endc
.end
"""


# MEASUREMENT

def predicted(reference, band, vctrl):
    """Rough frequency of a band, scaled from band 16 at the preset, to size a run."""
    base = FIRST_ESTIMATE if reference is None else reference
    return base * ((10 + band) / 26) ** 0.85 * max(0.5, 1 + 1.2 * (vctrl - VCTRL_PRESET))


def ring_frequency(table, settle):
    time = measure.column(table, "time")
    half = measure.column(table, "v(vdd_vco)")[0] / 2
    edges = measure.edges_within(measure.crossings(time, measure.column(table, "v(ring_out)"), half), settle,
                                 time[-1])
    if edges.size < PERIODS + 1:
        raise measure.MeasurementError(f"{edges.size} rising edges after {settle * 1e9:.2f} ns, not {PERIODS + 1}")
    return measure.mean_frequency(edges)


def step_ceiling(frequency):
    """Step ceiling from the frequency of band 16 at the preset, in 0.05 ps steps."""
    return 0.05e-12 * math.floor(CEILING_FRACTION / frequency / 0.05e-12 + 1e-6)


class Oscillator:
    """Ring frequencies at one temperature, each measured once from its own operating point."""

    def __init__(self, corner, folder, temperature):
        self.corner = corner
        self.folder = (Path(folder) / f"t{temperature:+.0f}").resolve()
        self.temperature = temperature
        self.reference = None
        self.ceiling = FIRST_CEILING
        self.cpu = 0.0
        self.cache = {}
        ngspice.write_spiceinit(self.folder)
        self.header = self.folder / "header.spice"
        self.header.write_text(header_at(Path(corner["header"]).read_text(), temperature))

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key in self.cache:
            return self.cache[key]
        stop = float(f"{SETTLE + (PERIODS + 1) / (SHORTFALL * predicted(self.reference, band, vctrl)):.4g}")
        table, name, cpu = self.run_band(band, vctrl, stop)
        log = (self.folder / f"{name}.log").read_text()
        match = re.search(r"drift temperature = (\S+)", log)
        if not match or abs(float(match.group(1)) - self.temperature) > 1e-6:
            raise ngspice.SimulationError(f"{name}: deck did not run at {self.temperature} C")
        frequency = ring_frequency(table, SETTLE)
        if self.reference is None:
            self.ceiling = max(0.5e-12, step_ceiling(frequency))
            self.reference = frequency / predicted(None, band, vctrl) * FIRST_ESTIMATE
        self.cache[key] = frequency
        print(f"# {self.temperature:+.0f} C band {band} {vctrl:.4f} V {frequency / 1e9:.4f} GHz {cpu:.1f} s",
              file=sys.stderr)
        return frequency

    def run_band(self, band, vctrl, stop):
        """Run one band deck, holding the next pair of ring stages when a start fails. Returns the
        table, the name of the run that reached its stop and the CPU seconds of every attempt."""
        name = f"b{band}_{1e3 * vctrl:.1f}mV"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        failures = []
        for hold in RING_HOLDS:
            attempt = name if hold == RING_HOLDS[0] else f"{name}_{hold[0]}"
            deck = band_deck(self.header, self.corner["netlist"], band, vctrl, stop, self.ceiling, hold)
            try:
                table, _ = ngspice.run(deck, self.folder, attempt, data="band.txt", stop=stop)
            except ngspice.SimulationError as error:
                failures.append(str(error))
                print(f"# {self.temperature:+.0f} C band {band} {vctrl:.4f} V failed with {hold[0]} and {hold[1]} "
                      f"held: {error}", file=sys.stderr)
                continue
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            self.cpu += cpu
            return table, attempt, cpu
        raise ngspice.SimulationError(f"{name}: every ring hold failed: " + "; ".join(failures))


# CASES

def held_cases(oscillators):
    """Every N chosen at one end and held at the other: (chosen, held, N, band, vctrl). Both
    searches run first, so each end's first run is band 16 at the preset."""
    chosen_bands = []
    for oscillator in oscillators:
        for ratio in RATIOS:
            target = ratio * F_REF
            band = search_band(lambda b: oscillator.frequency(b, VCTRL_PRESET), target)
            if band is None:
                raise SystemExit(f"drift: no band reaches {target / 1e9:.2f} GHz at {oscillator.temperature:+.0f} C")
            chosen_bands.append((oscillator, ratio, band))
    cases = []
    for chosen, ratio, band in chosen_bands:
        held = oscillators[1] if chosen is oscillators[0] else oscillators[0]
        target = ratio * F_REF
        start = held.frequency(band, VCTRL_PRESET)
        vctrl = find_vctrl(lambda v: held.frequency(band, v), target, start)
        cases.append((chosen.temperature, held.temperature, ratio, band, vctrl))
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    corner = corner_from_environment()
    folder = Path(args.folder or corner["dir"])

    try:
        oscillators = [Oscillator(corner, folder, temperature) for temperature in TEMPERATURES]
        cases = held_cases(oscillators)
    except (ngspice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    for chosen, held, ratio, band, vctrl in cases:
        print(f"# N {ratio}: band {band} chosen at {chosen:+.0f} C needs {vctrl:.4f} V at {held:+.0f} C, "
              f"margin {margin_mv(vctrl):.1f} mV")
    print(f"margin_mv = {min(margin_mv(case[4]) for case in cases):.2f}")
    print(f"cpu_s = {sum(oscillator.cpu for oscillator in oscillators):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
