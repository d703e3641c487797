import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import supply_sweep as bench  # noqa: E402
import tone_loop  # noqa: E402
from dalrail import model  # noqa: E402

F = np.array([1e5, 1e6, 1e7, 1e8, 2e8])


# DECOUPLING OF A RAIL

def test_capacitor_values_with_their_units():
    assert bench.spice_value("{1n*cap_scale}") == pytest.approx(1e-9)
    assert bench.spice_value("{50p*cap_scale}") == pytest.approx(50e-12)
    assert bench.spice_value("{2.5e-3u*cap_scale}") == pytest.approx(2.5e-9)
    assert bench.spice_value("{cwire*cap_scale}") is None
    assert bench.spice_value("{1n}") is None


def test_rail_decap_reads_the_output_capacitors_at_the_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt reg2 VDD VSS EN VREF IREF VOUT\nCout VOUT VSS {1n*cap_scale}\n"
                       "Cmore VSS VOUT {100p*cap_scale}\nCw_out VOUT VSS {cwire*cap_scale}\n"
                       "Czero amp1 zmid {3p*cap_scale}\n.ends reg2\n"
                       ".subckt reg1 VDD VSS EN VREF IREF VOUT\nCw_out VOUT VSS {cwire*cap_scale}\n.ends reg1\n")
    corner = {"netlist": netlist, "cap_scale": 1.2}
    assert bench.rail_decap(corner, "reg2") == pytest.approx(1.1e-9 * 1.2)
    with pytest.raises(bench.RejectionError):
        bench.rail_decap(corner, "reg1")
    with pytest.raises(bench.RejectionError):
        bench.rail_decap(corner, "reg3")


# PATHS WITHOUT THE REGULATORS

def supply_case():
    h_reg2 = np.full(F.size, 0.03 + 0.01j)
    h_reg1 = np.full(F.size, 0.1 - 0.02j)
    ring_per_rail = np.full(F.size, 1.1e9 + 0j)
    paths = {"reg2_ring": ("ring", F, ring_per_rail * h_reg2),
             "iref_ring": ("ring", F, np.full(F.size, 1e5 + 0j)),
             "pump": ("current", F, np.full(F.size, 2e-9 + 0j)),
             "detector": model.detector_path(F, h_reg1, 1e-12 / 1e-3),
             "outbuf": ("output", F, np.full(F.size, -50e-12 + 0j))}
    details = {"ring": {"h_reg2": h_reg2, "h_reg1": h_reg1}, "figures": {"detector_offset_s_per_v": 1e-12 / 1e-3}}
    pump_rail = {"rail": np.full(F.size, 3e-8 + 0j), "bias": np.full(F.size, -1e-9 + 0j)}
    return paths, details, pump_rail, ring_per_rail


def test_regulators_out_puts_the_supply_on_each_rail():
    paths, details, pump_rail, ring_per_rail = supply_case()
    ones = np.ones(F.size, complex)
    out, found = bench.unregulated(paths, details, pump_rail, ones, ones)
    assert found == pytest.approx(ring_per_rail, rel=1e-12)
    assert out["reg2_ring"][2] == pytest.approx(ring_per_rail, rel=1e-12)
    assert out["pump"][2] == pytest.approx(np.full(F.size, 3e-8 - 1e-9), rel=1e-12)
    assert out["detector"][2] == pytest.approx(np.full(F.size, 1e-9), rel=1e-12)
    for name in ("iref_ring", "outbuf"):
        assert out[name] is paths[name]
    # the paths with the regulators in are left as they were
    assert paths["pump"][2] == pytest.approx(np.full(F.size, 2e-9))


def test_regulators_out_follows_a_rail_that_falls_behind():
    paths, details, pump_rail, ring_per_rail = supply_case()
    half = np.full(F.size, 0.5 + 0j)
    out, _ = bench.unregulated(paths, details, pump_rail, half, 2 * half)
    assert out["reg2_ring"][2] == pytest.approx(ring_per_rail / 2, rel=1e-12)
    assert out["pump"][2] == pytest.approx(np.full(F.size, 3e-8 - 1e-9), rel=1e-12)


