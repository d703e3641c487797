import math

import numpy as np
import pytest

from dalrail import measure


# SIGNALS WITH KNOWN ANSWERS

def square(frequency, stop, step=1e-12, delay=0.0, high=0.7):
    time = np.arange(0.0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, high, 0.0) * (time >= delay)


def sine_edges(f_carrier, f_offset, theta, count):
    """Rising edges of a carrier phase-modulated at f_offset with peak theta radians."""
    period = 1 / f_carrier
    index = np.arange(count)
    return index * period + theta / (2 * math.pi) * period * np.sin(2 * math.pi * f_offset * index * period)


def test_crossings_rising_and_falling_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, voltage, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, voltage, 0.5, rising=False) == pytest.approx([2.5])


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1e-12, 2e-12])
    voltage = np.array([0.0, 0.2, 0.7])
    assert measure.crossings(time, voltage, 0.35)[0] == pytest.approx(1.3e-12)


def test_mean_frequency_of_a_square_wave():
    time, voltage = square(3e9, 20e-9)
    edges = measure.crossings(time, voltage, 0.35)
    assert measure.mean_frequency(edges) == pytest.approx(3e9, rel=1e-4)
    assert measure.mean_frequency(edges) != pytest.approx(1.5e9, rel=0.1)


def test_phase_offsets_keep_their_sign():
    ref = np.arange(5) * 4e-9
    assert measure.phase_offsets(ref, ref + 100e-12) == pytest.approx([100e-12] * 5)
    assert measure.phase_offsets(ref, ref - 100e-12) == pytest.approx([-100e-12] * 5)


def test_lock_status_locked_signal():
    ref = np.arange(40) * 4e-9
    fb = ref + 20e-12
    out = np.arange(40 * 12) * 4e-9 / 12
    status = measure.lock_status(ref, fb, out, np.ones(40), 3e9, 18e-12)
    assert status["locked"] and status["settled"]
    assert status["offset_spread_ps"] == pytest.approx(0.0, abs=1e-6)
    assert status["offset_mean_ps"] == pytest.approx(20.0)
    assert status["trend_ps_per_cycle"] == pytest.approx(0.0, abs=1e-6)
    assert abs(status["frequency_error_ppm"]) < 1


def test_lock_status_needs_the_static_offset():
    ref = np.arange(40) * 4e-9
    out = np.arange(40 * 12) * 4e-9 / 12
    status = measure.lock_status(ref, ref + 20e-12, out, np.ones(40), 3e9, 8e-12)
    assert not status["locked"] and not status["settled"]


def test_lock_status_rejects_a_tail_within_the_spread():
    # 0.5 ps a cycle over 16 cycles is 8 ps, inside the 15 ps spread, yet still moving
    ref = np.arange(40) * 4e-9
    fb = ref - 8e-12 + 0.5e-12 * (np.arange(40) - 39)
    out = np.arange(40 * 12) * 4e-9 / 12
    status = measure.lock_status(ref, fb, out, np.ones(40), 3e9, -8e-12)
    assert status["offset_spread_ps"] == pytest.approx(8.0)
    assert status["trend_ps_per_cycle"] == pytest.approx(0.5)
    assert not status["locked"] and not status["settled"]


@pytest.mark.parametrize("wander", [[0.0, 16e-12], [16e-12, 0.0]])
def test_lock_status_finds_the_worst_offset_in_either_order(wander):
    ref = np.arange(40) * 4e-9
    fb = ref.copy()
    fb[-10] += wander[0]
    fb[-5] += wander[1]
    out = np.arange(40 * 12) * 4e-9 / 12
    status = measure.lock_status(ref, fb, out, np.ones(40), 3e9, 0.0)
    assert not status["locked"]
    assert status["offset_spread_ps"] == pytest.approx(16.0)


def test_lock_status_rejects_wrong_frequency_and_low_ldw():
    ref = np.arange(40) * 4e-9
    out_fast = np.arange(40 * 12) * 4e-9 / 12 / 1.001
    assert not measure.lock_status(ref, ref, out_fast, np.ones(40), 3e9, 0.0)["locked"]
    out = np.arange(40 * 12) * 4e-9 / 12
    ldw = np.ones(40)
    ldw[-3] = 0
    status = measure.lock_status(ref, ref, out, ldw, 3e9, 0.0)
    assert not status["locked"] and not status["ldw_high"]


def test_lock_status_needs_enough_cycles():
    ref = np.arange(10) * 4e-9
    with pytest.raises(measure.MeasurementError):
        measure.lock_status(ref, ref, ref, np.ones(10), 3e9, 0.0)


