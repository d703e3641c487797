import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model as bench  # noqa: E402
from dalrail import coldstart, model  # noqa: E402


# ECHOED FIGURES

def test_figures_are_read_by_name():
    text = "Circuit: pump\nup_21 = 4.35e-05\n  dn_21 = 4.36e-05  \nNote: no name = here\nup_210 = 1\n"
    figures = bench.read_figures(text, ["up_21", "dn_21"])
    assert figures == {"up_21": 4.35e-05, "dn_21": 4.36e-05}


def test_a_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="dn_21"):
        bench.read_figures("up_21 = 4.35e-05\n", ["up_21", "dn_21"])


@pytest.mark.parametrize("text", ["up_21 = 4.3.5\n", "up_21 = nan\n", "up_21 = 1\nup_21 = 2\n"])
def test_a_garbled_or_repeated_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, ["up_21"])


# FILTER

def admittances(r, c1, c2, frequencies, ground_z=0.0):
    s = 2j * math.pi * np.asarray(frequencies)
    y11 = 1 / r + s * c2
    y22 = 1 / r + s * c1 + ground_z
    y21 = np.full(s.shape, -1 / r, dtype=complex)
    return y11, y21, y21.copy(), y22


def test_filter_values_come_back_from_the_admittance():
    frequencies = [1e6, 1e7, 1e8]
    loop_filter = bench.filter_from_admittance(frequencies, *admittances(7.2e3, 26.4e-12, 1.2e-12, frequencies))
    assert loop_filter.r == pytest.approx(7.2e3, rel=1e-9)
    assert loop_filter.c1 == pytest.approx(26.4e-12, rel=1e-9)
    assert loop_filter.c2 == pytest.approx(1.2e-12, rel=1e-9)


def test_c1_and_c2_are_not_swapped():
    frequencies = [1e6, 1e7, 1e8]
    loop_filter = bench.filter_from_admittance(frequencies, *admittances(6e3, 22e-12, 10e-12, frequencies))
    assert loop_filter.c1 == pytest.approx(22e-12, rel=1e-9)
    assert loop_filter.c2 == pytest.approx(10e-12, rel=1e-9)


def test_a_filter_of_another_shape_fails():
    frequencies = [1e6, 1e7, 1e8]
    with pytest.raises(bench.BenchError, match="Y22"):
        bench.filter_from_admittance(frequencies, *admittances(6e3, 22e-12, 1e-12, frequencies, ground_z=1e-5))


def test_no_frequency_point_fails():
    with pytest.raises(bench.BenchError):
        bench.filter_from_admittance([], [], [], [], [])


# PUMP TRIM LAW

CODES = (0, 1, 2, 4, 8, 12, 16, 21, 26, 31)


def test_an_exact_law_gives_its_unit_and_every_code():
    table, unit, departure = bench.trim_table(CODES, [2e-6 * code for code in CODES])
    assert unit == pytest.approx(2e-6, rel=1e-12)
    assert departure == pytest.approx(0, abs=1e-12)
    assert table == pytest.approx([2e-6 * code for code in range(32)], rel=1e-12)


def test_codes_between_measured_ones_lie_on_the_straight_line():
    currents = [2e-6 * code * (1 - 0.003 * code) for code in CODES]
    table, _, _ = bench.trim_table(CODES, currents)
    assert table[0] == 0
    assert table[21] == pytest.approx(currents[CODES.index(21)], rel=1e-12)
    assert table[18] == pytest.approx(currents[CODES.index(16)] + 0.4 * (currents[CODES.index(21)]
                                                                         - currents[CODES.index(16)]), rel=1e-12)


@pytest.mark.parametrize("low, high", [(1.10, 0.95), (1.05, 0.90)])
def test_the_largest_departure_is_found_at_either_end(low, high):
    currents = [2e-6 * code for code in CODES]
    currents[CODES.index(2)] *= low
    currents[CODES.index(31)] *= high
    _, unit, departure = bench.trim_table(CODES, currents)
    expected = max(abs(current / (unit * code) - 1) for code, current in zip(CODES[1:], currents[1:]))
    assert departure == pytest.approx(expected, rel=1e-12)
    assert departure == pytest.approx(max(abs(low * 2e-6 / unit - 1), abs(high * 2e-6 / unit - 1)), rel=1e-9)


