import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import mismatch  # noqa: E402
from dalrail import model  # noqa: E402
from dalrail.measure import MeasurementError  # noqa: E402
from dalrail.model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "mismatch_cells.sp").read_text()


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def without_draw(line):
    return " ".join(field for field in line.split() if not field.startswith("delvtrand="))


# DRAW SCALING

def test_spice_numbers():
    assert mismatch.spice_number("20n") == near(20e-9)
    assert mismatch.spice_number("1meg") == near(1e6)
    assert mismatch.spice_number("4") == 4
    assert mismatch.spice_number("0.5u") == near(0.5e-6)
    with pytest.raises(mismatch.BenchError):
        mismatch.spice_number("{spine_fins}")


def test_sigma_of_the_minimum_device_is_sigma_vt():
    assert mismatch.device_sigma(0.010, 1, 1, 20e-9) == near(0.010)


def test_sigma_falls_with_the_square_root_of_fins():
    assert mismatch.device_sigma(0.010, 4, 1, 20e-9) == near(0.005)
    assert mismatch.device_sigma(0.010, 2, 2, 20e-9) == near(0.005)


def test_sigma_falls_with_the_square_root_of_length():
    assert mismatch.device_sigma(0.010, 1, 1, 40e-9) == near(0.010 / math.sqrt(2))
    assert mismatch.device_sigma(0.010, 4, 1, 40e-9) == near(0.010 / math.sqrt(8))


def test_sigma_needs_a_real_device():
    with pytest.raises(mismatch.BenchError):
        mismatch.device_sigma(0.010, 0, 1, 20e-9)


def spread_of(fins, count=4000):
    lines = [f"Nm{i} d g s b nmos_lvt l=20n nfin={fins}" for i in range(count)]
    _, draws = mismatch.seeded_netlist("\n".join(lines), 1, 0.010)
    return float(np.std(draws))


def test_drawn_spread_follows_the_fins():
    assert spread_of(1) == pytest.approx(0.010, rel=0.05)
    assert spread_of(4) == pytest.approx(0.005, rel=0.05)


# NETLIST REWRITE

def test_every_device_gets_one_draw_and_nothing_else_changes():
    text, draws = mismatch.seeded_netlist(CELLS, 3, 0.010)
    before, after = CELLS.splitlines(), text.splitlines()
    assert len(before) == len(after)
    devices = 0
    for old, new in zip(before, after):
        if old.lstrip()[:1] in ("N", "n"):
            devices += 1
            assert new.count("delvtrand=") == 1
            assert without_draw(new) == " ".join(old.split())
        else:
            assert new == old
    assert devices == draws.size == 4


def test_a_comment_stays_after_the_draw():
    text, _ = mismatch.seeded_netlist(CELLS, 3, 0.010)
    line = next(line for line in text.splitlines() if line.startswith("Nmp "))
    assert line.index("delvtrand=") < line.index("; minimum device")


def test_draws_follow_the_size_of_each_device():
    _, draws = mismatch.seeded_netlist(CELLS, 5, 0.010)
    normal = np.random.Generator(np.random.PCG64(5)).standard_normal(4)
    sigmas = np.array([0.010, 0.005, 0.010 / math.sqrt(2), 0.010 / math.sqrt(16)])
    assert draws == pytest.approx(normal * sigmas, rel=1e-12)


def test_seeds_are_fixed_and_differ():
    first, _ = mismatch.seeded_netlist(CELLS, 1, 0.010)
    again, _ = mismatch.seeded_netlist(CELLS, 1, 0.010)
    other, _ = mismatch.seeded_netlist(CELLS, 2, 0.010)
    assert first == again
    assert first != other


def test_a_netlist_without_devices_fails():
    passives = "\n".join(line for line in CELLS.splitlines() if line.lstrip()[:1] not in ("N", "n"))
    with pytest.raises(mismatch.BenchError, match="no device"):
        mismatch.seeded_netlist(passives, 1, 0.010)


