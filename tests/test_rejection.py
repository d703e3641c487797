import math

import numpy as np
import pytest

from dalrail import measure, model, rejection
from dalrail.measure import MeasurementError
from dalrail.model import ModelError


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


F = np.array([1e5, 1e6, 1e7, 1e8, 2e8])


def quiet_loop():
    return model.Loop(12, 44e-6, 1.7e9, model.Filter(7.2e3, 26.4e-12, 1.2e-12))


# RAILS WITHOUT A REGULATOR

def test_rail_follows_an_ideal_supply_and_falls_behind_a_source_impedance():
    assert rejection.rail_transfer(F, 0.0, 1e-9) == pytest.approx(np.ones(F.size))
    corner = 1 / (2 * math.pi * 1.0 * 1e-9)
    h = rejection.rail_transfer([corner, 100 * corner], 1.0, 1e-9)
    assert abs(h[0]) == near(1 / math.sqrt(2))
    assert math.degrees(np.angle(h[0])) == near(-45)
    assert abs(h[1]) == near(1 / math.hypot(1, 100))


def test_rail_transfer_rejects_garbled_input():
    with pytest.raises(ModelError):
        rejection.rail_transfer(F, -1.0, 1e-9)
    with pytest.raises(ModelError):
        rejection.rail_transfer(F, math.nan, 1e-9)
    with pytest.raises(ModelError):
        rejection.rail_transfer(F, 0.0, 0.0)
    with pytest.raises(ModelError):
        rejection.rail_transfer([], 0.0, 1e-9)


def test_load_per_rail_volt_undoes_the_regulator():
    rail = np.array([0.03, 0.03j, -0.01, 0.1, 0.02 + 0.02j])
    per_rail = np.array([1e9, 2e9j, -5e8, 1e9 + 1e9j, 3e9])
    per_vdd = per_rail * rail
    assert rejection.per_rail_volt(per_vdd, rail) == pytest.approx(per_rail, rel=1e-12)
    assert rejection.through_rail(per_rail, rail) == pytest.approx(per_vdd, rel=1e-12)
    # a bias line's own share is added once, not scaled by the rail
    assert rejection.through_rail(per_rail, rail, 7.0) == pytest.approx(per_vdd + 7.0, rel=1e-12)


def test_rail_arithmetic_rejects_garbled_input():
    with pytest.raises(ModelError):
        rejection.per_rail_volt([1.0, 2.0], [0.1, 0.0])
    with pytest.raises(ModelError):
        rejection.per_rail_volt([1.0, 2.0], [0.1])
    with pytest.raises(ModelError):
        rejection.per_rail_volt([1.0, math.nan], [0.1, 0.1])
    with pytest.raises(ModelError):
        rejection.through_rail([1.0, 2.0], [0.1, 0.1, 0.1])
    with pytest.raises(ModelError):
        rejection.through_rail([1.0, 2.0], [0.1, 0.1], [math.inf, 0.0])


# SPUR

def test_spur_from_the_edge_amplitude():
    # 1 ps peak at 3 GHz: beta = 2 pi 3e9 1e-12 = 0.01885, beta/2 gives -40.5 dBc
    assert rejection.spur_dbc(1e-12, 3e9) == near(20 * math.log10(math.pi * 3e-3))
    assert rejection.spur_dbc(2e-12, 3e9) - rejection.spur_dbc(1e-12, 3e9) == near(20 * math.log10(2))
    assert rejection.spur_dbc(0.0, 3e9) == -math.inf


def test_spur_agrees_with_the_edge_measurement():
    f_out, f_tone, amplitude = 3e9, 10e6, 1.5e-12
    k = np.arange(3000)
    edges = k / f_out + amplitude * np.sin(2 * math.pi * f_tone * k / f_out)
    # spur_dbc's straight line takes a little of the tone, 0.05 dB over ten periods
    assert measure.spur_dbc(edges, f_tone) == pytest.approx(rejection.spur_dbc(amplitude, f_out), abs=0.1)
    assert rejection.spur_dbc(abs(measure.tone_fit(edges, f_tone)["phasor"]), f_out) == pytest.approx(
        rejection.spur_dbc(amplitude, f_out), abs=0.001)


