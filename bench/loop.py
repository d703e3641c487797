#!/usr/bin/env python3
"""Whole-loop bench: band, trim, pump current and static offset found by short runs, then the
transistor loop from preset codes and a 100 ps phase error, run until it has settled and judged for
lock, reference spur and power, and the phase-domain model run from the same start beside it."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dalrail import measure, model, ngspice  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
RATIO = 12
F_TARGET = F_REF * RATIO
VCTRL_PRESET = 0.30
GAIN_POINTS = (0.20, 0.30, 0.40)
LOOP_GAIN_TARGET = 0.15  # Icp x R x g, the filter's R taken at 6 kohm nominal
ICP_STEP = 2e-6
R_NOMINAL = 6e3
PHASE_ERROR = 100e-12
LOCK_CYCLES = 16
SLOPE_LIMIT = 0.1e-12  # per cycle, least-squares trend over the lock window
OFFSET_LIMIT = 5e-12  # window mean against the predicted static offset
CHARGE_ERRORS = (-20e-12, -10e-12, 0.0)
MODEL_CYCLES = 400
STOP_LIMIT = 1300e-9  # simulated time with every continued piece
PIECE_CYCLES = 8  # each continued run
CHUNK_CYCLES = 32  # each run up to the model's count, so that a stop costs at most this much again
LOCK_COUNT_CYCLES = 67  # the controller's 64 LDW cycles and its synchroniser
CLOCK_ENABLE_CYCLES = 2  # CLK_EN after LOCK
MAX_STEP = 4e-12  # 83 steps a 3 GHz cycle, above the 50 that frequency and phase need
FAST_STEP = 2e-12  # shorter than the divider clock's edge at ff
CHARGE_STEP = 2e-12  # the detector bench's step for charge and pulse width
BEHAVIOURAL_STEP = 1e-12  # the behavioural PFD's bridges add up to one step of jitter

# The controller's RTL runs in Icarus through d_cosim. Its outputs are listed in the wrapper's port
# order, each with the pin or probe that it drives; LOCK and LOL reach no pin of the pll.
CONTROLLER = ROOT / "bench/loop_ctrl.sv"
CONTROLLER_INPUTS = ("xpll.refb", "fb", "ldw", "rstb")
CONTROLLER_OUTPUTS = ("b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "t3", "t4", "n0", "n1", "n2", "n3",
                      "en", "fs", "pfden", "preen", "presel0", "presel1", "clken", "lock", "lol")
PROBES = ("lock", "lol")
# Outputs that hold one level through a lock run reach their pins through a bridge and a series
# resistor. The transistor inverters stay on the outputs that switch in the run.
STATIC_OUTPUTS = ("b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "t3", "t4", "n0", "n1", "n2", "n3",
                  "en", "fs", "presel0", "presel1", "lock", "lol")
# About a four-fin output stage (3.7 kohm for the two-fin PMOS and 5.4 kohm for the one-fin NMOS
# of the inverters at tt). With 4 kohm the whole loop's operating point at tt diverged to NaN.
PIN_OHM = 2e3
BRIDGE_DELAY = 20e-12
STATE_FILE = "controller.state"
EDGE_MARGIN = 20e-12  # filter state read this long before the first compared edge

# The whole loop starts with C1 at the band run's own lock voltage, a phase step alone, except at
# the corners named here, which start from the preset cell's own level so that acquisition from
# it is shown on transistors.
START_FROM_PRESET = ("tt",)


def corner_from_environment():
    names = ("corner", "vdd", "temp", "res_scale", "cap_scale", "ref_ohm", "ref_edge_s", "spine_f",
             "spine_fins", "header", "netlist", "dir")
    corner = {}
    for name in names:
        value = os.environ.get("SIGNOFF_" + name.upper())
        if value is None or value == "":
            raise SystemExit(f"loop: SIGNOFF_{name.upper()} is not set; run this bench through signoff")
        corner[name] = value
    for name in ("vdd", "temp", "res_scale", "cap_scale", "ref_ohm", "ref_edge_s", "spine_f"):
        corner[name] = float(corner[name])
    corner["spine_fins"] = int(float(corner["spine_fins"]))
    return corner


# DECK PIECES

def bits(value, count):
    return [(value >> place) & 1 for place in range(count)]


def drivers(pins, supply="vbench"):
    """Each pin held at a logic level by an inverter, as the controller does."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"V{pin}_in {pin}_in 0 {'0' if level else '{vdd}'}")
        lines.append(f"Xdrive_{pin} {supply} 0 {pin}_in {pin} logic_drive")
    return "\n".join(lines)


LOGIC_DRIVE = """.subckt logic_drive VDD VSS IN OUT
Nmp OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nmn OUT IN VSS VSS nmos_lvt l=20n nfin=1
.ends logic_drive"""

SPINE_LOAD = """Cspine clkout 0 {spine_f*cap_scale}
Nspine_p spine clkout vbench vbench pmos_lvt l=20n nfin={spine_fins}
Nspine_n spine clkout 0 0 nmos_lvt l=20n nfin={spine_fins}"""

# Bias, REG1 and pump as the loop has them. The bias cell's REG2 and ring sinks are loaded by
# diode-connected PMOS, as in the pump bench, and the preset is off, as in lock. At ff, -40 C and
# 0.30 fF of wire load the operating point failed until the disabled preset's drive node had a
# first guess at VDD_CP, where its park switch holds it.
CHARGE_PATH = """Xbias vdd 0 en fs vref ireg1 ireg2 icp ivco ipre bias
Xreg1 vdd 0 en vref ireg1 vddcp reg1
Xpreset vddcp 0 0 0 0 ipre vctrl preset
.nodeset v(xpreset.drive)=0.6
Nmp_reg2 ireg2 ireg2 vdd vdd pmos_lvt l=60n nfin=8
Nmp_vco ivco ivco vdd vdd pmos_lvt l=40n nfin=6
Xpump vddcp 0 up dn icp t0 t1 t2 t3 t4 vctrl pump
Xfilter vctrl vz 0 filter
Vhold vctrl 0 {vhold}
Cw_vref vref 0 {cwire*cap_scale}
Cw_ireg1 ireg1 0 {cwire*cap_scale}
Cw_ireg2 ireg2 0 {cwire*cap_scale}
Cw_icp icp 0 {cwire*cap_scale}
Cw_ivco ivco 0 {cwire*cap_scale}
Cw_ipre ipre 0 {cwire*cap_scale}
Cw_vddcp vddcp 0 {cwire*cap_scale}
Cw_up up 0 {cwire*cap_scale}
Cw_dn dn 0 {cwire*cap_scale}
Cw_vz vz 0 {cwire*cap_scale}"""