@pytest.mark.parametrize("line", [
    "Nm1 d g s b nmos_lvt l=20n",
    "Nm1 d g s b nmos_lvt nfin=2",
    "Nm1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01",
    "Nm1 d g s b nmos_lvt l=20n nfin=2 m=2",
    "Nm1 d g s b",
    "Nm1 d g s b nmos_lvt l=20n nfin=two",
    "Nm1 d g s b nmos_lvt l=20n\n+ nfin=2",
])
def test_a_garbled_device_line_fails(line):
    with pytest.raises(mismatch.BenchError):
        mismatch.seeded_netlist(line, 1, 0.010)


# BAND RUN DECK

def test_circuit_part_keeps_the_vco_circuit_alone():
    body = mismatch.circuit_part(mismatch.VCO_DECK.read_text())
    text = "\n".join(body)
    assert "Xring vdd_vco 0 vctrl" in text
    assert ".control" not in text and "tran" not in text.lower().split()
    assert not body[0].startswith("vco bench")


@pytest.mark.parametrize("change", ["no source", "two sources", "two controls"])
def test_circuit_part_of_a_changed_deck_fails(change):
    deck = mismatch.VCO_DECK.read_text()
    if change == "no source":
        deck = deck.replace("Vb3 b3_src", "Vbx b3_src")
    elif change == "two sources":
        deck = deck.replace("Vctl vctl_set 0 0.3", "Vctl vctl_set 0 0.3\nVctl vctl_set 0 0.3")
    else:
        deck = deck.replace(".endc", ".endc\n.control\n.endc", 1)
    with pytest.raises(mismatch.BenchError):
        mismatch.circuit_part(deck)


def source_line(deck, name):
    return next(line for line in deck.splitlines() if line.split()[:1] == [name])


def test_band_run_deck_holds_vctrl_and_steps_the_band_lines():
    body = mismatch.circuit_part(mismatch.VCO_DECK.read_text())
    plan = mismatch.segment_plan([(5, 0.45), (6, 0.45)], [2e9, 2e9])
    deck, stop = mismatch.band_run_deck(body, "header.spice", "cells.spice", "band run", plan, 1.3e-12, "high.txt")
    lines = deck.splitlines()
    assert lines[:3] == ["band run", ".include header.spice", ".include cells.spice"]
    assert source_line(deck, "Vctl") == "Vctl vctl_set 0 0.45"
    edge = plan[1][1]
    # band 0 at the operating point, then band 5 drives B0 and B2 (sources high), band 6 B1 and B2
    start = "0 0 5e-11"
    assert f"pwl({start} {{vsup}} {edge:.12g} {{vsup}} {edge + 50e-12:.12g} 0 {stop:.12g} 0)" in source_line(deck, "Vb0")
    assert f"pwl({start} 0 {edge:.12g} 0 {edge + 50e-12:.12g} {{vsup}} {stop:.12g} {{vsup}})" in source_line(deck, "Vb1")
    assert f"pwl({start} {{vsup}} {edge:.12g} {{vsup}} {edge + 50e-12:.12g} {{vsup}} {stop:.12g} {{vsup}})" in source_line(deck, "Vb2")
    assert f"pwl({start} 0 {edge:.12g} 0 {edge + 50e-12:.12g} 0 {stop:.12g} 0)" in source_line(deck, "Vb4")
    assert f"tran 1p {stop:.12g} 0 1.3e-12" in lines
    assert "wrdata high.txt v(vdd_vco) v(xring.r1) v(xring.r2) v(xring.r3) v(xring.r4) v(xring.r5)" in lines
    assert ".save v(xring.r1) v(xring.r2) v(xring.r3) v(xring.r4) v(xring.r5)" in lines
    assert [line.strip() for line in lines].count(".control") == 1
    assert lines[-1] == ".end"


def test_a_run_from_band_0_adds_no_edge_at_its_start():
    body = mismatch.circuit_part(mismatch.VCO_DECK.read_text())
    plan = mismatch.segment_plan([(0, 0.15), (1, 0.15)], [1e9, 1e9])
    deck, stop = mismatch.band_run_deck(body, "header.spice", "cells.spice", "band run", plan, 1e-12, "start.txt")
    edge = plan[1][1]
    assert f"pwl(0 0 {edge:.12g} 0 {edge + 50e-12:.12g} {{vsup}} {stop:.12g} {{vsup}})" in source_line(deck, "Vb0")
    assert f"pwl(0 0 {edge:.12g} 0 {edge + 50e-12:.12g} 0 {stop:.12g} 0)" in source_line(deck, "Vb1")


