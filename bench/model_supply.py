import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import model_noise as noise  # noqa: E402
from dalrail import model  # noqa: E402
from model_noise import F_TARGET, NoiseError  # noqa: E402

AC_RUN = """ac {sweep}
{lets}
wrdata {file} {vectors}"""


def ac_analysis(name, signals, runs=(("all", ""),)):
    """AC runs of one deck, each after its alter lines, written to NAME_<label>.txt; signals
    maps a name to an expression."""
    lets = "\n".join(f"let {key}_re = real({value})\nlet {key}_im = imag({value})" for key, value in signals.items())
    vectors = " ".join(f"{key}_re {key}_im" for key in signals)
    parts = [f"{alter}\n" + AC_RUN.format(sweep=noise.SWEEP, lets=lets, file=f"{name}_{label}.txt", vectors=vectors)
             for label, alter in runs]
    return ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n" + "\n".join(parts) + "\n.endc"


def read_ac(folder, name, signals):
    table = noise.read_columns(Path(folder, name), "frequency")
    frequency = table["frequency"]
    if frequency[0] > noise.F_LOW * 1.01 or frequency[-1] < noise.F_HIGH * 0.99:
        raise NoiseError(f"{name}: AC sweep covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    values = {}
    for key in signals:
        if f"{key}_re" not in table or f"{key}_im" not in table:
            raise NoiseError(f"{name}: no AC vector {key}")
        values[key] = table[f"{key}_re"] + 1j * table[f"{key}_im"]
    return frequency, values


# REG2, VREF AND IREF_VCO INTO THE RING

def ring_paths(corner, folder, band, ring=None):
    """Ring frequency per volt of VDD (Hz/V, complex) through REG2 with VREF from its bias cell,
    through the IREF_VCO line, and through the gates of the band switches, each driven alone,
    from AC runs of the held ring weighted by the gains the free-running ring showed. ring is
    the noise characterisation's ring_windows result at this band, or None to run it here."""
    folder = Path(folder)
    if ring is None:
        ring = noise.ring_windows(corner, folder / "ring", band)
        cpu = ring["cpu"]
    else:
        cpu = 0.0
    signals = {"w": "v(w)", "vco": "v(vddvco)"}
    runs = (("reg2", "alter vddb ac = 0\nalter vband ac = 0"),
            ("iref", "alter vdd ac = 0\nalter vddb ac = 1"),
            ("band", "alter vddb ac = 0\nalter vband ac = 1"))
    deck = noise.core_deck(corner, ring["ring"], band, ring["current"], ac_analysis("core_ac", signals, runs),
                           (ring["kv"], ring["kpb"], ring["knb"]))
    _, seconds = noise.run(deck, folder / "core", "core_ac")
    cpu += seconds
    scale = F_TARGET / ring["frequency"]
    paths, h_reg2 = {}, None
    for label, _ in runs:
        frequency, values = read_ac(folder / "core", f"core_ac_{label}.txt", signals)
        paths[f"{label}_ring"] = ("ring", frequency, values["w"] * scale)
        if label == "reg2":
            h_reg2 = values["vco"]
    return paths, {"ring": ring, "frequency": frequency, "h_reg2": h_reg2}, cpu


# REG1 INTO THE PUMP AND THE DETECTOR

def width_change(low, high, step_v):
    """UP and DN lock pulse widths per volt of VDD_CP (s/V) from runs at -step_v and +step_v."""
    if len(low) != 2 or len(high) != 2 or not step_v > 0:
        raise NoiseError("detector: two widths at each VDD_CP and a positive step are needed")
    change = [(after - before) / (2 * step_v) for before, after in zip(low, high)]
    if not all(math.isfinite(value) for value in change):
        raise NoiseError("detector: a lock pulse width is not finite")
    return change


def detector_timing(corner, folder, trim, vddcp, sink, pump_currents):
    """Static offset per volt of VDD_CP (s/V) from the lock pulses with the detector and pump on
    VDD_CP stepped down and up by VDD_STEP, and the pulse widths per volt behind it. The net lock
    charge per volt is given beside it: it also holds the pump's own switching, which the model
    does not take."""
    step_v = vddcp * noise.VDD_STEP
    widths, charges, cpu = {}, {}, 0.0
    for label, level in (("low", vddcp - step_v), ("high", vddcp + step_v)):
        widths[label], charges[label], seconds = noise.lock_pulses(corner, Path(folder) / f"detector_{label}", trim,
                                                                   level, sink)
        cpu += seconds
    up, dn = width_change(widths["low"], widths["high"], step_v)
    offset = model.detector_offset_per_volt(up, dn, *pump_currents)
    charge = (charges["high"] - charges["low"]) / (2 * step_v)
    figures = {"detector_up_width_s_per_v": up, "detector_dn_width_s_per_v": dn,
               "detector_offset_s_per_v": offset, "lock_charge_c_per_v": charge,
               "lock_charge_offset_s_per_v": -charge / (sum(pump_currents) / 2)}
    return offset, figures, cpu


def same_lock_deck(corner, trim, point, lock):
    """Whether the noise characterisation's lock pulse ran the deck that this point gives."""
    if lock is None:
        return False
    return (noise.lock_pulse_deck(corner, trim, point["vddcp"], point["sink"])
            == noise.lock_pulse_deck(corner, trim, lock["vddcp"], lock["sink"]))


def pump_path(corner, folder, trim, pump_currents, lock=None):
    """Current into VCTRL per volt of VDD (A/V, complex) through REG1 and the pump's bias while
    both switches are on, times the lock duty, and the detector's static offset through REG1
    (s/V, complex) as a delay of REF. pump_currents are the pump's UP and DN currents at trim.
    lock holds the noise characterisation's pump point (vddcp, sink), duty and lock pulse widths,
    which are taken over where its lock pulse deck is this one."""
    folder = Path(folder)
    prints = noise.echo_lines({"vddcp": "v(vddcp)", "sink": "abs(i(vsink))"})
    signals = {"i": f"v(vctrl) / {noise.HOLD_OHM}", "cp": "v(vddcp)"}
    analysis = ac_analysis("pump_ac", signals).replace(".control\n", f".control\nop\n{prints}\n", 1)
    _, cpu = noise.run(noise.pump_deck(corner, trim, analysis), folder, "pump_ac")
    vddcp, sink = noise.need(noise.read_figures(folder, "pump_ac"), ["vddcp", "sink"], "pump_ac")
    frequency, values = read_ac(folder, "pump_ac_all.txt", signals)
    if same_lock_deck(corner, trim, {"vddcp": vddcp, "sink": sink}, lock):
        duty, widths = lock["duty"], lock["widths"]
    else:
        duty, widths, seconds = noise.lock_duty(corner, folder, trim, vddcp, sink)
        cpu += seconds
    offset, figures, seconds = detector_timing(corner, folder, trim, vddcp, sink, pump_currents)
    cpu += seconds
    paths = {"pump": ("current", frequency, values["i"] * duty),
             "detector": model.detector_path(frequency, values["cp"], offset)}
    figures.update({"duty": duty, "vddcp": vddcp, "lock_up_s": widths[0], "lock_dn_s": widths[1]})
    return paths, figures, values["cp"], cpu


# DIRECT PATHS ON VDD

def chain_delays(chain):
    return {node: moment - chain[0][1] for node, moment in chain}


def delay_as_ring(frequency, delay):
    """Output frequency per volt (Hz/V) that moves the output edges as a delay per volt (s/V)
    does: a later edge is a phase lag of 2 pi F delay, whose rate of change is the frequency."""
    return -2j * math.pi * np.asarray(frequency, dtype=float) * F_TARGET * delay


def same_path_deck(corner, which, supply_v, ring_edge, vddcp, taken):
    """Whether the noise characterisation's path run (taken) is the stepped run that this
    point gives."""
    if taken is None:
        return False
    return noise.path_plan(corner, which, supply_v, ring_edge, vddcp, True)[3] == taken["deck"]


def feedback_segments(chains, split):
    """Delays (s) of the stages that FB and CLKOUT share (source to split), of the divider (split
    to FB) and of the output buffer (split to CLKOUT), from one traced FB and CLKOUT pair."""
    feedback, output = (chain_delays(chain) for chain in chains)
    if split not in feedback or split not in output:
        raise NoiseError(f"the split node {split} is not on both traced chains")
    return {"shared": feedback[split], "divider": feedback[chains[0][-1][0]] - feedback[split],
            "outbuf": output[chains[1][-1][0]] - output[split]}


def edge_paths(corner, folder, supply_v, ring_edge, vddcp, frequency, runs=None):
    """Edge delay per volt of VDD (s/V, later positive) of the reference buffer, the divider and
    the output buffer, from one edge before and one after a step of VDD_STEP in each run. Every
    edge is read where its node crosses half of its own rail at that instant, so that a slow edge
    is not read late before the step against the stepped swing. outbuf's stages that both FB and
    CLKOUT pass through move the output as the ring does, so they are handed over as ring
    frequency per volt: -j 2 pi f F delay. A later FB edge moves the output as an earlier REF
    edge does, so the divider goes over as an input delay of opposite sign. runs holds the noise
    characterisation's path runs, each taken over where its deck is the one that this point
    gives."""
    folder = Path(folder)
    cpu, paths, figures = 0.0, {}, {}
    step_v = corner["vdd"] * noise.VDD_STEP
    ones = np.ones_like(frequency, dtype=complex)
    for which in ("reference", "feedback"):
        taken = (runs or {}).get(which)
        if not same_path_deck(corner, which, supply_v, ring_edge, vddcp, taken):
            taken = noise.path_run(corner, folder, which, supply_v, ring_edge, vddcp, True)
            cpu += taken["cpu"]
        flat, table = taken["flat"], taken["table"]
        times = noise.SCHEDULE[which]
        before, after = ([noise.on_rails(flat, table, chain) for chain in noise.path_chains(flat, table, which, *span)]
                         for span in ((0.2e-9, times["step"]), (times["step"] + 0.3e-9, times["stop"])))
        for first, second in zip(before, after):
            if [node for node, _ in first] != [node for node, _ in second]:
                raise NoiseError(f"{which}: the edge takes another path after the VDD step")
        if which == "reference":
            delays = [chain_delays(chain[0])[chain[0][-1][0]] for chain in (before, after)]
            figures["reference_delay_ps"] = delays[0] * 1e12
            paths["reference"] = ("input", frequency, (delays[1] - delays[0]) / step_v * ones)
            continue
        shared, _, _ = noise.split_chains(before)
        segments = {label: feedback_segments(chains, shared[-1]) for label, chains in (("before", before),
                                                                                        ("after", after))}
        change = {name: (segments["after"][name] - segments["before"][name]) / step_v for name in segments["before"]}
        for name, value in segments["before"].items():
            figures[f"{name}_delay_ps"] = value * 1e12
        paths["divider"] = ("input", frequency, -change["divider"] * ones)
        paths["outbuf"] = ("output", frequency, change["outbuf"] * ones)
        paths["outbuf_shared"] = ("ring", frequency, delay_as_ring(frequency, change["shared"]))
        figures.update({f"{name}_s_per_v": value for name, value in change.items()})
    figures["reference_s_per_v"] = float(np.real(paths["reference"][2][0]))
    return paths, figures, cpu


# SUPPLY PATHS FOR THE MODEL

def measure_all(corner, folder, band, trim, pump_currents, noise_details=None):
    """Every supply path and the figures behind them, from runs under folder/supply. The ring
    windows, the lock pulse and the edge path runs of a noise characterisation at the same band
    and TRIM (noise_details) are the same decks, and are taken over rather than run again."""
    if pump_currents is None or len(pump_currents) != 2:
        raise NoiseError("detector: the pump's UP and DN currents at TRIM are needed")
    folder = Path(folder) / "supply"
    ring, lock, path_runs = None, None, None
    if noise_details is not None and (noise_details["band"], noise_details["trim"]) == (band, trim):
        ring = noise_details["ring"]
        lock = {**noise_details["pump_point"], "duty": noise_details["duty"], "widths": noise_details["lock_pulses"]}
        path_runs = noise_details.get("path_runs")
    paths, ring, cpu = ring_paths(corner, folder, band, ring)
    frequency = ring["frequency"]
    pump, pump_figures, h_reg1, seconds = pump_path(corner, folder / "pump", trim, pump_currents, lock)
    ring["h_reg1"] = h_reg1
    cpu += seconds
    paths.update(pump)
    direct, figures, seconds = edge_paths(corner, folder / "paths", ring["ring"]["supply_v"], ring["ring"]["ring_edge"],
                                          pump_figures["vddcp"], frequency, path_runs)
    cpu += seconds
    paths.update(direct)
    noise.check_sources(paths)
    figures.update(pump_figures)
    return paths, {"ring": ring, "figures": figures, "cpu": cpu}


def characterise(corner, folder, band, trim, pump_currents):
    """Supply paths at the corner for the model, {name: (kind, f, transfer)} per volt of VDD:
    REG2 with VREF into the ring and the IREF_VCO line into the ring (Hz of output per V), REG1
    and the pump's bias into VCTRL in lock (A per V), REG1 into the detector's static offset and
    the edge delay of the reference buffer, the divider and the output buffer (s per V).
    pump_currents are the pump's UP and DN currents (A) at trim."""
    paths, _ = measure_all(corner, folder, band, trim, pump_currents)
    return paths


# DIRECT RUN

def main():
    import argparse
    import loop as loop_bench
    parser = argparse.ArgumentParser(description="supply paths of the model at the corner in SIGNOFF_*")
    parser.add_argument("--band", type=int, required=True, help="band that serves 3.0 GHz at this corner")
    parser.add_argument("--trim", type=int, required=True, help="TRIM of that band")
    parser.add_argument("--up-ua", type=float, required=True, help="pump UP current at that TRIM (uA)")
    parser.add_argument("--dn-ua", type=float, required=True, help="pump DN current at that TRIM (uA)")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    corner = loop_bench.corner_from_environment()
    folder = Path(args.folder or corner["dir"])
    paths, details = measure_all(corner, folder, args.band, args.trim, (args.up_ua * 1e-6, args.dn_ua * 1e-6))
    ring = details["ring"]["ring"]
    frequency = details["ring"]["frequency"]
    h_reg2 = details["ring"]["h_reg2"]
    print(f"s_ring_fast = {ring['s_ring']:.4f}")
    for point in (1e6, 10e6):
        label = f"{int(point / 1e6)}mhz"
        index = int(np.argmin(np.abs(frequency - point)))
        print(f"h_reg2_db_{label} = {20 * math.log10(abs(h_reg2[index])):.2f}")
        print(f"s_h_reg2_db_{label} = {20 * math.log10(abs(ring['s_ring'] * h_reg2[index])):.2f}")
        print(f"h_reg1_db_{label} = {20 * math.log10(abs(details['ring']['h_reg1'][index])):.2f}")
        for name, (kind, f_path, transfer) in paths.items():
            print(f"{name}_{kind}_{label} = {abs(transfer[index]):.4g}")
    for name, value in details["figures"].items():
        print(f"{name} = {value:.4g}")
    loop = noise.loop_at(corner, args.trim, ring["gain"])
    worst = noise.model.deterministic_jitter_pp(loop, paths)
    print(f"dj_pp_ps = {worst[0] * 1e12:.3f}")
    print(f"dj_worst_mhz = {worst[1] / 1e6:.3f}")
    print(f"# paths added as {worst.combination}")
    for name, share in worst.by_path.items():
        print(f"dj_{name}_ps = {share * 1e12:.3f}")
    print(f"cpu_s = {details['cpu']:.1f}")


if __name__ == "__main__":
    main()
