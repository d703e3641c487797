#!/usr/bin/env python3
"""Whole-loop bench: band and trim found by short runs, then the transistor loop from preset
codes and a 100 ps phase error, judged for lock, reference spur and power."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dalrail import measure, ngspice  # noqa: E402

F_REF = 250e6
RATIO = 12
F_TARGET = F_REF * RATIO
VCTRL_PRESET = 0.30
LOOP_GAIN_TARGET = 0.15  # Icp x R x g, the filter's R taken at 6 kohm nominal
ICP_STEP = 2e-6
R_NOMINAL = 6e3
PHASE_ERROR = 100e-12
LOCK_CYCLES = 16
MAX_STEP = 4e-12  # 83 steps a 3 GHz cycle, above the 50 that frequency and phase need
BEHAVIOURAL_STEP = 1e-12  # the behavioural PFD's bridges add up to one step of jitter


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


def drivers(pins):
    """Each pin held at a logic level by an inverter on the bench's VDD, as the controller does."""
    lines = []
    for pin, level in pins.items():
        lines.append(f"V{pin}_in {pin}_in 0 {'0' if level else '{vdd}'}")
        lines.append(f"Xdrive_{pin} vbench 0 {pin}_in {pin} logic_drive")
    return "\n".join(lines)


LOGIC_DRIVE = """.subckt logic_drive VDD VSS IN OUT
Nmp OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nmn OUT IN VSS VSS nmos_lvt l=20n nfin=1
.ends logic_drive"""

SPINE_LOAD = """Cspine clkout 0 {spine_f*cap_scale}
Nspine_p spine clkout vbench vbench pmos_lvt l=20n nfin={spine_fins}
Nspine_n spine clkout 0 0 nmos_lvt l=20n nfin={spine_fins}"""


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


def start_conditions(corner, prefix):
    """Initial conditions that the operating point holds and the transient releases. The
    divider's dynamic nodes float at DC, so they are held at zero, and two ring nodes are set
    apart, since the ring's exact DC point is an unstable balance. The regulated supplies and VREF
    get a first guess near their settled values, without which the operating point can diverge."""
    divider = " ".join(f"v({prefix}xdivider.{net})=0" for net in internal_nets(corner["netlist"], "divider"))
    supplies = "vdd_vco" if prefix else "vddvco"
    return (f".ic {divider}\n.ic v({prefix}xring.r1)=0 v({prefix}xring.r2)=0.5\n"
            f".nodeset v({prefix}{supplies})=0.55 v({prefix}vref)=0.4")


