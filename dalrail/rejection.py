"""Supply rejection of the loop with its regulators in and with them modelled out."""

import math
from typing import NamedTuple

import numpy as np

from . import model
from .model import ModelError


# RAILS WITHOUT A REGULATOR

def rail_transfer(f, source_ohm, decap_f):
    """VDD to a rail that the supply drives through source_ohm into the rail's decoupling
    capacitor decap_f: 1 / (1 + j 2 pi f R C)."""
    f = model._frequencies(f)
    if not math.isfinite(source_ohm) or source_ohm < 0:
        raise ModelError(f"source impedance {source_ohm} ohm is not finite and positive or zero")
    decap_f = model._positive(decap_f, "decoupling capacitor")
    return 1 / (1 + 2j * math.pi * f * source_ohm * decap_f)


def per_rail_volt(per_vdd, rail_per_vdd):
    """A load's response per volt of its own rail, from its response per volt of VDD through the
    regulator and the regulator's transfer: (X/VDD) / (rail/VDD)."""
    per_vdd = np.asarray(per_vdd, dtype=complex)
    rail_per_vdd = np.asarray(rail_per_vdd, dtype=complex)
    if per_vdd.shape != rail_per_vdd.shape or per_vdd.ndim != 1 or per_vdd.size == 0:
        raise ModelError("the load's and the rail's transfers must be equal 1-D arrays")
    if not (np.all(np.isfinite(per_vdd)) and np.all(np.isfinite(rail_per_vdd))):
        raise ModelError("a transfer holds a non-finite value")
    if np.any(rail_per_vdd == 0):
        raise ModelError("the rail does not follow VDD at some frequency, so no response per rail volt")
    return per_vdd / rail_per_vdd


def through_rail(per_rail, rail_per_vdd, direct=0.0):
    """Response per volt of VDD of a load on a rail: (X/rail)(rail/VDD) + the load's direct
    share, which reaches it from VDD other than through the rail (a bias line)."""
    per_rail = np.asarray(per_rail, dtype=complex)
    rail_per_vdd = np.asarray(rail_per_vdd, dtype=complex)
    direct = np.broadcast_to(np.asarray(direct, dtype=complex), per_rail.shape)
    if per_rail.shape != rail_per_vdd.shape or per_rail.ndim != 1 or per_rail.size == 0:
        raise ModelError("the load's and the rail's transfers must be equal 1-D arrays")
    if not all(np.all(np.isfinite(value)) for value in (per_rail, rail_per_vdd, direct)):
        raise ModelError("a transfer holds a non-finite value")
    return per_rail * rail_per_vdd + direct


# SPUR AND SWEEP

def spur_dbc(edge_amplitude_s, f_out):
    """Sideband of a tone that moves the output edges by edge_amplitude_s (peak): a phase
    modulation of index beta = 2 pi f_out x amplitude, whose first sidebands stand at about
    beta/2, 20 log10(beta/2) dBc."""
    f_out = model._positive(f_out, "output frequency")
    amplitude = np.asarray(edge_amplitude_s, dtype=float)
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise ModelError("edge amplitudes must be finite and not negative")
    beta = 2 * math.pi * f_out * amplitude
    with np.errstate(divide="ignore"):
        spur = 20 * np.log10(beta / 2)
    return float(spur) if spur.ndim == 0 else spur


def edge_phasor(loop, paths, frequency, amplitude_pp=10e-3):
    """Complex peak edge displacement (s) of the output for a supply sine of amplitude_pp at one
    frequency: VDD = vdd + amplitude_pp/2 sin(w t) moves the edges by Im(X exp(j w t)). Every
    path must be complex, since a magnitude alone has no phase to add."""
    amplitude_pp = model._positive(amplitude_pp, "amplitude")
    edges = model.supply_edges(loop, paths, [model._positive(frequency, "frequency")])
    magnitudes = [name for name, (_, phasor) in edges.items() if not phasor]
    if magnitudes:
        raise ModelError(f"paths {', '.join(magnitudes)} are magnitudes alone and have no phase")
    return complex(sum(edge[0] for edge, _ in edges.values())) * amplitude_pp / 2


class Sweep(NamedTuple):
    frequency: np.ndarray
    dj_in_s: np.ndarray              # peak-to-peak, regulators in
    dj_out_s: np.ndarray             # peak-to-peak, regulators modelled out
    spur_in_dbc: np.ndarray
    spur_out_dbc: np.ndarray
    benefit_db: np.ndarray           # 20 log10(out / in)


def sweep(loop, paths_in, paths_out, frequencies, amplitude_pp=10e-3):
    """Deterministic jitter and the tone's spur against frequency with the regulators in and
    modelled out, and the regulators' benefit, 20 log10(DJ out / DJ in)."""
    inside = model.deterministic_jitter_pp(loop, paths_in, amplitude_pp, frequencies)
    outside = model.deterministic_jitter_pp(loop, paths_out, amplitude_pp, frequencies)
    dj_in, dj_out = inside.pp_s, outside.pp_s
    if np.any(dj_in <= 0) or np.any(dj_out <= 0):
        raise ModelError("a sweep point has no jitter, so no ratio")
    return Sweep(inside.frequencies, dj_in, dj_out, spur_dbc(dj_in / 2, loop.f_out), spur_dbc(dj_out / 2, loop.f_out),
                 20 * np.log10(dj_out / dj_in))


class Worst(NamedTuple):
    dj_in_s: float
    f_in: float
    dj_out_s: float
    f_out: float
    benefit_at_in_db: float          # at the regulators-in worst frequency
    benefit_at_out_db: float         # at the modelled-out worst frequency
    benefit_of_worst_db: float       # 20 log10(worst out / worst in)


def worst(result):
    """The worst point of each curve and the regulators' benefit there."""
    inside, outside = int(np.argmax(result.dj_in_s)), int(np.argmax(result.dj_out_s))
    return Worst(float(result.dj_in_s[inside]), float(result.frequency[inside]),
                 float(result.dj_out_s[outside]), float(result.frequency[outside]),
                 float(result.benefit_db[inside]), float(result.benefit_db[outside]),
                 float(20 * np.log10(result.dj_out_s[outside] / result.dj_in_s[inside])))
