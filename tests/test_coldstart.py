import math

import numpy as np
import pytest

from dalrail import coldstart, model
from dalrail.model import ModelError


# CASES

def linear_bands(unit=100e6, gain=0.6):
    vctrl = np.array([0.20, 0.30, 0.40])
    rows = [[unit * (10 + band) * (1 + gain * (v - 0.30)) for v in vctrl] for band in range(model.BAND_COUNT)]
    return model.Bands(vctrl, np.array(rows))


BANDS = linear_bands()
F_START = BANDS.frequency_at(coldstart.START_BAND, model.VCTRL_PRESET)


# START-UP RULE

def test_settled_ring_takes_the_rule_minimum():
    result = coldstart.cold_start(coldstart.Drift(F_START), BANDS)
    assert result.start.release_edge == 1 + 2 * (coldstart.SHORT_CYCLES + 1)
    assert result.start.cal_edge == 131 + coldstart.SETTLE_WAIT + 2 * (model.GAIN_CYCLES + 1)
    assert result.cal_start_s == pytest.approx(3506 / model.F_REF, rel=1e-12)
    assert result.error_at_cal == 0 and result.band_changes == 0 and result.within_budget


def test_late_ring_delays_the_release_by_counts():
    late = coldstart.cold_start(coldstart.Drift(F_START, ring_start_s=400e-9), BANDS)
    assert late.start.release_edge > 131
    assert (late.start.release_edge - 1) % (coldstart.SHORT_CYCLES + 1) == 0


def test_never_settling_drift_is_refused():
    drift = coldstart.Drift(F_START, ((-0.6, 1e-4),))
    result = coldstart.cold_start(drift, BANDS)
    assert result.refused and result.start.failed == "agreement"
    assert math.isnan(result.cal_start_s) and not result.within_budget


def test_dead_ring_is_refused_with_fs_held():
    result = coldstart.cold_start(coldstart.Drift(F_START, ring_start_s=1.0), BANDS)
    assert result.start.failed == "fast settle" and result.start.release_edge is None


def test_slow_ring_below_plausible_counts_holds_fs():
    result = coldstart.start_up(coldstart.Drift(0.5e9))
    assert result.failed == "fast settle" and max(result.short_counts) < coldstart.FS_COUNT_MIN


def test_drift_sign_sets_the_gain_error_sign():
    low = coldstart.calibration_check(coldstart.Drift(F_START, ((-0.05, 3e-6),)), BANDS, 0.0, 1e-6)
    high = coldstart.calibration_check(coldstart.Drift(F_START, ((0.05, 3e-6),)), BANDS, 0.0, 1e-6)
    assert low[0].g_drift > 0 > high[0].g_drift
    assert low[0].g_drift == pytest.approx(-high[0].g_drift, rel=0.2)


# DRIFT AND FITS

def test_cycles_integrate_the_decay():
    drift = coldstart.Drift(1e9, ((-0.1, 1e-6),))
    expected = 1e9 * (0.5e-6 * 0.9 + 1e-6 - 0.1e-6 * (1 - math.exp(-1)))
    assert drift.cycles(1.5e-6, 0.5e-6) == pytest.approx(expected, rel=1e-12)


def fitted_log(shape, release=1.5e-6):
    ends = release + np.arange(1, 40) * 24e-9
    frequency = 2.4e9 * (1 + shape(ends - release))
    lines = ["ring_start_ns = 150", f"fs_at_ns = {release * 1e9}", "f_tail_ghz = 2.4"]
    lines += [f"window {k} ends {t * 1e9:.5f} ns error {(f / 2.4e9 - 1) * 100:.7f} pct"
              for k, (t, f) in enumerate(zip(ends + 32 / frequency, frequency))]
    return coldstart.read_window_log("\n".join(lines))