def test_segment_plan_waits_for_the_start_and_each_band_edge():
    plan = mismatch.segment_plan([(1, 0.15), (2, 0.15), (9, 0.15)], [1e9, 2e9, 4e9], jumps=[2])
    (first, edge0, begin0, end0), (second, edge1, begin1, end1), (third, edge2, begin2, end2) = plan
    assert (first, second, third) == ((1, 0.15), (2, 0.15), (9, 0.15))
    assert (edge0, begin0, end0) == (0.0, near(0.9e-9), near(0.9e-9 + 1.2e-9))
    assert (edge1, begin1, end1) == (near(end0), near(end0 + 0.3e-9), near(end0 + 0.3e-9 + 0.6e-9))
    assert (edge2, begin2, end2) == (near(end1), near(end1 + 0.95e-9), near(end1 + 0.95e-9 + 0.3e-9))


@pytest.mark.parametrize("points, estimates", [
    ([(1, 0.15)], [1e9, 1e9]),
    ([(1, 0.15), (2, 0.45)], [1e9, 1e9]),
    ([(1, 0.15)], [math.nan]),
    ([(1, 0.15)], [0.0]),
    ([(32, 0.15)], [1e9]),
    ([], []),
])
def test_a_garbled_plan_fails(points, estimates):
    with pytest.raises(mismatch.BenchError):
        mismatch.segment_plan(points, estimates)


# PERIODS

def ring_wave(frequency, duty=0.5, phase=0.0, stop=10e-9, step=1e-12):
    """A ring output with 20 ps edges between 0 and 0.55 V, high for duty of each period."""
    time = np.arange(0.0, stop, step)
    position = (time * frequency + phase) % 1.0
    period = 1 / frequency
    rise = 20e-12 / period
    wave = np.where(position < rise, position / rise,
                    np.where(position < duty, 1.0, np.where(position < duty + rise, 1 - (position - duty) / rise, 0.0)))
    return time, 0.55 * wave


def stage_waves(frequency, stop=10e-9):
    """Five ring stages, each the last one inverted and a tenth of a period later."""
    return [ring_wave(frequency, phase=(0.6 * stage) % 1.0, stop=stop)[1] for stage in range(5)]


@pytest.mark.parametrize("duty, phase", [(0.5, 0.0), (0.5, 0.3), (0.3, 0.1), (0.7, 0.6)])
def test_node_period_known_answer_from_either_edge(duty, phase):
    time, wave = ring_wave(1.25e9, duty, phase)
    first, period = mismatch.node_period(time, wave, 0.275, 2.0e-9, 4.0e-9)
    assert period == near(0.8e-9, rel=1e-3)
    assert 2.0e-9 <= first <= 2.0e-9 + 0.8e-9 * max(duty, 1 - duty)


def test_node_period_without_a_whole_period_is_none():
    time, wave = ring_wave(1.25e9)
    assert mismatch.node_period(time, wave, 0.275, 2.0e-9, 2.7e-9) is None
    assert mismatch.node_period(time, np.zeros_like(wave), 0.275, 2.0e-9, 4.0e-9) is None


@pytest.mark.parametrize("begin", [2.0e-9, 2.13e-9, 2.37e-9])
def test_segment_period_of_the_stages_needs_little_more_than_a_period(begin):
    time = ring_wave(1.25e9)[0]
    assert mismatch.segment_period(time, stage_waves(1.25e9), 0.275, begin, begin + 1.15 * 0.8e-9) == near(0.8e-9, rel=1e-3)


