import math

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from dalrail import model
from dalrail.model import ModelError


# CASES

def near(expected, rel=1e-6):
    """pytest.approx without its 1e-12 absolute floor, which would pass any picosecond figure."""
    return pytest.approx(expected, rel=rel, abs=0)


VCTRL_POINTS = np.array([0.15, 0.20, 0.30, 0.40, 0.45])


def linear_bands(unit=100e6, gain=0.6, scale=1.0):
    """Band b at VCTRL v gives unit x (10 + b) x (1 + gain (v - 0.30)) x scale."""
    rows = [[unit * (10 + band) * (1 + gain * (v - 0.30)) * scale for v in VCTRL_POINTS]
            for band in range(model.BAND_COUNT)]
    return model.Bands(VCTRL_POINTS, np.array(rows))


def nominal_currents(unit=model.ICP_UNIT):
    return [trim * unit for trim in range(model.BAND_COUNT)]


def locked_model(bands, n=12, band=20, **options):
    f_target = n * model.F_REF
    vctrl = bands.vctrl_at(band, f_target)
    cycle = model.CycleModel(bands, nominal_currents(), model.Filter(), n=n, band=band, trim=21,
                             vctrl=vctrl, vz=vctrl, **options)
    cycle.pfd_en = True
    return cycle


# LOOP: BANDWIDTH AND PHASE MARGIN

def second_order_case():
    """Type-2 loop without C2 and without delay, zeta = 1/sqrt(2)."""
    n, icp, kvco, c1 = 12, 42e-6, 1.8e9, 22e-12
    wn = math.sqrt(icp * kvco / (n * c1))
    r = 2 / math.sqrt(2) * wn * n / (icp * kvco)
    loop = model.Loop(n, icp, kvco, model.Filter(r, c1, 0.0), f_ref=1e16)
    return loop, wn, r, c1


def test_second_order_bandwidth_is_2_058_natural_frequencies():
    loop, wn, _, _ = second_order_case()
    expected = math.sqrt(2 + math.sqrt(5)) * wn / (2 * math.pi)
    assert loop.bandwidth_hz() == near(expected, rel=1e-4)
    assert loop.bandwidth_hz() == near(2.058 * wn / (2 * math.pi), rel=1e-3)


def test_second_order_phase_margin_in_closed_form():
    loop, wn, r, c1 = second_order_case()
    k, tau = wn ** 2, r * c1
    w2 = (k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2
    assert loop.crossover_hz() == near(math.sqrt(w2) / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(math.sqrt(w2) * tau)), abs=0.01)


def test_ripple_capacitor_and_delay_take_margin_away():
    n, icp, kvco = 12, 42e-6, 1.8e9
    r, c1, c2 = model.R_FILTER, model.C1_FILTER, model.C2_FILTER
    loop = model.Loop(n, icp, kvco, model.Filter(r, c1, c2))
    tau_zero, tau_pole = r * c1, r * c1 * c2 / (c1 + c2)

    def magnitude(w):
        return icp * kvco / n * math.hypot(1, w * tau_zero) / (w ** 2 * (c1 + c2) * math.hypot(1, w * tau_pole))

    wc = brentq(lambda w: magnitude(w) - 1, 1e5, 1e10)
    margin = math.degrees(math.atan(wc * tau_zero) - math.atan(wc * tau_pole) - wc / (2 * model.F_REF))
    assert loop.crossover_hz() == near(wc / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)


def test_nominal_loop_matches_the_plan():
    loop = model.Loop(12, 21 * model.ICP_UNIT, 0.6 * 3e9, model.Filter())
    assert 8.5e6 < loop.bandwidth_hz() < 10e6
    assert 58 < loop.phase_margin_deg() < 66
    assert abs(loop.closed_loop(np.array([1e3]))[0] - 1) < 1e-6


def test_discrete_step_response_follows_the_continuous_loop():
    loop = model.Loop(12, 4e-6, 1.8e9, model.Filter())
    assert loop.bandwidth_hz() < model.F_REF / 100
    cycles = 400
    discrete = loop.step_response(100e-12, cycles) / 100e-12

    # error = step x 1/(1 + G), with the half-period delay as a first-order Pade pair
    r, c1, c2 = loop.filter.r, loop.filter.c1, loop.filter.c2
    k = loop.icp * loop.kvco / loop.n
    tau = 1 / (2 * model.F_REF)
    numerator = np.polymul(k * np.array([r * c1, 1.0]), [-tau / 2, 1])
    denominator = np.polymul([(c1 + c2) * r * c1 * c2 / (c1 + c2), c1 + c2, 0.0, 0.0], [tau / 2, 1])
    _, continuous = signal.step((denominator, np.polyadd(denominator, numerator)),
                                T=np.arange(cycles) / model.F_REF)
    assert np.max(np.abs(discrete - continuous)) < 0.03
    assert discrete[0] == near(1.0)
    assert abs(discrete[-1]) < 0.05