@pytest.mark.parametrize("fast, slow", [(0.0014, 0.0053), (-0.0053, 0.0014), (0.0012, -0.006)])
def test_window_fit_recovers_a_fast_term_and_the_slow_line(fast, slow):
    fit = coldstart.fit_window_log(fitted_log(lambda t: fast * np.exp(-t / 220e-9) + slow * np.exp(-t / 3.3e-6)),
                                   3.3e-6)
    (a, tau), (b, pole) = fit.terms
    assert pole == 3.3e-6 and tau == pytest.approx(220e-9, rel=0.01)
    assert a == pytest.approx(fast, rel=0.01) and b == pytest.approx(slow, rel=0.01)
    assert fit.amplitude == pytest.approx(fast + slow, rel=0.01)
    assert fit.f_final_hz == pytest.approx(2.4e9, rel=1e-6) and fit.residual < 1e-6


def test_window_fit_of_the_slow_line_alone_leaves_no_fast_term():
    fit = coldstart.fit_window_log(fitted_log(lambda t: -0.002 * np.exp(-t / 2.3e-6)), 2.3e-6)
    (a, _), (b, pole) = fit.terms
    assert abs(a) < 1e-5 and b == pytest.approx(-0.002, rel=1e-2) and pole == 2.3e-6


def test_window_fit_needs_windows_after_the_release():
    log = fitted_log(lambda t: 0 * t)
    log.release_s = log.ends[-6]
    with pytest.raises(ModelError):
        coldstart.fit_window_log(log, 3e-6)


def test_drift_may_hold_large_opposite_terms_but_not_stop_the_ring():
    coldstart.Drift(1e9, ((-4.0, 1.42e-6), (4.002, 1.32e-6)))
    with pytest.raises(ModelError):
        # -0.5 at the release, falling to -1.14
        coldstart.Drift(1e9, ((-4.0, 2e-6), (3.5, 1e-6)))


def test_garbled_window_log_fails():
    with pytest.raises(ModelError):
        coldstart.read_window_log("ring_start_ns = 50\nfs_at_ns = 128\nwindow 0 ends 200 ns error -1 pct\n")
    with pytest.raises(ModelError):
        coldstart.read_window_log("fs_at_ns = 128\nf_tail_ghz = 1\n" + "window 0 ends 1 ns error 0 pct\n" * 9)


def test_two_poles_recovered_in_either_order():
    f = np.logspace(4, 6.3, 30)
    s = 2j * np.pi * f
    response = 7e7 * (1 + s * 1e-7) / ((1 + s * 3e-6) * (1 + s * 1.5e-6))
    assert coldstart.fit_line_poles(f, response) == pytest.approx((3e-6, 1.5e-6), rel=1e-3)


def test_drift_input_checks():
    with pytest.raises(ModelError):
        coldstart.Drift(0.0)
    with pytest.raises(ModelError):
        coldstart.Drift(1e9, ((-0.1, 0.0),))


def test_poles_recovered_with_the_faster_one_below_a_microsecond():
    f = np.logspace(3, 8, 51)
    s = 2j * np.pi * f
    response = 4e8 * (1 + s * 1e-7) / ((1 + s * 0.5e-6) * (1 + s * 2e-6))
    assert coldstart.fit_line_poles(f, response) == pytest.approx((2e-6, 0.5e-6), rel=1e-3)


# MEASURED START

def test_measured_start_interpolates_then_holds_then_decays():
    table = ((100e-9, 0.0), (300e-9, 100.0), (500e-9, 500.0))
    drift = coldstart.Drift(2e9, ((0.01, 1e-6),), 100e-9, table)
    assert drift.cycles(200e-9, 1e-6) == pytest.approx(50.0, rel=1e-12)
    assert drift.cycles(600e-9, 1e-6) == pytest.approx(500.0 + 2e9 * 1.01 * 100e-9, rel=1e-12)
    decayed = 2e9 * (0.5e-6 + 0.01 * 1e-6 * (1 - math.exp(-0.5)))
    assert drift.cycles(1.5e-6, 1e-6) == pytest.approx(500.0 + 2e9 * 1.01 * 500e-9 + decayed, rel=1e-12)