@pytest.mark.parametrize("order", [(1.0e9, 0.5e9), (0.5e9, 1.0e9)])
def test_segment_period_takes_the_stage_that_crosses_first(order):
    # the first wave crosses at 2.1 ns and the second at 2.3 ns, whichever frequency each has
    time = np.arange(0.0, 8e-9, 1e-12)
    waves = [ring_wave(frequency, phase=(-start * frequency) % 1.0, stop=8e-9)[1]
             for frequency, start in zip(order, (2.1e-9, 2.3e-9))]
    assert mismatch.segment_period(time, waves, 0.275, 2.05e-9, 6e-9) == near(1 / order[0], rel=1e-3)
    assert mismatch.segment_period(time, waves[::-1], 0.275, 2.05e-9, 6e-9) == near(1 / order[0], rel=1e-3)


def test_segment_period_of_a_changed_frequency_reads_the_new_one():
    time = ring_wave(1.0e9)[0]
    waves = [np.where(time < 3e-9, slow, fast) for slow, fast in zip(stage_waves(1.0e9), stage_waves(2.0e9))]
    assert mismatch.segment_period(time, waves, 0.275, 1.2e-9, 2.9e-9) == near(1.0e-9, rel=1e-3)
    assert mismatch.segment_period(time, waves, 0.275, 3.1e-9, 4.9e-9) == near(0.5e-9, rel=1e-3)


def test_a_window_without_a_whole_period_fails():
    time = ring_wave(1.25e9)[0]
    with pytest.raises(mismatch.BenchError):
        mismatch.segment_period(time, stage_waves(1.25e9), 0.275, 2.0e-9, 2.7e-9)
    with pytest.raises(mismatch.BenchError):
        mismatch.segment_period(time, [np.zeros_like(time)] * 5, 0.275, 2.0e-9, 4.0e-9)


def test_run_frequencies_at_half_the_starting_supply():
    time = ring_wave(1.25e9)[0]
    table = {"time": time, "v(vdd_vco)": np.full_like(time, 0.55)}
    table.update(zip(mismatch.STAGES, stage_waves(1.25e9)))
    plan = [((3, 0.15), 0.0, 1.0e-9, 2.2e-9), ((4, 0.15), 3.0e-9, 4.0e-9, 5.2e-9)]
    result = mismatch.run_frequencies(table, plan)
    assert result == {(3, 0.15): near(1.25e9, rel=1e-3), (4, 0.15): near(1.25e9, rel=1e-3)}
    # half of a 1.4 V start puts the level above every stage's swing
    with pytest.raises(mismatch.BenchError, match="band 3"):
        mismatch.run_frequencies(dict(table, **{"v(vdd_vco)": np.full_like(time, 1.4)}), plan)
    with pytest.raises(MeasurementError):
        mismatch.run_frequencies({name: table[name] for name in table if name != "v(xring.r3)"}, plan)
    with pytest.raises(mismatch.BenchError, match="band 4"):
        mismatch.run_frequencies(table, plan[:1] + [((4, 0.15), 3.0e-9, 9.5e-9, 9.9e-9)])


def test_a_run_waits_for_the_ring_wherever_the_code_jumps(monkeypatch):
    runs = mismatch.Seed({"header": "header.spice"}, Path("."), 1, [], "cells.spice")
    runs.f_zero, runs.ceiling = 1e9, 1.3e-12
    calls = []
    monkeypatch.setattr(runs, "run", lambda name, points, estimates, ceiling, jumps=(): calls.append((points, jumps)))
    runs.measure("low", 0.15, [20, 21, 22, 4, 3, 2, 1])
    points, jumps = calls[0]
    assert [band for band, _ in points] == [20, 21, 22, 4, 3, 2, 1]
    assert jumps == [3]
    with pytest.raises(mismatch.BenchError):
        runs.measure("low", 0.15, [3, 4, 3])


# STEP CEILING AND ESTIMATES

def test_ceiling_is_a_four_hundredth_of_band_0_in_notches_at_most_one_and_a_half_ps():
    assert mismatch.ceiling_from_period(2.0e9) == near(1.25e-12)
    assert mismatch.ceiling_from_period(1.9e9) == near(1.30e-12)
    assert mismatch.ceiling_from_period(1.09e9) == near(1.5e-12)


def test_ceiling_without_a_frequency_fails():
    for frequency in (0.0, -1e9, float("nan")):
        with pytest.raises(mismatch.BenchError):
            mismatch.ceiling_from_period(frequency)