def test_departure_of_two_transfers_in_both_orders():
    first = np.array([1.0, 2.0, 4.0])
    second = np.array([1.0, 2.2, 4.0])
    assert bench.largest_departure(first, second) == pytest.approx(0.2 / 2.2)
    assert bench.largest_departure(second, first) == pytest.approx(0.2 / 2.2)
    assert bench.largest_departure(np.zeros(2), np.zeros(2)) == 0.0


# TONE RUN PLAN

def test_tone_period_in_whole_reference_cycles():
    assert tone_loop.tone_cycles(2.5e6) == 100
    assert tone_loop.tone_cycles(50e6) == 5
    with pytest.raises(SystemExit):
        tone_loop.tone_cycles(3e6)
    with pytest.raises(SystemExit):
        tone_loop.tone_cycles(125e6)


def test_chunks_end_on_the_stop_and_cover_the_run():
    first_edge, stop = 10e-9, 10e-9 + 100.75 * tone_loop.PERIOD
    ends = tone_loop.chunk_ends(first_edge, stop)
    assert ends[-1] == pytest.approx(stop)
    assert np.diff(ends) == pytest.approx([tone_loop.CHUNK] * (len(ends) - 1))
    assert ends[0] > first_edge and ends[0] - tone_loop.CHUNK < first_edge


def test_pieces_join_from_their_origins(tmp_path):
    for name, times in (("first", [0.0, 1e-9, 2e-9]), ("second", [0.0, 0.5e-9, 1e-9])):
        (tmp_path / name).mkdir()
        rows = "\n".join(f"{time:.6e} {time * 1e9:.6e}" for time in times)
        (tmp_path / name / "lock.txt").write_text(f"time v(a)\n{rows}\n")
    runs = [("first", 0.0, 2e-9, 0, 1.0), ("second", 2e-9, 3e-9, 0, 1.0)]
    table = tone_loop.joined_pieces(tmp_path, runs)
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9, 2.5e-9, 3e-9])
    with pytest.raises(SystemExit):
        tone_loop.joined_pieces(tmp_path, [("first", 0.0, 3e-9, 0, 1.0)])
    with pytest.raises(SystemExit):
        tone_loop.joined_pieces(tmp_path, [])


# DOCUMENT

sys.path.insert(0, str(ROOT / "doc"))
import supply_rejection as document  # noqa: E402


def test_cpu_time_from_the_time_report(tmp_path):
    (tmp_path / "run.time").write_text("\tUser time (seconds): 100.50\n\tSystem time (seconds): 2.25\n")
    assert document.cpu_of(tmp_path, "run") == pytest.approx(102.75)
    assert document.cpu_of(tmp_path, "missing") is None
    (tmp_path / "garbled.time").write_text("\tUser time (seconds): 100.50\n")
    with pytest.raises(document.RunError):
        document.cpu_of(tmp_path, "garbled")


def test_point_agrees_only_within_its_method_error_on_either_side():
    model_tones = [{"tone_mhz": 10.0, "dj_pp_ps": 3.0, "phase_deg": 170.0}]
    for measured, agrees in ((3.05, True), (2.95, True), (3.2, False), (2.8, False)):
        point = {"record": {"tone_mhz": 10.0, "dj_pp_ps": measured, "dj_phase_deg": -175.0,
                            "method_error_pp_ps": 0.1}}
        found = document.comparison(point, model_tones)
        assert found["agrees"] is agrees
        assert found["difference"] == pytest.approx(measured - 3.0)
        assert found["share"] == pytest.approx((measured - 3.0) / measured)
        assert found["phase"] == pytest.approx(15.0)
    with pytest.raises(document.RunError):
        document.comparison({"record": {"tone_mhz": 50.0}}, model_tones)
