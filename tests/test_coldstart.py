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


def test_window_fit_recovers_amplitude_and_tau():
    release = 128e-9
    ends = release + np.arange(1, 60) * 60e-9
    frequency = 1e9 * (1 - 0.08 * np.exp(-(ends - release) / 2e-6))
    lines = [f"ring_start_ns = 50", f"fs_at_ns = {release * 1e9}", "f_tail_ghz = 1.0"]
    lines += [f"window {k} ends {t * 1e9:.4f} ns error {(f / 1e9 - 1) * 100:.6f} pct"
              for k, (t, f) in enumerate(zip(ends + 32 / frequency, frequency))]
    fit = coldstart.fit_window_log(coldstart.read_window_log("\n".join(lines)), 3e-6)
    assert fit.tau_fitted and fit.tau_s == pytest.approx(2e-6, rel=0.02)
    assert fit.amplitude == pytest.approx(-0.08, rel=0.02)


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