def test_spur_of_a_known_phase_modulation():
    theta = 0.01
    edges = sine_edges(3e9, 250e6, theta, 16 * 12)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(20 * math.log10(theta / 2), abs=0.05)
    edges = sine_edges(3e9, 250e6, 2 * theta, 16 * 12)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(20 * math.log10(theta) , abs=0.05)


def test_spur_needs_whole_offset_periods():
    edges = sine_edges(3e9, 250e6, 0.01, 16 * 12 + 5)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(edges, 250e6)


def test_average_power_sign_and_scale():
    time = np.linspace(0, 10e-9, 101)
    voltage = np.full_like(time, 0.7)
    current = np.full_like(time, -2e-3)
    assert measure.average_power(time, voltage, current, 1e-9, 9e-9) == pytest.approx(1.4e-3)
    assert measure.average_power(time, voltage, -current, 1e-9, 9e-9) == pytest.approx(-1.4e-3)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, voltage, current, 1e-9, 11e-9)


# SETTLING AND THE STATIC OFFSET

@pytest.mark.parametrize("slope", [0.3e-12, -0.3e-12])
def test_trend_slope_keeps_its_sign_and_scale(slope):
    offsets = -8e-12 + slope * np.arange(17)
    assert measure.trend_slope(offsets) == pytest.approx(slope)


def test_trend_slope_sees_through_alternating_noise():
    offsets = -8e-12 + 0.05e-12 * np.arange(17) + 1e-12 * (-1.0) ** np.arange(17)
    assert measure.trend_slope(offsets) == pytest.approx(0.05e-12, abs=0.02e-12)


@pytest.mark.parametrize("offsets", [[1e-12, 2e-12], [1e-12, math.nan, 2e-12], []])
def test_trend_slope_rejects_short_or_garbled_input(offsets):
    with pytest.raises(measure.MeasurementError):
        measure.trend_slope(offsets)


def test_settled_flat_and_on_the_offset():
    result = measure.settled(-8e-12 + 0.05e-12 * np.arange(17), -8.4e-12)
    assert result["settled"]
    assert result["slope"] == pytest.approx(0.05e-12)
    assert result["mean"] == pytest.approx(-7.6e-12)


@pytest.mark.parametrize("slope", [0.2e-12, -0.2e-12])
def test_settled_not_while_the_trend_moves(slope):
    assert not measure.settled(-8e-12 + slope * (np.arange(17) - 8), -8e-12)["settled"]


@pytest.mark.parametrize("mean", [-20e-12, 4e-12])
def test_settled_not_away_from_the_offset(mean):
    assert not measure.settled(np.full(17, mean), -8e-12)["settled"]


def test_settled_needs_an_offset():
    with pytest.raises(measure.MeasurementError):
        measure.settled(np.zeros(17), math.nan)


def test_settled_from_a_decaying_tail():
    # 30 ps decaying over 30 cycles: the slope falls below 0.1 ps a cycle about 5.8 time
    # constants in, less half the window, where the mean is within 5 ps too
    cycle = np.arange(300)
    offsets = -8e-12 - 30e-12 * np.exp(-cycle / 30)
    start = measure.settled_from(offsets, -8e-12, cycles=16)
    slope_at = [abs(measure.trend_slope(offsets[s:s + 17])) for s in (start - 1, start)]
    assert slope_at[0] > 0.1e-12 >= slope_at[1]
    assert 30 * math.log(30 / 3) - 8 - 3 < start < 30 * math.log(30 / 3) - 8 + 3


def test_settled_from_ignores_a_flat_overshoot():
    # flat at the top of an overshoot, then moving again, then settled
    offsets = np.concatenate([np.full(20, -60e-12), np.linspace(-60e-12, -8e-12, 40), np.full(40, -8e-12)])
    start = measure.settled_from(offsets, -8e-12, cycles=16)
    assert 55 <= start <= 60


def test_settled_from_never():
    assert measure.settled_from(-8e-12 + 1e-12 * np.arange(40), -8e-12, cycles=16) is None


# SETTLING WITH A TONE AND WITH EDGE NOISE

STATIC = -8e-12
TONE_PERIOD = 25.0  # cycles, 10 MHz on the 250 MHz reference
CYCLE = np.arange(200)


def tail(amplitude, time_constant):
    return amplitude * np.exp(-CYCLE / time_constant)


def ringing(amplitude, period, damping):
    angular = 2 * math.pi / period
    return amplitude * np.exp(-damping * angular / math.sqrt(1 - damping ** 2) * CYCLE) * np.cos(angular * CYCLE)