def test_the_order_of_the_codes_does_not_matter():
    currents = [2e-6 * code * (1 - 0.002 * code) for code in CODES]
    forward = bench.trim_table(CODES, currents)
    backward = bench.trim_table(CODES[::-1], currents[::-1])
    assert forward == backward


@pytest.mark.parametrize("codes, currents", [
    (CODES, [2e-6 * code for code in CODES[:-1]] + [40e-6]),
    (CODES[:-1], [2e-6 * code for code in CODES[:-1]]),
    (CODES, [2e-6 * code for code in CODES[:-1]] + [math.nan]),
    ((0, 1, 1, 31), [0, 2e-6, 2e-6, 62e-6]),
])
def test_a_falling_missing_or_garbled_law_fails(codes, currents):
    with pytest.raises(bench.BenchError):
        bench.trim_table(codes, currents)


def test_up_and_dn_tables_keep_their_own_currents():
    figures = {f"up_{code}": 2.02e-6 * code for code in CODES}
    figures.update({f"dn_{code}": 1.98e-6 * code for code in CODES})
    up, dn = bench.switch_tables(figures)
    assert up[21] == pytest.approx(2.02e-6 * 21, rel=1e-12)
    assert dn[21] == pytest.approx(1.98e-6 * 21, rel=1e-12)
    assert dn[25] == pytest.approx(1.98e-6 * 25, rel=1e-12)


def test_a_missing_switch_current_fails():
    figures = {f"up_{code}": 2e-6 * code for code in CODES}
    figures.update({f"dn_{code}": 2e-6 * code for code in CODES if code != 16})
    with pytest.raises(bench.BenchError):
        bench.switch_tables(figures)


# PRESET OUTPUT RESISTANCE

def preset_step(rout, r_filter=6e3, tau=180e-9, start=20e-9, end=1.62e-6, before=0.30, after=0.20):
    """VZ relaxing to its end value, and VCTRL its divider share of VZ's error off the same end."""
    time = np.arange(0, end + 1e-9, 0.5e-9)
    vz = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    vctrl = after + rout / (r_filter + rout) * (vz - after)
    return time, vctrl, vz


def test_the_divider_gives_back_the_output_resistance():
    time, vctrl, vz = preset_step(2.2e3)
    resistance, level = bench.divider_resistance(time, vctrl, vz, 20e-9, 1.62e-6, 6e3)
    assert resistance == pytest.approx(2.2e3, rel=1e-3)
    assert level == pytest.approx(0.20, abs=1e-4)


def test_a_rising_step_gives_the_same_resistance():
    time, vctrl, vz = preset_step(1.3e3, before=0.20, after=0.40)
    resistance, _ = bench.divider_resistance(time, vctrl, vz, 20e-9, 1.62e-6, 6e3)
    assert resistance == pytest.approx(1.3e3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.8e3, 2.9e3), (2.9e3, 0.8e3)])
def test_the_largest_preset_resistance_is_found_in_either_step(first, second):
    one = preset_step(first, end=1.62e-6)
    two = preset_step(second, start=1.62e-6, end=3.22e-6, before=0.20, after=0.40)
    table = {"time": np.concatenate((one[0], two[0][two[0] > one[0][-1]])),
             "v(vctrl)": np.concatenate((one[1], two[1][two[0] > one[0][-1]])),
             "v(vz)": np.concatenate((one[2], two[2][two[0] > one[0][-1]]))}
    largest, steps = bench.preset_resistance(table, [(20e-9, 1.62e-6), (1.62e-6, 3.22e-6)], 6e3)
    assert largest == pytest.approx(max(first, second), rel=1e-3)
    assert [level for _, level in steps] == pytest.approx([0.20, 0.40], abs=1e-4)


def test_vz_and_vctrl_swapped_fail():
    time, vctrl, vz = preset_step(2e3)
    with pytest.raises(bench.BenchError, match="between VZ"):
        bench.divider_resistance(time, vz, vctrl, 20e-9, 1.62e-6, 6e3)