def head(corner):
    return f""".include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/spice/pll.sp
.param spine_fins={corner['spine_fins']}
{LOGIC_DRIVE}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
"""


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
.tran 1p {stop} 0 {MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata band.txt v(ckdiv)
.endc
.end
"""


def lock_deck(corner, band, trim, ref_delay, enable_time, stop, behavioural=False):
    if behavioural:
        core = f"""Xvco vctrl ckdiv vco_behav fnom={F_TARGET} fcentre={corner['f_centre']} gain={corner['gain']} vhigh={{vdd}}
Xdivider ckdiv fb divider_behav ratio={RATIO}
Xpfd refb fb vctrl pfd_pump_behav icp={trim * ICP_STEP / corner['res_scale']}
Xfilter vctrl vz 0 filter
Rref_load ref refb 1
Rclkout ckdiv clkout 1
Vldw ldw 0 {{vdd}}"""
        behavioural_include = f".include {ROOT}/bench/behavioural/blocks.sp\n"
        probes = "v(refb) v(fb) v(clkout) v(ldw) v(vctrl) v(vdd)"
        supply = "v(vdd)"
    else:
        pins = {f"b{i}": bit for i, bit in enumerate(bits(band, 5))}
        pins.update({f"t{i}": bit for i, bit in enumerate(bits(trim, 5))})
        pins.update({f"n{i}": bit for i, bit in enumerate(bits(RATIO, 4))})
        pins.update({"en": 1, "fs": 0, "clken": 1, "rstb": 1})
        core = f"""Xpll vdd 0 ref en fs b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 n0 n1 n2 n3 pfden clken rstb clkout fb ldw vctrl pll
{drivers(pins)}
Vpfden_in pfden_in 0 pwl(0 {{vdd}} {enable_time} {{vdd}} {enable_time + 30e-12} 0)
Xdrive_pfden vbench 0 pfden_in pfden logic_drive
{SPINE_LOAD}
{start_conditions(corner, "xpll.")}"""
        behavioural_include = ""
        probes = "v(xpll.refb) v(fb) v(clkout) v(ldw) v(vctrl) v(xpll.vdd_cp) i(vdd)"
        supply = "i(vdd)"
    edge = corner["ref_edge_s"] / 0.8
    return f"""whole loop from preset codes and a phase error
{head(corner)}{behavioural_include}
{core}
Rref ref_source ref {{ref_ohm}}
Vref ref_source 0 pulse(0 {{vdd}} {ref_delay} {edge} {edge} {0.5 / F_REF - edge} {1 / F_REF})
.ic v(vctrl)={VCTRL_PRESET} v({'vz' if behavioural else 'xpll.vz'})={VCTRL_PRESET}
.option method=trap
.save {probes} {supply}
.tran 1p {stop} 0 {BEHAVIOURAL_STEP if behavioural else MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lock.txt {probes} {supply}
.endc
.end
"""


# MEASUREMENTS

FALLBACKS = (("gmin = 1e-10 S", ".option method=trap\n", ".option method=trap gmin=1e-10\n"),
             ("a 2 ps step", f" 0 {MAX_STEP}\n", " 0 2e-12\n"),
             ("a 1 ps step", f" 0 {MAX_STEP}\n", " 0 1e-12\n"))


def simulate(deck, folder, name, data, stop):
    """Run a deck; where ngspice gives up on a time step, run it again with gmin raised from 1e-12
    to 1e-10 S, then with a 2 ps and a 1 ps step. At ff and -40 C band runs stopped so at one time
    point, each time naming the bias cell's EN inverter, and each ran clean with one of these."""
    attempts = (("", None, None),) + FALLBACKS
    for label, old, new in attempts:
        if label:
            print(f"# {name}: time step too small, run again with {label}", file=sys.stderr)
        try:
            return ngspice.run(deck if old is None else deck.replace(old, new), folder, name, data=data, stop=stop)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error):
                raise
            failure = error
    raise failure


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


def analyse_lock(corner, table, behavioural):
    time = table["time"]
    vdd = corner["vdd"]
    ref = measure.crossings(time, table["v(refb)" if behavioural else "v(xpll.refb)"], vdd / 2)
    fb = measure.crossings(time, table["v(fb)"], vdd / 2)
    out = measure.crossings(time, table["v(clkout)"], vdd / 2)
    ldw_level = (vdd if behavioural else table["v(xpll.vdd_cp)"]) / 2
    ldw_high = table["v(ldw)"] > ldw_level
    samples = [bool(ldw_high[min(time.searchsorted(edge + 0.5 / F_REF), time.size - 1)]) for edge in ref]
    status = measure.lock_status(ref, fb, out, samples, F_TARGET, cycles=LOCK_CYCLES)
    window = ref[-(LOCK_CYCLES + 1):]
    in_window = measure.edges_within(out, window[0], window[-1])
    # Off lock the edges span no whole number of REF periods, so no spur is given.
    status["spur_dbc"] = measure.spur_dbc(in_window[:LOCK_CYCLES * RATIO], F_REF) if status["locked"] else None
    settled = measure.first_settled_cycle(ref, fb, cycles=LOCK_CYCLES)
    status["lock_time_ns"] = (ref[settled] * 1e9) if settled is not None else math.nan
    if not behavioural:
        # VDD is an ideal DC source, so its voltage is the corner's
        supply = np.full_like(time, vdd)
        status["power_mw"] = 1e3 * measure.average_power(time, supply, table["i(vdd)"], window[0], window[-1])
    return status


def behavioural_corner(folder, f_centre, gain, res_scale=1.0):
    return {"corner": "behavioural", "vdd": 0.7, "temp": 25, "res_scale": res_scale, "cap_scale": 1.0,
            "ref_ohm": 200, "ref_edge_s": 50e-12, "spine_f": 20e-15, "spine_fins": 8,
            "header": ROOT / "bench/behavioural/corner.sp", "netlist": ROOT / "spice/filter.sp",
            "dir": folder, "f_centre": f_centre, "gain": gain}


def run_lock(corner, folder, name, band, trim, ref_delay, enable_time, stop, behavioural):
    deck = lock_deck(corner, band, trim, ref_delay, enable_time, stop, behavioural=behavioural)
    table, cpu = simulate(deck, folder, name, "lock.txt", stop)
    return analyse_lock(corner, table, behavioural), cpu


def predicted_stop(folder, f_centre, gain, trim):
    """Length of the transistor run: the behavioural loop fitted to the measured band, plus the
    lock window and a margin, within 250 to 800 ns."""
    corner = behavioural_corner(folder, f_centre, gain)
    status, cpu = run_lock(corner, Path(folder) / "predict", "predict", 0, trim, 1 / F_REF - PHASE_ERROR,
                           0.0, 800e-9, True)
    settle = status["lock_time_ns"] * 1e-9
    if math.isnan(settle):
        return 800e-9, cpu
    return min(800e-9, max(250e-9, 1.7 * settle + (LOCK_CYCLES + 2) / F_REF)), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, help="length of the lock run (s); default: predicted")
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
    ngspice.write_spiceinit(folder / "predict")

    cpu = 0.0
    if args.behavioural:
        band, gain = 0, args.gain
        trim = trim_for(gain)
        ref_delay = 1 / F_REF - PHASE_ERROR
        enable_time = 0.0
        stop = args.stop or 400e-9
    else:
        log = []
        band, found = search_band(corner, folder, log)
        low = frequency_at(corner, folder, band, 0.20, log)
        high = frequency_at(corner, folder, band, 0.40, log)
        gain = (high - low) / 0.20 / found[band]
        trim = trim_for(gain)
        cpu += sum(entry[3] for entry in log)
        for entry in log:
            print(f"# band {entry[0]} at {entry[1]:.2f} V: {entry[2] / 1e9:.4f} GHz ({entry[3]:.0f} s)")
        stop, seconds = predicted_stop(folder, found[band], gain, trim)
        stop = args.stop or stop
        cpu += seconds

        # A free run with the PFD off finds the divider's phase, so the first compared REF edge
        # can be placed 100 ps ahead of an FB edge.
        first_stop = 14e-9
        table, seconds = simulate(lock_deck(corner, band, trim, 1.0, first_stop + 1e-9, first_stop),
                                  folder, "phase", "lock.txt", first_stop)
        cpu += seconds
        fb = measure.edges_within(measure.crossings(table["time"], table["v(fb)"], corner["vdd"] / 2),
                                  10e-9, first_stop)
        if fb.size == 0:
            raise SystemExit("loop: no FB edge in the free run; the ring or divider did not start")
        compared = fb[0]
        ref_delay = (compared - PHASE_ERROR) % (1 / F_REF)
        enable_time = compared - 2e-9

    status, seconds = run_lock(corner, folder, "lock", band, trim, ref_delay, enable_time, stop,
                               args.behavioural)
    cpu += seconds

    print(f"band = {band}")
    print(f"gain_per_v = {gain:.4f}")
    print(f"trim = {trim}")
    print(f"stop_ns = {stop * 1e9:.0f}")
    print(f"locked = {1 if status['locked'] else 0}")
    print(f"offset_spread_ps = {status['offset_spread_ps']:.3f}")
    print(f"offset_mean_ps = {status['offset_mean_ps']:.3f}")
    print(f"frequency_error_ppm = {status['frequency_error_ppm']:.1f}")
    print(f"ldw_high = {1 if status['ldw_high'] else 0}")
    print(f"lock_time_ns = {status['lock_time_ns']:.1f}")
    if status["spur_dbc"] is not None:
        print(f"spur_dbc = {status['spur_dbc']:.2f}")
    else:
        print("loop: no spur figure, because the loop is not locked", file=sys.stderr)
    if "power_mw" in status:
        print(f"power_mw = {status['power_mw']:.4f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
