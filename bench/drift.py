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
FIRST_CEILING = 1.0e-12
FIRST_ESTIMATE = 1.6e9  # band 16 at the preset, below every corner's
CEILING_LIMIT = 1.5e-12
STEPS_PER_RISE = 4.5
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
        f"Vb{i} b{i}_src 0 {{{'0' if level else 'vdd'}}}\n"
        f"Nb{i}_p b{i} b{i}_src vdd vdd pmos_lvt l=20n nfin=4 ; controller output stage\n"
        f"Nb{i}_n b{i} b{i}_src 0 0 nmos_lvt l=20n nfin=4 ; controller output stage"
        for i, level in enumerate(levels))
    return f"""held-band drift: band {band} at {vctrl:.4f} V
.include {header}
.include {netlist}
.options method=trap

* SUPPLY AND LOGIC INPUTS
Vdd vdd 0 {{vdd}}
Ven en_src 0 0
Nen_p en en_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nen_n en en_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vfs fs_src 0 {{vdd}}
Nfs_p fs fs_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nfs_n fs fs_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vclken clk_en_src 0 {{vdd}}
Nclken_p clk_en clk_en_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nclken_n clk_en clk_en_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vrstb rstb_src 0 0
Nrstb_p rstb rstb_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nrstb_n rstb rstb_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
{band_lines}

* CONTROL VOLTAGE
Vctl vctl_set 0 {vctrl:.6f}
Rctl vctl_set vctrl {{1k*res_scale}}
Cctl vctrl 0 {{1p*cap_scale}}

* BLOCKS
Xbias vdd 0 en fs vref iref_reg1 iref_reg2 iref_cp iref_vco iref_pre bias
Xreg2 vdd 0 en vref iref_reg2 vdd_vco reg2
Xring vdd_vco 0 vctrl iref_vco fs b0 b1 b2 b3 b4 ring_out ring
Xout vdd vdd_vco 0 ring_out clk_en rstb ckdiv clkout outbuf

* LOADS
Nl_reg1 iref_reg1 iref_reg1 vdd vdd pmos_lvt l=40n nfin=4 ; REG1 reference diode
Nl_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 ; pump reference diode
Nl_pre iref_pre iref_pre vdd vdd pmos_lvt l=40n nfin=4 ; preset reference diode
Nl_div_p div_in ckdiv vdd vdd pmos_lvt l=20n nfin=6 ; divider clock load
Nl_div_n div_in ckdiv 0 0 nmos_lvt l=20n nfin=6 ; divider clock load
Cspine clkout 0 {{spine_f*cap_scale}}
Nl_spine_p spine clkout vdd vdd pmos_lvt l=20n nfin={{spine_fins}} ; next spine stage
Nl_spine_n spine clkout 0 0 nmos_lvt l=20n nfin={{spine_fins}} ; next spine stage
Cw_vref vref 0 {{cwire*cap_scale}}
Cw_vreg vdd_vco 0 {{cwire*cap_scale}}
Cw_ring ring_out 0 {{cwire*cap_scale}}
Cw_ckdiv ckdiv 0 {{cwire*cap_scale}}

* START STATE
* The ring's balanced DC point draws milliamperes of crowbar current and does not converge, so
* two adjacent stage nodes are held apart for the operating point.
.ic v(xring.{hold[0]})=0 v(xring.{hold[1]})=0.5
* EN and its inverter output start at their enabled levels
.nodeset v(vref)=0.4 v(vdd_vco)=0.55 v(en)={{vdd}}
.ic v(xbias.enb)=0
.nodeset v(xout.master)=0 v(xout.master_n)=0.7 v(xout.en_ret)=0 v(xout.slave_n)=0.7

.save v(ring_out) v(vdd_vco) v(ckdiv)
.control
tran 1p {stop:.4g} 0 {ceiling:.4g}
let temperature = @rctl[temp]
echo drift temperature = $&temperature
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata band.txt v(ring_out) v(vdd_vco) v(ckdiv)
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


def ckdiv_rise(table, vdd, settle):
    """10-90% rise of CKDIV, the fastest full-swing edge of the deck."""
    time = measure.column(table, "time")
    voltage = measure.column(table, "v(ckdiv)")
    low = measure.edges_within(measure.crossings(time, voltage, 0.1 * vdd), settle, time[-1])
    high = measure.edges_within(measure.crossings(time, voltage, 0.9 * vdd), settle, time[-1])
    for start in low:
        later = high[high > start]
        if later.size:
            return later[0] - start
    raise measure.MeasurementError("no whole CKDIV rise")


def step_ceiling(rise):
    """Step ceiling at 4.5 steps a CKDIV rise in 0.05 ps steps, at most 1.5 ps, the rule of the vco
    bench, under which no run has stopped."""
    return min(CEILING_LIMIT, 0.05e-12 * math.floor(rise / STEPS_PER_RISE / 0.05e-12))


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
            self.ceiling = max(0.5e-12, step_ceiling(ckdiv_rise(table, self.corner["vdd"], SETTLE)))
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
