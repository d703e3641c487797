import pytest

from checks import BenchError, Outputs, expected_count, load_bands, lock_rule_mismatches


def waveform(ticks, pfd_from, lock_from, lock_until=None, pfd_until=None):
    outputs = []
    for tick in range(ticks):
        pfd = pfd_from <= tick and (pfd_until is None or tick < pfd_until)
        lock = lock_from is not None and lock_from <= tick and (lock_until is None or tick < lock_until)
        outputs.append(Outputs(20, 24, 12, 0, 1, int(pfd), int(not pfd), 0, int(lock), int(lock), 0))
    return outputs


# LOCK RULE
# PFD_EN rises at tick 10, which clears the run; LDW driven at tick j is counted at tick j + 4,
# so 64 highs from tick 7 complete at tick 74 and LOCK follows at tick 75.

def test_lock_rises_after_64_ldw_cycles():
    ldw = [True] * 120
    assert lock_rule_mismatches(ldw, waveform(120, 10, 75)) == []
    assert lock_rule_mismatches(ldw, waveform(120, 10, 74))
    assert lock_rule_mismatches(ldw, waveform(120, 10, 76))


def test_one_low_restarts_the_count():
    ldw = [True] * 160
    ldw[40] = False
    assert lock_rule_mismatches(ldw, waveform(160, 10, 109)) == []
    assert lock_rule_mismatches(ldw, waveform(160, 10, 75))


def test_four_lows_in_sixteen_lose_lock():
    ldw = [True] * 260
    for tick in (200, 205, 210, 214):
        ldw[tick] = False
    # the fourth low, driven at tick 214, is counted at tick 218 and LOCK falls at 219
    assert lock_rule_mismatches(ldw, waveform(260, 10, 75, 219, 221)) == []
    assert lock_rule_mismatches(ldw, waveform(260, 10, 75, 218, 221))
    assert lock_rule_mismatches(ldw, waveform(260, 10, 75))
    ldw[200] = True
    assert lock_rule_mismatches(ldw, waveform(260, 10, 75)) == []


def test_lock_rule_refuses_unknown_or_short_input():
    with pytest.raises(BenchError):
        lock_rule_mismatches([True] * 10, waveform(11, 2, None))
    outputs = waveform(10, 2, None)
    outputs[5] = None
    with pytest.raises(BenchError):
        lock_rule_mismatches([True] * 10, outputs)


# OUTPUT VECTOR AND COUNTS

def test_outputs_decode_every_field():
    value = (21 << 18) | (23 << 13) | (9 << 9) | (1 << 8) | (0 << 7) | (1 << 6) | (0 << 5) | (2 << 3) | 0b101
    assert Outputs.decode(value) == Outputs(21, 23, 9, 1, 0, 1, 0, 2, 1, 0, 1)


def test_expected_count_scales_with_frequency_and_n():
    bands = load_bands()
    one = expected_count(bands, 20, 0.30, 12, 1024)
    assert expected_count(bands, 20, 0.30, 6, 1024) == pytest.approx(2 * one)
    assert one == pytest.approx(bands.frequency_at(20, 0.30) / 3e9 * 1024)
