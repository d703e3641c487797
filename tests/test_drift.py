import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import drift  # noqa: E402
from dalrail import measure  # noqa: E402


def table_of(frequencies):
    return lambda band: frequencies[band]


def counted(frequencies, visited):
    def frequency_at(band):
        visited.append(band)
        return frequencies[band]
    return frequency_at


# BAND CHOICE

def test_search_keeps_the_nearer_of_the_kept_band_and_the_next():
    frequencies = [1.0e9 + 0.1e9 * band for band in range(32)]
    # 2.25 GHz lies between band 12 (2.2) and band 13 (2.3), nearer to 12 by 0.05 against 0.05 + 1 Hz
    frequencies[13] += 1
    assert drift.search_band(table_of(frequencies), 2.25e9) == 12
    frequencies[12] -= 2
    assert drift.search_band(table_of(frequencies), 2.25e9) == 13


def test_search_takes_the_band_above_when_nearer():
    frequencies = [1.0e9 + 0.1e9 * band for band in range(32)]
    assert drift.search_band(table_of(frequencies), 2.29e9) == 13
    assert drift.search_band(table_of(frequencies), 2.21e9) == 12


def test_search_visits_five_steps_and_one_neighbour():
    frequencies = [1.0e9 + 0.1e9 * band for band in range(32)]
    visited = []
    assert drift.search_band(counted(frequencies, visited), 2.21e9) == 12
    assert visited[:5] == [16, 8, 12, 14, 13]
    assert set(visited) == {16, 8, 12, 14, 13}


def test_search_finds_no_band_beyond_either_end():
    frequencies = [1.0e9 + 0.1e9 * band for band in range(32)]
    assert drift.search_band(table_of(frequencies), 4.5e9) is None
    assert drift.search_band(table_of(frequencies), 0.9e9) is None
    assert drift.search_band(table_of(frequencies), 4.1e9) == 31
    assert drift.search_band(table_of(frequencies), 1.0e9) == 0


# HELD BAND AND MARGIN

def test_find_vctrl_on_a_curved_band():
    def frequency_at(vctrl):
        return 2.0e9 * (1 + 0.8 * vctrl - 0.3 * vctrl ** 2)
    target = frequency_at(0.41)
    vctrl = drift.find_vctrl(frequency_at, target, frequency_at(drift.VCTRL_PRESET))
    assert vctrl == pytest.approx(0.41, abs=1e-3)
    target = frequency_at(0.18)
    assert drift.find_vctrl(frequency_at, target, frequency_at(0.30)) == pytest.approx(0.18, abs=1e-3)


def test_find_vctrl_outside_the_window():
    def frequency_at(vctrl):
        return 2.0e9 * (1 + 0.5 * vctrl)
    assert drift.find_vctrl(frequency_at, frequency_at(0.53), frequency_at(0.30)) == pytest.approx(0.53, abs=1e-3)
    assert drift.find_vctrl(frequency_at, frequency_at(0.08), frequency_at(0.30)) == pytest.approx(0.08, abs=1e-3)


def test_margin_from_the_nearer_edge():
    assert drift.margin_mv(0.30) == pytest.approx(150)
    assert drift.margin_mv(0.20) == pytest.approx(50)
    assert drift.margin_mv(0.42) == pytest.approx(30)
    assert drift.margin_mv(0.528) == pytest.approx(-78)
    assert drift.margin_mv(0.10) == pytest.approx(-50)


def test_interpolate_needs_a_slope():
    with pytest.raises(ValueError):
        drift.interpolate([(0.3, 2e9), (0.45, 2e9)], 2.1e9)
    with pytest.raises(ValueError):
        drift.interpolate([(0.3, 2e9)], 2.1e9)


# DECK AND MEASUREMENT

def test_header_temperature_is_replaced_once():
    header = ".include models.pm\n.temp 125\n.param vdd=0.665\n"
    text = drift.header_at(header, -40)
    assert ".temp -40\n" in text and ".temp 125" not in text and ".param vdd=0.665" in text
    with pytest.raises(ValueError):
        drift.header_at(".include models.pm\n", 25)
    with pytest.raises(ValueError):
        drift.header_at(".temp 25\n.temp 125\n", 25)