def test_slow_start_releases_later_than_a_ring_at_speed_from_its_first_edge():
    # 10% of its speed for 1 us after the first edge, then at speed
    at_speed = coldstart.Drift(F_START, ring_start_s=100e-9)
    table = ((100e-9, 0.0), (1.1e-6, 0.1 * F_START * 1e-6))
    slow = coldstart.Drift(F_START, ring_start_s=100e-9, start_cycles=table)
    early, late = coldstart.start_up(at_speed), coldstart.start_up(slow)
    assert early.release_edge == 1 + 3 * (coldstart.SHORT_CYCLES + 1)
    # five counts below plausible or partly slow, then two at speed
    assert late.release_edge == 1 + 7 * (coldstart.SHORT_CYCLES + 1)
    assert late.short_counts[-1] == early.short_counts[-1]
    assert late.short_counts[1] == pytest.approx(0.1 * early.short_counts[-1], abs=1)


def test_garbled_measured_start_fails():
    with pytest.raises(ModelError):
        coldstart.Drift(1e9, ring_start_s=100e-9, start_cycles=((100e-9, 0.0), (200e-9, 50.0), (300e-9, 40.0)))
    with pytest.raises(ModelError):
        coldstart.Drift(1e9, ring_start_s=100e-9, start_cycles=((120e-9, 0.0), (200e-9, 50.0)))


def window_log_text(release_ns=600.0, tail=""):
    frequency = 1e9 * (1 + 0.002 * np.exp(-np.clip(np.arange(40) * 64 - 400, 0, None) / 300))
    ends = 100e-9 + np.cumsum(64 / frequency)
    lines = ["short count 0 from edge 1 counts 3", "short count 1 from edge 66 counts 80",
             "short count 2 from edge 131 counts 81", "ring_start_ns = 100", f"fs_at_ns = {release_ns}",
             "f_tail_ghz = 1.0"]
    lines += [f"window {k} ends {t * 1e9:.4f} ns error {(f / 1e9 - 1) * 100:.6f} pct"
              for k, (t, f) in enumerate(zip(ends, frequency))]
    return "\n".join(lines) + tail


def test_window_log_gives_the_measured_start_and_the_short_counts():
    log = coldstart.read_window_log(window_log_text())
    assert log.short_counts == [3, 80, 81]
    table = log.start_cycles()
    assert table[0] == (pytest.approx(100e-9), 0.0)
    assert table[1][1] == 64 and table[2][1] == 128
    assert max(t for t, _ in table) <= 600e-9 < log.ends[len(table) - 1]
    assert table[-1][0] == pytest.approx(log.ends[len(table) - 2], rel=1e-12)


def test_window_log_ring_start_after_its_first_window_fails():
    with pytest.raises(ModelError):
        coldstart.read_window_log(window_log_text().replace("ring_start_ns = 100", "ring_start_ns = 900"))


# LOCK AFTER CALIBRATION

LOOP = coldstart.LoopInputs(tuple(code * 2e-6 for code in range(model.BAND_COUNT)), model.Filter(), 1e3,
                            -7.5e-12, 55e-12)


