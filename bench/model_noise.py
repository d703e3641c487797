import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from dalrail import measure, model, ngspice  # noqa: E402

F_TARGET = 3.0e9
F_REF = 250e6
RATIO = 12
VCTRL_LOCK = 0.30

# The grid holds 200 MHz exactly and reaches below 10 kHz, 10 points a decade.
F_HIGH = 2e8
F_LOW = F_HIGH / 10 ** 4.4
SWEEP = f"dec 10 {F_LOW:.6e} {F_HIGH * 1.001:.6e}"

# RING TRANSIENT
RING_STEP = 1.5e-12  # 220 steps a period, above the 200 that jitter needs
PERIOD_GUESS = 1 / F_TARGET
KICKS = 36
KICK_CHARGE = 1e-15  # about 1% of a stage node's charge swing
KICK_WIDTH = 4e-12
KICK_SPACING = 2  # whole periods between kicks, plus 1/KICKS of a period
KICK_SETTLE = 1.2  # periods after a kick before its edges count; the swing recovers in about one
SETTLE_PERIODS = 3
BASELINE_PERIODS = 6
WINDOW_SETTLE = 1.5
WINDOW_PERIODS = 6
INJECTION = 0.01  # share of the PB and NB diode currents
SUPPLY_STEP = 0.01  # share of VDD_VCO
CONTROL_STEP = 0.01  # V on VCTRL
HOLD_OHM = 10.0
SNAPSHOT_SLACK = 0.05  # V; the kicked node's own current through HOLD_OHM moves it under 20 mV
STEP_RETRIES = (1.1, 0.7)


class NoiseError(RuntimeError):
    """A noise or sensitivity measurement is missing, garbled or out of its valid range."""


# NETLIST

class Device:
    def __init__(self, name, kind, nodes, gate=None):
        self.name = name
        self.kind = kind
        self.nodes = nodes  # channel or two-terminal nodes
        self.gate = gate


def subcircuits(netlist):
    """{name: (ports, lines)} of every subcircuit in the netlist text, lower case, with comments
    cut and continuation lines joined."""
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    found, body = {}, None
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and len(fields) > 1:
            body = []
            found[fields[1]] = (fields[2:], body)
        elif fields[0] == ".ends":
            body = None
        elif body is not None:
            body.append(fields)
    return found


def subcircuit(netlist, cell, found=None, outer=()):
    """Ports and devices of a subcircuit, read from the netlist text. The devices of a subcircuit
    that it instantiates are named and wired as ngspice names them (x<instance>.<name>). Names
    are lower case."""
    found = subcircuits(netlist) if found is None else found
    if cell not in found:
        raise NoiseError(f"no subcircuit {cell} in {netlist}")
    ports, body = found[cell]
    devices = []
    for fields in body:
        kind = fields[0][0]
        if kind == "n" and len(fields) >= 5:
            devices.append(Device(fields[0], kind, [fields[1], fields[3]], gate=fields[2]))
        elif kind in "rc" and len(fields) >= 3:
            devices.append(Device(fields[0], kind, fields[1:3]))
        elif kind == "x" and len(fields) >= 2 and "=" not in " ".join(fields):
            instance, nets, child = fields[0], fields[1:-1], fields[-1]
            if child in outer + (cell,):
                raise NoiseError(f"{cell}: instance {instance} of {child} holds itself")
            inner_ports, inner = subcircuit(netlist, child, found, outer + (cell,))
            if len(inner_ports) != len(nets):
                raise NoiseError(f"{cell}: {instance} gives {len(nets)} nets to the {len(inner_ports)} ports of {child}")
            names = dict(zip(inner_ports, nets))
            rename = lambda node: names.get(node, "0" if node == "0" else f"{instance}.{node}")
            for device in inner:
                devices.append(Device(f"{instance}.{device.name}", device.kind, [rename(node) for node in device.nodes],
                                      rename(device.gate) if device.gate else None))
        else:
            raise NoiseError(f"{cell}: cannot read the line '{' '.join(fields)}'")
    return ports, devices


def internal_nodes(ports, devices):
    nodes = set()
    for device in devices:
        nodes.update(device.nodes)
        if device.gate:
            nodes.add(device.gate)
    return sorted(nodes - set(ports) - {"0"})


def channel_group(devices, start, stops):
    """Transistors whose channels join start, through series nodes but never through stops."""
    group, frontier, seen = [], [start], {start}
    while frontier:
        node = frontier.pop()
        for device in devices:
            if device.kind != "n" or node not in device.nodes or device in group:
                continue
            group.append(device)
            for other in device.nodes:
                if other not in seen and other not in stops:
                    seen.add(other)
                    frontier.append(other)
    return group


def line_group(devices, start, stops):
    """Devices that set the voltage of a reference line starting at a port: everything joined to
    it through channels or resistors, and the mirror copies of any diode-connected node on it."""
    diodes = {device.gate for device in devices if device.kind == "n" and device.gate in device.nodes}
    nodes, group, changed = {start}, [], True
    while changed:
        changed = False
        for device in devices:
            if device in group or device.kind == "c":
                continue
            joined = any(node in nodes for node in device.nodes)
            mirrored = device.kind == "n" and device.gate in nodes and device.gate in diodes
            if joined or mirrored:
                group.append(device)
                changed = True
                nodes.update(node for node in device.nodes if node not in stops)
    return group


def ring_nodes(ports, devices):
    """The stage outputs r1, r2, ..., in order."""
    nodes = [node for node in internal_nodes(ports, devices) if re.fullmatch(r"r\d+", node)]
    nodes.sort(key=lambda node: int(node[1:]))
    if len(nodes) < 3 or len(nodes) % 2 == 0:
        raise NoiseError(f"ring: stage outputs {nodes} do not make an odd ring")
    return nodes


# RUNNING NGSPICE

def bits(value, count):
    return [(value >> place) & 1 for place in range(count)]


def run(deck, folder, name, data=None, stop=None, step=None):
    """Run a deck. Where ngspice gives up on a time step, as it does now and then at a breakpoint
    or at the stop time itself, the run is repeated with the step ceiling scaled by each of
    STEP_RETRIES in turn; step is the ceiling as written in the deck's .tran line."""
    ngspice.write_spiceinit(folder)
    attempts = [None] if step is None else [None] + [step * factor for factor in STEP_RETRIES]
    for ceiling in attempts:
        text = deck if ceiling is None else deck.replace(f" 0 {step}\n", f" 0 {ceiling:.4g}\n")
        if ceiling is not None:
            print(f"# {name}: time step too small, run again with a {ceiling * 1e12:.2f} ps ceiling", file=sys.stderr)
        try:
            return ngspice.run(text, folder, name, data=data, stop=stop)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error):
                raise
            failure = error
    raise failure


def read_columns(path, scale):
    """A wrdata table with vector names in its header; the first of two equal names is kept."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale or not rows:
        raise NoiseError(f"{path}: no '{scale}' header or no data")
    if any(len(row) != len(header) for row in rows):
        raise NoiseError(f"{path}: rows and header differ in length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite value")
    table = {}
    for column, name in enumerate(header):
        table.setdefault(name, data[:, column])
    return table


def read_figures(folder, name):
    """name = value lines that a control section echoed into the run's log."""
    figures = {}
    for line in Path(folder, f"{name}.log").read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise NoiseError(f"{name}: cannot read '{line}'") from error
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise NoiseError(f"{where}: no figure for {', '.join(missing)}")
    return [figures[name] for name in names]