def test_estimate_scales_band_0_by_the_code_and_the_high_end():
    assert mismatch.estimate(1e9, 0, 0.15) == near(1e9)
    assert mismatch.estimate(1e9, 10, 0.15) == near(2 ** 0.85 * 1e9)
    assert mismatch.estimate(1e9, 10, 0.45) == near(1.13 * 2 ** 0.85 * 1e9)


# OVERLAP

def linear_bands():
    """Band b runs from (1.0 + 0.1 b) GHz at 0.15 V to 1.5 times that at 0.45 V."""
    lows = {band: 1.0e9 + 0.1e9 * band for band in range(32)}
    return lows, {band: 1.5 * low for band, low in lows.items()}


def test_least_overlap_known_answer():
    lows, highs = linear_bands()
    # bands 0 and 1: (1.5 - 1.1) / (1.5 - 1.0) = 80%, rising to 1 - 0.1 / 0.65 at bands 3 and 4
    assert mismatch.least_overlap(lows, highs) == (near(80.0), 0)


@pytest.mark.parametrize("pair", [0, 2, 3])
def test_least_overlap_picks_the_worst_pair_wherever_it_is(pair):
    lows, highs = linear_bands()
    highs = {band: high + (0.0 if band == pair else 0.2e9) for band, high in highs.items()}
    expected = 100 * (highs[pair] - lows[pair + 1]) / (highs[pair] - lows[pair])
    assert mismatch.least_overlap(lows, highs) == (near(expected), pair)


@pytest.mark.parametrize("change", ["no upper band", "no high end", "nan", "falling band"])
def test_least_overlap_of_garbled_bands_fails(change):
    lows, highs = linear_bands()
    if change == "no upper band":
        del lows[4]
    elif change == "no high end":
        del highs[2]
    elif change == "nan":
        lows[1] = math.nan
    else:
        highs[1] = 0.9 * lows[1]
    with pytest.raises(mismatch.BenchError):
        mismatch.least_overlap(lows, highs)


# LOCK POINT

def test_lock_point_on_straight_bands():
    lows, highs = linear_bands()
    band, vctrl, kvco, trim = mismatch.lock_point(lows, highs)
    # at 0.30 V band b gives 1.25 (1.0 + 0.1 b) GHz: band 14 gives 3.00 GHz
    assert band == 14
    assert vctrl == near(0.30)
    assert kvco == near(0.5 * 2.4e9 / 0.30)
    counts = [round(2.4e9 * (1 + 0.5 * (v - 0.15) / 0.30) * 1024 / 250e6) for v in (0.20, 0.40)]
    assert trim == model.trim_rule(12, *counts) == 9


def test_lock_point_needs_only_the_bands_around_the_target():
    lows, highs = linear_bands()
    few = [0, 1, 2, 3, 4, 13, 14, 15]
    assert mismatch.lock_point({b: lows[b] for b in few}, {b: highs[b] for b in few}) == mismatch.lock_point(lows, highs)


@pytest.mark.parametrize("shift, expected", [(0.01e9, 14), (-0.01e9, 14), (-0.08e9, 15), (0.08e9, 13)])
def test_lock_band_keeps_the_nearer_of_the_two_bands(shift, expected):
    # middles 1.25 (1.0 + 0.1 b) GHz + shift: band 14 sits at 3.0 GHz + shift, band 15 0.125 GHz above it
    lows, highs = linear_bands()
    lows = {band: low + shift for band, low in lows.items()}
    highs = {band: high + shift for band, high in highs.items()}
    assert mismatch.lock_band(lows, highs) == expected


@pytest.mark.parametrize("bands, missing", [([12, 13], 14), ([16, 17], 15), ([10, 14], 15)])
def test_lock_band_asks_for_a_missing_band(bands, missing):
    lows, highs = linear_bands()
    with pytest.raises(mismatch.MissingBand) as raised:
        mismatch.lock_band({b: lows[b] for b in bands}, {b: highs[b] for b in bands})
    assert raised.value.band == missing