def square_wave(frequency, stop, step=1e-12, high=0.55):
    time = np.arange(0, stop, step)
    voltage = np.where((time * frequency) % 1 < 0.5, high, 0.0)
    return {"time": time, "v(ring_out)": voltage, "v(vdd_vco)": np.full(time.size, high)}


def test_ring_frequency_known_answer():
    table = square_wave(2.0e9, 3e-9)
    assert drift.ring_frequency(table, drift.SETTLE) == pytest.approx(2.0e9, rel=1e-3)


def test_ring_frequency_fails_without_enough_edges():
    table = square_wave(0.5e9, 2.5e-9)
    with pytest.raises(measure.MeasurementError):
        drift.ring_frequency(table, drift.SETTLE)
    table.pop("v(ring_out)")
    with pytest.raises(measure.MeasurementError):
        drift.ring_frequency(table, drift.SETTLE)


def test_step_ceiling_rule():
    assert drift.step_ceiling(2.4e9) == pytest.approx(2.5e-12)
    assert drift.step_ceiling(2.3821e9) == pytest.approx(2.5e-12)
    assert drift.step_ceiling(2.9844e9) == pytest.approx(2.0e-12)
    assert drift.step_ceiling(2.4438e9) == pytest.approx(2.45e-12)


# START STATE

def bare_oscillator(folder):
    oscillator = object.__new__(drift.Oscillator)
    oscillator.folder = folder
    oscillator.header = folder / "header.spice"
    oscillator.corner = {"netlist": folder / "cells.spice"}
    oscillator.temperature = -40.0
    oscillator.ceiling = 1e-12
    oscillator.cpu = 0.0
    return oscillator


def fake_run(failing, names, decks):
    def run(deck, folder, name, data=None, stop=None):
        names.append(name)
        decks.append(deck)
        held = [hold for hold in drift.RING_HOLDS if f"v(xring.{hold[0]})=0 v(xring.{hold[1]})=0.5" in deck]
        assert len(held) == 1
        if held[0] in failing:
            raise drift.ngspice.SimulationError(f"{name}: 'timestep too small'")
        return {"time": np.array([0.0, stop])}, 1.0
    return run


def test_first_hold_runs_alone_when_it_starts(tmp_path, monkeypatch):
    names, decks = [], []
    monkeypatch.setattr(drift.ngspice, "run", fake_run(set(), names, decks))
    table, name, _ = bare_oscillator(tmp_path).run_band(18, 0.30, 1e-9)
    assert names == ["b18_300.0mV"] and name == "b18_300.0mV"
    assert ".ic v(xring.r1)=0 v(xring.r2)=0.5" in decks[0]
    assert table["time"][-1] == 1e-9


def test_failed_start_takes_the_next_hold(tmp_path, monkeypatch):
    names, decks = [], []
    monkeypatch.setattr(drift.ngspice, "run", fake_run({("r1", "r2")}, names, decks))
    _, name, _ = bare_oscillator(tmp_path).run_band(18, 0.30, 1e-9)
    assert names == ["b18_300.0mV", "b18_300.0mV_r3"] and name == "b18_300.0mV_r3"
    assert ".ic v(xring.r3)=0 v(xring.r4)=0.5" in decks[1]
    names, decks = [], []
    monkeypatch.setattr(drift.ngspice, "run", fake_run({("r1", "r2"), ("r3", "r4")}, names, decks))
    _, name, _ = bare_oscillator(tmp_path).run_band(18, 0.30, 1e-9)
    assert name == "b18_300.0mV_r5" and ".ic v(xring.r5)=0 v(xring.r1)=0.5" in decks[2]


def test_every_hold_failing_stops_the_bench(tmp_path, monkeypatch):
    names, decks = [], []
    monkeypatch.setattr(drift.ngspice, "run", fake_run(set(drift.RING_HOLDS), names, decks))
    with pytest.raises(drift.ngspice.SimulationError, match="every ring hold failed"):
        bare_oscillator(tmp_path).run_band(18, 0.30, 1e-9)
    assert len(names) == len(drift.RING_HOLDS)