def test_step_response_settles_at_minus_the_static_offset():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    response = loop.step_response(50e-12, 600, static_offset_s=8e-12)
    assert response[0] == near(42e-12)
    assert response[-1] == pytest.approx(-8e-12, abs=0.2e-12)


def test_extremes_over_n_in_both_orders():
    loops = {n: model.Loop(n, 42e-6, 1.8e9 * n / 12, model.Filter()) for n in (6, 9, 12)}
    loops[9] = model.Loop(9, 60e-6, 1.35e9, model.Filter())
    for order in (loops, dict(reversed(list(loops.items())))):
        extremes = model.loop_extremes(order)
        assert extremes.bandwidth_max_n == 9
        assert extremes.bandwidth_min_n in (6, 12)
        assert extremes.bandwidth_max_hz == loops[9].bandwidth_hz()
        assert extremes.bandwidth_min_hz == loops[extremes.bandwidth_min_n].bandwidth_hz()
        assert extremes.phase_margin_min_deg == min(loop.phase_margin_deg() for loop in loops.values())
    loops[6] = model.Loop(6, 20e-6, 0.9e9, model.Filter())
    for order in (loops, dict(reversed(list(loops.items())))):
        assert model.loop_extremes(order).bandwidth_min_n == 6


# TRIM RULE

def test_trim_rule_rounds_half_up_in_integers():
    assert model.trim_rule(3, 1000, 2024) == 8            # 7.5
    assert model.trim_rule(3, 1000, 2037) == 7            # 7.41
    assert model.trim_rule(1, 0, 256) == 10


def test_trim_rule_clamps_and_flags_a_bad_difference():
    assert model.trim_rule(6, 0, 100000) == 1
    assert model.trim_rule(12, 1000, 1001) == 31
    assert model.trim_rule(12, 1000, 1000) == 0
    assert model.trim_rule(12, 1100, 1000) == 0


def test_trim_rule_takes_integers_only():
    with pytest.raises(TypeError):
        model.trim_rule(12, 962.5, 1085)
    assert model.trim_rule(np.int64(3), np.int64(1000), np.int64(2024)) == 8


# BAND TABLE

def test_band_is_piecewise_linear_and_extrapolated():
    bands = linear_bands()
    assert bands.frequency_at(20, 0.30) == near(3e9)
    assert bands.frequency_at(20, 0.35) == near(3e9 * 1.03)
    assert bands.frequency_at(20, 0.55) == near(3e9 * 1.15)
    assert bands.frequency_at(20, 0.05) == near(3e9 * 0.85)
    assert bands.gain(20) == near(0.6)
    assert bands.vctrl_at(20, 3.09e9) == near(0.35)


def test_missing_band_interpolated_in_log_log():
    table = linear_bands().frequency.copy()
    power = [[(10 + band) ** 1.3 * 1e8] * VCTRL_POINTS.size for band in range(32)]
    table[:] = np.array(power)
    table[11:19, :] = np.nan
    table[25:, 2] = np.nan
    bands = model.Bands(VCTRL_POINTS, table)
    assert bands.frequency_at(14, 0.30) == near((10 + 14) ** 1.3 * 1e8, rel=1e-9)
    assert bands.frequency_at(30, 0.30) == near((10 + 30) ** 1.3 * 1e8, rel=1e-9)


def test_band_table_rejects_garbled_input():
    with pytest.raises(ModelError):
        model.Bands(VCTRL_POINTS, np.full((32, 5), np.nan))
    with pytest.raises(ModelError):
        model.Bands(VCTRL_POINTS, np.ones((31, 5)))
    with pytest.raises(ModelError):
        model.Bands(VCTRL_POINTS[::-1], linear_bands().frequency)
    bad = linear_bands().frequency.copy()
    bad[3, 2] = -1.0
    with pytest.raises(ModelError):
        model.Bands(VCTRL_POINTS, bad)
    with pytest.raises(ModelError):
        linear_bands().frequency_at(32, 0.3)
    with pytest.raises(ModelError):
        linear_bands().frequency_at(3, np.nan)


