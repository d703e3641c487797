import pytest

from checks import BenchError, Outputs, cut_rule_violations, expected_count, load_bands, lock_rule_mismatches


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


# WATCHDOG CUT
# The reference stops after its edge at 8000 ps. FB keeps rising every 4100 ps, the alarm rises
# on the FB edge at 20500 ps, so the third FB edge after it, at 32800 ps, is the cut.

REF_EDGES = [0, 4000, 8000]
FB_EDGES = [4100 * k for k in range(1, 12)]
ALARM = [(0, 0), (20500, 1)]
LOCKED = Outputs(20, 24, 12, 0, 1, 1, 0, 0, 1, 1, 0)
ALARMED = LOCKED._replace(clk_en=0, lock=0, lol=1)
CUT = ALARMED._replace(pfd_en=0)


def cut_at(time, alarm=ALARM):
    changes = [(0, LOCKED), (20500, ALARMED)] + ([(time, CUT)] if time is not None else [])
    return cut_rule_violations(changes, REF_EDGES, FB_EDGES, alarm)


def test_cut_on_the_third_fb_edge_after_the_alarm():
    assert cut_at(32800) == []


def test_cut_one_fb_edge_early_or_late_is_caught():
    early, late = cut_at(28700), cut_at(36900)
    assert early == ["28.700 ns: pfd_en moved between reference edges"]
    assert late == ["36.900 ns: pfd_en moved between reference edges",
                    "32.800 ns: PFD_EN still high 3 FB edges after the alarm"]


def test_missing_cut_is_caught_and_a_cleared_alarm_needs_none():
    assert cut_at(None) == ["32.800 ns: PFD_EN still high 3 FB edges after the alarm"]
    # the arm dropped on the second FB edge after the alarm, which clears it before the cut
    assert cut_at(None, ALARM + [(28700, 0)]) == []
    assert cut_at(None, ALARM + [(32800, 0)]) == []


def test_cut_needs_an_alarm_and_only_pfd_en_may_fall():
    assert cut_at(32800, [(0, 0)]) == ["32.800 ns: pfd_en moved between reference edges"]
    changes = [(0, LOCKED), (20500, ALARMED), (32800, CUT._replace(band=16))]
    assert cut_rule_violations(changes, REF_EDGES, FB_EDGES, ALARM) == [
        "32.800 ns: band, pfd_en moved between reference edges"]


def test_moves_on_a_reference_edge_are_left_to_the_guard_rule():
    changes = [(0, LOCKED), (4000, LOCKED._replace(clk_en=0, lock=0)), (8000, CUT._replace(lol=0))]
    assert cut_rule_violations(changes, REF_EDGES, FB_EDGES, [(0, 0)]) == []


def test_pfd_en_back_high_in_a_reset_between_reference_edges_is_caught():
    changes = [(0, LOCKED), (20500, ALARMED), (32800, CUT), (40000, CUT._replace(pfd_en=1, lol=0))]
    assert cut_rule_violations(changes, REF_EDGES, FB_EDGES, ALARM + [(40000, 0)]) == [
        "40.000 ns: pfd_en moved between reference edges"]


def test_cut_rule_refuses_garbled_input():
    good = [(0, LOCKED), (20500, ALARMED), (32800, CUT)]
    with pytest.raises(BenchError):
        cut_rule_violations([], REF_EDGES, FB_EDGES, ALARM)
    with pytest.raises(BenchError):
        cut_rule_violations([(0, LOCKED), (20500, None)], REF_EDGES, FB_EDGES, ALARM)
    with pytest.raises(BenchError):
        cut_rule_violations(good[::-1], REF_EDGES, FB_EDGES, ALARM)
    with pytest.raises(BenchError):
        cut_rule_violations(good, REF_EDGES, FB_EDGES[::-1], ALARM)
    with pytest.raises(BenchError):
        cut_rule_violations(good, REF_EDGES, FB_EDGES, [(0, 0), (20500, 2)])
    with pytest.raises(BenchError):
        cut_rule_violations(good, REF_EDGES, FB_EDGES, [(0, 0), (20500, 0)])
