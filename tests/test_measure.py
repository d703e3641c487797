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
    status = measure.lock_status(ref, fb, out, np.ones(40), 3e9)
    assert status["locked"]
    assert status["offset_spread_ps"] == pytest.approx(0.0, abs=1e-6)
    assert status["offset_mean_ps"] == pytest.approx(20.0)
    assert abs(status["frequency_error_ppm"]) < 1


@pytest.mark.parametrize("wander", [[0.0, 16e-12], [16e-12, 0.0]])
def test_lock_status_finds_the_worst_offset_in_either_order(wander):
    ref = np.arange(40) * 4e-9
    fb = ref.copy()
    fb[-10] += wander[0]
    fb[-5] += wander[1]
    out = np.arange(40 * 12) * 4e-9 / 12
    status = measure.lock_status(ref, fb, out, np.ones(40), 3e9)
    assert not status["locked"]
    assert status["offset_spread_ps"] == pytest.approx(16.0)


def test_lock_status_rejects_wrong_frequency_and_low_ldw():
    ref = np.arange(40) * 4e-9
    out_fast = np.arange(40 * 12) * 4e-9 / 12 / 1.001
    assert not measure.lock_status(ref, ref, out_fast, np.ones(40), 3e9)["locked"]
    out = np.arange(40 * 12) * 4e-9 / 12
    ldw = np.ones(40)
    ldw[-3] = 0
    status = measure.lock_status(ref, ref, out, ldw, 3e9)
    assert not status["locked"] and not status["ldw_high"]


def test_lock_status_needs_enough_cycles():
    ref = np.arange(10) * 4e-9
    with pytest.raises(measure.MeasurementError):
        measure.lock_status(ref, ref, ref, np.ones(10), 3e9)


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