def internal_nets(netlist, cell):
    """Nets of a subcircuit that are not its ports, read from the netlist text."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"loop: no subcircuit {cell} in {netlist}")
    header, body = match.groups()
    ports = set(header.lower().split())
    nets = set()
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0][0] in "*+.":
            continue
        kind = fields[0][0].lower()
        count = {"n": 4, "r": 2, "c": 2}.get(kind, 0)
        nets.update(field.lower() for field in fields[1:1 + count])
    return sorted(nets - ports - {"0"})


def max_step(corner):
    """Largest time step of the band and whole-loop runs. At ff and -40 C a 4 ps step that spans a
    CKDIV edge lets the first Newton iteration throw the prescaler's stacked nodes below ground,
    the compiled model has no voltage limiting, and the iteration runs away to NaN, from which
    ngspice does not recover by shortening the step. Runs also stop in the same way where the
    prescaler's output switches, 18 to 21 ps after a CKDIV rise. Tighter truncation-error control,
    damping, gear and breakpoints around the edges either stopped within 40 ns of a band run at ff
    with a 4 ps ceiling or cost as much as 2 ps. The 2 ps step still stops a 40 ns band run now
    and then, and the first fallback took that run through."""
    return FAST_STEP if corner.get("corner") == "ff" else MAX_STEP


def enable_start(corner, prefix):
    """EN gets a first guess, and the bias cell's EN inverter output is held low for the operating
    point, which is its own value with EN high."""
    return f".nodeset v(en)={corner['vdd']}\n.ic v({prefix}xbias.enb)=0"


# The operating point at ff and -40 C fails with the preset on until its output stage has a first
# guess near the values it settles to with VCTRL at 0.30 V, in the whole loop and in the model
# bench's preset deck alike.
def preset_guess(prefix):
    return (f".nodeset v({prefix}level)=0.3 v({prefix}midsel)=0.3 v({prefix}psrc)=0.35 "
            f"v({prefix}nsnk)=0.25 v({prefix}tail)=0.05")


def start_conditions(corner, prefix, hold_divider=True):
    """Initial conditions that the operating point holds and the transient releases. The
    divider's dynamic nodes float at DC, so they are held at zero where asked, and two ring nodes
    are set apart, since the ring's exact DC point is an unstable balance. The regulated supplies
    and VREF get a first guess near their settled values, without which the operating point can
    diverge. The whole loop's operating point at ff and -40 C diverges with the divider held at
    zero and converges without it, so the whole-loop decks leave the divider free."""
    divider = " ".join(f"v({prefix}xdivider.{net})=0" for net in internal_nets(corner["netlist"], "divider"))
    supplies = "vdd_vco" if prefix else "vddvco"
    held = f".ic {divider}\n" if hold_divider else ""
    return (f"{held}.ic v({prefix}xring.r1)=0 v({prefix}xring.r2)=0.5\n"
            f".nodeset v({prefix}{supplies})=0.55 v({prefix}vref)=0.4\n{enable_start(corner, prefix)}")


def head(corner, tone=None):
    return f""".include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/spice/pll.sp
.param spine_fins={corner['spine_fins']}
{LOGIC_DRIVE}
{supply_sources(tone)}
"""


def trim_pins(trim):
    return {f"t{i}": bit for i, bit in enumerate(bits(trim, 5))}


def band_deck(corner, band, vctrl, stop):
    band_pins = {f"b{i}": bit for i, bit in enumerate(bits(band, 5))}
    n_pins = {f"n{i}": bit for i, bit in enumerate(bits(RATIO, 4))}
    pins = {"en": 1, "fs": 0, "clken": 0, "rstb": 1, **band_pins, **n_pins}
    return f"""oscillator frequency at one band and control voltage
{head(corner)}
Xbias vdd 0 en fs vref ireg1 ireg2 icp ivco ipre bias
Xreg2 vdd 0 en vref ireg2 vddvco reg2
Xring vddvco 0 vctrl ivco fs b0 b1 b2 b3 b4 ringout ring
Xoutbuf vdd vddvco 0 ringout clken rstb ckdiv clkout outbuf
Xdivider vdd 0 ckdiv n0 n1 n2 n3 fb divider
Vctrl vctrl_source 0 {vctrl}
Rctrl vctrl_source vctrl 1k
{SPINE_LOAD}
{drivers(pins)}
{start_conditions(corner, "")}
.option method=trap
.save v(ckdiv)
.tran 1p {stop} 0 {max_step(corner)}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata band.txt v(ckdiv)
.endc
.end
"""


def pump_deck(corner, trim, vctrl, switch):
    """One pump switch held on by an inverter on VDD_CP; the operating point is the DC current,
    and a short transient shows that nothing moves."""
    levels = {"up": int(switch == "up"), "dn": int(switch == "dn")}
    return f"""pump current with one switch held on
{head(corner)}
.param vhold={vctrl}
{CHARGE_PATH}
{drivers({"en": 1, "fs": 0, **trim_pins(trim)})}
Vup_in up_in 0 {'0' if levels['up'] else '{vdd}'}
Vdn_in dn_in 0 {'0' if levels['dn'] else '{vdd}'}
Xdrive_up vddcp 0 up_in up logic_drive
Xdrive_dn vddcp 0 dn_in dn logic_drive
.nodeset v(vref)=0.4 v(vddcp)=0.6
{enable_start(corner, '')}
.option method=trap
.save i(vhold) v(vddcp)
.tran 1p 200p 0 {CHARGE_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pump.txt i(vhold) v(vddcp)
.endc
.end
"""


def charge_deck(corner, trim, vctrl, error):
    """Detector and pump on REG1 with VCTRL held. REF and FB come through equal buffers from
    equal sources, FB delayed by the phase error. The detector is enabled after the operating
    point, and the second comparison, at 5 ns, is the one measured."""
    edge = corner["ref_edge_s"] / 0.8
    return f"""detector and pump charge at one phase error
{head(corner)}
.param vhold={vctrl}
{CHARGE_PATH}
Xrefbuf vdd 0 ref refb refbuf
Xfbbuf vdd 0 fbin fb refbuf
Xpfd vddcp 0 pfden refb fb up dn ldw pfd
Cw_refb refb 0 {{cwire*cap_scale}}
Cw_fb fb 0 {{cwire*cap_scale}}
Cw_ldw ldw 0 {{cwire*cap_scale}}
{drivers({"en": 1, "fs": 0, **trim_pins(trim)})}
Vpfden_in pfden_in 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.33n 0)
Xdrive_pfden vbench 0 pfden_in pfden logic_drive
Rref ref_source ref {{ref_ohm}}
Vref ref_source 0 pulse(0 {{vdd}} 1n {edge} {edge} {0.5 * PERIOD - edge} {PERIOD})
Rfb fb_source fbin {{ref_ohm}}
Vfb fb_source 0 pulse(0 {{vdd}} {1e-9 + error} {edge} {edge} {0.5 * PERIOD - edge} {PERIOD})
.nodeset v(vref)=0.4 v(vddcp)=0.6
{enable_start(corner, '')}
.option method=trap
.save i(vhold) v(refb) v(fb)
.tran 1p 8.8n 0 {CHARGE_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata charge.txt i(vhold) v(refb) v(fb)
.endc
.end
"""


# CONTROLLER

def start_levels(band, trim):
    """Every controller output as a relock search at N = 12 leaves it, one cycle before acquisition."""
    levels = {f"b{i}": bit for i, bit in enumerate(bits(band, 5))}
    levels.update(trim_pins(trim))
    levels.update({f"n{i}": bit for i, bit in enumerate(bits(RATIO, 4))})
    levels.update({"en": 1, "fs": 0, "pfden": 0, "preen": 1, "presel0": 0, "presel1": 0, "clken": 0, "lock": 0,
                   "lol": 0})
    return levels


def levels_word(levels):
    return sum(levels[pin] << place for place, pin in enumerate(CONTROLLER_OUTPUTS))


def read_state(path, stop, origin=0.0):
    """Output levels from the state file that the wrapper writes at every fall of REF. The file
    must come from the last REF period before stop, so that the continued run starts from the
    controller's state at the join. The wrapper counts time from the start of its own run, which
    began at origin."""
    try:
        lines = Path(path).read_text().splitlines()
        saved_at = int(lines[0].split()[0]) * 1e-12
        word = lines[1].strip()
    except (OSError, ValueError, IndexError) as error:
        raise SystemExit(f"loop: no controller state in {path} ({error})") from error
    if len(word) != len(CONTROLLER_OUTPUTS) or set(word) - {"0", "1"}:
        raise SystemExit(f"loop: garbled output levels '{word}' in {path}")
    saved_at += origin
    if not stop - PERIOD < saved_at <= stop:
        raise SystemExit(f"loop: the controller state in {path} is from {saved_at * 1e9:.3f} ns, not from the "
                         f"last REF period before {stop * 1e9:.3f} ns")
    return {pin: int(bit) for pin, bit in zip(CONTROLLER_OUTPUTS, reversed(word))}


def compile_controller(folder, band, trim, levels, resume=None):
    """The wrapper and the controller's RTL compiled by Icarus into the run folder."""
    if shutil.which("iverilog") is None:
        raise SystemExit("loop: iverilog is not on the PATH, so the controller cannot run in the loop")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "loop_ctrl.vvp"
    image.unlink(missing_ok=True)
    parameters = {"BAND": band, "TRIM": trim, "LEVELS": f"{len(CONTROLLER_OUTPUTS)}'d{levels_word(levels)}",
                  "SAVE": f'"{folder / STATE_FILE}"'}
    if resume is not None:
        parameters["RESUME"] = f'"{Path(resume).resolve()}"'
    sources = [CONTROLLER, *sorted((ROOT / "rtl").glob("*.sv"))]
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "loop_ctrl",
               *(f"-Ploop_ctrl.{name}={value}" for name, value in parameters.items()), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise SystemExit(f"loop: iverilog failed on the controller\n{result.stdout}{result.stderr}")
    return image


def controller_lines(corner, image, levels, bridged=STATIC_OUTPUTS):
    """REF at the detector, FB, LDW and RSTB reach the controller through adc_bridge. Each output
    reaches its pin or probe through dac_bridge, and then through a series resistor where it is
    in bridged or through a logic_drive inverter on the bench supply elsewhere. d_cosim holds every
    output at ZERO through the operating point, and the wrapper gives each output's change from
    its level in levels, so the ports are inverted here wherever that change must start at the
    pin's own level."""
    vdd = corner["vdd"]
    ports = ("clk_ref", "fb", "ldw", "rst_n")
    inputs = " ".join(f"{port}_logic" for port in ports)

    def polarity(pin):
        # the inverter's input carries the complement, the resistor's the level itself
        return "~" if bool(levels[pin]) == (pin in bridged) else ""

    outputs = " ".join(f"{polarity(pin)}{pin}_logic" for pin in CONTROLLER_OUTPUTS)
    driven = [pin for pin in CONTROLLER_OUTPUTS if pin not in bridged]
    resisted = [pin for pin in CONTROLLER_OUTPUTS if pin in bridged]
    lines = [f"Ainputs [{' '.join(CONTROLLER_INPUTS)}] [{inputs}] to_logic",
             f"Acontroller [{inputs}] [{outputs}] controller"]
    if driven:
        lines.append(f"Aoutputs [{' '.join(f'{pin}_logic' for pin in driven)}] "
                     f"[{' '.join(f'{pin}_in' for pin in driven)}] from_logic")
        lines += [f"Xdrive_{pin} vbench 0 {pin}_in {pin} logic_drive" for pin in driven]
    if resisted:
        lines.append(f"Astatic [{' '.join(f'{pin}_logic' for pin in resisted)}] "
                     f"[{' '.join(f'{pin}_drive' for pin in resisted)}] from_logic")
        lines += [f"Rdrive_{pin} {pin}_drive {pin} {PIN_OHM:g}" for pin in resisted]
    lines += [f"Cw_{pin} {pin} 0 {{cwire*cap_scale}}" for pin in PROBES]
    lines += [f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE_DELAY} "
              f"fall_delay={BRIDGE_DELAY}",
              f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={BRIDGE_DELAY} t_fall={BRIDGE_DELAY}",
              f'.model controller d_cosim simulation="ivlng" sim_args=["{image}"] delay={BRIDGE_DELAY}']
    return "\n".join(lines)