def test_settled_ring_calibrates_as_the_model_and_locks_after_the_relock_search():
    result = coldstart.cold_start(coldstart.Drift(F_START, ring_start_s=100e-9), BANDS, loop=LOOP)
    lock = result.lock
    assert lock.table == model.calibrate(BANDS, LOOP.icp_per_trim, LOOP.filter, **LOOP.corner_kwargs())
    assert lock.table_step == 0 and lock.locked
    relock_start = result.cal_start_s + len(model.N_VALUES) * coldstart.CAL_N_CYCLES / model.F_REF
    search = 6 * (model.SETTLE_CYCLES + model.SEARCH_CYCLES) / model.F_REF
    assert relock_start + search + model.LOCK_CYCLES / model.F_REF <= lock.time_s <= relock_start + search + 1e-6
    assert lock.band == lock.table[coldstart.START_N][0]
    values = dict((name, value) for name, value, _ in coldstart.figure_values(result))
    assert values["locked"] == 1 and values["lock_us"] == pytest.approx(lock.time_s * 1e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_fast_ring_at_calibration_takes_lower_bands(sign):
    # 10% off for the whole calibration; the unit band table puts band b at (10 + b) units
    error = sign * 0.10
    drift = coldstart.Drift(F_START, ((error, 1.0),), 100e-9)
    lock = coldstart.lock_after_calibration(drift, BANDS, LOOP, 1e-6, 14e-6)
    for n in model.N_VALUES:
        settled = lock.settled_table[n][0]
        expected = (10 + settled) * (1 - 1 / (1 + error))
        assert abs(settled - lock.table[n][0] - expected) <= 1
    assert lock.table_step >= 3 and lock.locked


@pytest.mark.parametrize("terms", [((0.02, 1e-6), (0.01, 3e-6)), ((0.01, 3e-6), (0.02, 1e-6))])
def test_settling_term_takes_the_whole_error_on_the_slowest_pole(terms):
    drift = coldstart.Drift(F_START, terms)
    settle = coldstart._settle_kwargs(drift, 2e-6, 1e-6)
    assert settle["settle_tau_s"] == 3e-6
    assert settle["settle_error"] == pytest.approx(0.02 * math.exp(-1) + 0.01 * math.exp(-1 / 3), rel=1e-12)


MODEL_LOG = """filter_r_kohm = 6.0000
filter_c1_pf = 22.0000
filter_c2_pf = 1.0000
# Icp at 0.30 V on REG1: TRIM 0 0.00 uA, TRIM 1 2.10 uA, TRIM 16 33.60 uA, TRIM 31 65.10 uA
preset_kohm = 1.5000
static_offset_ps = -7.500
ldw_window_ps = 52.00
"""


def test_loop_inputs_from_the_model_log():
    loop = coldstart.loop_from_model_log(MODEL_LOG)
    assert (loop.filter.r, loop.filter.c1, loop.filter.c2) == pytest.approx((6e3, 22e-12, 1e-12), rel=1e-12)
    assert loop.icp_per_trim[0] == 0 and loop.icp_per_trim[16] == pytest.approx(33.6e-6)
    assert loop.icp_per_trim[20] == pytest.approx((33.6 + 4 * 31.5 / 15) * 1e-6)
    assert loop.preset_ohm == 1.5e3 and loop.static_offset_s == pytest.approx(-7.5e-12)
    assert loop.corner_kwargs()["static_offset_s"] == pytest.approx(7.5e-12)
    assert loop.corner_kwargs()["ldw_window_s"] == pytest.approx((-52e-12, 52e-12))


@pytest.mark.parametrize("change", [("ldw_window_ps = 52.00\n", ""),
                                    ("TRIM 16 33.60", "TRIM 16 1.60"),
                                    ("TRIM 31 65.10 uA", "TRIM 30 65.10 uA"),
                                    ("preset_kohm = 1.5000", "preset_kohm = 1.5000\npreset_kohm = 1.6"),
                                    ("# Icp", "# Ipc")])
def test_garbled_model_log_fails(change):
    with pytest.raises(ModelError):
        coldstart.loop_from_model_log(MODEL_LOG.replace(*change))


def test_at_speed_starts_bracket_the_release_edge():
    # counts of 64 reference cycles from edge 1, 66, 131, ..., seen two edges late
    earliest, latest = coldstart.at_speed_starts(F_START, (), 1 + 4 * (coldstart.SHORT_CYCLES + 1))
    period = 1 / model.F_REF
    # the second count must differ from the third by two or more, and the third must be whole
    assert 64 * period < earliest <= 66 * period + 10e-9
    assert 129 * period <= latest <= 131 * period
    assert coldstart.at_speed_starts(F_START, (), 1 + 4 * (coldstart.SHORT_CYCLES + 1) + 1) is None