# CYCLE-STEP MODE

def test_late_feedback_charges_up_and_speeds_the_ring():
    bands = linear_bands()
    cycle = locked_model(bands)
    start = cycle.vctrl
    cycle.place_fb_edge(100e-12)
    first = cycle.step()
    assert first.phase_error_s == pytest.approx(100e-12, abs=0.1e-12)
    assert first.vctrl > start + 1e-3
    assert cycle.step().phase_error_s < 95e-12

    cycle = locked_model(bands)
    cycle.place_fb_edge(-100e-12)
    first = cycle.step()
    assert first.phase_error_s == pytest.approx(-100e-12, abs=0.1e-12)
    assert first.vctrl < start - 1e-3
    assert cycle.step().phase_error_s > -95e-12


def test_phase_step_settles_at_minus_the_static_offset():
    cycle = locked_model(linear_bands(), static_offset_s=8e-12)
    cycle.place_fb_edge(100e-12)
    errors = [cycle.step().phase_error_s for _ in range(600)]
    assert errors[-1] == pytest.approx(-8e-12, abs=0.3e-12)
    assert max(errors[-64:]) - min(errors[-64:]) < 0.5e-12


@pytest.mark.parametrize("offset", [1.05, 0.95])
def test_acquisition_from_a_band_five_percent_off(offset):
    bands = linear_bands(scale=offset)
    cycle = locked_model(bands, n=12, band=20)
    cycle.vctrl = cycle.vz = 0.30
    cycle.place_fb_edge(-1.7e-9)
    results = [cycle.step() for _ in range(1500)]
    assert all(result.ldw for result in results[-model.LOCK_CYCLES:])
    assert cycle.vctrl == pytest.approx(bands.vctrl_at(20, 3e9), abs=1e-3)
    edges = np.concatenate([result.fb_edges for result in results[-200:]])
    assert np.mean(np.diff(edges)) == near(1 / model.F_REF, rel=1e-6)


def test_stopped_reference_gives_no_compare_and_holds_ldw():
    cycle = locked_model(linear_bands())
    cycle.place_fb_edge(10e-12)
    assert cycle.step().ldw
    cycle.ref_running = False
    results = [cycle.step() for _ in range(8)]
    assert all(math.isnan(result.phase_error_s) for result in results)
    assert all(result.ldw for result in results)
    assert all(len(result.fb_edges) >= 1 for result in results)
    assert results[-1].vctrl < results[0].vctrl


def test_stopped_ring_gives_no_feedback_edge():
    cycle = locked_model(linear_bands())
    cycle.ring_running = False
    results = [cycle.step() for _ in range(4)]
    assert all(result.fb_edges == () for result in results)
    cycle.ring_running = True
    assert len(cycle.step().fb_edges) == 1


@pytest.mark.parametrize("offset, window, expected", [
    (40e-12, (-55e-12, 55e-12), True), (70e-12, (-55e-12, 55e-12), False),
    (-40e-12, (-55e-12, 55e-12), True), (-70e-12, (-55e-12, 55e-12), False),
    (-40e-12, (-20e-12, 55e-12), False), (40e-12, (-20e-12, 55e-12), True),
    (40e-12, (-55e-12, 20e-12), False), (-40e-12, (-55e-12, 20e-12), True),
])
def test_ldw_follows_the_window_on_both_sides(offset, window, expected):
    cycle = locked_model(linear_bands(), ldw_window_s=window)
    cycle.place_fb_edge(offset)
    assert cycle.step().ldw is expected


def test_preset_drives_vctrl_and_c1_follows_through_r():
    cycle = locked_model(linear_bands())
    cycle.pfd_en = False
    cycle.vctrl = cycle.vz = 0.30
    cycle.pre_en, cycle.pre_vctrl = True, 0.20
    cycle.step()
    assert cycle.vctrl == pytest.approx(0.20, abs=0.02)
    for _ in range(32):                           # about R x C1
        cycle.step()
    assert 0.22 < cycle.vz < 0.25
    for _ in range(400):
        cycle.step()
    assert cycle.vz == pytest.approx(0.20, abs=1e-4)