def supply_sources(tone=None):
    """VDD and the bench supply of the logic-pin drivers and the spine stage, which the chip
    shares with the IP, both with the same tone (peak-to-peak volts, hertz and, for a run that
    continues another, its starting phase in degrees) where one is given."""
    if tone is None:
        level = "{vdd}"
    elif len(tone) == 2:
        level = f"sin({{vdd}} {tone[0] / 2:g} {tone[1]:g})"
    else:
        level = f"sin({{vdd}} {tone[0] / 2:g} {tone[1]:g} 0 0 {tone[2]:.9g})"
    return f"Vdd vdd 0 {level}\nVbench vbench 0 {level}"


def lock_deck(corner, band, trim, ref_delay, enable_time, stop, behavioural=False, resume=None, controller=None,
              vz_start=VCTRL_PRESET, tone=None, probed=None):
    """The lock run. resume names a file of node voltages written at the end of an earlier run,
    which this run continues from; the reference's delay is then counted from that point.
    controller, the compiled wrapper and its start levels, drives every logic pin but RSTB; without
    it bench drivers hold them, with the detector enabled at enable_time. The preset holds VCTRL
    at its level until the detector is enabled, and C1 starts at vz_start. A tone (peak-to-peak
    volts, hertz) rides on VDD and on the bench supply, and every controller output then drives
    its pin through an inverter on that supply. probed, the text and sense sources of
    probed_pll(), puts that copy of the pll in place and saves each block's supply current, with
    CLK_EN high."""
    if behavioural:
        core = f"""Xvco vctrl ckdiv vco_behav fnom={F_TARGET} fcentre={corner['f_centre']} gain={corner['gain']} vhigh={{vdd}}
Xdivider ckdiv fb divider_behav ratio={RATIO}
Xpfd refb fb vctrl pfd_pump_behav icp={trim * ICP_STEP / corner['res_scale']}
Xfilter vctrl vz 0 filter
Rref_load ref refb 1
Rclkout ckdiv clkout 1
Vldw ldw 0 {{vdd}}"""
        behavioural_include = f".include {ROOT}/bench/behavioural/blocks.sp\n"
        probes = "v(refb) v(fb) v(clkout) v(ldw) v(vctrl)"
        supply = "v(vdd)"
        start = f".ic v(vctrl)={VCTRL_PRESET} v(vz)={VCTRL_PRESET}"
    else:
        pins = {f"b{i}": bit for i, bit in enumerate(bits(band, 5))}
        pins.update(trim_pins(trim))
        pins.update({f"n{i}": bit for i, bit in enumerate(bits(RATIO, 4))})
        pins.update({"en": 1, "fs": 0, "presel0": 0, "presel1": 0, "clken": 0 if probed is None else 1, "rstb": 1})
        if controller is None:
            # the preset holds VCTRL until the detector is enabled, as the controller does
            enable = (f"pwl(0 {{vdd}} {enable_time} {{vdd}} {enable_time + 30e-12} 0)" if resume is None else "0")
            release = (f"pwl(0 0 {enable_time} 0 {enable_time + 30e-12} {{vdd}})" if resume is None else "{vdd}")
            logic = f"""{drivers(pins)}
Vpfden_in pfden_in 0 {enable}
Xdrive_pfden vbench 0 pfden_in pfden logic_drive
Vpreen_in preen_in 0 {release}
Xdrive_preen vbench 0 preen_in preen logic_drive"""
        else:
            bridged = STATIC_OUTPUTS if tone is None else ()
            logic = f"{drivers({'rstb': 1})}\n{controller_lines(corner, *controller, bridged=bridged)}"
        start = (f".include {resume}" if resume is not None else
                 f"{start_conditions(corner, 'xpll.', hold_divider=False)}\n{preset_guess('xpll.xpreset.')}\n"
                 f".ic v(vctrl)={VCTRL_PRESET} v(xpll.vz)={vz_start}")
        cell = "pll" if probed is None else f"pll_probed\n{probed[0]}"
        core = f"""Xpll vdd 0 ref en fs b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 n0 n1 n2 n3 pfden preen presel0 presel1 clken rstb clkout fb ldw vctrl {cell}
{logic}
{SPINE_LOAD}"""
        behavioural_include = ""
        probes = "v(xpll.refb) v(fb) v(clkout) v(ldw) v(vctrl) v(xpll.vz) v(xpll.vdd_cp)"
        if controller is not None:
            probes += " v(pfden) v(clken) v(preen) v(lock) v(lol)"
        supply = "i(vdd)" if tone is None else "i(vdd) v(vdd)"
        if probed is not None:
            supply += "".join(f" i({sense})" for sense in probed[1])
    edge = corner["ref_edge_s"] / 0.8
    return f"""whole loop from preset codes and a phase error
{head(corner, tone)}{behavioural_include}
{core}
Rref ref_source ref {{ref_ohm}}
Vref ref_source 0 pulse(0 {{vdd}} {ref_delay} {edge} {edge} {0.5 * PERIOD - edge} {PERIOD})
{start}
.option method=trap
.save {probes} {supply}
.tran 1p {stop} 0 {BEHAVIOURAL_STEP if behavioural else max_step(corner)}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lock.txt {probes} {supply}
{'' if behavioural else 'wrnodev end.ic'}
.endc
.end
"""