def tone(amplitude, period=TONE_PERIOD, phase=0.7):
    return amplitude * np.sin(2 * math.pi * CYCLE / period + phase)


def edge_noise(seed, rms=1e-12, count=CYCLE.size):
    return rms * np.random.default_rng(seed).standard_normal(count)


# transient, first offset of a 32-cycle window not yet settled and of one settled, tone amplitude
TRANSIENTS = {
    "tail larger than the tone": (tail(20e-12, 9), 5, 40, 2e-12),
    "tone larger than the tail": (tail(10e-12, 20), 5, 80, 6e-12),
    "ringing larger than the tone": (ringing(40e-12, 30, 0.5), 8, 45, 2e-12),
}


@pytest.mark.parametrize("case", TRANSIENTS)
@pytest.mark.parametrize("disturbance", ["none", "tone", "noise", "tone and noise"])
def test_settled_tells_the_transient_from_a_tone_and_noise(case, disturbance):
    transient, moving, still, amplitude = TRANSIENTS[case]
    offsets = STATIC + transient
    period = None
    if "tone" in disturbance:
        offsets = offsets + tone(amplitude)
        period = TONE_PERIOD
    if "noise" in disturbance:
        offsets = offsets + edge_noise(7)

    # not settled, and on the trend, not the level
    result = measure.settled(offsets[moving:moving + 33], STATIC, tone_period=period)
    assert not result["settled"]
    assert abs(result["slope"]) > result["slope_limit"] >= 0.1e-12
    assert abs(result["mean"] - STATIC) < 5e-12
    assert abs(measure.trend_slope(transient[moving:moving + 33])) > 1.5 * 0.1e-12

    result = measure.settled(offsets[still:still + 33], STATIC, tone_period=period)
    assert result["settled"]
    assert abs(measure.trend_slope(transient[still:still + 33])) < 0.1 * 0.1e-12


@pytest.mark.parametrize("case", TRANSIENTS)
def test_settled_from_a_transient_under_a_tone(case):
    transient, _, _, amplitude = TRANSIENTS[case]
    alone = measure.settled_from(STATIC + transient, STATIC, cycles=32)
    offsets = STATIC + transient + tone(amplitude)
    assert measure.settled_from(offsets, STATIC, cycles=32, tone_period=TONE_PERIOD) == pytest.approx(alone, abs=1)
    noisy = measure.settled_from(offsets + edge_noise(3), STATIC, cycles=32, tone_period=TONE_PERIOD)
    assert noisy == pytest.approx(alone, abs=4)


def test_a_tone_alone_trips_the_plain_trend_over_16_cycles():
    offsets = STATIC + tone(3e-12, phase=-0.64 * math.pi)
    plain = measure.settled(offsets[:17], STATIC)
    assert not plain["settled"] and plain["slope"] > 0.4e-12
    with pytest.raises(measure.MeasurementError):
        measure.settled(offsets[:17], STATIC, tone_period=TONE_PERIOD)
    fitted = measure.settled(offsets[:33], STATIC, tone_period=TONE_PERIOD)
    assert fitted["settled"]
    assert fitted["slope"] == pytest.approx(0.0, abs=1e-18)
    assert fitted["mean"] == pytest.approx(STATIC, abs=1e-18)
    assert fitted["tone"] == pytest.approx(3e-12)


@pytest.mark.parametrize("slope,passes", [(0.07e-12, True), (-0.07e-12, True), (0.14e-12, False), (-0.14e-12, False)])
@pytest.mark.parametrize("period", [None, TONE_PERIOD, 7.0])
def test_settled_trend_and_limit_keep_their_scale_and_sign(slope, passes, period):
    offsets = STATIC + slope * (CYCLE[:33] - 16)
    if period is not None:
        offsets = offsets + tone(4e-12, period=period)[:33]
    result = measure.settled(offsets, STATIC, tone_period=period)
    assert result["slope"] == pytest.approx(slope, rel=1e-6)
    assert result["mean"] == pytest.approx(STATIC, abs=1e-18)
    assert result["slope_limit"] == pytest.approx(0.1e-12)
    assert result["settled"] == passes


@pytest.mark.parametrize("level,passes", [(4e-12, True), (-4e-12, True), (6e-12, False), (-6e-12, False)])
def test_settled_level_with_the_tone_removed(level, passes):
    # 33 offsets hold no whole number of tone periods, so the plain mean is off by 1.1 ps
    offsets = STATIC + level + tone(8e-12)[:33]
    result = measure.settled(offsets, STATIC, tone_period=TONE_PERIOD)
    assert result["mean"] == pytest.approx(STATIC + level, abs=1e-18)
    assert result["settled"] == passes
    assert abs(np.mean(offsets) - (STATIC + level)) > 1e-12