def test_a_step_still_moving_or_not_moving_fails():
    time, vctrl, vz = preset_step(2e3, tau=900e-9)
    with pytest.raises(bench.BenchError, match="still moves"):
        bench.divider_resistance(time, vctrl, vz, 20e-9, 1.62e-6, 6e3)
    flat = np.full(time.shape, 0.3)
    with pytest.raises(bench.BenchError, match="did not move"):
        bench.divider_resistance(time, flat, flat, 20e-9, 1.62e-6, 6e3)
    with pytest.raises(bench.BenchError, match="points"):
        bench.divider_resistance(time[:5], vctrl[:5], vz[:5], 20e-9, 1.62e-6, 6e3)


# OSCILLATOR SEGMENTS

def ring_wave(plan, frequencies, step=0.5e-12):
    stop = plan[-1][3]
    time = np.arange(0.0, stop, step)
    frequency = np.empty_like(time)
    for point, start, _, end in plan:
        frequency[(time >= start) & (time < end + step)] = frequencies[point]
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step))) + 0.3
    return time, 0.35 - 0.3 * np.cos(phase)


def test_each_segment_gives_its_own_frequency():
    points = [(5, 0.30), (5, 0.20), (5, 0.40)]
    truth = {(5, 0.30): 1.75e9, (5, 0.20): 1.65e9, (5, 0.40): 1.86e9}
    plan = bench.segment_plan(points, {point: 0.9 * truth[point] for point in points})
    time, wave = ring_wave(plan, truth)
    result = bench.segment_frequencies(time, wave, 0.35, plan, math.floor(bench.WINDOW_PERIODS))
    for point in points:
        assert result[point] == pytest.approx(truth[point], rel=2e-4)


def test_edge_frequency_is_the_slope_of_the_edges():
    edges = 1.3e-9 + np.arange(6) / 2.9e9
    assert bench.edge_frequency(edges) == pytest.approx(2.9e9, rel=1e-12)
    wobble = edges + np.array([0.4e-12, -0.4e-12] * 3)
    assert bench.edge_frequency(wobble) == pytest.approx(2.9e9, rel=5e-4)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, 1e-9], [1e-9, math.nan, 2e-9]])
def test_too_few_or_garbled_edges_give_no_frequency(edges):
    with pytest.raises(bench.BenchError):
        bench.edge_frequency(edges)


def test_segment_windows_follow_the_expected_period():
    plan = bench.segment_plan([(0, 0.3), (31, 0.3)], {(0, 0.3): 1e9, (31, 0.3): 4e9})
    (_, start0, begin0, end0), (_, start1, begin1, end1) = plan
    assert start0 == 0 and begin0 == pytest.approx(bench.SETTLE_PERIODS / 1e9)
    assert end0 - begin0 == pytest.approx(bench.WINDOW_PERIODS / 1e9)
    assert start1 == pytest.approx(end0)
    assert end1 - begin1 == pytest.approx(bench.WINDOW_PERIODS / 4e9)


def test_a_segment_without_enough_edges_fails():
    points = [(5, 0.30), (5, 0.20)]
    truth = {(5, 0.30): 1.75e9, (5, 0.20): 0.4e9}
    plan = bench.segment_plan(points, {point: 1.75e9 for point in points})
    time, wave = ring_wave(plan, truth)
    with pytest.raises(bench.BenchError, match="0.20 V"):
        bench.segment_frequencies(time, wave, 0.35, plan, 2)


# DETECTOR

def test_charges_and_errors_of_each_comparison():
    time = np.arange(0.0, 12e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time >= 5.000e-9) & (time < 5.010e-9)] = 40e-6
    current[(time >= 9.000e-9) & (time < 9.020e-9)] = -30e-6
    ref = np.array([1.03e-9, 5.03e-9, 9.03e-9])
    fb = np.array([1.03e-9, 5.03e-9, 9.01e-9])
    result = bench.comparison_charges(time, current, ref, fb, [(4.5e-9, 8.5e-9), (8.5e-9, 11.9e-9)])
    assert result[0][0] == pytest.approx(0, abs=1e-15)
    assert result[0][1] == pytest.approx(0.4e-15, rel=1e-3)
    assert result[1][0] == pytest.approx(-20e-12, rel=1e-9)
    assert result[1][1] == pytest.approx(-0.6e-15, rel=1e-3)