# POWER BY BLOCK
# REG1 makes VDD_CP and REG2 makes VDD_VCO, so the blocks on those rails draw from VDD through the
# pass devices, and a regulator's own share is what it takes from VDD less what its rail gives out.
RAIL_MAKERS = {"vdd": None, "vdd_cp": "xreg1", "vdd_vco": "xreg2"}
POWER_CYCLES = 2
POWER_CORNERS = ("tt",)


def probed_pll(text):
    """The pll subcircuit of text as pll_probed, with a sense source between each rail and each
    block that it feeds. Returns the subcircuit's text and the sense sources, each named
    v.xpll.vsense_BLOCK_RAIL, with its block and rail."""
    match = re.search(r"^\.subckt\s+pll\s.*?^\.ends\s+pll[ \t]*$", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit("loop: no subcircuit pll to probe")
    lines, senses = [], []
    for line in match.group(0).replace("\n+", " ").splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "pll_probed"
        elif fields and fields[0].lower() == ".ends":
            lines += [f"Vsense_{block}_{rail} {rail} {rail}_{block} 0" for block, rail in senses]
            fields[1] = "pll_probed"
        elif fields and fields[0][0] in "xX":
            block = fields[0].lower()
            nodes = len([field for field in fields if "=" not in field]) - 1
            for place in range(1, nodes):
                rail = fields[place].lower()
                if rail in RAIL_MAKERS and RAIL_MAKERS[rail] != block:
                    fields[place] = f"{rail}_{block}"
                    senses.append((block, rail))
        lines.append(" ".join(fields))
    if not any(rail == "vdd" for _, rail in senses):
        raise SystemExit("loop: no block of the pll is fed from VDD")
    return "\n".join(lines), {f"v.xpll.vsense_{block}_{rail}": (block, rail) for block, rail in senses}


def block_power(table, senses, vdd, start, stop):
    """Mean power (W) that each block takes from VDD between start and stop, from the sense
    sources of probed_pll() at a constant VDD."""
    power = {}
    for sense, (block, rail) in senses.items():
        current = -measure.average_power(table["time"], np.ones_like(table["time"]), table[f"i({sense})"],
                                         start, stop)
        power[block[1:]] = power.get(block[1:], 0.0) + vdd * current
        maker = RAIL_MAKERS[rail]
        if maker is not None:
            power[maker[1:]] = power.get(maker[1:], 0.0) - vdd * current
    return power


def power_by_block(corner, folder, band, trim, ref_delay, start, resume):
    """A short run from the end of the lock run, with every controller pin held by a driver at
    its locked level and CLK_EN high, that splits the power by block over POWER_CYCLES whole REF
    periods. Returns the power of each block (W), their sum and VDD's own, and the CPU time."""
    probed = probed_pll((ROOT / "spice/pll.sp").read_text())
    next_edge = ref_delay + math.ceil((start - ref_delay) / PERIOD) * PERIOD
    stop = (POWER_CYCLES + 1.5) * PERIOD
    deck = lock_deck(corner, band, trim, next_edge - start, 0.0, stop, resume=resume, probed=probed)
    run_folder = folder / "power"
    ngspice.write_spiceinit(run_folder)
    table, cpu = simulate(deck, run_folder, "power", "lock.txt", stop)
    ref = measure.crossings(table["time"], table["v(xpll.refb)"], corner["vdd"] / 2)
    if ref.size < POWER_CYCLES + 1:
        raise SystemExit(f"loop: {ref.size} REF edges in the power run, {POWER_CYCLES + 1} needed")
    window = ref[-(POWER_CYCLES + 1)], ref[-1]
    power = block_power(table, probed[1], corner["vdd"], *window)
    total = measure.average_power(table["time"], np.full_like(table["time"], corner["vdd"]), table["i(vdd)"],
                                  *window)
    return power, total, cpu


# MEASUREMENTS

# Damping comes before the smaller steps, because a 2 ps step moves the ring's frequency by about
# 0.1% against the 4 ps step, and a continued run must keep the frequency of the run it continues.
def fallbacks(step):
    """Settings tried in turn when a run with the largest step `step` stops."""
    return (("vntol = 10 uV", ".option method=trap\n", ".option method=trap vntol=1e-5\n"),
            ("gmin = 1e-10 S", ".option method=trap\n", ".option method=trap gmin=1e-10\n"),
            ("trapezoidal damping xmu = 0.49", ".option method=trap\n", ".option method=trap xmu=0.49\n"),
            (f"a {step / 2 * 1e12:g} ps step", f" 0 {step}\n", f" 0 {step / 2}\n"),
            (f"a {step / 4 * 1e12:g} ps step", f" 0 {step}\n", f" 0 {step / 4}\n"))


def deck_step(deck):
    """The largest time step on the deck's .tran line."""
    match = re.search(r"^\.tran \S+ \S+ 0 (\S+)$", deck, re.M)
    if not match:
        raise ngspice.SimulationError("loop: no .tran line with a largest step in the deck")
    return float(match.group(1))


def simulate(deck, folder, name, data, stop):
    """Run a deck; where ngspice gives up on a time step, run it again with vntol raised from 1 to
    10 uV, then with gmin raised from 1e-12 to 1e-10 S, then with slight trapezoidal damping, then
    with half and a quarter of the largest step. Each of these moves the time points, so that a Newton runaway on a fast edge may not
    happen again."""
    table, cpu, _ = simulate_from(deck, folder, name, data, stop)
    return table, cpu


def simulate_from(deck, folder, name, data, stop, first=0, ladder=True, failed=None):
    """simulate() from the attempt numbered first, which also returns the attempt that ran. The
    CPU time includes every failed attempt. Without ladder only the attempt numbered first runs.
    failed is the error of that attempt where it has already run and stopped, and the ladder then
    goes on from the next."""
    attempts = (("", None, None),) + fallbacks(deck_step(deck))
    failure, spent = failed, 0.0
    for number, (label, old, new) in enumerate(attempts):
        if number < first or (number == first and failed is not None) or (old is not None and old not in deck):
            continue
        if failure is not None and not ladder:
            break
        if number > first:
            print(f"# {name}: time step too small, run again with {label}", file=sys.stderr)
        elif label:
            print(f"# {name}: run with {label}, as the run it continues", file=sys.stderr)
        try:
            table, cpu = ngspice.run(deck if old is None else deck.replace(old, new), folder, name, data=data,
                                     stop=stop)
            return table, cpu + spent, number
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error):
                raise
            failure = error
            spent += error.cpu or 0.0
    failure.cpu = spent
    raise failure


def clean_stop_before(start, failed_at, stop):
    """The last stop time before a failure at failed_at, at least half a period before it and a
    whole number of periods before stop, or None when none lies a period after start."""
    end = stop - math.ceil((stop - failed_at + PERIOD / 2) / PERIOD - 1e-9) * PERIOD
    return end if end >= start + PERIOD else None


def frequency_at(corner, folder, band, vctrl, log):
    stop = 4e-9
    table, cpu = simulate(band_deck(corner, band, vctrl, stop), folder, f"band{band}_{vctrl:.2f}", "band.txt", stop)
    edges = measure.edges_within(measure.crossings(table["time"], table["v(ckdiv)"], corner["vdd"] / 2),
                                 stop / 2, stop)
    frequency = measure.mean_frequency(edges)
    log.append((band, vctrl, frequency, cpu))
    return frequency


def search_band(corner, folder, log):
    """Binary search for the highest band below target at the preset voltage, then keep whichever
    of it and the next band up lands nearer, as the controller's search does."""
    band = 0
    for place in (16, 8, 4, 2, 1):
        if frequency_at(corner, folder, band + place, VCTRL_PRESET, log) <= F_TARGET:
            band += place
    found = {b: f for b, v, f, _ in log if v == VCTRL_PRESET}
    candidates = [b for b in (band, band + 1) if b <= 31]
    for candidate in candidates:
        if candidate not in found:
            found[candidate] = frequency_at(corner, folder, candidate, VCTRL_PRESET, log)
    return min(candidates, key=lambda b: abs(found[b] - F_TARGET)), found


