#!/usr/bin/env python3
"""Mismatch bench: eight fixed seeds of threshold offsets on every transistor of the cells, each
judged for band overlap on the vco bench's sweep and for the reference spur that its pump and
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
from dalrail import model, ngspice  # noqa: E402
from loop import F_TARGET, RATIO, corner_filter, corner_from_environment  # noqa: E402

SEEDS = tuple(range(1, 9))
MIN_LENGTH = 20e-9  # length of the device that sigma_vt is given for
WINDOW = (0.15, 0.45)  # the vco bench's sweep ends
VCO_DECK = ROOT / "bench" / "vco.sp"
SUPPLY_PART = "* SUPPLY STEP AND RING SENSITIVITY"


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


# BAND SWEEP

def sweep_deck(deck, header, netlist, seed):
    """The vco deck's bands and overlap alone, on the seeded netlist. Its supply-step and REG2 path
    runs are cut from the control section, so that the copy measures what the vco bench does at
    every corner and no more."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip() == SUPPLY_PART]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"the vco deck does not hold one '{SUPPLY_PART}' part before one .endc")
    kept = lines[1:starts[0]] + lines[ends[0]:]
    title = f"vco band sweep, mismatch seed {seed}"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + kept) + "\n"


BAND_LINE = re.compile(r"^band (\d+) GHz (\S+) (\S+)\s*$", re.M)
OVERLAP_LINE = re.compile(r"^overlap_min_pct = (\S+)\s*$", re.M)


def read_sweep(text):
    """Band ends (Hz) at both sweep ends and the deck's least overlap (%) from its log."""
    if "measurements failed" in text:
        raise BenchError("the sweep deck reports failed measurements")
    bands = {}
    for match in BAND_LINE.finditer(text):
        band = int(match.group(1))
        if band in bands:
            raise BenchError(f"band {band} appears twice")
        bands[band] = (float(match.group(2)) * 1e9, float(match.group(3)) * 1e9)
    if sorted(bands) != list(range(model.BAND_COUNT)):
        raise BenchError(f"{len(bands)} bands in the sweep, not {model.BAND_COUNT}")
    overlaps = OVERLAP_LINE.findall(text)
    if len(overlaps) != 1:
        raise BenchError(f"{len(overlaps)} overlap figures in the sweep, not one")
    lows = np.array([bands[band][0] for band in range(model.BAND_COUNT)])
    highs = np.array([bands[band][1] for band in range(model.BAND_COUNT)])
    overlap = float(overlaps[0])
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs)) and math.isfinite(overlap)):
        raise BenchError("a band end or the overlap is not finite")
    if np.any(lows <= 0) or np.any(highs <= lows):
        raise BenchError("a band does not rise from the low to the high end of the window")
    return lows, highs, overlap


# LOCK POINT

def band_line(lows, highs, band, vctrl):
    """A band's frequency taken as straight between the two sweep ends."""
    share = (vctrl - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    return lows[band] + share * (highs[band] - lows[band])


def lock_point(lows, highs):
    """Band by the controller's search at the preset, VCTRL at 3.0 GHz, Kvco (Hz/V) and TRIM by
    the controller's rule from its counts at 0.20 and 0.40 V, all on each band's straight line."""
    band, valid, _ = model.search_band(lambda b: band_line(lows, highs, b, model.VCTRL_PRESET), F_TARGET)
    if not valid:
        raise BenchError(f"no band reaches {F_TARGET / 1e9:.1f} GHz")
    kvco = (highs[band] - lows[band]) / (WINDOW[1] - WINDOW[0])
    vctrl = WINDOW[0] + (F_TARGET - lows[band]) / kvco
    counts = [round(band_line(lows, highs, band, v) * model.GAIN_CYCLES / model.F_REF)
              for v in (model.VCTRL_LOW, model.VCTRL_HIGH)]
    trim = model.trim_rule(RATIO, *counts)
    if trim == 0:
        raise BenchError(f"band {band} gives no trim")
    return band, float(vctrl), float(kvco), trim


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

def run_seed(corner, folder, seed, sigma_vt, vco_deck):
    folder = Path(folder) / f"seed{seed}"
    ngspice.write_spiceinit(folder)
    text, draws = seeded_netlist(Path(corner["netlist"]).read_text(), seed, sigma_vt)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    seeded = dict(corner, netlist=str(netlist))

    _, log, cpu = model_bench.run_deck(sweep_deck(vco_deck, corner["header"], netlist, seed), folder, "sweep")
    lows, highs, overlap = read_sweep(log)
    band, vctrl, kvco, trim = lock_point(lows, highs)

    up, down, seconds = pump_currents(seeded, folder, trim, vctrl)
    cpu += seconds
    detector, seconds = model_bench.measure_detector(seeded, folder, trim, vctrl)
    cpu += seconds
    spur = model.offset_spur_dbc(up, down, detector["offset"], kvco, corner_filter(corner))

    print(f"# seed {seed}: {draws.size} draws, largest {1e3 * np.max(np.abs(draws)):.2f} mV; "
          f"least overlap {overlap:.2f}%; band {band} at {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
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
    except (ngspice.SimulationError, model_bench.BenchError, BenchError, model.ModelError) as error:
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