def test_ring_start_and_bias_settling():
    cycle = locked_model(linear_bands(), ring_start_s=20e-9)
    assert all(cycle.step().fb_edges == () for _ in range(5))
    assert len(cycle.step().fb_edges) == 1

    cycle = model.CycleModel(linear_bands(), nominal_currents(), model.Filter(), n=12, band=20,
                             settle_tau_s=200e-9, settle_error=0.1)
    early = sum(len(cycle.step().fb_edges) for _ in range(64))
    for _ in range(1024):
        cycle.step()
    late = sum(len(cycle.step().fb_edges) for _ in range(64))
    extra = 0.1 * 200e-9 * (1 - math.exp(-64 / model.F_REF / 200e-9)) * model.F_REF
    assert early - 64 in (math.floor(extra), math.ceil(extra))
    assert late == 64


def test_cycle_model_rejects_garbled_input():
    bands = linear_bands()
    with pytest.raises(ModelError):
        model.CycleModel(bands, nominal_currents()[:31], model.Filter())
    with pytest.raises(ModelError):
        model.CycleModel(bands, [math.nan] * 32, model.Filter())
    with pytest.raises(ModelError):
        model.CycleModel(bands, nominal_currents(), model.Filter(c2=0.0))
    with pytest.raises(ModelError):
        model.CycleModel(bands, nominal_currents(), model.Filter(), ldw_window_s=(55e-12, -55e-12))
    with pytest.raises(ModelError):
        locked_model(bands).place_fb_edge(5e-9)


# CONTROLLER RULES

def test_search_keeps_the_nearer_of_the_pair_in_both_orders():
    def counts(pair):
        return lambda band: pair.get(band, 40 if band < 20 else 90)

    band, valid, trace = model.search_band(counts({20: 62, 21: 65}))
    assert (band, valid, len(trace)) == (21, True, 6)
    band, valid, _ = model.search_band(counts({20: 63, 21: 66}))
    assert (band, valid) == (20, True)
    band, valid, _ = model.search_band(counts({20: 64, 21: 68}))
    assert (band, valid) == (20, True)


def test_search_fails_when_no_band_reaches():
    band, valid, trace = model.search_band(lambda band: 0)
    assert (band, valid, len(trace)) == (31, False, 6)
    band, valid, _ = model.search_band(lambda band: 80 + band)
    assert (band, valid) == (0, False)
    band, valid, _ = model.search_band(lambda band: 33 + band)
    assert (band, valid) == (31, True)
    band, valid, _ = model.search_band(lambda band: 64 + band)
    assert (band, valid) == (0, True)


def test_end_band_kept_within_two_counts_of_the_target():
    def bottom(count):
        return lambda band: count if band == 0 else 70 + band

    def top(count):
        return lambda band: count if band == 31 else 20 + band

    assert model.search_band(bottom(66))[:2] == (0, True)
    assert model.search_band(bottom(67))[:2] == (0, False)
    assert model.search_band(top(62))[:2] == (31, True)
    assert model.search_band(top(61))[:2] == (31, False)


def test_end_tolerance_is_a_share_of_the_target():
    target = 1.5e9
    assert model.search_band(lambda band: target * 1.031 * (1 + band / 10), target)[:2] == (0, True)
    assert model.search_band(lambda band: target * 1.032 * (1 + band / 10), target)[:2] == (0, False)
    assert model.search_band(lambda band: target * 0.969 * (1 + (band - 31) / 40), target)[:2] == (31, True)
    assert model.search_band(lambda band: target * 0.968 * (1 + (band - 31) / 40), target)[:2] == (31, False)


def test_calibration_picks_the_nearest_band_and_the_rule_trim():
    bands = linear_bands()
    table = model.calibrate(bands, n_values=(6, 12))
    for n, (band, trim, valid) in table.items():
        nearest = min(range(32), key=lambda b: abs(bands.frequency_at(b, 0.30) - n * model.F_REF))
        assert band == nearest and valid
        low = 1024 * bands.frequency_at(band, 0.20) / (n * model.F_REF)
        high = 1024 * bands.frequency_at(band, 0.40) / (n * model.F_REF)
        assert trim in {model.trim_rule(n, n * (round(low) + a), n * (round(high) + b))
                        for a in (-1, 0, 1) for b in (-1, 0, 1)}
        assert trim == 21                     # 2560 / (1024 x 0.6 x 0.2)