def test_spur_rejects_garbled_input():
    with pytest.raises(ModelError):
        rejection.spur_dbc(-1e-12, 3e9)
    with pytest.raises(ModelError):
        rejection.spur_dbc(math.nan, 3e9)
    with pytest.raises(ModelError):
        rejection.spur_dbc(1e-12, 0.0)


# SWEEP

def flat(kind, value):
    return (kind, F, np.full(F.size, value, dtype=complex))


def test_output_path_alone_gives_its_delay_and_no_benefit_when_unchanged():
    k = 2e-12 / 10e-3
    paths = {"outbuf": flat("output", k)}
    result = rejection.sweep(quiet_loop(), paths, paths, [1e6, 1e7])
    assert result.dj_in_s == pytest.approx([2 * k * 5e-3] * 2, rel=1e-12)
    assert result.benefit_db == pytest.approx([0.0, 0.0], abs=1e-12)
    assert result.spur_in_dbc == pytest.approx(rejection.spur_dbc(k * 5e-3, 3e9) * np.ones(2), rel=1e-12)


def test_ring_on_its_rail_against_the_same_ring_behind_a_regulator():
    ring_per_rail = 1e9
    rail = np.full(F.size, 10 ** (-30 / 20), dtype=complex)
    paths_in = {"ring": ("ring", F, rejection.through_rail(np.full(F.size, ring_per_rail, complex), rail))}
    paths_out = {"ring": ("ring", F, rejection.through_rail(np.full(F.size, ring_per_rail, complex),
                                                             rejection.rail_transfer(F, 0.0, 1e-9)))}
    result = rejection.sweep(quiet_loop(), paths_in, paths_out, [3e6, 200e6])
    assert result.benefit_db == pytest.approx([30.0, 30.0], rel=1e-9)
    # far above the bandwidth the ring's edge moves by K/(2 pi f) over f_out
    assert result.dj_out_s[1] == near(2 * ring_per_rail * 5e-3 / (2 * math.pi * 200e6) / 3e9, rel=0.01)


def test_worst_points_in_both_orders():
    f = np.array([1e6, 1e7, 1e8])
    rising = ("output", f, np.array([1e-10, 2e-10, 4e-10], complex))
    falling = ("output", f, np.array([8e-10, 4e-10, 2e-10], complex))
    result = rejection.sweep(quiet_loop(), {"a": rising}, {"a": falling}, f)
    worst = rejection.worst(result)
    assert (worst.f_in, worst.f_out) == (1e8, 1e6)
    assert worst.dj_in_s == near(4e-10 * 10e-3) and worst.dj_out_s == near(8e-10 * 10e-3)
    assert worst.benefit_at_in_db == near(20 * math.log10(2 / 4))
    assert worst.benefit_at_out_db == near(20 * math.log10(8 / 1))
    assert worst.benefit_of_worst_db == near(20 * math.log10(8 / 4))
    swapped = rejection.worst(rejection.sweep(quiet_loop(), {"a": falling}, {"a": rising}, f))
    assert (swapped.f_in, swapped.f_out) == (1e6, 1e8)
    assert swapped.benefit_of_worst_db == near(20 * math.log10(4 / 8))


def test_sweep_rejects_garbled_input():
    paths = {"outbuf": flat("output", 1e-10)}
    with pytest.raises(ModelError):
        rejection.sweep(quiet_loop(), paths, {}, [1e6])
    with pytest.raises(ModelError):
        rejection.sweep(quiet_loop(), paths, {"outbuf": flat("output", 0.0)}, [1e6])
    with pytest.raises(ModelError):
        rejection.sweep(quiet_loop(), paths, paths, [1e4])


# MODEL PHASOR

def test_edge_phasor_carries_the_delay_and_its_sign():
    # a later output edge for a higher supply: Im(X exp(j w t)) follows the sine itself
    paths = {"outbuf": flat("output", 100e-12)}
    assert rejection.edge_phasor(quiet_loop(), paths, 1e7) == pytest.approx(100e-12 * 5e-3, rel=1e-12)
    paths = {"outbuf": flat("output", -100e-12)}
    assert rejection.edge_phasor(quiet_loop(), paths, 1e7) == pytest.approx(-100e-12 * 5e-3, rel=1e-12)