def test_settled_passes_edge_noise_that_trips_the_fixed_limit():
    offsets = STATIC + edge_noise(8, count=17)
    assert abs(measure.trend_slope(offsets)) > 0.1e-12
    result = measure.settled(offsets, STATIC)
    assert result["settled"]
    assert result["slope_limit"] > abs(result["slope"])
    moving = offsets + 0.6e-12 * (np.arange(17) - 8)
    assert not measure.settled(moving, STATIC)["settled"]
    assert not measure.settled(offsets, STATIC, false_alarm=None)["settled"]


def test_settled_scatter_of_white_noise():
    # over a long window the scatter is the noise's rms, and the bound its t quantile times the
    # trend's standard error
    count = 201
    result = measure.settled(STATIC + edge_noise(1, count=count), STATIC, slope_limit=0.0)
    assert result["scatter"] == pytest.approx(1e-12, rel=0.1)
    error = result["scatter"] * math.sqrt(12 / (count * (count ** 2 - 1)))
    assert result["slope_limit"] == pytest.approx(3.39 * error, rel=0.01)


@pytest.mark.parametrize("count,period,false_alarm,low,high", [
    (17, None, 0.05, 0.035, 0.065),
    (33, TONE_PERIOD, 0.05, 0.035, 0.065),
    (33, "unknown", 0.05, 0.035, 0.085),
])
def test_settled_false_alarm_rate_on_white_noise(count, period, false_alarm, low, high):
    noise = edge_noise(11, count=2000 * count).reshape(2000, count)
    failed = [not measure.settled(STATIC + row, STATIC, slope_limit=0.0, tone_period=period,
                                  false_alarm=false_alarm)["settled"] for row in noise]
    assert low < np.mean(failed) < high


def test_settled_false_alarm_at_the_default_against_the_fixed_limit_alone():
    noise = edge_noise(12, count=4000 * 17).reshape(4000, 17)
    plain = np.mean([abs(measure.trend_slope(row)) > 0.1e-12 for row in noise])
    failed = np.mean([not measure.settled(STATIC + row, STATIC)["settled"] for row in noise])
    assert 0.035 < plain < 0.055
    assert failed < 0.003


@pytest.mark.parametrize("slope,passes", [(0.05e-12, True), (0.2e-12, False), (-0.2e-12, False)])
def test_settled_finds_an_unknown_tone(slope, passes):
    offsets = STATIC + slope * (CYCLE[:33] - 16) + tone(3e-12, period=7.0)[:33]
    result = measure.settled(offsets, STATIC, tone_period="unknown")
    assert result["tone_period"] == pytest.approx(7.0, abs=0.1)
    assert result["tone"] == pytest.approx(3e-12, rel=0.05)
    assert result["slope"] == pytest.approx(slope, abs=0.01e-12)
    assert result["settled"] == passes


def test_lock_status_with_a_supply_tone():
    ref = np.arange(60) * 4e-9
    fb = ref + STATIC + tone(3e-12, phase=0.2)[:60]
    out = np.arange(60 * 12) * 4e-9 / 12
    plain = measure.lock_status(ref, fb, out, np.ones(60), 3e9, STATIC)
    assert not plain["locked"]
    status = measure.lock_status(ref, fb, out, np.ones(60), 3e9, STATIC, cycles=32, tone_period=TONE_PERIOD)
    assert status["locked"] and status["settled"]
    assert status["tone_ps"] == pytest.approx(3.0)
    assert status["offset_mean_ps"] == pytest.approx(STATIC * 1e12)
    assert status["trend_ps_per_cycle"] == pytest.approx(0.0, abs=1e-6)
    assert status["trend_limit_ps_per_cycle"] == pytest.approx(0.1)
    with pytest.raises(measure.MeasurementError):
        measure.lock_status(ref, fb, out, np.ones(60), 3e9, STATIC, tone_period=TONE_PERIOD)


