#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
import model as model_bench  # noqa: E402
import model_noise as noise  # noqa: E402
import model_supply as supply  # noqa: E402
from dalrail import model, rejection  # noqa: E402

JITTER_N = model_bench.JITTER_N
AMPLITUDE = model_bench.DJ_AMPLITUDE
FREQUENCIES = model_bench.DJ_FREQUENCIES
TONES = (2.5e6, 10e6, 50e6)  # the transistor loop's points
SUPPLY_OHM = 0.0  # every bench drives VDD from an ideal source
PRINTED = (0.1e6, 1e6, 2.5e6, 10e6, 50e6, 200e6)
EDGE_STAGES = ("reference", "shared", "divider", "outbuf")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^\{?([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\*cap_scale\}?$")


class RejectionError(RuntimeError):
    """A figure of the sweep cannot be measured or computed."""


# DECOUPLING OF A RAIL

def spice_value(text):
    """A capacitor written as NUMBER[unit]*cap_scale, in farads before the corner's scale."""
    match = VALUE.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def rail_decap(corner, cell):
    """The capacitors that a regulator cell puts from its output (last port) to ground (second
    port), at the corner's scale. Wire loads, written with cwire, are left out."""
    found = noise.subcircuits(corner["netlist"])
    if cell not in found:
        raise RejectionError(f"no subcircuit {cell} in {corner['netlist']}")
    ports, body = found[cell]
    total = 0.0
    for fields in body:
        if fields[0].startswith("c") and len(fields) >= 4 and {fields[1], fields[2]} == {ports[-1], ports[1]}:
            value = spice_value(fields[3])
            if value is not None:
                total += value * corner["cap_scale"]
    if total <= 0:
        raise RejectionError(f"{cell}: no decoupling capacitor from {ports[-1]} to {ports[1]}")
    return total


# THE PUMP ON ITS OWN RAIL

def pump_rail_deck(corner, trim, vddcp, analysis):
    """The pump deck of the noise characterisation with REG1 replaced by a source on VDD_CP at
    REG1's operating output, so that the rail and the pump's bias cell on VDD can be driven
    apart. REG1's reference sink is loaded by a diode, as the noise decks load every unused sink."""
    trim_pins = " ".join("vdd" if bit else "0" for bit in noise.bits(trim, 5))
    return f"""{noise.head(corner, "pump in a lock pulse on its own rail: supply transfer")}
Vdd vdd 0 dc {{vdd}} ac 1
Vcp vddcp 0 dc {vddcp:.6f} ac 1
{noise.bias_instance("p_", "vdd", {"icp"})}
Vsink p_icp pump_iref 0
Xpump vddcp 0 vddcp vddcp pump_iref {trim_pins} vctrl pump
Vhold hold 0 {noise.VCTRL_LOCK}
Rhold hold vctrl {noise.HOLD_OHM} noisy=0
Cw_vddcp vddcp 0 {{cwire*cap_scale}}
Cw_pvref p_vref 0 {{cwire*cap_scale}}
.nodeset v(p_vref)=0.4
.options rshunt=1e9
{analysis}
.end
"""


RAIL_RUNS = (("rail", "alter vdd ac = 0\nalter vcp ac = 1"),
             ("bias", "alter vdd ac = 1\nalter vcp ac = 0"),
             ("both", "alter vdd ac = 1\nalter vcp ac = 1"))


def pump_on_rail(corner, folder, trim, vddcp, duty):
    """Current into VCTRL, times the lock duty, per volt of VDD_CP with the bias cell's supply
    held (A/V), per volt of the bias cell's supply with VDD_CP held, and with both moving
    together, as (frequency, {label: transfer}, operating point, cpu)."""
    signals = {"i": f"v(vctrl) / {noise.HOLD_OHM}"}
    prints = noise.echo_lines({"vddcp": "v(vddcp)", "sink": "abs(i(vsink))"})
    analysis = supply.ac_analysis("rail_ac", signals, RAIL_RUNS).replace(".control\n", f".control\nop\n{prints}\n", 1)
    _, cpu = noise.run(pump_rail_deck(corner, trim, vddcp, analysis), folder, "rail_ac")
    point = dict(zip(("vddcp", "sink"), noise.need(noise.read_figures(folder, "rail_ac"), ["vddcp", "sink"],
                                                   "rail_ac")))
    transfers, frequency = {}, None
    for label, _ in RAIL_RUNS:
        frequency, values = supply.read_ac(folder, f"rail_ac_{label}.txt", signals)
        transfers[label] = values["i"] * duty
    return frequency, transfers, point, cpu


def largest_departure(first, second):
    """Largest difference of two transfers as a share of the larger magnitude at each point."""
    scale = np.maximum(np.abs(first), np.abs(second))
    return float(np.max(np.abs(first - second) / np.where(scale > 0, scale, 1.0)))


# PATHS WITHOUT THE REGULATORS

def unregulated(paths, details, pump_rail, vco_rail, cp_rail):
    """The model bench's paths with each regulator replaced by the supply on its rail: REG2 into
    the ring becomes the ring per volt of VDD_VCO times the rail's transfer, the pump becomes its
    current per volt of VDD_CP times the rail's transfer plus its bias cell's own share, and the
    detector's offset follows the rail in place of REG1's output. Every other path reaches its
    block from VDD directly and is kept as it is."""
    kind, frequency, through_reg2 = paths["reg2_ring"]
    ring_per_rail = rejection.per_rail_volt(through_reg2, details["ring"]["h_reg2"])
    out = dict(paths)
    out["reg2_ring"] = (kind, frequency, rejection.through_rail(ring_per_rail, vco_rail))
    out["pump"] = ("current", frequency, rejection.through_rail(pump_rail["rail"], cp_rail, pump_rail["bias"]))
    out["detector"] = model.detector_path(frequency, cp_rail, details["figures"]["detector_offset_s_per_v"])
    return out, ring_per_rail


def at(frequency, values, point):
    return complex(np.interp(np.log(point), np.log(frequency), np.real(values))
                   + 1j * np.interp(np.log(point), np.log(frequency), np.imag(values)))


def decibels(value):
    return 20 * math.log10(abs(value))


# RUN

def run(corner, folder, clock):
    loop_filter, _ = model_bench.measure_filter(corner, folder)
    pump, _ = model_bench.measure_pump(corner, folder)
    preset, _ = model_bench.measure_preset(corner, folder, loop_filter.r)
    bands, table = model_bench.calibrated_bands(corner, folder, pump, loop_filter, preset["resistance"], clock)
    band, trim, valid = table[JITTER_N]
    if not valid:
        raise RejectionError(f"the controller's rule finds no valid band and trim for N = {JITTER_N}")
    jitter_loop = model.Loop.at_lock(bands, band, JITTER_N, pump["table"][trim], loop_filter)
    print(f"# N {JITTER_N}: band {band}, TRIM {trim}, Kvco {jitter_loop.kvco / 1e9:.3f} GHz/V, "
          f"Icp {jitter_loop.icp * 1e6:.2f} uA, bandwidth {jitter_loop.bandwidth_hz() / 1e6:.2f} MHz, "
          f"phase margin {jitter_loop.phase_margin_deg():.1f} deg")
    clock.lap("model bench characterisation")

    # REGULATORS IN
    paths, details = supply.measure_all(corner, folder, band, trim, (pump["up"][trim], pump["dn"][trim]))
    frequency = details["ring"]["frequency"]
    h_reg1, h_reg2 = details["ring"]["h_reg1"], details["ring"]["h_reg2"]
    clock.lap("supply characterisation")
    print("# edge delay per volt of VDD, each edge at half its own rail: " + ", ".join(
        f"{name} {details['figures'][f'{name}_s_per_v'] * 1e12:+.1f} ps/V" for name in EDGE_STAGES))

    # PUMP ON ITS RAIL
    figures = details["figures"]
    rail_frequency, pump_rail, point, _ = pump_on_rail(corner, folder / "supply" / "rail", trim, figures["vddcp"],
                                                       figures["duty"])
    if not np.allclose(rail_frequency, frequency, rtol=1e-9):
        raise RejectionError("the pump's rail runs and the supply characterisation swept other frequencies")
    regulated_sum = rejection.through_rail(pump_rail["rail"], h_reg1, pump_rail["bias"])
    split = largest_departure(regulated_sum, paths["pump"][2])
    superposed = largest_departure(pump_rail["rail"] + pump_rail["bias"], pump_rail["both"])
    print(f"# pump on a source at {point['vddcp']:.4f} V in place of REG1 ({figures['vddcp']:.4f} V): reference "
          f"sink {point['sink'] * 1e6:.3f} uA; rail x H_REG1 + bias against the pump path through REG1 departs by "
          f"at most {split * 100:.2f}%, rail + bias against both together by {superposed * 100:.4f}%")
    clock.lap("pump on its rail")

    # REGULATORS MODELLED OUT
    decaps = {"reg1": rail_decap(corner, "reg1"), "reg2": rail_decap(corner, "reg2")}
    vco_rail = rejection.rail_transfer(frequency, SUPPLY_OHM, decaps["reg2"])
    cp_rail = rejection.rail_transfer(frequency, SUPPLY_OHM, decaps["reg1"])
    print(f"# modelled out: each rail driven by VDD through the supply's own {SUPPLY_OHM:g} ohm into its "
          f"decoupling ({decaps['reg2'] * 1e12:.0f} pF on VDD_VCO, {decaps['reg1'] * 1e12:.0f} pF on VDD_CP), "
          f"so the rails follow VDD one for one")
    paths_out, ring_per_rail = unregulated(paths, details, pump_rail, vco_rail, cp_rail)

    # SWEEP
    result = rejection.sweep(jitter_loop, paths, paths_out, FREQUENCIES, AMPLITUDE)
    worst = rejection.worst(result)
    inside = model.deterministic_jitter_pp(jitter_loop, paths, AMPLITUDE, FREQUENCIES)
    outside = model.deterministic_jitter_pp(jitter_loop, paths_out, AMPLITUDE, FREQUENCIES)
    print(f"# paths added as {inside.combination} in both cases")
    print("# regulators in, at the worst frequency: " + ", ".join(f"{name} {value * 1e12:.3f} ps"
                                                                  for name, value in inside.by_path.items()))
    print("# modelled out, at the worst frequency: " + ", ".join(f"{name} {value * 1e12:.3f} ps"
                                                                 for name, value in outside.by_path.items()))
    for point_f in PRINTED:
        index = int(np.argmin(np.abs(np.log(result.frequency / point_f))))
        print(f"# {result.frequency[index] / 1e6:8.3f} MHz: DJ {result.dj_in_s[index] * 1e12:7.3f} ps in, "
              f"{result.dj_out_s[index] * 1e12:8.3f} ps out, spur {result.spur_in_dbc[index]:6.1f} and "
              f"{result.spur_out_dbc[index]:6.1f} dBc, benefit {result.benefit_db[index]:5.1f} dB; "
              f"H_REG2 {decibels(at(frequency, h_reg2, point_f)):.1f} dB, H_REG1 "
              f"{decibels(at(frequency, h_reg1, point_f)):.1f} dB, ring {abs(at(frequency, ring_per_rail, point_f)) / 1e9:.3f} "
              f"GHz per V of VDD_VCO")
    tones = []
    for tone in TONES:
        phasor = rejection.edge_phasor(jitter_loop, paths, tone, AMPLITUDE)
        tones.append({"tone_mhz": tone / 1e6, "dj_pp_ps": 2 * abs(phasor) * 1e12,
                      "phase_deg": math.degrees(np.angle(phasor)),
                      "spur_dbc": rejection.spur_dbc(abs(phasor), jitter_loop.f_out),
                      "phasor_s": [phasor.real, phasor.imag]})
        print(f"# at {tone / 1e6:g} MHz, regulators in: {2 * abs(phasor) * 1e12:.3f} ps pp at "
              f"{math.degrees(np.angle(phasor)):+.1f} deg from the supply sine")
    clock.lap("sweep")

    values = {"dj_in_worst_ps": worst.dj_in_s * 1e12, "dj_in_worst_mhz": worst.f_in / 1e6,
              "dj_out_worst_ps": worst.dj_out_s * 1e12, "dj_out_worst_mhz": worst.f_out / 1e6,
              "benefit_of_worst_db": worst.benefit_of_worst_db, "benefit_at_in_worst_db": worst.benefit_at_in_db,
              "benefit_at_out_worst_db": worst.benefit_at_out_db,
              "benefit_min_db": float(np.min(result.benefit_db)),
              "benefit_min_mhz": float(result.frequency[np.argmin(result.benefit_db)] / 1e6),
              "spur_in_worst_dbc": float(np.max(result.spur_in_dbc)),
              "spur_out_worst_dbc": float(np.max(result.spur_out_dbc)),
              "pump_split_departure_pct": split * 100}
    for name, value in values.items():
        model_bench.figure(name, value, 3)
    record = {"corner": corner["corner"], "temp": corner["temp"], "n": JITTER_N, "band": band, "trim": trim,
              "bandwidth_mhz": jitter_loop.bandwidth_hz() / 1e6, "amplitude_mv_pp": AMPLITUDE * 1e3,
              "supply_ohm": SUPPLY_OHM, "decap_f": decaps, **values, "tones": tones,
              "edge_s_per_v": {name: figures[f"{name}_s_per_v"] for name in EDGE_STAGES},
              "sweep": {"frequency_hz": result.frequency.tolist(), "dj_in_ps": (result.dj_in_s * 1e12).tolist(),
                        "dj_out_ps": (result.dj_out_s * 1e12).tolist(), "spur_in_dbc": result.spur_in_dbc.tolist(),
                        "spur_out_dbc": result.spur_out_dbc.tolist(), "benefit_db": result.benefit_db.tolist()}}
    (folder / "rejection.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    model_bench.main("rejection", run)


if __name__ == "__main__":
    main()