def test_edge_phasor_of_a_ring_far_above_the_bandwidth_lags_a_quarter_period():
    # a faster ring moves the edges earlier by the integral of the frequency, -cos for a sine
    paths = {"ring": flat("ring", 1e9)}
    phasor = rejection.edge_phasor(quiet_loop(), paths, 100e6)
    assert abs(phasor) == near(1e9 * 5e-3 / (2 * math.pi * 100e6) / 3e9, rel=0.02)
    assert math.degrees(np.angle(phasor)) == pytest.approx(90, abs=5)


def test_edge_phasor_needs_phases():
    with pytest.raises(ModelError):
        rejection.edge_phasor(quiet_loop(), {"outbuf": ("output", F, np.full(F.size, 1e-10))}, 1e7)
    with pytest.raises(ModelError):
        rejection.edge_phasor(quiet_loop(), {"outbuf": flat("output", 1e-10)}, 1e7, amplitude_pp=0.0)


# TONE ON TRANSISTOR EDGES

def toned_edges(amplitude, phase, f_tone=10e6, count=1200, drift=0.0, f_out=3e9, start=400e-9):
    k = np.arange(count)
    ideal = start + k / f_out
    return ideal + drift * (k / count) ** 2 + amplitude * np.sin(2 * math.pi * f_tone * ideal + phase)


@pytest.mark.parametrize("amplitude, phase", [(1e-12, 0.0), (2e-12, 0.0), (1e-12, math.pi / 2), (1e-12, math.pi)])
def test_tone_fit_finds_amplitude_and_phase(amplitude, phase):
    fit = measure.tone_fit(toned_edges(amplitude, phase), 10e6)
    assert abs(fit["phasor"]) == near(amplitude, rel=1e-3)
    assert np.angle(fit["phasor"] / np.exp(1j * phase)) == pytest.approx(0.0, abs=1e-3)
    assert fit["spread"] == near(2 * amplitude, rel=1e-2)


def test_tone_fit_takes_the_slow_drift_out():
    edges = toned_edges(1e-12, 0.3, drift=20e-12)
    assert abs(measure.tone_fit(edges, 10e6)["phasor"]) == near(1e-12, rel=1e-3)
    # a straight line alone leaves part of the curve in the tone
    assert abs(abs(measure.tone_fit(edges, 10e6, degree=1)["phasor"]) - 1e-12) > 0.02e-12


def test_tone_fit_error_follows_the_scatter():
    rng = np.random.default_rng(7)
    edges = toned_edges(1e-12, 0.0, count=2400) + rng.normal(0, 0.5e-12, 2400)
    fit = measure.tone_fit(edges, 10e6)
    # white noise of sigma on n edges gives about sigma sqrt(2/n) on the amplitude
    assert fit["standard_error"] == pytest.approx(0.5e-12 * math.sqrt(2 / 2400), rel=0.1)
    assert abs(abs(fit["phasor"]) - 1e-12) < 4 * fit["standard_error"]
    assert fit["residual_rms"] == pytest.approx(0.5e-12, rel=0.1)


def test_tone_fit_ignores_the_reference_tone():
    k = np.arange(1200)
    ideal = 400e-9 + k / 3e9
    edges = toned_edges(1e-12, 0.0) + 3e-12 * np.sin(2 * math.pi * 250e6 * ideal)
    # the polynomial takes a little of a reference tone three times as large, under 1% of the tone
    assert abs(measure.tone_fit(edges, 10e6)["phasor"]) == near(1e-12, rel=1e-2)


def test_tone_fit_rejects_garbled_input():
    edges = toned_edges(1e-12, 0.0)
    with pytest.raises(MeasurementError):
        measure.tone_fit(edges[:1000], 10e6)          # 3.33 tone periods
    with pytest.raises(MeasurementError):
        measure.tone_fit(edges[:5], 10e6)
    with pytest.raises(MeasurementError):
        measure.tone_fit(edges[::-1], 10e6)
    garbled = edges.copy()
    garbled[10] = math.nan
    with pytest.raises(MeasurementError):
        measure.tone_fit(garbled, 10e6)
    with pytest.raises(MeasurementError):
        measure.tone_fit(edges, 0.0)
    with pytest.raises(MeasurementError):
        measure.tone_fit(edges, 10e6, degree=0)