def test_relock_from_six_to_twelve():
    bands = linear_bands()
    table = {6: (5, 21, True), 12: (20, 21, True)}
    result = model.relock(bands, nominal_currents(), model.Filter(), table)
    search = (5 + 1) * (model.SETTLE_CYCLES + model.SEARCH_CYCLES) / model.F_REF
    assert result.band == 20 and result.valid
    assert search + model.LOCK_CYCLES / model.F_REF < result.time_s < 3e-6
    assert result.vctrl == pytest.approx(0.30, abs=5e-3)
    table[12] = (20, 21, False)
    assert model.relock_time(bands, nominal_currents(), model.Filter(), table) == math.inf


# NOISE AND JITTER

def test_flat_noise_integrates_over_the_band():
    f = np.logspace(3, 9, 61)
    sigma = model.integrate_jitter(f, np.full(f.size, 1e-12), 3e9)
    assert sigma == near(math.sqrt(1e-12 * (125e6 - 1e4)) / (2 * math.pi * 3e9), rel=1e-9)


def test_falling_noise_integrates_exactly_between_points():
    f = np.logspace(3, 9, 13)
    sigma = model.integrate_jitter(f, 1e-2 / f ** 2, 3e9)
    assert sigma == near(math.sqrt(1e-2 * (1 / 1e4 - 1 / 125e6)) / (2 * math.pi * 3e9), rel=1e-9)


def test_integration_rejects_garbled_input():
    f = np.logspace(3, 9, 61)
    psd = np.full(f.size, 1e-12)
    with pytest.raises(ModelError):
        model.integrate_jitter(f, np.where(f > 1e6, np.nan, psd), 3e9)
    with pytest.raises(ModelError):
        model.integrate_jitter(f[f > 1e5], psd[f > 1e5], 3e9)
    with pytest.raises(ModelError):
        model.integrate_jitter(f[::-1], psd, 3e9)
    with pytest.raises(ModelError):
        model.integrate_jitter(f, psd[:-1], 3e9)


def quiet_loop():
    """A loop whose bandwidth is far below every test frequency (1 - H near 1, H near 0)."""
    return model.Loop(12, 1e-12, 1.8e9, model.Filter())


def test_output_noise_of_each_kind():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    f = np.array([2e3, 1e9])
    flat = np.array([1e3, 1e10])
    noise = model.output_phase_noise(loop, {
        "ring": ("vco", flat, [1e-10, 1e-10]),
        "outbuf": ("output", flat, [1e-30, 1e-30]),
        "refbuf": ("input", flat, [1e-30, 1e-30]),
        "pump": ("current", flat, [1e-24, 1e-24]),
    }, f)
    to_phase = (2 * math.pi * 3e9) ** 2
    assert noise["ring"][1] == near(1e-10, rel=0.02)
    assert noise["ring"][0] < 1e-14
    assert noise["outbuf"] == near([1e-30 * to_phase] * 2, rel=1e-9)
    assert noise["refbuf"][0] == near(1e-30 * to_phase, rel=1e-4)
    assert noise["refbuf"][1] < 1e-3 * 1e-30 * to_phase
    # inside the loop a current i moves the output by i x 2 pi N / Icp radians
    assert noise["pump"][0] == near(1e-24 * (2 * math.pi * 12 / 42e-6) ** 2, rel=1e-3)
    assert noise["total"] == near(sum(noise[name] for name in noise if name != "total"))


def test_output_noise_shaping_near_the_bandwidth():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    f = 12e6
    s = 2j * math.pi * f
    r, c1, c2 = model.R_FILTER, model.C1_FILTER, model.C2_FILTER
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    g = 42e-6 * 1.8e9 / 12 * z / s * np.exp(-s / (2 * model.F_REF))
    noise = model.output_phase_noise(loop, {
        "ring": ("vco", [1e3, 1e10], [1e-10, 1e-10]),
        "refbuf": ("input", [1e3, 1e10], [1e-30, 1e-30])}, np.array([f]))
    assert noise["ring"][0] == near(1e-10 / abs(1 + g) ** 2)
    assert noise["refbuf"][0] == near(1e-30 * abs(g / (1 + g)) ** 2 * (2 * math.pi * 3e9) ** 2)