def noise_table(folder, name):
    """The noise1 plot that a deck wrote as NAME_noise.txt, checked for a solver that gives noise."""
    log = Path(folder, f"{name}.log").read_text()
    if "KLU" in log:
        raise NoiseError(f"{name}: ran with KLU, which breaks the noise analysis")
    table = read_columns(Path(folder, f"{name}_noise.txt"), "frequency")
    frequency = table["frequency"]
    if frequency[0] > F_LOW * 1.01 or frequency[-1] < F_HIGH * 0.99:
        raise NoiseError(f"{name}: noise sweep covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    return table


def contributions(table, devices):
    """Output noise of the named devices in (unit)^2/Hz: total and flicker part."""
    total = np.zeros_like(table["frequency"])
    flicker = np.zeros_like(total)
    for device in devices:
        key = f"onoise_{device}"
        if key not in table:
            raise NoiseError(f"no noise vector {key}")
        total += table[key] ** 2
        if key + "_1overf" in table:
            flicker += table[key + "_1overf"] ** 2
    return total, flicker


def device_names(table):
    names = set()
    for key in table:
        match = re.fullmatch(r"onoise_([a-z]\..+?)(_1overf|_id|_thermal|_corl|_ig\w*|_r[dgs])?", key)
        if match:
            names.add(match.group(1))
    return names


NOISE_CONTROL = """.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {name}_noise.txt all
.endc"""

# The held snapshots print their DC point before the noise run.
OP_NOISE_CONTROL = """.control
op
{prints}
run
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata {name}_noise.txt all
.endc"""


# DECK PIECES

def head(corner, title):
    return f"""{title}
.include {corner['header']}
.include {corner['netlist']}
"""


def band_pins(band, high):
    """The five band inputs held at the controller's levels: the high ones on node high."""
    return " ".join(high if bit else "0" for bit in bits(band, 5))


def bias_loads(prefix, supply, used):
    """Diode loads on the bias sinks that no block of the deck takes, as their blocks load them."""
    sizes = {"ireg1": 4, "ireg2": 8, "icp": 8, "ivco": 4, "ipre": 4}
    return "\n".join(f"Nload_{prefix}{sink} {prefix}{sink} {prefix}{sink} {supply} {supply} pmos_lvt l=40n nfin={fins}"
                     for sink, fins in sizes.items() if sink not in used)


def bias_instance(prefix, supply, used):
    """A bias cell on supply with EN tied high to it and FS low, its sinks named prefix + sink."""
    return (f"Xbias{prefix} {supply} 0 {supply} 0 {prefix}vref {prefix}ireg1 {prefix}ireg2 "
            f"{prefix}icp {prefix}ivco {prefix}ipre bias\n{bias_loads(prefix, supply, used)}")


# RING DECKS

class Ring:
    """The ring's netlist facts that the decks need."""

    def __init__(self, netlist):
        self.ports, self.devices = subcircuit(netlist, "ring")
        if len(self.ports) != 11:
            raise NoiseError(f"ring: {len(self.ports)} ports, expected 11")
        self.supply, self.ground, self.iref = self.ports[0], self.ports[1], self.ports[3]
        self.nodes = internal_nodes(self.ports, self.devices)
        self.outputs = ring_nodes(self.ports, self.devices)
        stops = set(self.ports) | set(self.outputs)
        self.stages = [channel_group(self.devices, node, stops) for node in self.outputs]
        if any(not stage for stage in self.stages):
            raise NoiseError("ring: a stage output drives no channel")
        self.kicked = self.outputs[1]
        self.kicked_stage = self.stages[1]
        self.free = sorted({node for device in self.kicked_stage for node in device.nodes} - stops)
        self.stage_devices = {device.name for stage in self.stages for device in stage}
        line = line_group(self.devices, self.iref, {self.supply, self.ground})
        self.line_devices = {device.name for device in line if device.kind != "c"}
        # The stage sources' gates are the two bias lines, each set by a diode. The line whose
        # diode hangs from the supply is called pb and the one whose diode sits on ground nb.
        lines = {device.gate for stage in self.stages for device in stage} - set(self.outputs)
        self.lines, self.diodes = {}, {}
        for device in self.devices:
            if device.kind == "n" and device.gate in lines and device.gate in device.nodes:
                key = "pb" if self.supply in device.nodes else "nb" if self.ground in device.nodes else None
                if key:
                    self.lines[key], self.diodes[key] = device.gate, device.name
        if len(lines) != 2 or set(self.lines) != {"pb", "nb"}:
            raise NoiseError(f"ring: stage bias lines {sorted(lines)} are not one supply and one ground diode")

    def instance(self, supply, vctrl, iref, band, high):
        return f"Xring {supply} 0 {vctrl} {iref} 0 {band_pins(band, high)} ringout ring"


def ring_start(ring, supply_v):
    return f".ic v(xring.{ring.outputs[0]})=0 v(xring.{ring.outputs[1]})={supply_v:.4f}"


def pulse_train(times, heights, width):
    points = [(0.0, 0.0)]
    for time, height in zip(times, heights):
        points += [(time - width / 2, 0.0), (time, height), (time + width / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def window_wave(start, stop, value, edge=20e-12):
    return f"pwl(0 0 {start:.6e} 0 {start + edge:.6e} {value:.6e} {stop:.6e} {value:.6e} {stop + edge:.6e} 0)"


def ring_deck(corner, ring, band, supply_v, iref_a, title, stimulus, stop, supply_wave="0", control_wave="0"):
    """The ring alone on a clean VDD_VCO with its reference current, VCTRL held at the lock
    value. Every ring node is written to ring.txt."""
    probes = " ".join(f"v(xring.{node})" for node in ring.nodes) + " v(vddvco) v(xring_iref) v(ringout) i(vvco)"
    return f"""{head(corner, title)}
Vvco vco_source 0 {supply_v:.6f}
Vstep vddvco vco_source {supply_wave}
Iref xring_iref 0 {iref_a:.6e}
Vctl vctl_source 0 {VCTRL_LOCK}
Vctl_step vctrl vctl_source {control_wave}
Vdd vdd 0 {{vdd}}
{ring.instance("vddvco", "vctrl", "xring_iref", band, "vdd")}
Cw_ringout ringout 0 {{cwire*cap_scale}}
{stimulus}
{ring_start(ring, supply_v)}
.option method=trap
.save {probes}
.tran 1p {stop:.6e} 0 {RING_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring.txt {probes}
.endc
.end
"""


def window_schedule(period):
    """Start of the PB, NB, VDD_VCO and VCTRL windows after the settle and baseline periods,
    and the stop."""
    first = (SETTLE_PERIODS + BASELINE_PERIODS) * period
    window = (WINDOW_SETTLE + WINDOW_PERIODS) * period
    starts = {name: first + place * window for place, name in enumerate(("pb", "nb", "supply", "vctrl"))}
    return starts, first + 4 * window


def windows_deck(corner, ring, band, supply_v, iref_a, diode_currents):
    """Baseline, then a current into PB, then into NB, then VDD_VCO up, then VCTRL up, each for
    a window."""
    starts, stop = window_schedule(PERIOD_GUESS)
    window = (WINDOW_SETTLE + WINDOW_PERIODS) * PERIOD_GUESS
    stimulus = "\n".join(f"I{key} 0 xring.{ring.lines[key]} "
                          f"{window_wave(starts[key], starts[key] + window, INJECTION * diode_currents[key])}"
                          for key in ("pb", "nb"))
    supply = window_wave(starts["supply"], starts["supply"] + window, SUPPLY_STEP * supply_v)
    control = window_wave(starts["vctrl"], 2 * stop, CONTROL_STEP)
    deck = ring_deck(corner, ring, band, supply_v, iref_a, "ring frequency against its bias lines, supply and control",
                     stimulus, stop, supply, control)
    return deck, starts, stop


def kick_schedule(period):
    """Kick times one whole number of periods plus 1/KICKS apart, so the phases step evenly."""
    start = SETTLE_PERIODS * period
    kicks = start + period * (KICK_SPACING + 1 / KICKS) * np.arange(KICKS)
    signs = np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    return kicks, signs * KICK_CHARGE, kicks[-1] + (KICK_SPACING + 1) * period


def kick_deck(corner, ring, band, supply_v, iref_a, period):
    kicks, charges, stop = kick_schedule(period)
    stimulus = f"Ikick 0 xring.{ring.kicked} pwl({pulse_train(kicks, 2 * charges / KICK_WIDTH, KICK_WIDTH)})"
    deck = ring_deck(corner, ring, band, supply_v, iref_a, "ring impulse sensitivity from charge kicks",
                     stimulus, stop)
    return deck, kicks, charges, stop


def frozen_levels(ring, supply_v):
    """Held stage outputs for a DC point of the ring: alternate rails, the last one half way."""
    levels = {}
    for place, node in enumerate(ring.outputs):
        levels[node] = supply_v * (place % 2)
    levels[ring.outputs[-1]] = supply_v / 2
    return levels


def core_deck(corner, ring, band, ring_current, analysis, gains=(0.0, 0.0, 0.0)):
    """Two bias cells: one feeds REG2, which carries the ring's mean current through a mirror
    sink, and one sinks IREF_VCO from the ring. The ring is held at a DC point, and its supply
    copies REG2's output through a controlled source that draws nothing from it. The band lines
    sit on their own copy of VDD, so each supply path can be driven alone. Node w holds the
    ring's frequency deviation (Hz) from VDD_VCO, PB and NB with the measured gains."""
    holds = "\n".join(f"Vhold_{node} xring.{node} 0 {level:.4f}"
                      for node, level in frozen_levels(ring, 0.55).items())
    kv, kpb, knb = gains
    return f"""{head(corner, "bias, REG2 and the held ring: operating point, noise and supply transfer")}
Vdd vdd 0 dc {{vdd}} ac 1
Vddb vddb 0 dc {{vdd}} ac 1
Vband vband 0 dc {{vdd}} ac 1

* REG2 SIDE
{bias_instance("a_", "vdd", {"ireg2"})}
Xreg2 vdd 0 vdd a_vref a_ireg2 vreg reg2
Iring vdd sink_set {ring_current / 100:.6e}
Nsink_set sink_set sink_set 0 0 nmos_lvt l=60n nfin=4
Nsink vreg sink_set 0 0 nmos_lvt l=60n nfin=400
Cw_vreg vreg 0 {{cwire*cap_scale}}
Cw_avref a_vref 0 {{cwire*cap_scale}}

* RING SIDE
{bias_instance("b_", "vddb", {"ivco"})}
Evco vddvco 0 vreg 0 1
Vline b_ivco xring_iref 0
Vctl vctrl 0 {VCTRL_LOCK}
{ring.instance("vddvco", "vctrl", "xring_iref", band, "vband")}
Cw_ringout ringout 0 {{cwire*cap_scale}}
{holds}
Ew_supply w_supply 0 vddvco 0 {kv:.6e}
Ew_pb w_pb w_supply xring.{ring.lines['pb']} 0 {kpb:.6e}
Ew w w_pb xring.{ring.lines['nb']} 0 {knb:.6e}
.nodeset v(a_vref)=0.4 v(b_vref)=0.4 v(vreg)=0.55
{analysis}
.end
"""


OP_CONTROL = """.control
op
{prints}
.endc"""


def echo_lines(figures):
    return "\n".join(f"let value = {expression}\necho {name} = $&value" for name, expression in figures.items())


def core_operating_point(corner, folder, ring, band, ring_current):
    figures = {"vreg": "v(vreg)", "iref": "-i(vline)", "pb_current": f"abs(@n.xring.{ring.diodes['pb']}[ids])",
               "nb_current": f"abs(@n.xring.{ring.diodes['nb']}[ids])"}
    deck = core_deck(corner, ring, band, ring_current, OP_CONTROL.format(prints=echo_lines(figures)))
    _, cpu = run(deck, folder, "core_op")
    values = dict(zip(figures, need(read_figures(folder, "core_op"), list(figures), "core_op")))
    return values, cpu


# RING MEASUREMENTS

def labelled_crossings(time, waves, level):
    """Rising and falling crossings of every stage output in time order. Label 2k is output k
    rising and 2k + 1 falling; the labels must repeat with the period of the ring."""
    events = []
    for index, wave in enumerate(waves):
        for rising in (True, False):
            for moment in measure.crossings(time, wave, level, rising=rising):
                events.append((moment, 2 * index + (0 if rising else 1)))
    events.sort()
    times = np.array([event[0] for event in events])
    labels = np.array([event[1] for event in events], dtype=int)
    cycle = 2 * len(waves)
    if times.size < 2 * cycle or np.any(labels[cycle:] != labels[:-cycle]):
        raise NoiseError("the stage outputs do not switch in a steady order")
    return times, labels


def label_offsets(times, labels, cycle):
    """Time offset of each crossing label against label 0, and the period, from steady edges."""
    index = np.arange(times.size)
    count = index - index.mean()
    columns = [np.ones_like(count), count] + [(labels == label).astype(float) for label in range(1, cycle)]
    matrix = np.column_stack(columns)
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise NoiseError(f"{matrix.shape[0]} steady crossings are too few for the label offsets")
    solution = np.linalg.lstsq(matrix, times, rcond=None)[0]
    return np.concatenate([[0.0], solution[2:]]), cycle * solution[1]


def kick_response(times, labels, kicks, charges, reference_label, offsets, period, settle=KICK_SETTLE,
                  width=KICK_WIDTH):
    """Phase shift per coulomb and phase of each kick, from one run. Around every kick a line
    is fitted to the crossing times before it and another to those after it has settled, each
    with its own slope, since a kick also nudges the ring's frequency for a while; the step
    between them at the kick is the kick's time shift. A kick that makes later edges come
    early advances the phase, which counts positive. offsets and period come from steady edges
    of the same ring (label_offsets). Returns phases, shifts per coulomb (rad/C) and the rms of
    the line fits."""
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kicks.size != charges.size or kicks.size < 2 or np.any(charges == 0):
        raise NoiseError("kick times and charges differ in number, are too few or hold a zero charge")
    gap = np.diff(kicks).min()
    if gap < (settle + 0.5) * period:
        raise NoiseError("kicks closer than their settle window")
    corrected = times - offsets[labels]
    index = np.arange(times.size, dtype=float)
    reference = times[labels == reference_label]
    phases, shifts, residuals = [], [], []
    for place, kick in enumerate(kicks):
        start = kicks[place - 1] + settle * period if place else kick - gap
        stop = kicks[place + 1] - width if place + 1 < kicks.size else times[-1] + width
        before = (times > start) & (times < kick - width)
        after = (times > kick + settle * period) & (times < stop)
        if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
            raise NoiseError(f"kick {place}: too few settled crossings around it")
        middle = np.interp(kick, times, index)
        lines = []
        for part in (before, after):
            line = np.polyfit(index[part] - middle, corrected[part], 1)
            residuals.append(corrected[part] - np.polyval(line, index[part] - middle))
            lines.append(line)
        shifts.append(lines[1][1] - lines[0][1])
        last = reference[reference < kick - width]
        if last.size == 0:
            raise NoiseError("a kick comes before the first reference edge")
        phases.append(2 * math.pi * ((kick - last[-1]) / period % 1.0))
    response = -2 * math.pi * np.array(shifts) / period / charges
    residual = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))
    return np.array(phases), response, residual


def isf_summary(phases, response):
    """Mean and rms of the phase response over a cycle, from samples that must step evenly."""
    ordered = np.sort(np.asarray(phases, dtype=float))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if gaps.max() > 2.5 * 2 * math.pi / ordered.size:
        raise NoiseError(f"the kick phases leave a gap of {gaps.max():.2f} rad")
    response = np.asarray(response, dtype=float)
    return float(np.mean(response)), float(np.sqrt(np.mean(response ** 2)))


def window_mean(time, wave, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise NoiseError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(wave[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def window_state(table, ring, times, labels, start, count, cycle):
    """Period, label offsets and mean PB, NB, VDD_VCO and supply current over count whole
    periods from start."""
    reference = times[labels == 0]
    edges = reference[reference >= start][:count + 1]
    if edges.size < count + 1:
        raise NoiseError(f"fewer than {count} periods after {start:.4g} s")
    mask = (times >= edges[0]) & (times <= edges[-1])
    offsets, period = label_offsets(times[mask], labels[mask], cycle)
    time = table["time"]
    state = {"period": period, "offsets": offsets}
    probes = {"pb": f"v(xring.{ring.lines['pb']})", "nb": f"v(xring.{ring.lines['nb']})", "supply": "v(vddvco)",
              "current": "i(vvco)"}
    for name, key in probes.items():
        state[name] = window_mean(time, measure.column(table, key), edges[0], edges[-1])
    state["current"] = -state["current"]
    return state, edges


def sensitivities(baseline, windows):
    """K_PB and K_NB (Hz/V at a fixed VDD_VCO) from the two injection windows, and S, the
    relative frequency change over the relative VDD_VCO change."""
    frequency = 1 / baseline["period"]
    rows, moves = [], []
    for name in ("pb", "nb"):
        state = windows[name]
        rows.append([state["pb"] - baseline["pb"], state["nb"] - baseline["nb"]])
        moves.append(1 / state["period"] - frequency)
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-3 * np.prod(np.abs(matrix).max(axis=1)):
        raise NoiseError("the PB and NB injections moved the bias lines alike; no separate gains")
    kpb, knb = np.linalg.solve(matrix, np.array(moves))
    supply = windows["supply"]
    relative_v = (supply["supply"] - baseline["supply"]) / baseline["supply"]
    if abs(relative_v) < 1e-4:
        raise NoiseError("the VDD_VCO step did not move the supply")
    s_ring = ((1 / supply["period"] - frequency) / frequency) / relative_v
    return float(kpb), float(knb), float(s_ring)


# RING DRIVER

def snapshot_deck(corner, ring, band, values, name):
    """One instant of the cycle held as a DC point: every ring node at its value from the run,
    except the kicked stage's series nodes, which find their own level. The kicked output is
    held through a noiseless resistor and fed by the noise input, so the input-referred noise
    is the short-circuit current noise of the devices into that node."""
    # Newton can settle on a false root thousands of volts away when the free nodes start
    # from zero, so they and the kicked node start from the run, and the point is printed
    # for check_snapshot.
    guesses = [ring.kicked] + ring.free
    nodeset = " ".join(f"v(xring.{node})={values[node]:.6f}" for node in guesses)
    prints = echo_lines({f"dc_{node}": f"v(xring.{node})" for node in guesses})
    holds = []
    for node in ring.nodes:
        if node in ring.free:
            continue
        if node == ring.kicked:
            holds.append(f"Vsnap_{node} snap_{node} 0 {values[node]:.6f}\n"
                         f"Rsnap_{node} snap_{node} xring.{node} {HOLD_OHM} noisy=0")
        else:
            holds.append(f"Vsnap_{node} xring.{node} 0 {values[node]:.6f}")
    holds = "\n".join(holds)
    return f"""{head(corner, "ring stage held at one instant of its cycle")}
Vvco vddvco 0 {values['supply']:.6f}
Viref xring_iref 0 {values['iref']:.6f}
Vctl vctrl 0 {VCTRL_LOCK}
Vdd vdd 0 {{vdd}}
{ring.instance("vddvco", "vctrl", "xring_iref", band, "vdd")}
Cw_ringout ringout 0 {{cwire*cap_scale}}
{holds}
Iin 0 xring.{ring.kicked} dc 0 ac 1
.nodeset {nodeset}
.noise v(xring.{ring.kicked}) Iin {SWEEP} 1
{OP_NOISE_CONTROL.format(prints=prints, name=name)}
.end
"""


def check_snapshot(figures, ring, values, name):
    """The held DC point must be the instant of the run: the kicked node within SNAPSHOT_SLACK
    of its held level and the free series nodes within the rails."""
    guesses = [ring.kicked] + ring.free
    found = dict(zip(guesses, need(figures, [f"dc_{node}" for node in guesses], name)))
    if abs(found[ring.kicked] - values[ring.kicked]) > SNAPSHOT_SLACK:
        raise NoiseError(f"{name}: the held node {ring.kicked} sits at {found[ring.kicked]:.4g} V, "
                         f"not {values[ring.kicked]:.4f} V")
    for node in ring.free:
        if not -SNAPSHOT_SLACK < found[node] < values["supply"] + SNAPSHOT_SLACK:
            raise NoiseError(f"{name}: the free node {node} sits at {found[node]:.4g} V, outside the rails")
    return found


def input_referred(table):
    """Per-device input-referred noise (unit^2/Hz): {device: (total, flicker)}."""
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    result = {}
    for device in device_names(table):
        total, flicker = contributions(table, [device])
        result[device] = (total / gain ** 2, flicker / gain ** 2)
    return result


def stage_noise(corner, folder, ring, band, snapshots):
    """White and flicker short-circuit current noise into the kicked node at each snapshot,
    per device (A^2/Hz)."""
    cpu = 0.0
    frequency, per_device = None, []
    for index, values in enumerate(snapshots):
        name = f"stage{index:02d}"
        _, seconds = run(snapshot_deck(corner, ring, band, values, name), folder, name)
        cpu += seconds
        check_snapshot(read_figures(folder, name), ring, values, name)
        table = noise_table(folder, name)
        frequency = table["frequency"]
        devices = input_referred(table)
        total = sum(value[0] for value in devices.values())
        if not np.all(total > 0):
            raise NoiseError(f"{name}: no device noise at the kicked node")
        per_device.append(devices)
    return frequency, per_device, cpu


def ring_phase_psd(frequency, isf, per_device, stages):
    """Free-running phase PSD (rad^2/Hz, single-sided) of a ring of equal stages from the
    impulse sensitivity isf (rad/C at each snapshot phase) and the device noise at the same
    phases. White noise adds as the mean of isf^2 times its density over the cycle. Flicker is
    slow, so each device adds the square of the mean of isf times its noise amplitude."""
    isf = np.asarray(isf, dtype=float)
    if len(per_device) != isf.size:
        raise NoiseError("sensitivity and noise snapshots differ in number")
    devices = set(per_device[0])
    if any(set(snapshot) != devices for snapshot in per_device):
        raise NoiseError("the snapshots hold different devices")
    white = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    for device in devices:
        slow = np.array([snapshot[device][1] for snapshot in per_device])
        fast = np.array([snapshot[device][0] for snapshot in per_device]) - slow
        white += np.mean(isf[:, None] ** 2 * fast, axis=0)
        flicker += np.mean(isf[:, None] * np.sqrt(slow), axis=0) ** 2
    scale = stages / (2 * math.pi * frequency) ** 2
    return scale * (white + flicker), scale * white, scale * flicker


def ring_run_values(table, ring, times):
    """Node voltages of the ring at the given times, for snapshots."""
    time = table["time"]
    snapshots = []
    for moment in times:
        values = {node: float(np.interp(moment, time, table[f"v(xring.{node})"])) for node in ring.nodes}
        values["supply"] = float(np.interp(moment, time, table["v(vddvco)"]))
        values["iref"] = float(np.interp(moment, time, table["v(xring_iref)"]))
        snapshots.append(values)
    return snapshots


def edge_time(time, wave, start, stop, low=0.2, high=0.8):
    """Mean low-to-high rise time of a wave's rising edges between start and stop."""
    bottom, top = float(wave.min()), float(wave.max())
    first = measure.edges_within(measure.crossings(time, wave, bottom + low * (top - bottom)), start, stop)
    second = measure.edges_within(measure.crossings(time, wave, bottom + high * (top - bottom)), start, stop)
    pairs = [later - early for early in first for later in second[second > early][:1]]
    if not pairs:
        raise NoiseError("no whole rising edge of the ring output")
    return float(np.mean(pairs))


def ring_windows(corner, folder, band):
    """Operating point and the sensitivities of the ring's frequency (Hz/V) to VDD_VCO at fixed
    bias lines (kv), to PB and NB (kpb, knb), and its relative gains to VDD_VCO as a whole
    (s_ring) and to VCTRL (gain, 1/V)."""
    folder = Path(folder)
    ring = Ring(corner["netlist"])
    cycle = 2 * len(ring.outputs)
    point, cpu = core_operating_point(corner, folder, ring, band, 2e-3)
    supply_v, iref = point["vreg"], point["iref"]
    if not 0.3 < supply_v < corner["vdd"] or not 0 < iref < 1e-4:
        raise NoiseError(f"core operating point out of range: VDD_VCO {supply_v:.4f} V, IREF {iref:.3g} A")
    currents = {"pb": point["pb_current"], "nb": point["nb_current"]}
    deck, starts, stop = windows_deck(corner, ring, band, supply_v, iref, currents)
    table, seconds = run(deck, folder, "windows", data="ring.txt", stop=stop,
                         step=RING_STEP)
    cpu += seconds
    waves = [measure.column(table, f"v(xring.{node})") for node in ring.outputs]
    times, labels = labelled_crossings(table["time"], waves, supply_v / 2)
    baseline, edges = window_state(table, ring, times, labels, SETTLE_PERIODS * PERIOD_GUESS,
                                   BASELINE_PERIODS - 1, cycle)
    states = {}
    for name, start in starts.items():
        states[name], _ = window_state(table, ring, times, labels, start + WINDOW_SETTLE * PERIOD_GUESS,
                                       WINDOW_PERIODS - 1, cycle)
    kpb, knb, s_ring = sensitivities(baseline, states)
    supply = states["supply"]
    frequency = 1 / baseline["period"]
    kv = ((1 / supply["period"] - frequency) - kpb * (supply["pb"] - baseline["pb"])
          - knb * (supply["nb"] - baseline["nb"])) / (supply["supply"] - baseline["supply"])
    gain = (1 / states["vctrl"]["period"] / frequency - 1) / CONTROL_STEP
    ring_edge = edge_time(table["time"], measure.column(table, "v(ringout)"), edges[0], edges[-1])
    return {"ring": ring, "cycle": cycle, "supply_v": supply_v, "iref": iref, "frequency": frequency,
            "current": baseline["current"], "kv": kv, "kpb": kpb, "knb": knb, "s_ring": s_ring, "gain": gain,
            "ring_edge": ring_edge, "table": table, "times": times, "labels": labels, "baseline": baseline,
            "edges": edges, "cpu": cpu}


def measure_ring(corner, folder, band):
    """Sensitivities, impulse sensitivity and stage noise of the ring."""
    folder = Path(folder)
    result = ring_windows(corner, folder, band)
    ring, baseline = result["ring"], result["baseline"]
    supply_v, cpu = result["supply_v"], result["cpu"]
    kicked_label = 2 * ring.outputs.index(ring.kicked)

    deck, kicks, charges, stop = kick_deck(corner, ring, band, supply_v, result["iref"], baseline["period"])
    kicked, seconds = run(deck, folder, "kicks", data="ring.txt", stop=stop,
                          step=RING_STEP)
    cpu += seconds
    waves = [measure.column(kicked, f"v(xring.{node})") for node in ring.outputs]
    kick_times, kick_labels = labelled_crossings(kicked["time"], waves, supply_v / 2)
    phases, response, residual = kick_response(kick_times, kick_labels, kicks, charges, kicked_label,
                                               baseline["offsets"], baseline["period"])
    isf_dc, isf_rms = isf_summary(phases, response)

    # The noise is taken at the kick phases, on a steady cycle of the run without kicks
    times, labels = result["times"], result["labels"]
    reference = times[labels == kicked_label]
    origin = reference[reference > result["edges"][1]][0]
    snapshots = ring_run_values(result["table"], ring, origin + phases / (2 * math.pi) * baseline["period"])
    noise_frequency, per_device, seconds = stage_noise(corner, folder / "stage", ring, band, snapshots)
    cpu += seconds
    total, white, flicker = ring_phase_psd(noise_frequency, response, per_device, len(ring.outputs))
    result.update({"isf_dc": isf_dc, "isf_rms": isf_rms, "kick_residual": residual, "kick_phases": phases,
                   "kick_response": response, "noise_frequency": noise_frequency, "ring_psd": total,
                   "ring_white": white, "ring_flicker": flicker, "cpu": cpu})
    return result


# ATTRIBUTION

def group_noise(table, groups, ignored, transfer=None):
    """Noise of each device group at the output (unit^2/Hz), total and flicker. groups maps a
    source name to a test on device names; ignored names the devices that stand in for other
    blocks. A device that falls in no group and is not ignored is an error, so a changed
    netlist cannot drop a source silently. transfer divides the output noise to refer it to
    the input."""
    names = device_names(table)
    result = {name: [np.zeros_like(table["frequency"]), np.zeros_like(table["frequency"])] for name in groups}
    for device in sorted(names):
        owners = [name for name, test in groups.items() if test(device)]
        if len(owners) > 1:
            raise NoiseError(f"device {device} falls in {owners}")
        if not owners:
            if not ignored(device):
                raise NoiseError(f"device {device} belongs to no noise source")
            continue
        total, flicker = contributions(table, [device])
        result[owners[0]][0] += total
        result[owners[0]][1] += flicker
    scale = 1.0 if transfer is None else transfer ** 2
    return {name: (total / scale, flicker / scale) for name, (total, flicker) in result.items()}


def within(instance, names=None):
    """Test for devices inside subcircuit instance, optionally only those of the given names."""
    def test(device):
        parts = device.split(".")
        if len(parts) != 3 or parts[1] != instance:
            return False
        return names is None or parts[2] in names
    return test


def top_level(*prefixes):
    def test(device):
        parts = device.split(".")
        return len(parts) == 1 and device.startswith(prefixes)
    return test


# BIAS, REG2 AND RING BIAS

def core_noise(corner, folder, ring, band, ring_current, gains, frequency):
    """Frequency noise of the ring (Hz^2/Hz) from VREF through REG2, REG2 itself, the
    IREF_VCO line with its filters, and the ring's own bias network."""
    analysis = f".noise v(w) Vdd {SWEEP} 1\n{NOISE_CONTROL.format(name='core')}"
    _, cpu = run(core_deck(corner, ring, band, ring_current, analysis, gains), folder, "core")
    table = noise_table(folder, "core")
    others = {device.name for device in ring.devices} - ring.stage_devices - ring.line_devices
    groups = {
        "vref_reg2": lambda device: within("xbiasa_")(device),
        "reg2": within("xreg2"),
        "iref_vco": lambda device: within("xbiasb_")(device) or within("xring", ring.line_devices)(device),
        "ring_bias": within("xring", others),
    }
    ignored = lambda device: within("xring", ring.stage_devices)(device) or top_level("n.nsink", "n.nload_")(device)
    noise = group_noise(table, groups, ignored)
    scale = (F_TARGET / frequency) ** 2 / table["frequency"] ** 2
    return table["frequency"], {name: total * scale for name, (total, _) in noise.items()}, cpu


# PUMP, REG1 AND THE PUMP'S BIAS

def pump_deck(corner, trim, analysis):
    """Bias cell, REG1 and the pump with UP and DN both on, as in a lock pulse. VCTRL is held at
    the lock value through a noiseless resistor and fed by the noise input, so the
    input-referred noise is the pump's short-circuit output current noise."""
    trim_pins = " ".join("vdd" if bit else "0" for bit in bits(trim, 5))
    return f"""{head(corner, "pump in a lock pulse on REG1: noise and supply transfer")}
Vdd vdd 0 dc {{vdd}} ac 1
{bias_instance("p_", "vdd", {"ireg1", "icp"})}
Xreg1 vdd 0 vdd p_vref p_ireg1 vddcp reg1
Vsink p_icp pump_iref 0
Xpump vddcp 0 vddcp vddcp pump_iref {trim_pins} vctrl pump
Vhold hold 0 {VCTRL_LOCK}
Rhold hold vctrl {HOLD_OHM} noisy=0
Iin 0 vctrl dc 0 ac 0
Cw_vddcp vddcp 0 {{cwire*cap_scale}}
Cw_pvref p_vref 0 {{cwire*cap_scale}}
.nodeset v(p_vref)=0.4 v(vddcp)=0.6
.options rshunt=1e9
{analysis}
.end
"""


PUMP_GROUPS = {"pump": within("xpump"), "reg1": within("xreg1"), "pump_bias": within("xbiasp_")}


def pump_noise(corner, folder, trim):
    """Pump, REG1 and bias current noise into VCTRL while both switches are on (A^2/Hz), and
    the operating point: VDD_CP, the pump's reference sink and the net current."""
    prints = echo_lines({"vddcp": "v(vddcp)", "sink": "abs(i(vsink))", "icp": "abs(i(vhold))"})
    analysis = (f".noise v(vctrl) Iin {SWEEP} 1\n.control\nop\n{prints}\nrun\nsetplot noise1\nset wr_singlescale\n"
                f"set wr_vecnames\noption numdgt=10\nwrdata pump_noise.txt all\n.endc")
    _, cpu = run(pump_deck(corner, trim, analysis), folder, "pump")
    figures = read_figures(folder, "pump")
    vddcp, sink, net = need(figures, ["vddcp", "sink", "icp"], "pump")
    table = noise_table(folder, "pump")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    noise = group_noise(table, PUMP_GROUPS, top_level("n.nload_"), transfer=gain)
    return table["frequency"], noise, {"vddcp": vddcp, "sink": sink, "net": net}, cpu


LOCK_EDGE = 2.3e-9  # first compared edges, after 2 ns of precharge with the detector enabled
PULSE_STEP = 1.1e-12  # a 1 ps ceiling stops at the stop time itself at some VDD_CP levels


def lock_pulse_deck(corner, trim, vddcp, sink):
    """Detector on a clean VDD_CP with REF and FB edges together, through the reference buffer
    from 200 ohm sources, driving the pump. Gives the lock pulse of UP and DN."""
    edge = corner["ref_edge_s"] / 0.8
    trim_pins = " ".join("vdd" if bit else "0" for bit in bits(trim, 5))
    source = f"pulse(0 {{vdd}} {LOCK_EDGE:.4e} {edge:.4e} {edge:.4e} {0.5 / F_REF - edge:.4e} {1 / F_REF:.4e})"
    stop = LOCK_EDGE + 0.6e-9
    return f"""{head(corner, "detector lock pulse")}
Vdd vdd 0 {{vdd}}
Vcp vddcp 0 {vddcp:.6f}
Vref ref_source 0 {source}
Vfb fb_source 0 {source}
Rref ref_source ref_in {{ref_ohm}}
Rfb fb_source fb_in {{ref_ohm}}
Xrefbuf vdd 0 ref_in ref refbuf
Xfbbuf vdd 0 fb_in fb refbuf
Ven en_source 0 pwl(0 0 0.3n 0 {0.3e-9 + edge:.4e} {{vdd}})
Ren en_source en {{ref_ohm}}
Xpfd vddcp 0 en ref fb up dn ldw pfd
Isink pump_iref 0 {sink:.6e}
Xpump vddcp 0 up dn pump_iref {trim_pins} vctrl pump
Vhold vctrl 0 {VCTRL_LOCK}
Cw_up up 0 {{cwire*cap_scale}}
Cw_dn dn 0 {{cwire*cap_scale}}
Cw_ldw ldw 0 {{cwire*cap_scale}}
.options method=trap rshunt=1e9
.save v(up) v(dn) i(vhold)
.tran 1p {stop:.4e} 0 {PULSE_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pulse.txt v(up) v(dn) i(vhold)
.endc
.end
""", stop


def lock_pulse_widths(table, vddcp, stop):
    """Widths (s) of the UP and DN lock pulses, each crossing VDD_CP/2 once up and once down."""
    widths = []
    for name in ("v(up)", "v(dn)"):
        wave = measure.column(table, name)
        rise = measure.edges_within(measure.crossings(table["time"], wave, vddcp / 2), LOCK_EDGE - 0.1e-9, stop)
        fall = measure.edges_within(measure.crossings(table["time"], wave, vddcp / 2, rising=False), LOCK_EDGE, stop)
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise NoiseError(f"lock pulse: {name} gives {rise.size} rising and {fall.size} falling edges")
        widths.append(float(fall[0] - rise[0]))
    return widths


def lock_charge(table, stop):
    """Net charge (C) that the pump puts into VCTRL over the lock pulses, UP positive."""
    time = measure.column(table, "time")
    current = measure.column(table, "i(vhold)")
    inside = (time >= LOCK_EDGE - 0.1e-9) & (time <= stop)
    if inside.sum() < 10 or time[-1] < stop * (1 - 1e-6):
        raise NoiseError("lock pulse: the run does not cover the comparison")
    return float(np.trapezoid(current[inside], time[inside]))


def lock_pulses(corner, folder, trim, vddcp, sink):
    """UP and DN lock pulse widths (s) and the net lock charge (C) with the detector and pump on
    VDD_CP at vddcp."""
    deck, stop = lock_pulse_deck(corner, trim, vddcp, sink)
    table, cpu = run(deck, folder, "lock_pulse", data="pulse.txt", stop=stop, step=PULSE_STEP)
    return lock_pulse_widths(table, vddcp, stop), lock_charge(table, stop), cpu


def lock_duty(corner, folder, trim, vddcp, sink):
    """Share of the reference period for which the pump conducts in lock: the mean of the UP
    and DN lock pulses over the reference period."""
    widths, _, cpu = lock_pulses(corner, folder, trim, vddcp, sink)
    return float(np.mean(widths)) * F_REF, widths, cpu


def gated(white, flicker, duty):
    """Noise of a source that conducts for a share duty of every reference period, averaged
    over the period: white noise scales with the duty, slow (flicker) noise with its square."""
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} outside (0, 1]")
    return duty * white + duty ** 2 * flicker


# EDGE PATHS: REFERENCE BUFFER, DIVIDER AND OUTPUT BUFFER

class Flat:
    """Devices of several leaf instances with their nodes named as ngspice names them: ports
    by the nets they join, internal nodes as x<instance>.<node>."""

    def __init__(self, netlist, instances, supplies):
        self.devices, self.nodes, self.supplies = [], set(), set(supplies) | {"0"}
        for instance, cell, nets in instances:
            ports, devices = subcircuit(netlist, cell)
            if len(ports) != len(nets):
                raise NoiseError(f"{cell}: {len(ports)} ports, {len(nets)} nets given")
            names = dict(zip(ports, nets))
            rename = lambda node: names.get(node, "0" if node == "0" else f"{instance}.{node}")
            for device in devices:
                flat = Device(f"{device.kind}.{instance}.{device.name}", device.kind,
                              [rename(node) for node in device.nodes],
                              rename(device.gate) if device.gate else None)
                self.devices.append(flat)
                self.nodes.update(flat.nodes)
                if flat.gate:
                    self.nodes.add(flat.gate)
        self.nodes -= self.supplies
        gates = {device.gate for device in self.devices if device.gate}
        self.series = {node for node in self.nodes if node not in gates and "." in node}

    def drivers(self, node):
        """Transistors whose channels reach node, through series nodes only."""
        group, frontier, seen = [], [node], {node}
        while frontier:
            current = frontier.pop()
            for device in self.devices:
                if device.kind != "n" or current not in device.nodes or device in group:
                    continue
                group.append(device)
                for other in device.nodes:
                    if other in self.series and other not in seen:
                        seen.add(other)
                        frontier.append(other)
        return group, seen - {node}

    def rail(self, node):
        """The one supply that the node's drivers reach, or None for a node that no transistor
        here drives (a bench source)."""
        group, _ = self.drivers(node)
        if not group:
            return None
        rails = {other for device in group for other in device.nodes if other in self.supplies} - {"0"}
        if len(rails) != 1:
            raise NoiseError(f"{node} is driven from {len(rails)} supplies ({', '.join(sorted(rails)) or 'none'}), "
                             "so it has no rail of its own")
        return rails.pop()


def probe(node):
    return f"v({node})"


def node_crossings(table, node):
    """Crossings of a node's mid level, both ways, with +1 for rising and -1 for falling."""
    wave = measure.column(table, probe(node))
    low, high = float(wave.min()), float(wave.max())
    if high - low < 0.1:
        return np.array([]), np.array([])
    rising = measure.crossings(table["time"], wave, (low + high) / 2, rising=True)
    falling = measure.crossings(table["time"], wave, (low + high) / 2, rising=False)
    moments = np.concatenate([rising, falling])
    signs = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(moments)
    return moments[order], signs[order]


def trace_edge(flat, table, end, moment, start, window=200e-12):
    """The chain of node crossings that launched the crossing of node end at moment, back to
    node start: at every node, the input of its driving transistors that switched last."""
    chain = [(end, moment)]
    node = end
    while node != start:
        group, _ = flat.drivers(node)
        best = None
        for candidate in {device.gate for device in group} - {node}:
            if candidate in flat.supplies:
                continue
            moments, _ = node_crossings(table, candidate)
            earlier = moments[(moments < moment) & (moments > moment - window)]
            if earlier.size and (best is None or earlier[-1] > best[1]):
                best = (candidate, earlier[-1])
        if best is None:
            raise NoiseError(f"no input of {node} switched within {window * 1e12:.0f} ps before its edge")
        node, moment = best
        chain.append(best)
        if len(chain) > 40:
            raise NoiseError(f"the trace from {end} does not reach {start}")
    return chain[::-1]


def edge_rise_time(table, node, moment, share=0.1):
    """Time from the last moment the node sat within share of its swing of the rail it left, to
    its mid crossing at moment: the span in which noise charge moves that edge."""
    wave = measure.column(table, probe(node))
    time = table["time"]
    low, high = float(wave.min()), float(wave.max())
    before = time <= moment
    level = np.interp(moment - 1e-12, time, wave)
    rising = level < (low + high) / 2
    if rising:
        outside = np.nonzero(before & (wave <= low + share * (high - low)))[0]
    else:
        outside = np.nonzero(before & (wave >= high - share * (high - low)))[0]
    if outside.size == 0:
        raise NoiseError(f"{node} has no settled level before its edge")
    return moment - time[outside[-1]]


def edge_snapshot_deck(corner, flat, instance_lines, supply_lines, table, node, moment, name):
    """Every node held at its value at moment, except node, held through a noiseless resistor and
    fed by the noise input, and the series nodes of its drivers, which find their own level."""
    _, free = flat.drivers(node)
    holds = []
    for other in sorted(flat.nodes - free):
        value = float(np.interp(moment, table["time"], measure.column(table, probe(other))))
        if other == node:
            holds.append(f"Vsnap snap 0 {value:.6f}\nRsnap snap {other} {HOLD_OHM} noisy=0")
        else:
            holds.append(f"Vhold_{len(holds)} {other} 0 {value:.6f}")
    prints = echo_lines({"current": f"abs(v({node}) - v(snap)) / {HOLD_OHM}"})
    return f"""{head(corner, "edge path held at one crossing")}
Vdd vdd 0 {{vdd}}
{supply_lines}
{instance_lines}
{chr(10).join(holds)}
Iin 0 {node} dc 0 ac 1
.options rshunt=1e9
.noise v({node}) Iin {SWEEP} 1
{OP_NOISE_CONTROL.format(prints=prints, name=name)}
.end
"""


def edge_noise(corner, folder, flat, instance_lines, supply_lines, table, chain, skip):
    """Per crossing of a chain: white edge variance (s^2) and slow delay noise (s^2/Hz) from
    the short-circuit current noise into the node at the crossing, the current that moves the
    node there and the span over which the node moves before it crosses."""
    cpu, variance, slow, rows = 0.0, 0.0, None, []
    for place, (node, moment) in enumerate(chain):
        if node in skip:
            continue
        name = f"edge_{place:02d}"
        deck = edge_snapshot_deck(corner, flat, instance_lines, supply_lines, table, node, moment, name)
        _, seconds = run(deck, folder, name)
        cpu += seconds
        current = need(read_figures(folder, name), ["current"], name)[0]
        if current <= 0:
            raise NoiseError(f"{name}: no current moves {node} at its crossing")
        noise = noise_table(folder, name)
        devices = input_referred(noise)
        total = sum(value[0] for value in devices.values())
        flicker = sum(value[1] for value in devices.values())
        span = edge_rise_time(table, node, moment)
        white = float(total[-1] - flicker[-1])
        variance += white * span / (2 * current ** 2)
        term = (span / current) ** 2 * flicker
        slow = term if slow is None else slow + term
        rows.append((node, span, current, white))
    frequency = noise["frequency"] if rows else None
    return frequency, variance, slow, rows, cpu


def edge_psd(variance, slow, rate):
    """Timing-jitter PSD (s^2/Hz, single-sided) of edges at rate per second whose white part has
    variance per edge and whose slow part has the PSD slow."""
    return 2 * variance / rate + slow


PATH_STEP = 2e-12
RATIO_PATH = 6  # the retiming stage that launches FB is the same at every ratio
VDD_STEP = 0.03  # share of VDD; the delay moves by a picosecond or two
# From its held start the divider gives its first FB edge after about 12.5 input periods. The
# supply runs step VDD after it and take the next one.
SCHEDULE = {"reference": {"noise": 1.0e-9, "step": 2.5e-9, "stop": 4.7e-9},
            "feedback": {"noise": 4.5e-9, "step": 4.5e-9, "stop": 6.5e-9}}


def input_load(net, supply):
    """The detector's input on a clean VDD_CP: one 2-fin PMOS and one 2-fin NMOS gate."""
    return (f"Nload_{net}_p {supply} {net} {supply} {supply} pmos_lvt l=20n nfin=2\n"
            f"Nload_{net}_n 0 {net} 0 0 nmos_lvt l=20n nfin=2\nCw_{net} {net} 0 {{cwire*cap_scale}}")


def supply_wave(corner, step):
    vdd = corner["vdd"]
    if step is None:
        return f"{vdd}"
    return f"pwl(0 {vdd} {step:.4e} {vdd} {step + 20e-12:.4e} {vdd * (1 + VDD_STEP):.6f})"


def reference_path(corner, vddcp):
    instances = [("xrefbuf", "refbuf", ["vdd", "0", "ref_in", "refb"])]
    flat = Flat(corner["netlist"], instances, {"vdd", "vddcp"})
    edge = corner["ref_edge_s"] / 0.8
    supplies = f"Vcp vddcp 0 {vddcp:.6f}"
    lines = (f"Xrefbuf vdd 0 ref_in refb refbuf\n{input_load('refb', 'vddcp')}\n"
             f"Cw_ref_in ref_in 0 {{cwire*cap_scale}}")
    stimulus = (f"Vref ref_source 0 pulse(0 {corner['vdd']} 0.5n {edge:.4e} {edge:.4e} {0.5 / F_REF - edge:.4e} "
                f"{1 / F_REF:.4e})\nRref ref_source ref_in {{ref_ohm}}")
    return flat, lines, supplies, stimulus


def feedback_path(corner, supply_v, ring_edge):
    n_pins = " ".join("vdd" if bit else "0" for bit in bits(RATIO_PATH, 4))
    instances = [("xoutbuf", "outbuf", ["vdd", "vddvco", "0", "in_clk", "vdd", "vdd", "ckdiv", "clkout"]),
                 ("xdivider", "divider", ["vdd", "0", "ckdiv"] + n_pins.split() + ["fb"])]
    flat = Flat(corner["netlist"], instances, {"vdd", "vddvco", "vddcp", "vbench"})
    edge = ring_edge / 0.6  # 20-80% to the full ramp
    period = 1 / F_TARGET
    supplies = f"Vvco vddvco 0 {supply_v:.6f}\nVbench vbench 0 {{vdd}}\nVcp vddcp 0 0.6"
    lines = f"""Xoutbuf vdd vddvco 0 in_clk vdd vdd ckdiv clkout outbuf
Xdivider vdd 0 ckdiv {n_pins} fb divider
Cw_in in_clk 0 {{cwire*cap_scale}}
Cw_ckdiv ckdiv 0 {{cwire*cap_scale}}
Cspine clkout 0 {{spine_f*cap_scale}}
Nspine_p spine clkout vbench vbench pmos_lvt l=20n nfin={corner['spine_fins']}
Nspine_n spine clkout 0 0 nmos_lvt l=20n nfin={corner['spine_fins']}
{input_load('fb', 'vddcp')}"""
    stimulus = f"Vin in_clk 0 pulse(0 {supply_v:.6f} 0.1n {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})"
    divider = [node for node in flat.nodes if node.startswith("xdivider.")]
    start = (".ic " + " ".join(f"v({node})=0" for node in sorted(divider)) + "\n"
             ".nodeset v(xoutbuf.master)={vdd} v(xoutbuf.master_n)=0 v(xoutbuf.en_ret)={vdd} v(xoutbuf.slave_n)=0")
    return flat, lines, supplies, stimulus + "\n" + start


def path_deck(corner, flat, lines, supplies, stimulus, stop, step, title):
    """A transient of an edge path that writes every node and supply; VDD steps up by VDD_STEP
    at step."""
    probes = " ".join(probe(node) for node in sorted(flat.nodes | (flat.supplies - {"0"})))
    return f"""{head(corner, title)}
Vdd vdd 0 {supply_wave(corner, step)}
{supplies}
{lines}
{stimulus}
.option method=trap
.save {probes}
.tran 1p {stop:.4e} 0 {PATH_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata path.txt {probes}
.endc
.end
"""


def path_setup(corner, which, supply_v, ring_edge, vddcp):
    if which == "reference":
        return reference_path(corner, vddcp)
    return feedback_path(corner, supply_v, ring_edge)


def path_plan(corner, which, supply_v, ring_edge, vddcp, step):
    """Flat netlist, instance and supply lines, deck and stop time of the reference or feedback
    path's run, nominal (step False) or with a VDD step."""
    flat, lines, supplies, stimulus = path_setup(corner, which, supply_v, ring_edge, vddcp)
    times = SCHEDULE[which]
    stop = times["stop"] if step else times["noise"]
    deck = path_deck(corner, flat, lines, supplies, stimulus, stop, times["step"] if step else None,
                     f"{which} path edges")
    return flat, lines, supplies, deck, stop


def path_run(corner, folder, which, supply_v, ring_edge, vddcp, step):
    """Transient of the reference or feedback path, nominal (step False) or with a VDD step, as
    {flat, lines, supplies, deck, table, cpu}."""
    flat, lines, supplies, deck, stop = path_plan(corner, which, supply_v, ring_edge, vddcp, step)
    table, cpu = run(deck, Path(folder) / which, "path", data="path.txt", stop=stop, step=PATH_STEP)
    return {"flat": flat, "lines": lines, "supplies": supplies, "deck": deck, "table": table, "cpu": cpu}


def rows_until(table, stop):
    """The rows of a table up to stop. A node's levels are taken from its whole wave, so the
    noise runs must not see the VDD step that follows."""
    time = measure.column(table, "time")
    if time[-1] < stop * (1 - 1e-6):
        raise NoiseError(f"the path run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    keep = time <= stop
    return {name: np.asarray(values)[keep] for name, values in table.items()}


def rising_edges(table, node, start, stop):
    moments, signs = node_crossings(table, node)
    return moments[(signs > 0) & (moments > start) & (moments < stop)]


PATH_ENDS = {"reference": [("refb", "ref_in")], "feedback": [("fb", "in_clk"), ("clkout", "in_clk")]}


def path_chains(flat, table, which, start, stop):
    """The traced chain of the last rising edge of every path end between start and stop."""
    chains = []
    for end, source in PATH_ENDS[which]:
        edges = rising_edges(table, end, start, stop)
        if edges.size == 0:
            raise NoiseError(f"no rising edge of {end} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        chains.append(trace_edge(flat, table, end, edges[-1], source))
    return chains


RAIL_WINDOW = 50e-12  # the shortest pulse on a traced node is a half period of 3 GHz


def rail_crossing(table, node, rail, moment, window=RAIL_WINDOW):
    """The crossing of half of the rail's voltage at that instant, in the direction that node
    takes at moment, which must be its only crossing either way within window of moment."""
    time = measure.column(table, "time")
    if probe(rail) not in table:
        raise NoiseError(f"the path run did not write its rail {rail}")
    wave = measure.column(table, probe(node))
    offset = wave - measure.column(table, probe(rail)) / 2
    near = []
    for rising in (True, False):
        found = measure.crossings(time, offset, 0.0, rising=rising)
        near += [(float(value), rising) for value in found[np.abs(found - moment) < window]]
    if len(near) != 1:
        raise NoiseError(f"{node} crosses half of {rail} {len(near)} times within {window * 1e12:.0f} ps of "
                         f"{moment * 1e9:.4f} ns")
    crossing, rising = near[0]
    if rising != (np.interp(moment + 1e-12, time, wave) > np.interp(moment - 1e-12, time, wave)):
        raise NoiseError(f"{node} crosses half of {rail} the other way near {moment * 1e9:.4f} ns")
    return crossing


def on_rails(flat, table, chain):
    """The chain with every node taken where it crosses half of its own rail at that instant, as
    the next stage on that rail sees it. A node that the bench drives keeps its traced moment,
    because its source swings between fixed levels."""
    retimed = []
    for node, moment in chain:
        rail = flat.rail(node)
        retimed.append((node, moment if rail is None else rail_crossing(table, node, rail, moment)))
    return retimed


def split_chains(chains):
    """Nodes shared by the FB and CLKOUT chains, and those of each alone, the source excluded."""
    feedback, output = ([node for node, _ in chain[1:]] for chain in chains)
    shared = [node for node in feedback if node in output]
    if shared != feedback[:len(shared)] or shared != output[:len(shared)]:
        raise NoiseError("the FB and CLKOUT paths part and meet again")
    return shared, feedback[len(shared):], output[len(shared):]


def path_noise(corner, folder, supply_v, ring_edge, vddcp):
    """Edge jitter of the reference buffer and the divider (input), of outbuf after the split
    to the divider (output), and of outbuf's stages that both paths share, which act on the
    output as the ring does (phase, rad^2/Hz). The path runs carry the supply paths' VDD step
    after the noise window, so that the supply paths can take them over, and are returned too."""
    folder = Path(folder)
    sources, cpu, report, runs = {}, 0.0, {}, {}
    for which in ("reference", "feedback"):
        runs[which] = path_run(corner, folder, which, supply_v, ring_edge, vddcp, True)
        cpu += runs[which]["cpu"]
    flat, lines, supplies = (runs["reference"][key] for key in ("flat", "lines", "supplies"))
    table = rows_until(runs["reference"]["table"], SCHEDULE["reference"]["noise"])
    chain = path_chains(flat, table, "reference", 0.2e-9, SCHEDULE["reference"]["noise"])[0]
    frequency, variance, slow, rows, seconds = edge_noise(corner, folder / "reference", flat, lines, supplies,
                                                          table, chain, {chain[0][0]})
    cpu += seconds
    sources["reference"] = ("input", frequency, edge_psd(variance, slow, F_REF))
    report["reference"] = (variance, rows)

    flat, lines, supplies = (runs["feedback"][key] for key in ("flat", "lines", "supplies"))
    table = rows_until(runs["feedback"]["table"], SCHEDULE["feedback"]["noise"])
    chains = path_chains(flat, table, "feedback", 0.2e-9, SCHEDULE["feedback"]["noise"])
    shared, divider, output = split_chains(chains)
    groups = (("divider", chains[0], divider, "input", F_REF), ("outbuf", chains[1], output, "output", F_TARGET),
              ("outbuf_shared", chains[0], shared, "vco", F_TARGET))
    for name, chain, nodes, kind, rate in groups:
        skip = {node for node, _ in chain} - set(nodes)
        frequency, variance, slow, rows, seconds = edge_noise(corner, folder / name, flat, lines, supplies,
                                                              table, chain, skip)
        cpu += seconds
        psd = edge_psd(variance, slow, rate)
        if kind == "vco":
            psd = (2 * math.pi * F_TARGET) ** 2 * psd
        sources[name] = (kind, frequency, psd)
        report[name] = (variance, rows)
    return sources, report, runs, cpu


# SOURCES FOR THE MODEL

def check_sources(sources):
    """Every source must cover the grid with finite, positive values of a known kind."""
    for name, (kind, frequency, values) in sources.items():
        frequency = np.asarray(frequency, dtype=float)
        values = np.asarray(values)
        if kind not in ("vco", "current", "input", "output", "ring"):
            raise NoiseError(f"{name}: unknown kind {kind}")
        if frequency.shape != values.shape or frequency.size < 10 or np.any(np.diff(frequency) <= 0):
            raise NoiseError(f"{name}: frequency and values do not form a table")
        if frequency[0] > F_LOW * 1.01 or frequency[-1] < F_HIGH * 0.99:
            raise NoiseError(f"{name}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
        if not np.all(np.isfinite(values)) or (not np.iscomplexobj(values) and np.any(values <= 0)):
            raise NoiseError(f"{name}: non-finite or non-positive values")
    return sources


def measure_all(corner, folder, band, trim):
    """Every noise source and the figures behind them, from runs under folder/noise."""
    folder = Path(folder) / "noise"
    ring = measure_ring(corner, folder / "ring", band)
    cpu = ring["cpu"]
    scale = (F_TARGET / ring["frequency"]) ** 2
    sources = {"ring": ("vco", ring["noise_frequency"], ring["ring_psd"] * scale)}
    frequency, core, seconds = core_noise(corner, folder / "core", ring["ring"], band, ring["current"],
                                          (ring["kv"], ring["kpb"], ring["knb"]), ring["frequency"])
    cpu += seconds
    for name, psd in core.items():
        sources[name] = ("vco", frequency, psd)
    frequency, pump, point, seconds = pump_noise(corner, folder / "pump", trim)
    cpu += seconds
    duty, widths, seconds = lock_duty(corner, folder / "pump", trim, point["vddcp"], point["sink"])
    cpu += seconds
    for name, (total, flicker) in pump.items():
        sources[name] = ("current", frequency, gated(total - flicker, flicker, duty))
    paths, edges, path_runs, seconds = path_noise(corner, folder / "paths", ring["supply_v"], ring["ring_edge"],
                                                  point["vddcp"])
    cpu += seconds
    sources.update(paths)
    details = {"band": band, "trim": trim, "ring": ring, "pump_point": point, "duty": duty, "lock_pulses": widths,
               "edges": edges, "path_runs": path_runs, "cpu": cpu}
    return check_sources(sources), details


def characterise(corner, folder, band, trim):
    """Noise sources at the corner for the model, {name: (kind, f, psd)}: the ring's phase
    noise from its impulse sensitivity and stage noise; the frequency noise that REG2, VREF
    through REG2, the IREF_VCO line and the ring's bias network put on the ring; the current
    noise of the pump, REG1 and the pump's bias in lock; the edge jitter of the reference
    buffer, the divider and the output buffer. Every PSD is an estimate from simulated
    sensitivities and device noise."""
    sources, _ = measure_all(corner, folder, band, trim)
    return sources


# DIRECT RUN

ESTIMATE = "estimate from simulated sensitivities and device noise"


def value_at(frequency, values, point):
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(values))))


def loop_at(corner, trim, gain):
    """The loop at N = 12 with the nominal filter and pump scaled to the corner."""
    scale_r, scale_c = corner["res_scale"], corner["cap_scale"]
    loop_filter = model.Filter(model.R_FILTER * scale_r, model.C1_FILTER * scale_c, model.C2_FILTER * scale_c)
    return model.Loop(RATIO, trim * model.ICP_UNIT / scale_r, gain * F_TARGET, loop_filter)


def closed_loop(loop, sources, temperature):
    """Output phase PSD of every source in the loop and the jitter each gives, 10 kHz to 125 MHz."""
    grid = np.logspace(4, math.log10(125e6), 400)
    phase = model.output_phase_noise(loop, sources, grid, temperature)
    return grid, phase, {name: model.integrate_jitter(grid, psd, F_TARGET) for name, psd in phase.items()}


def main():
    import argparse
    import loop as loop_bench
    parser = argparse.ArgumentParser(description="noise sources of the model at the corner in SIGNOFF_*")
    parser.add_argument("--band", type=int, required=True, help="band that serves 3.0 GHz at this corner")
    parser.add_argument("--trim", type=int, required=True, help="TRIM of that band")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    corner = loop_bench.corner_from_environment()
    folder = Path(args.folder or corner["dir"])
    sources, details = measure_all(corner, folder, args.band, args.trim)
    ring = details["ring"]
    print(f"# every phase noise and jitter figure is an {ESTIMATE}")
    print(f"ring_ghz = {ring['frequency'] / 1e9:.4f}")
    print(f"ring_ma = {ring['current'] * 1e3:.3f}")
    print(f"vdd_vco_v = {ring['supply_v']:.4f}")
    print(f"s_ring_fast = {ring['s_ring']:.4f}")
    print(f"gain_per_v = {ring['gain']:.4f}")
    for name in ("kv", "kpb", "knb"):
        print(f"{name}_ghz_per_v = {ring[name] / 1e9:.4f}")
    print(f"isf_rms_rad_per_fc = {ring['isf_rms'] * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {ring['isf_dc'] * 1e-15:.6f}")
    print(f"kick_fit_rms_fs = {ring['kick_residual'] * 1e15:.2f}")
    print(f"lock_pulse_ps = {np.mean(details['lock_pulses']) * 1e12:.2f}")
    print(f"pump_duty_pct = {details['duty'] * 100:.3f}")
    for name, (variance, rows) in details["edges"].items():
        print(f"{name}_edge_fs = {math.sqrt(variance) * 1e15:.1f}")
    for name, (kind, frequency, values) in sources.items():
        for point in (1e5, 1e6, 1e7):
            value = value_at(frequency, values, point)
            label = f"{int(point / 1e3)}khz" if point < 1e6 else f"{int(point / 1e6)}mhz"
            if kind == "vco":
                print(f"{name}_l_{label}_dbc = {10 * math.log10(value / 2):.2f}")
            else:
                print(f"{name}_{kind}_{label} = {value:.4g}")
    grid, phase, jitter = closed_loop(loop_at(corner, args.trim, ring["gain"]), sources, corner["temp"])
    for name, psd in phase.items():
        for point in (1e5, 1e6, 1e7):
            label = f"{int(point / 1e3)}khz" if point < 1e6 else f"{int(point / 1e6)}mhz"
            print(f"{name}_locked_l_{label}_dbc = {10 * math.log10(value_at(grid, psd, point) / 2):.2f}")
    for name, seconds in jitter.items():
        print(f"rj_{name}_fs = {seconds * 1e15:.1f}")
    print(f"cpu_s = {details['cpu']:.1f}")


if __name__ == "__main__":
    main()