def test_a_comparison_without_its_fb_edge_fails():
    time = np.arange(0.0, 12e-9, 1e-12)
    with pytest.raises(bench.BenchError, match="FB"):
        bench.comparison_charges(time, np.zeros_like(time), np.array([5.03e-9]), np.array([1.03e-9]),
                                 [(4.5e-9, 8.5e-9)])


def pulse(time, rise, fall, high=0.6):
    return np.where((time >= rise) & (time < fall), high, 0.0)


def test_lock_window_is_sampler_delay_less_the_pulse():
    time = np.arange(4e-9, 6e-9, 0.25e-12)
    pulse_or = pulse(time, 5.000e-9, 5.044e-9)
    clock = pulse(time, 5.098e-9, 5.5e-9)
    window = bench.lock_window_estimate(time, pulse_or, clock, 0.3, 4.5e-9, 5.9e-9)
    assert window == pytest.approx(54e-12, abs=0.5e-12)


def test_a_pulse_longer_than_the_sampler_delay_fails():
    time = np.arange(4e-9, 6e-9, 0.25e-12)
    with pytest.raises(bench.BenchError):
        bench.lock_window_estimate(time, pulse(time, 5.0e-9, 5.12e-9), pulse(time, 5.098e-9, 5.5e-9), 0.3,
                                   4.5e-9, 5.9e-9)


def test_a_missing_sampler_clock_fails():
    time = np.arange(4e-9, 6e-9, 0.25e-12)
    with pytest.raises(bench.BenchError, match="sampler"):
        bench.lock_window_estimate(time, pulse(time, 5.0e-9, 5.044e-9), np.zeros_like(time), 0.3, 4.5e-9, 5.9e-9)


# BAND TABLES

def test_provisional_table_holds_the_coarse_bands_at_the_preset():
    measured = {0: 1.2e9, 8: 2.0e9, 16: 2.7e9, 24: 3.4e9, 31: 3.9e9}
    bands = bench.provisional_bands(measured)
    assert bands.frequency_at(16, 0.30) == pytest.approx(2.7e9)
    assert bands.frequency_at(16, 0.40) == pytest.approx(2.7e9 * (1 + 0.1 * bench.DESIGN_GAIN))
    assert bands.frequency_at(0, 0.20) == pytest.approx(1.2e9 * (1 - 0.1 * bench.DESIGN_GAIN))


def test_the_search_on_a_coarse_table_picks_the_band_nearest_the_target():
    # bands follow 1.2 GHz x ((10 + band) / 10) ** 0.85 at the preset voltage
    measured = {band: 1.2e9 * ((10 + band) / 10) ** 0.85 for band in (0, 8, 16, 24, 31)}
    table = model.calibrate(bench.provisional_bands(measured), None, None, n_values=(6, 12))
    for n, (band, _, _) in table.items():
        target = n * model.F_REF
        nearest = min(range(32), key=lambda b: abs(1.2e9 * ((10 + b) / 10) ** 0.85 - target))
        assert abs(band - nearest) <= 1


def test_band_table_places_each_point_and_finds_complete_bands():
    frequencies = {(3, 0.20): 1.45e9, (3, 0.30): 1.55e9, (3, 0.40): 1.65e9, (16, 0.30): 2.76e9}
    bands = bench.band_table(frequencies)
    assert bands.frequency_at(3, 0.20) == pytest.approx(1.45e9)
    assert bands.frequency_at(3, 0.40) == pytest.approx(1.65e9)
    assert bench.complete_bands(frequencies) == {3}


def test_a_point_off_the_gain_points_fails():
    with pytest.raises(ValueError):
        bench.band_table({(3, 0.25): 1.5e9})


# RUNNING

def test_the_bench_needs_the_signoff_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        bench.main()


def test_rescues_add_the_shunt_and_finer_steps():
    deck = "title\n.option method=trap\n.tran 1p 5e-09 0 3e-12\n.end\n"
    attempts = bench.rescues(deck)
    assert [text.splitlines()[1:3] for _, text in attempts] == [
        [f".option method=trap rshunt={bench.SHUNT_OHM:g}", ".tran 1p 5e-09 0 2e-12"],
        [f".option method=trap rshunt={bench.SHUNT_OHM:g}", ".tran 1p 5e-09 0 1.5e-12"]]