def test_filter_resistor_noise_open_loop():
    f = np.array([5e6])
    noise = model.output_phase_noise(quiet_loop(), {"none": ("output", [1e6, 1e7], [0.0, 0.0])}, f,
                                     temperature_c=27.0)
    r, c1, c2 = model.R_FILTER, model.C1_FILTER, model.C2_FILTER
    kt = model.BOLTZMANN * 300.15
    divider = abs(1 / (1 + c2 / c1 + 2j * math.pi * 5e6 * r * c2)) ** 2
    assert noise["filter_resistor"][0] == near(4 * kt * r * divider * (1.8e9 / 5e6) ** 2, rel=1e-6)


def test_noise_sources_must_cover_the_frequencies():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    with pytest.raises(ModelError):
        model.output_phase_noise(loop, {"ring": ("vco", [1e4, 1e8], [1e-10, 1e-12])}, np.array([1e3, 1e6]))
    with pytest.raises(ModelError):
        model.output_phase_noise(loop, {"ring": ("vco", [1e4, 1e8], [np.nan, 1e-12])}, np.array([1e5]))
    with pytest.raises(ModelError):
        model.output_phase_noise(loop, {"ring": ("wobble", [1e4, 1e8], [1e-10, 1e-12])}, np.array([1e5]))
    with pytest.raises(ModelError):
        model.output_phase_noise(loop, {"ring": ("vco", [1e4, 1e8], [1e-10, 1e-12])}, np.array([np.nan]))


def test_output_path_jitter_is_delay_times_amplitude():
    k = 2e-12 / 10e-3
    pp, _ = model.deterministic_jitter_pp(quiet_loop(), {"outbuf": ("output", [1e4, 1e9], [k, k])})
    assert pp == near(2 * k * 5e-3, rel=1e-9)


def test_ring_path_far_above_the_bandwidth():
    kf = 3e9 * 0.3 / 0.55 * 10 ** (-41 / 20)
    fm = 20e6
    pp, worst = model.deterministic_jitter_pp(quiet_loop(), {"reg2": ("ring", [1e4, 1e9], [kf, kf])},
                                              frequencies=[fm])
    assert worst == fm
    assert pp == near(2 * kf * 5e-3 / (2 * math.pi * fm) / 3e9, rel=1e-6)


def test_pump_path_inside_the_loop():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    ki = 1e-6
    pp, _ = model.deterministic_jitter_pp(loop, {"reg1": ("current", [1e3, 1e9], [ki, ki])}, frequencies=[3e3])
    assert pp == near(2 * ki * 5e-3 / (42e-6 * model.F_REF), rel=1e-3)


def test_reference_and_divider_delays_cancel_as_phasors_and_add_as_magnitudes():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    d = 1e-12 / 1e-3
    phasors = model.deterministic_jitter_pp(loop, {
        "refbuf": ("ref", [1e3, 1e9], np.array([d, d], complex)),
        "divider": ("divider", [1e3, 1e9], np.array([d, d], complex))}, frequencies=[1e4])
    magnitudes = model.deterministic_jitter_pp(loop, {
        "refbuf": ("ref", [1e3, 1e9], [d, d]),
        "divider": ("divider", [1e3, 1e9], [d, d])}, frequencies=[1e4])
    assert phasors[0] < 1e-3 * magnitudes[0]
    assert magnitudes[0] == near(2 * 2 * d * 5e-3, rel=1e-3)
    assert phasors.combination == "phasors" and magnitudes.combination == "magnitudes"


def test_worst_frequency_in_both_orders():
    loop = quiet_loop()
    f = [1e5, 1e6, 1e7, 2e8]
    rising, falling = [1e-10, 2e-10, 4e-10, 8e-10], [8e-10, 4e-10, 2e-10, 1e-10]
    pp, worst = model.deterministic_jitter_pp(loop, {"outbuf": ("output", f, rising)}, frequencies=f)
    assert (worst, pp) == (2e8, near(8e-10 * 10e-3))
    pp, worst = model.deterministic_jitter_pp(loop, {"outbuf": ("output", f, falling)}, frequencies=f)
    assert (worst, pp) == (1e5, near(8e-10 * 10e-3))


def test_supply_paths_reject_garbled_input():
    loop = quiet_loop()
    with pytest.raises(ModelError):
        model.deterministic_jitter_pp(loop, {"reg2": ("ring", [1e6, 1e8], [1e6, 1e6])})
    with pytest.raises(ModelError):
        model.deterministic_jitter_pp(loop, {"reg2": ("ring", [1e4, 1e9], [np.nan, 1e6])})
    with pytest.raises(ModelError):
        model.deterministic_jitter_pp(loop, {"reg2": ("supply", [1e4, 1e9], [1e6, 1e6])})
    with pytest.raises(ModelError):
        model.deterministic_jitter_pp(loop, {})