@pytest.mark.parametrize("offsets,arguments", [
    (np.zeros(11), {}),                                   # too few for the scatter
    (np.zeros(13), {"tone_period": TONE_PERIOD}),
    (np.zeros(21), {"tone_period": TONE_PERIOD}),         # 20 cycles, shorter than the tone
    (np.zeros(12), {"tone_period": "unknown"}),           # no two periods of 4 cycles or more
    (np.zeros(20), {"cycles": 16}),
    (np.zeros((2, 17)), {}),
    (np.append(np.zeros(16), math.nan), {}),
    (np.append(np.zeros(16), math.inf), {}),
    (np.zeros(33), {"tone_period": 2.0}),
    (np.zeros(33), {"tone_period": -25.0}),
    (np.zeros(33), {"tone_period": math.nan}),
    (np.zeros(33), {"tone_period": 1e8}),                 # no longer a tone in 32 cycles
    (np.zeros(33), {"tone_period": "tone"}),
    (np.zeros(17), {"false_alarm": 0.0}),
    (np.zeros(17), {"false_alarm": 1.0}),
    (np.zeros(17), {"false_alarm": math.nan}),
])
def test_settled_rejects_short_or_garbled_input(offsets, arguments):
    with pytest.raises(measure.MeasurementError):
        measure.settled(offsets, 0.0, **arguments)


def test_settled_takes_the_window_it_is_given():
    assert measure.settled(np.zeros(12), 0.0)["settled"]
    assert measure.settled(np.zeros(26), 0.0, tone_period=TONE_PERIOD)["settled"]
    assert measure.settled(np.zeros(65), 0.0, cycles=64)["settled"]


def test_settled_from_rejects_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.settled_from(np.zeros((2, 40)), 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.settled_from(np.zeros(30), 0.0, cycles=32, tone_period=TONE_PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.settled_from(np.zeros(40), 0.0, cycles=16, tone_period=TONE_PERIOD)


def test_static_offset_of_the_detector_bench_at_tt():
    # the detector bench's charge at tt: 0.36 fC at zero error, -0.54 fC at -20 ps
    offset, gain = measure.static_offset([-20e-12, -10e-12, 0.0], [-0.54e-15, -0.11e-15, 0.36e-15])
    assert offset == pytest.approx(-10e-12 + 0.11 / 0.47 * 10e-12)
    assert gain == pytest.approx(0.047e-15 / 1e-12)


def test_static_offset_keeps_its_sign_in_any_order():
    offset, gain = measure.static_offset([10e-12, 0.0, -10e-12], [0.2e-15, -0.2e-15, -0.6e-15])
    assert offset == pytest.approx(5e-12)
    assert gain == pytest.approx(0.04e-15 / 1e-12)


@pytest.mark.parametrize("errors,charges", [
    ([-20e-12, 0.0], [0.1e-15, 0.3e-15]),                # no crossing
    ([-20e-12, 0.0], [0.3e-15, -0.1e-15]),               # falling: a swapped sign
    ([-20e-12, 0.0], [-0.1e-15, math.nan]),
    ([0.0], [0.1e-15]),
    ([0.0, 0.0], [-0.1e-15, 0.1e-15]),
    ([-20e-12, 0.0], [-0.1e-15]),
])
def test_static_offset_rejects_bad_points(errors, charges):
    with pytest.raises(measure.MeasurementError):
        measure.static_offset(errors, charges)


# MODEL AGAINST TRANSISTORS

@pytest.mark.parametrize("order", [0, 1])
def test_step_error_is_the_largest_difference_in_either_order(order):
    first = np.array([100e-12, 40e-12, -20e-12, -8e-12])
    second = np.array([100e-12, 52e-12, -25e-12, -8e-12])
    pair = (first, second) if order == 0 else (second, first)
    assert measure.step_error_pct(*pair, 100e-12) == pytest.approx(12.0)


def test_step_error_scales_by_the_initial_error():
    first = np.array([50e-12, 10e-12])
    second = np.array([50e-12, 20e-12])
    assert measure.step_error_pct(first, second, 50e-12) == pytest.approx(20.0)
    assert measure.step_error_pct(first, second, -50e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("first,second,initial", [
    ([1e-12, 2e-12], [1e-12], 100e-12),
    ([], [], 100e-12),
    ([1e-12, math.nan], [1e-12, 2e-12], 100e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
])
def test_step_error_rejects_bad_trajectories(first, second, initial):
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct(first, second, initial)


# MISSING OR GARBLED INPUT

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
    table = measure.read_table(path)
    assert table["v(a)"] == pytest.approx([0.1, 0.2])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " v(a) time\n 0 1\n", " time v(a)\n 0 0.1\n 1e-12\n",
                                  " time v(a)\n 0 nan\n", " time v(a)\n 0 x\n", " time v(a)\n 1 0\n 0 0\n"])
def test_read_table_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt")


def test_column_missing():
    with pytest.raises(measure.MeasurementError):
        measure.column({"time": np.zeros(2)}, "v(fb)")