def test_a_rescue_never_coarsens_the_step():
    deck = "title\n.option method=trap\n.tran 1p 5e-09 0 1e-12\n.end\n"
    assert all(".tran 1p 5e-09 0 1e-12" in text for _, text in bench.rescues(deck))


def test_a_deck_without_a_transient_has_no_rescue():
    assert bench.rescues("title\n.option method=trap\n.op\n.end\n") == []


def test_a_rescued_deck_begins_with_its_first_rescue():
    deck = "title\n.option method=trap\n.tran 1p 5e-09 0 3e-12\n.end\n"
    plain, rescued = bench.attempts(deck), bench.attempts(deck, rescued=True)
    assert [text for _, text in plain] == [deck] + [text for _, text in bench.rescues(deck)]
    assert rescued == plain[1:]
    assert ".tran 1p 5e-09 0 2e-12" in rescued[0][1] and "rshunt" in rescued[0][1]
    operating_point = "title\n.option method=trap\n.op\n.end\n"
    assert bench.attempts(operating_point, rescued=True) == [("", operating_point)]


# COLD START

def line_paths(tau_slow, tau_fast):
    frequency = np.logspace(3, 8, 51)
    s = 2j * np.pi * frequency
    transfer = 4e8 * (1 + s * 1e-7) / ((1 + s * tau_fast) * (1 + s * tau_slow))
    return {"iref_ring": ("ring", frequency, transfer)}


BANDS = model.Bands([0.20, 0.30, 0.40], [[1e8 * (10 + band) * (1 + 0.6 * v) for v in (-0.1, 0.0, 0.1)]
                                         for band in range(model.BAND_COUNT)])


@pytest.mark.parametrize("slow, fast", [(3e-6, 1.5e-6), (1.5e-6, 3e-6)])
def test_cold_start_drifts_on_the_slower_line_pole(slow, fast):
    poles, start = bench.cold_start(BANDS, line_paths(slow, fast), bench.COLDSTART_RELEASE_ERROR["ss"], 790e-9)
    assert poles == pytest.approx((3e-6, 1.5e-6), rel=1e-3)
    drift = coldstart.Drift(BANDS.frequency_at(16, 0.30), ((bench.COLDSTART_RELEASE_ERROR["ss"], 3e-6),),
                            790e-9)
    direct = coldstart.cold_start(drift, BANDS)
    assert start.cal_start_s == pytest.approx(direct.cal_start_s, rel=1e-6)
    assert start.g_error_worst == pytest.approx(direct.g_error_worst, rel=1e-3)


def test_a_slower_line_starts_calibration_later():
    _, quick = bench.cold_start(BANDS, line_paths(1e-6, 0.4e-6), -0.05, 540e-9)
    _, slow = bench.cold_start(BANDS, line_paths(8e-6, 0.5e-6), -0.05, 540e-9)
    assert slow.cal_start_s > quick.cal_start_s
    assert not quick.refused and not slow.refused


def test_cold_start_figures_carry_the_calibration_and_the_worst_n():
    _, start = bench.cold_start(BANDS, line_paths(3e-6, 1.5e-6), bench.COLDSTART_RELEASE_ERROR["ff"], 290e-9)
    values = {name: value for name, value, _ in coldstart.figure_values(start)}
    assert values["cal_us"] == pytest.approx(start.cal_start_s * 1e6)
    assert values["g_error_pct"] == pytest.approx(max(check.g_error for check in start.checks) * 100)
    assert values["band_changes"] == 0 and values["refused"] == 0


def test_cold_start_without_a_usable_line_fails():
    with pytest.raises(bench.BenchError):
        bench.cold_start(BANDS, {}, -1e-3, 540e-9)
    frequency, transfer = line_paths(3e-6, 1e-6)["iref_ring"][1:]
    transfer = transfer.copy()
    transfer[:20] = np.nan
    with pytest.raises(ValueError):
        bench.cold_start(BANDS, {"iref_ring": ("ring", frequency, transfer)}, -1e-3, 540e-9)