def test_detector_path_gives_its_offset_through_the_closed_loop():
    loop = model.Loop(12, 42e-6, 1.8e9, model.Filter())
    f = np.array([1e3, 1e9])
    vddcp = np.array([0.12, 0.12], complex)
    offset = 30e-12
    fm = 6.75e6
    pp, worst = model.deterministic_jitter_pp(loop, {"pfd": model.detector_path(f, vddcp, offset)},
                                              frequencies=[fm])
    h = abs(loop.closed_loop(np.array([fm]))[0])
    assert worst == fm
    assert pp == near(offset * 0.12 * 10e-3 * h, rel=1e-9)


def test_a_wider_up_pulse_settles_fb_earlier():
    assert model.detector_offset_per_volt(-40e-12, 0.0, 20e-6, 20e-6) == near(40e-12)
    assert model.detector_offset_per_volt(0.0, -40e-12, 20e-6, 20e-6) == near(-40e-12)
    assert model.detector_offset_per_volt(-40e-12, -40e-12, 20e-6, 20e-6) == 0.0
    assert model.detector_offset_per_volt(-40e-12, -40e-12, 21e-6, 19e-6) == near(4e-12)
    assert model.detector_offset_per_volt(-40e-12, -40e-12, 19e-6, 21e-6) == near(-4e-12)


def test_detector_charge_and_pump_charge_add_with_their_signs():
    loop = model.Loop(12, 40e-6, 1.8e9, model.Filter())
    f = np.array([1e3, 1e9])
    ones = np.ones(2, complex)
    charge = 40e-6 * 2e-12 / 1e-3
    detector = model.detector_path(f, ones, model.detector_offset_per_volt(2e-12 / 1e-3, 0.0, 40e-6, 40e-6))
    against = {"pfd": detector, "pump": ("current", f, -charge * model.F_REF * ones)}
    along = {"pfd": detector, "pump": ("current", f, charge * model.F_REF * ones)}
    alone = model.deterministic_jitter_pp(loop, {"pfd": detector}, frequencies=[3e3])[0]
    assert alone == near(2e-12 / 1e-3 * 10e-3, rel=1e-3)
    assert model.deterministic_jitter_pp(loop, against, frequencies=[3e3])[0] < 1e-3 * alone
    assert model.deterministic_jitter_pp(loop, along, frequencies=[3e3])[0] == near(2 * alone, rel=1e-3)


def test_detector_path_needs_every_measurement():
    f = np.array([1e3, 1e9])
    with pytest.raises(ModelError):
        model.detector_path(f, np.array([0.1, 0.1], complex), math.nan)
    with pytest.raises(ModelError):
        model.detector_path(f, np.array([0.1], complex), 30e-12)
    with pytest.raises(ModelError):
        model.detector_path(f, np.array([0.1, np.nan], complex), 30e-12)
    with pytest.raises(ModelError):
        model.detector_path([], [], 30e-12)
    with pytest.raises(ModelError):
        model.detector_offset_per_volt(math.nan, 0.0, 20e-6, 20e-6)
    with pytest.raises(ModelError):
        model.detector_offset_per_volt(-40e-12, 0.0, 0.0, 20e-6)
    with pytest.raises(ModelError):
        model.detector_offset_per_volt(-40e-12, 0.0, 20e-6, None)


def test_every_estimate_says_so():
    assert "estimate" in model.ESTIMATE_NOTE and "device noise" in model.ESTIMATE_NOTE
    for function in (model.integrate_jitter, model.output_phase_noise):
        assert "estimate from simulated sensitivities and device noise" in function.__doc__


def test_loop_rejects_garbled_input():
    with pytest.raises(ModelError):
        model.Loop(12, math.nan, 1.8e9, model.Filter())
    with pytest.raises(ModelError):
        model.Filter(-6e3, 22e-12, 1e-12)
    with pytest.raises(ModelError):
        model.Loop(12, 42e-6, 1.8e9, model.Filter()).open_loop(np.array([1e6, np.nan]))
    with pytest.raises(ModelError):
        model.Loop(12, 42e-6, 1.8e9, model.Filter()).open_loop(np.array([0.0]))