def trim_for(gain):
    return max(1, min(31, round(LOOP_GAIN_TARGET / (ICP_STEP * R_NOMINAL * gain))))


def lock_voltage(points, frequencies):
    """Control voltage at which the band reaches the target, piecewise linear through its
    measured points and extended beyond them."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise SystemExit("loop: the band's frequency does not rise with VCTRL")
    place = int(np.clip(np.searchsorted(frequencies, F_TARGET) - 1, 0, points.size - 2))
    slope = (frequencies[place + 1] - frequencies[place]) / (points[place + 1] - points[place])
    return float(points[place] + (F_TARGET - frequencies[place]) / slope)


def pump_current(corner, folder, trim, vctrl):
    """UP and DN currents at the trim code, each with its switch held on (A, out of and into VCTRL)."""
    currents = {}
    cpu = 0.0
    for switch in ("up", "dn"):
        table, seconds = simulate(pump_deck(corner, trim, vctrl, switch), Path(folder) / "pump", f"icp_{switch}",
                                  "pump.txt", 200e-12)
        cpu += seconds
        current = table["i(vhold)"]
        if abs(current[-1] - current[0]) > 0.005 * abs(current[0]):
            raise SystemExit(f"loop: the pump's {switch} current moved from {current[0]:.4g} to "
                             f"{current[-1]:.4g} A after its operating point")
        currents[switch] = current[0] if switch == "up" else -current[0]
    if min(currents.values()) <= 0:
        raise SystemExit(f"loop: pump currents {currents} are not both positive")
    return currents["up"], currents["dn"], cpu


def cycle_charge(corner, table):
    """Phase error (FB - REF at the detector's inputs) and net charge into VCTRL over the
    second comparison."""
    time = table["time"]
    level = corner["vdd"] / 2
    ref = measure.edges_within(measure.crossings(time, table["v(refb)"], level), 4.5e-9, 8.5e-9)
    fb = measure.edges_within(measure.crossings(time, table["v(fb)"], level), 4.5e-9, 8.5e-9)
    if ref.size != 1 or fb.size != 1:
        raise SystemExit(f"loop: {ref.size} REF and {fb.size} FB edges in the measured comparison")
    mask = (time >= 4.5e-9) & (time <= 8.5e-9)
    return float(fb[0] - ref[0]), float(np.trapezoid(table["i(vhold)"][mask], time[mask]))


def static_offset(corner, folder, trim, vctrl):
    """Phase error at which detector and pump put no net charge on VCTRL, from a few short runs
    near zero error, with the detector gain between the points that bracket it."""
    errors, charges = [], []
    cpu = 0.0
    for error in CHARGE_ERRORS:
        name = f"charge_{error * 1e12:+.0f}ps"
        table, seconds = simulate(charge_deck(corner, trim, vctrl, error), Path(folder) / "charge", name,
                                  "charge.txt", 8.8e-9)
        cpu += seconds
        measured, charge = cycle_charge(corner, table)
        errors.append(measured)
        charges.append(charge)
        print(f"# charge at {measured * 1e12:+.2f} ps of phase error: {charge * 1e15:+.3f} fC")
    offset, gain = measure.static_offset(errors, charges)
    return offset, gain, cpu


def ldw_supply(ldw, supplies):
    """The supply that LDW swings to, chosen as the one nearest its highest level, so that the
    threshold follows the output stage whichever supply it runs from."""
    top = float(np.max(ldw))
    return min(supplies.items(), key=lambda item: abs(float(np.mean(item[1])) - top))


def compared_offsets(corner, table, behavioural, enable_time):
    """REF edges that the detector compares, and FB - REF at each."""
    time = table["time"]
    level = corner["vdd"] / 2
    ref = measure.crossings(time, table["v(refb)" if behavioural else "v(xpll.refb)"], level)
    fb = measure.crossings(time, table["v(fb)"], level)
    ref = ref[ref > enable_time]
    return ref, measure.phase_offsets(ref, fb)


def analyse_lock(corner, table, behavioural, enable_time, static_offset_s):
    time = table["time"]
    vdd = corner["vdd"]
    ref, offsets = compared_offsets(corner, table, behavioural, enable_time)
    fb = measure.crossings(time, table["v(fb)"], vdd / 2)
    out = measure.crossings(time, table["v(clkout)"], vdd / 2)
    supplies = {"VDD": np.full_like(time, vdd)}
    if not behavioural:
        supplies["VDD_CP"] = table["v(xpll.vdd_cp)"]
    ldw_name, ldw_rail = ldw_supply(table["v(ldw)"], supplies)
    ldw_high = table["v(ldw)"] > ldw_rail / 2
    samples = [bool(ldw_high[min(time.searchsorted(edge + 0.5 * PERIOD), time.size - 1)]) for edge in ref]
    status = measure.lock_status(ref, fb, out, samples, F_TARGET, static_offset_s, cycles=LOCK_CYCLES,
                                 slope_limit=SLOPE_LIMIT, settle_limit=OFFSET_LIMIT)
    status["ldw_supply"] = ldw_name
    window = ref[-(LOCK_CYCLES + 1):]
    in_window = measure.edges_within(out, window[0], window[-1])
    # Off lock the edges span no whole number of REF periods, so no spur is given.
    status["spur_dbc"] = measure.spur_dbc(in_window[:LOCK_CYCLES * RATIO], F_REF) if status["locked"] else None
    start = measure.settled_from(offsets, static_offset_s, cycles=LOCK_CYCLES, slope_limit=SLOPE_LIMIT,
                                 offset_limit=OFFSET_LIMIT)
    status["lock_time_ns"] = (ref[start] - ref[0]) * 1e9 if start is not None else math.nan
    status["ref"], status["offsets"] = ref, offsets
    if not behavioural:
        # VDD is an ideal source, so its voltage is the corner's unless a tone rides on it
        supply = table["v(vdd)"] if "v(vdd)" in table else np.full_like(time, vdd)
        status["power_mw"] = 1e3 * measure.average_power(time, supply, table["i(vdd)"], window[0], window[-1])
    return status


def first_crossing(time, voltage, level, rising=True):
    """Time of the first crossing of level, or None."""
    edges = measure.crossings(time, voltage, level, rising=rising)
    return float(edges[0]) if edges.size else None


def edges_before(time, voltage, level, moment):
    """Rising and falling crossings of level before moment."""
    rising = measure.crossings(time, voltage, level)
    falling = measure.crossings(time, voltage, level, rising=False)
    return int(np.count_nonzero(rising < moment) + np.count_nonzero(falling < moment))


def detector_enable(corner, table):
    """The rise of PFD_EN at the pll's pin."""
    moment = first_crossing(table["time"], table["v(pfden)"], corner["vdd"] / 2)
    if moment is None:
        raise SystemExit("loop: the controller never enabled the detector (PFD_EN stayed low)")
    return moment


def clock_enabled(corner, table, start):
    """CLK_EN and LOCK both high at every point from start to the end of the run."""
    later = table["time"] >= start
    level = corner["vdd"] / 2
    return bool(np.all(table["v(clken)"][later] > level) and np.all(table["v(lock)"][later] > level))


def controller_events(corner, table):
    """Preset release and LOCK from the controller's probes, and the CLKOUT edges before LOCK.
    A run in which the preset is never released or LOCK never rises gives no figure."""
    time = table["time"]
    level = corner["vdd"] / 2
    release = first_crossing(time, table["v(preen)"], level, rising=False)
    if release is None:
        raise SystemExit("loop: the controller never released the preset (PRE_EN stayed high)")
    lock = first_crossing(time, table["v(lock)"], level)
    if lock is None:
        raise SystemExit(f"loop: LOCK did not rise in {time[-1] * 1e9:.0f} ns")
    return {"lock_from_preset_ns": (lock - release) * 1e9,
            "clkout_edges_before_lock": edges_before(time, table["v(clkout)"], level, lock),
            "lock_held": bool(np.all(table["v(lock)"][time > lock] > level)),
            "lol": bool(np.any(table["v(lol)"] > level))}


def behavioural_corner(folder, f_centre, gain, res_scale=1.0):
    return {"corner": "behavioural", "vdd": 0.7, "temp": 25, "res_scale": res_scale, "cap_scale": 1.0,
            "ref_ohm": 200, "ref_edge_s": 50e-12, "spine_f": 20e-15, "spine_fins": 8,
            "header": ROOT / "bench/behavioural/corner.sp", "netlist": ROOT / "spice/filter.sp",
            "dir": folder, "f_centre": f_centre, "gain": gain}


def joined(first, second, offset):
    """Two tables of one run, the second continuing the first from time offset."""
    later = second["time"] + offset > first["time"][-1]
    return {name: np.concatenate([first[name], second[name][later] + (offset if name == "time" else 0)])
            for name in first}


def lock_stop(first_edge, cycles):
    """A stop time a quarter period before a REF edge, where REF is low, so that a continued run
    can start its reference source cleanly."""
    return first_edge + (math.ceil(cycles) + 0.75) * PERIOD


def first_stop(first_edge, cycles):
    """End of the first lock run at the model's count (None when it never settles or locks), and
    never beyond STOP_LIMIT."""
    longest = math.floor((STOP_LIMIT - first_edge) / PERIOD - 0.75)
    return lock_stop(first_edge, longest if cycles is None else min(longest, cycles))


def run_in_pieces(run, judged, stop, limit, earliest=0.0, piece=PIECE_CYCLES * PERIOD, chunk=CHUNK_CYCLES * PERIOD):
    """The stop rule. run(start, end) simulates from start (None for the first run) to end, or to
    an earlier end that it returns and from which the same end is run again, and judged(end) says
    whether the run so far can be judged. The run up to stop, the model's count,
    is made in chunks, the first of which ends after earliest, and pieces follow until the run can
    be judged or until the next piece would pass limit. Every end lies a whole number of periods
    from stop. Returns the last end, whether it was judged, and the number of runs after the
    first."""
    count = max(1, math.ceil((stop - earliest) / chunk - 1e-9))
    ends = [stop - (count - 1 - place) * chunk for place in range(count)]
    end, runs = None, 0
    while True:
        following = ends.pop(0) if ends else end + piece
        if end is not None and following > limit * (1 + 1e-9):
            return end, False, runs
        reached = run(end, following)
        runs += end is not None
        if reached < following * (1 - 1e-9):
            ends.insert(0, following)
        end = reached
        if judged(end):
            return end, True, runs


# MODEL

def corner_filter(corner):
    """The loop filter's R, C1 and C2 at the corner's passive spread."""
    return model.Filter(model.R_FILTER * corner["res_scale"], model.C1_FILTER * corner["cap_scale"],
                        model.C2_FILTER * corner["cap_scale"])


def cycle_model(bands, icp, trim, corner, band, static_offset_s, first_error, vz=VCTRL_PRESET, vctrl=VCTRL_PRESET):
    """The cycle-step model started as the transistor loop is at its first compared edge: VCTRL
    and C1 at vctrl and vz, the ring at the band's frequency there, and the same first error."""
    icp_per_trim = [icp * code / trim for code in range(32)]
    # The model's static offset is the charge at zero error over Icp, so its loop settles at
    # minus that offset.
    model_loop = model.CycleModel(bands, icp_per_trim, corner_filter(corner), n=RATIO, band=band, trim=trim,
                                  vctrl=vctrl, vz=vz, static_offset_s=-static_offset_s, f_ref=F_REF)
    model_loop.pfd_en = True
    model_loop.place_fb_edge(first_error)
    return model_loop


def model_steps(bands, icp, trim, corner, band, static_offset_s, first_error, cycles, vz=VCTRL_PRESET,
                vctrl=VCTRL_PRESET):
    """FB - REF and the detector's lock window (LDW) at each REF edge from the cycle-step model."""
    model_loop = cycle_model(bands, icp, trim, corner, band, static_offset_s, first_error, vz, vctrl)
    steps = [model_loop.step() for _ in range(cycles)]
    return np.array([step.phase_error_s for step in steps]), np.array([step.ldw for step in steps])


def model_trajectory(bands, icp, trim, corner, band, static_offset_s, first_error, cycles, vz=VCTRL_PRESET,
                     vctrl=VCTRL_PRESET):
    """FB - REF at each REF edge from the cycle-step model."""
    return model_steps(bands, icp, trim, corner, band, static_offset_s, first_error, cycles, vz, vctrl)[0]


def model_bands(band, points, frequencies):
    table = np.full((32, len(points)), np.nan)
    table[band] = frequencies
    return model.Bands(np.asarray(points, dtype=float), table)


def predicted_cycles(trajectory, static_offset_s):
    """Cycles from the first compared edge until the model's trajectory has settled and held one
    lock window, or None."""
    start = measure.settled_from(trajectory, static_offset_s, cycles=LOCK_CYCLES, slope_limit=SLOPE_LIMIT,
                                 offset_limit=OFFSET_LIMIT)
    return None if start is None else start + LOCK_CYCLES


def predicted_lock_cycles(ldw):
    """Cycles from the first compared edge until CLK_EN has been high for one lock window, with
    LOCK counted from the first cycle after which LDW stays high, or None."""
    ldw = np.asarray(ldw, dtype=bool)
    if ldw.size == 0 or not ldw[-1]:
        return None
    low = np.flatnonzero(~ldw)
    start = 0 if low.size == 0 else int(low[-1]) + 1
    cycles = start + LOCK_COUNT_CYCLES + CLOCK_ENABLE_CYCLES + LOCK_CYCLES
    return cycles if start + LOCK_COUNT_CYCLES <= ldw.size else None


def judgement_cycles(trajectory, ldw, static_offset_s, controller=True):
    """The model's count for a lock run that can be judged: settled over a lock window and, with
    the controller in the loop, LOCK and CLK_EN high over it."""
    settle = predicted_cycles(trajectory, static_offset_s)
    if not controller or settle is None:
        return settle
    lock = predicted_lock_cycles(ldw)
    return None if lock is None else max(settle, lock)


def filter_state_before(table, ref_edge, first_offset):
    """VCTRL and C1 just before the earlier edge of the first comparison, FB - REF = first_offset."""
    before = ref_edge + min(0.0, first_offset) - EDGE_MARGIN
    return tuple(float(np.interp(before, table["time"], table[name])) for name in ("v(vctrl)", "v(xpll.vz)"))


def write_whole_run(path, table):
    """VCTRL and LOCK over the first run and every piece, joined, for the lock plot."""
    names = [name for name in ("time", "v(vctrl)", "v(lock)") if name in table]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_trajectory(path, ref, transistor, predicted):
    with open(path, "w") as handle:
        handle.write("cycle time_ns transistor_ps model_ps\n")
        for cycle, (time, first, second) in enumerate(zip(ref, transistor, predicted)):
            handle.write(f"{cycle} {time * 1e9:.4f} {first * 1e12:.4f} {second * 1e12:.4f}\n")


# RUN

def prepare_transistor(corner, folder):
    """Band, gain, trim, pump current, static offset and the divider's phase, each from its own
    short run at this corner."""
    log = []
    band, found = search_band(corner, folder, log)
    frequencies = [frequency_at(corner, folder, band, vctrl, log) if vctrl != VCTRL_PRESET else found[band]
                   for vctrl in GAIN_POINTS]
    gain = (frequencies[2] - frequencies[0]) / 0.20 / frequencies[1]
    trim = trim_for(gain)
    cpu = sum(entry[3] for entry in log)
    for entry in log:
        print(f"# band {entry[0]} at {entry[1]:.2f} V: {entry[2] / 1e9:.4f} GHz ({entry[3]:.0f} s)")
    vctrl = lock_voltage(GAIN_POINTS, frequencies)
    print(f"# VCTRL for {F_TARGET / 1e9:.1f} GHz in band {band}: {vctrl:.4f} V")

    up, down, seconds = pump_current(corner, folder, trim, vctrl)
    cpu += seconds
    offset, detector_gain, seconds = static_offset(corner, folder, trim, vctrl)
    cpu += seconds

    vz_start = VCTRL_PRESET if corner["corner"] in START_FROM_PRESET else vctrl
    ref_delay, enable_time, first_edge, first_error, seconds = place_reference(corner, folder, band, trim, False,
                                                                               vz_start)
    cpu += seconds
    return {"band": band, "frequencies": frequencies, "gain": gain, "trim": trim, "vctrl": vctrl, "vz_start": vz_start,
            "icp_up": up, "icp_dn": down, "icp": (up + down) / 2, "static_offset": offset,
            "detector_gain": detector_gain, "ref_delay": ref_delay, "enable_time": enable_time,
            "first_edge": first_edge, "first_error": first_error, "cpu": cpu}


def place_reference(corner, folder, band, trim, behavioural, vz_start=VCTRL_PRESET):
    """A free run finds the divider's phase, so that the first compared REF edge can be placed
    100 ps from an FB edge. On transistors the detector stays off in the free run and REF runs,
    which gives the reference buffer's delay. There the controller acquires on the first REF edge
    and enables the detector just after the second, which must find FB already high, so FB leads
    the third REF edge, the first compared, by 100 ps. The behavioural detector has no enable, so
    REF must come 100 ps before the divider's first FB edge there, and its REF input is the source
    itself."""
    edge = corner["ref_edge_s"] / 0.8
    if behavioural:
        stop = 6e-9
        table, cpu = simulate(lock_deck(corner, band, trim, 1.0, 0.0, stop, behavioural=True), folder, "phase",
                              "lock.txt", stop)
        fb = measure.crossings(table["time"], table["v(fb)"], corner["vdd"] / 2)
        latency = edge / 2
        enable_time = 0.0
    else:
        stop = 14e-9
        source_delay = 1e-9
        table, cpu = simulate(lock_deck(corner, band, trim, source_delay, stop + 1e-9, stop, vz_start=vz_start),
                              folder, "phase", "lock.txt", stop)
        fb = measure.edges_within(measure.crossings(table["time"], table["v(fb)"], corner["vdd"] / 2), 10e-9, stop)
        ref = measure.crossings(table["time"], table["v(xpll.refb)"], corner["vdd"] / 2)
        if ref.size == 0:
            raise SystemExit("loop: no REF edge at the detector in the free run")
        latency = float(np.median((ref - source_delay) % PERIOD))
        enable_time = None
    if fb.size == 0:
        raise SystemExit("loop: no FB edge in the free run; the ring or divider did not start")
    compared = fb[0]
    if behavioural:
        first_error = PHASE_ERROR
        ref_delay = compared - first_error - latency
        if ref_delay <= 0:
            raise SystemExit(f"loop: the first FB edge at {compared * 1e12:.0f} ps leaves no room for REF before it")
    else:
        first_error = -PHASE_ERROR
        ref_delay = compared - first_error - latency - 2 * PERIOD
    print(f"# REF reaches the detector {latency * 1e12:.1f} ps after its source; first compared FB edge at "
          f"{compared * 1e9:.4f} ns")
    return ref_delay, enable_time, compared - first_error, first_error, cpu


def prepare_behavioural(corner, folder, args):
    """The behavioural oscillator is linear and its pump ideal, so its band, pump current and
    static offset (zero) are known without a run."""
    trim = trim_for(args.gain)
    frequencies = [args.f_centre * (1 + args.gain * (vctrl - VCTRL_PRESET)) for vctrl in GAIN_POINTS]
    ref_delay, enable_time, first_edge, first_error, cpu = place_reference(corner, folder, 0, trim, True)
    return {"band": 0, "frequencies": frequencies, "gain": args.gain, "trim": trim,
            "vctrl": lock_voltage(GAIN_POINTS, frequencies), "vz_start": VCTRL_PRESET,
            "icp_up": trim * ICP_STEP, "icp_dn": trim * ICP_STEP,
            "icp": trim * ICP_STEP, "static_offset": 0.0, "detector_gain": trim * ICP_STEP,
            "ref_delay": ref_delay, "enable_time": enable_time, "first_edge": first_edge,
            "first_error": first_error, "cpu": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, help="length of the first lock run (s); default: predicted")
    parser.add_argument("--behavioural", action="store_true",
                        help="close the loop on the behavioural blocks of bench/behavioural")
    parser.add_argument("--f-centre", type=float, default=3.05e9, help="behavioural oscillator at 0.30 V")
    parser.add_argument("--gain", type=float, default=0.6, help="behavioural relative gain (1/V)")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()

    if args.behavioural:
        corner = behavioural_corner(args.folder or ".", args.f_centre, args.gain)
    else:
        corner = corner_from_environment()
    folder = Path(args.folder or corner["dir"])
    ngspice.write_spiceinit(folder)
    for part in ("pump", "charge"):
        ngspice.write_spiceinit(folder / part)

    setup = prepare_behavioural(corner, folder, args) if args.behavioural else prepare_transistor(corner, folder)
    cpu = setup["cpu"]
    band, trim, offset = setup["band"], setup["trim"], setup["static_offset"]
    bands = model_bands(band, GAIN_POINTS, setup["frequencies"])

    # RUN LENGTH FROM THE MODEL
    first_error = setup["first_error"]
    vz_start = setup["vz_start"]
    model_inputs = (bands, setup["icp"], trim, corner, band, offset, first_error, MODEL_CYCLES)
    prediction, flags = model_steps(*model_inputs, vz=vz_start)
    cycles = judgement_cycles(prediction, flags, offset, controller=not args.behavioural)
    if args.stop:
        stop = lock_stop(setup["first_edge"], (args.stop - setup["first_edge"]) / PERIOD - 0.75)
    elif args.behavioural:
        # the behavioural loop has no saved state to continue from, so its one run has a margin
        stop = first_stop(setup["first_edge"], None if cycles is None else 1.25 * cycles + 4)
    else:
        stop = first_stop(setup["first_edge"], cycles)
    print(f"# C1 starts at {vz_start:.4f} V, "
          f"{'the preset level' if vz_start == VCTRL_PRESET else 'the band run lock voltage'}")
    if cycles is None:
        print(f"# the model does not settle and lock within {MODEL_CYCLES} cycles", file=sys.stderr)
    else:
        print(f"# the model can be judged {cycles} cycles after the first compared edge")
    print(f"# first lock run to {stop * 1e9:.0f} ns")

    def lock_run(name, run_folder, ref_delay, run_stop, resume=None, first=0, levels=None, state=None, ladder=True,
                 failed=None):
        controller = None
        if levels is not None:
            controller = (compile_controller(run_folder, band, trim, levels, resume=state), levels)
        deck = lock_deck(corner, band, trim, ref_delay, setup["enable_time"], run_stop, behavioural=args.behavioural,
                         resume=resume, controller=controller, vz_start=vz_start)
        return simulate_from(deck, run_folder, name, "lock.txt", run_stop, first, ladder, failed)

    # STOP RULE
    # The first run ends at the model's count, and pieces continue it from the node voltages and
    # the controller's state at its end until the last window can be judged.
    run_state = {"table": None, "cpu": 0.0, "attempt": 0, "folder": folder, "origin": 0.0, "failed": None,
                 "enable": setup["enable_time"]}

    def simulate_piece(start, run_stop, ladder, failed=None):
        """One run from start (None for the first) to run_stop at the present options, or past
        them where failed is their run's error."""
        first = run_state["attempt"]
        if start is None:
            levels = None if args.behavioural else start_levels(band, trim)
            table, seconds, attempt = lock_run("lock", folder, setup["ref_delay"], run_stop, first=first,
                                               levels=levels, ladder=ladder, failed=failed)
            run_state.update(table=table, attempt=attempt)
            if not args.behavioural:
                run_state["enable"] = detector_enable(corner, table)
        else:
            previous = run_state["folder"]
            piece_folder = folder / f"piece{int(round((start - setup['first_edge']) / PERIOD)):03d}"
            ngspice.write_spiceinit(piece_folder)
            next_edge = setup["ref_delay"] + math.ceil((start - setup["ref_delay"]) / PERIOD) * PERIOD
            # The ring's frequency moves by about 0.1% between a 4 ps and a 2 ps step, so a piece
            # starts with the options of the run it continues.
            levels = None if args.behavioural else read_state(previous / STATE_FILE, start, run_state["origin"])
            rest, seconds, later = lock_run("lock", piece_folder, next_edge - start, run_stop - start,
                                            resume=(previous / "end.ic").resolve(), first=first,
                                            levels=levels, state=previous / STATE_FILE, ladder=ladder,
                                            failed=failed)
            if later != run_state["attempt"]:
                print("# a continued piece needed other options than the run before it, so its ring "
                      "frequency may step at the join", file=sys.stderr)
            run_state.update(table=joined(run_state["table"], rest, start), folder=piece_folder, attempt=later,
                             origin=start)
        run_state["cpu"] += seconds

    def run(start, run_stop):
        """A step too small is first met by stopping a period or so before it and continuing from
        there with the same options, since a new start takes other time points past that spot.
        Only a second stop within a period of the first takes the next options, which move the
        ring's frequency for the rest of the run."""
        origin = 0.0 if start is None else start
        try:
            simulate_piece(start, run_stop, ladder=False)
            return run_stop
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error) or args.behavioural:
                raise
            run_state["cpu"] += error.cpu or 0.0
            failed = None if error.stopped_at is None else origin + error.stopped_at
            earlier = run_state["failed"]
            repeated = failed is None or (earlier is not None and abs(failed - earlier) < PERIOD)
            clean = None if repeated else clean_stop_before(origin, failed, run_stop)
            run_state["failed"] = failed
            if clean is None:
                # the same deck with the same options would stop at the same point again
                simulate_piece(start, run_stop, ladder=True, failed=error)
                return run_stop
        print(f"# lock: time step too small at {failed * 1e9:.3f} ns, so the run stops at {clean * 1e9:.0f} ns "
              f"and continues from there with the same options", file=sys.stderr)
        simulate_piece(start, clean, ladder=True)
        return clean

    def judged(run_stop):
        table = run_state["table"]
        ref, offsets = compared_offsets(corner, table, args.behavioural, run_state["enable"])
        if offsets.size <= LOCK_CYCLES:
            return False
        trend = measure.settled(offsets[-(LOCK_CYCLES + 1):], offset, slope_limit=SLOPE_LIMIT,
                                offset_limit=OFFSET_LIMIT)
        enabled = args.behavioural or clock_enabled(corner, table, ref[-(LOCK_CYCLES + 1)])
        print(f"# at {run_stop * 1e9:.0f} ns trend {trend['slope'] * 1e12:+.3f} ps a cycle, mean "
              f"{trend['mean'] * 1e12:+.2f} ps, settled {1 if trend['settled'] else 0}, LOCK and CLK_EN "
              f"over the window {1 if enabled else 0}")
        return trend["settled"] and enabled

    if args.behavioural:
        run(None, stop)
        pieces, complete = 0, judged(stop)
    else:
        stop, complete, pieces = run_in_pieces(run, judged, stop, STOP_LIMIT, earliest=setup["first_edge"])
    if not complete:
        print(f"# the run reached {stop * 1e9:.0f} ns, the longest allowed, before it could be judged",
              file=sys.stderr)
    table, enable_time = run_state["table"], run_state["enable"]
    cpu += run_state["cpu"]
    write_whole_run(folder / "whole.txt", table)
    status = analyse_lock(corner, table, args.behavioural, enable_time, offset)
    events = None if args.behavioural else controller_events(corner, table)

    # MODEL AGAINST SCHEMATIC
    transistor = status["offsets"]
    # The model starts from the transistor loop's own filter state at the first compared edge. The
    # preset holds VCTRL until the detector is enabled, and VCTRL has moved towards C1 by then. The
    # state is read just before the earlier of the two edges, since the pump's first pulse has
    # already moved VCTRL by the later one.
    if args.behavioural:
        vctrl_first, vz_first = VCTRL_PRESET, vz_start
    else:
        vctrl_first, vz_first = filter_state_before(table, status["ref"][0], transistor[0])
    print(f"# at the first compared edge VCTRL {vctrl_first:.4f} V, C1 {vz_first:.4f} V")
    predicted = model_trajectory(bands, setup["icp"], trim, corner, band, offset, transistor[0], transistor.size,
                                 vz=vz_first, vctrl=vctrl_first)
    step_error = measure.step_error_pct(transistor, predicted, first_error)
    write_trajectory(folder / "trajectory.txt", status["ref"], transistor, predicted)

    print(f"band = {band}")
    print(f"gain_per_v = {setup['gain']:.4f}")
    print(f"trim = {trim}")
    print(f"icp_ua = {setup['icp'] * 1e6:.3f}")
    print(f"icp_up_ua = {setup['icp_up'] * 1e6:.3f}")
    print(f"icp_dn_ua = {setup['icp_dn'] * 1e6:.3f}")
    print(f"detector_gain_fc_per_ps = {setup['detector_gain'] * 1e3:.4f}")
    print(f"static_offset_predicted_ps = {offset * 1e12:.3f}")
    print(f"static_offset_measured_ps = {status['offset_mean_ps']:.3f}")
    if cycles is not None:
        print(f"model_settle_cycles = {cycles}")
    print(f"stop_ns = {stop * 1e9:.0f}")
    print(f"pieces = {pieces}")
    print(f"locked = {1 if status['locked'] else 0}")
    print(f"settled = {1 if status['settled'] else 0}")
    print(f"trend_ps_per_cycle = {status['trend_ps_per_cycle']:.4f}")
    print(f"offset_spread_ps = {status['offset_spread_ps']:.3f}")
    print(f"offset_mean_ps = {status['offset_mean_ps']:.3f}")
    print(f"frequency_error_ppm = {status['frequency_error_ppm']:.1f}")
    print(f"ldw_high = {1 if status['ldw_high'] else 0}")
    print(f"# LDW swings to {status['ldw_supply']}; its threshold is half that supply")
    print(f"lock_time_ns = {status['lock_time_ns']:.1f}")
    if events is not None:
        print(f"lock_from_preset_ns = {events['lock_from_preset_ns']:.1f}")
        print(f"clkout_edges_before_lock = {events['clkout_edges_before_lock']}")
        print(f"lock_held = {1 if events['lock_held'] else 0}")
        print(f"lol = {1 if events['lol'] else 0}")
    if status["spur_dbc"] is not None:
        print(f"spur_dbc = {status['spur_dbc']:.2f}")
    else:
        print("loop: no spur figure, because the loop is not locked", file=sys.stderr)
    if "power_mw" in status:
        print(f"power_mw = {status['power_mw']:.4f}")
    if not args.behavioural and corner["corner"] in POWER_CORNERS:
        blocks, total, seconds = power_by_block(corner, folder, band, trim, setup["ref_delay"], stop,
                                                (run_state["folder"] / "end.ic").resolve())
        cpu += seconds
        print(f"# power by block over {POWER_CYCLES} REF periods after the lock run, controller pins held "
              f"by drivers at their locked levels, CLK_EN high ({seconds:.0f} s)")
        for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
            print(f"power_{block}_mw = {value * 1e3:.4f}")
        print(f"power_blocks_mw = {sum(blocks.values()) * 1e3:.4f}")
        print(f"power_split_run_mw = {total * 1e3:.4f}")
    print(f"# model against schematic, FB - REF over {transistor.size} cycles: "
          f"largest difference {step_error:.2f}% of the {PHASE_ERROR * 1e12:.0f} ps step")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