def test_lock_point_beyond_every_band_fails():
    lows, highs = linear_bands()
    with pytest.raises(mismatch.BenchError):
        mismatch.lock_point({b: low / 3 for b, low in lows.items()}, {b: high / 3 for b, high in highs.items()})
    with pytest.raises(mismatch.BenchError):
        mismatch.lock_point({b: low * 3 for b, low in lows.items()}, {b: high * 3 for b, high in highs.items()})


def test_lock_band_of_bands_that_do_not_rise_fails():
    lows, highs = linear_bands()
    lows[14], lows[15] = lows[15], lows[14]
    with pytest.raises(mismatch.BenchError, match="rise"):
        mismatch.lock_band(lows, highs)


def test_bands_around_the_target():
    lows, highs = linear_bands()
    def middle(band):
        return (lows[band] + highs[band]) / 2
    assert mismatch.around_target(middle, range(5, 32), 3, 1) == [11, 12, 13, 14, 15]
    assert mismatch.around_target(middle, [12, 13, 14, 15, 16], 1, 1) == [13, 14, 15]
    assert mismatch.around_target(lambda band: 9e9, range(5, 32), 1, 1) == [5, 6]


# SPUR FROM A STATIC OFFSET

def flat_filter(ohm=1e3):
    """R alone at 250 MHz: C1 of 1 F adds 0.6 nohm and there is no C2."""
    return model.Filter(ohm, 1.0, 0.0)


def test_spur_known_answer():
    # Q = 50 uA x 10 ps = 0.5 fC, ripple 2 Q f_ref R = 0.25 mV, beta = 1 GHz/V x 0.25 mV / 250 MHz = 1e-3
    spur = model.offset_spur_dbc(50e-6, 25e-6, 10e-12, 1e9, flat_filter())
    assert spur == near(20 * math.log10(5e-4))


def test_spur_on_the_loop_filter():
    # |Z| = |1 / (j w C2 + 1 / (R + 1 / (j w C1)))| = 632.746 ohm at 250 MHz for 6 k, 22 p and 1 p
    spur = model.offset_spur_dbc(46e-6, 45e-6, -8e-12, 1.7e9, model.Filter())
    beta = 1.7e9 * 2 * 45e-6 * 8e-12 * 250e6 * 632.7462 / 250e6
    assert spur == near(20 * math.log10(beta / 2), rel=1e-6)


def test_spur_takes_the_leading_side_current():
    up_leads = model.offset_spur_dbc(50e-6, 25e-6, 10e-12, 1e9, flat_filter())
    down_leads = model.offset_spur_dbc(50e-6, 25e-6, -10e-12, 1e9, flat_filter())
    assert up_leads - down_leads == near(20 * math.log10(2))
    swapped = model.offset_spur_dbc(25e-6, 50e-6, -10e-12, 1e9, flat_filter())
    assert swapped == near(up_leads)


def test_spur_doubles_with_the_offset_and_the_gain():
    first = model.offset_spur_dbc(50e-6, 50e-6, 10e-12, 1e9, flat_filter())
    assert model.offset_spur_dbc(50e-6, 50e-6, 20e-12, 1e9, flat_filter()) - first == near(20 * math.log10(2))
    assert model.offset_spur_dbc(50e-6, 50e-6, 10e-12, 2e9, flat_filter()) - first == near(20 * math.log10(2))
    assert model.offset_spur_dbc(50e-6, 50e-6, 10e-12, 1e9, flat_filter(2e3)) - first == near(20 * math.log10(2))


def test_no_offset_gives_no_spur():
    assert model.offset_spur_dbc(50e-6, 50e-6, 0.0, 1e9, flat_filter()) == -math.inf


@pytest.mark.parametrize("i_up, i_dn, offset, kvco", [
    (-50e-6, 50e-6, 10e-12, 1e9),
    (50e-6, 0.0, -10e-12, 1e9),
    (50e-6, 50e-6, math.nan, 1e9),
    (50e-6, 50e-6, 2.5e-9, 1e9),
    (50e-6, 50e-6, 10e-12, 0.0),
])
def test_spur_refuses_garbled_inputs(i_up, i_dn, offset, kvco):
    with pytest.raises(ModelError):
        model.offset_spur_dbc(i_up, i_dn, offset, kvco, flat_filter())
