import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from dalrail import measure, model, ngspice  # noqa: E402


def run_behavioural(folder, *options):
    result = subprocess.run([sys.executable, str(ROOT / "bench/loop.py"), "--behavioural", "--folder", str(folder),
                             *options], capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


# BEHAVIOURAL LOOP

def test_behavioural_loop_settles_in_the_predicted_run(tmp_path):
    figures = run_behavioural(tmp_path)
    assert figures["locked"] == 1 and figures["settled"] == 1
    assert abs(figures["trend_ps_per_cycle"]) <= 0.1
    assert abs(figures["static_offset_measured_ps"] - figures["static_offset_predicted_ps"]) <= 5
    assert figures["spur_dbc"] < -50
    assert abs(figures["frequency_error_ppm"]) < 500
    assert figures["step_error_pct"] < 20
    table = (tmp_path / "trajectory.txt").read_text().splitlines()
    assert table[0].split() == ["cycle", "time_ns", "transistor_ps", "model_ps"]
    first = [float(value) for value in table[1].split()]
    assert first[2] == pytest.approx(100, abs=2) and first[3] == pytest.approx(first[2])


def test_behavioural_loop_on_its_tail_is_not_locked(tmp_path):
    # at 400 ns the last 16 offsets lie within 15 ps, but they still move about 1 ps a cycle
    figures = run_behavioural(tmp_path, "--stop", "400e-9")
    assert figures["offset_spread_ps"] < 15
    assert figures["trend_ps_per_cycle"] > 0.1
    assert figures["settled"] == 0 and figures["locked"] == 0
    assert "spur_dbc" not in figures


# BENCH ARITHMETIC

def test_trim_follows_the_gain():
    assert loop.trim_for(0.6) == 21
    assert loop.trim_for(1.2) == 10
    assert loop.trim_for(0.3) == 31
    assert loop.trim_for(10.0) == 1


def test_bits_are_lsb_first():
    assert loop.bits(12, 4) == [0, 0, 1, 1]
    assert loop.bits(21, 5) == [1, 0, 1, 0, 1]


def test_lock_voltage_inside_and_beyond_the_points():
    points = (0.20, 0.30, 0.40)
    assert loop.lock_voltage(points, (2.6e9, 2.8e9, 3.2e9)) == pytest.approx(0.35)
    assert loop.lock_voltage(points, (2.9e9, 3.1e9, 3.3e9)) == pytest.approx(0.25)
    assert loop.lock_voltage(points, (3.1e9, 3.2e9, 3.3e9)) == pytest.approx(0.10)
    with pytest.raises(SystemExit):
        loop.lock_voltage(points, (3.2e9, 3.1e9, 3.0e9))


@pytest.mark.parametrize("top,name", [(0.60, "VDD_CP"), (0.70, "VDD"), (0.0, "VDD_CP")])
def test_ldw_threshold_follows_its_own_supply(top, name):
    time = np.linspace(0, 1e-9, 11)
    ldw = np.where(time > 0.5e-9, top, 0.0)
    supplies = {"VDD": np.full_like(time, 0.70), "VDD_CP": np.full_like(time, 0.60)}
    chosen, rail = loop.ldw_supply(ldw, supplies)
    assert chosen == name
    assert rail[0] == pytest.approx(0.70 if name == "VDD" else 0.60)


def test_cycle_charge_from_a_known_current():
    corner = {"vdd": 0.7}
    time = np.linspace(0, 8.8e-9, 8801)
    table = {"time": time,
             "v(refb)": np.where((time % 4e-9) >= 1e-9, 0.7, 0.0) * (time < 8e-9),
             "v(fb)": np.where(((time - 10e-12) % 4e-9) >= 1e-9, 0.7, 0.0) * (time < 8e-9),
             "i(vhold)": np.where((time > 5e-9) & (time < 6e-9), 0.4e-6, 0.0)}
    error, charge = loop.cycle_charge(corner, table)
    assert error == pytest.approx(10e-12, abs=1e-12)
    assert charge == pytest.approx(0.4e-15, rel=0.01)
    table["i(vhold)"] = -table["i(vhold)"]
    assert loop.cycle_charge(corner, table)[1] == pytest.approx(-0.4e-15, rel=0.01)
    table["v(fb)"] = np.zeros_like(time)
    with pytest.raises(SystemExit):
        loop.cycle_charge(corner, table)


def test_lock_stop_falls_while_ref_is_low():
    stop = loop.lock_stop(10e-9, 100.2)
    assert stop == pytest.approx(10e-9 + 101.75 * 4e-9)
    assert ((stop - 10e-9) % 4e-9) / 4e-9 == pytest.approx(0.75)


def test_first_stop_at_the_model_count_and_its_limit():
    assert loop.first_stop(12e-9, 100) == pytest.approx(12e-9 + 100.75 * 4e-9)
    assert loop.first_stop(12e-9, 1000) == loop.first_stop(12e-9, None)
    assert loop.first_stop(12e-9, None) <= loop.STOP_LIMIT < loop.first_stop(12e-9, None) + 4e-9


# STOP RULE

def settling_offsets(settle_cycle, cycles=400):
    """FB - REF that ramps 2 ps a cycle onto -8 ps and stays there from settle_cycle on."""
    index = np.arange(cycles)
    return -8e-12 + 2e-12 * np.clip(settle_cycle - index, 0, None)


def stop_rule_on(offsets, first_cycles, limit_cycles, chunk_cycles=1000, failures=()):
    """The stop rule on a known trajectory; a run across a cycle in failures ends 2 cycles
    before it, once."""
    runs = []
    failures = list(failures)

    def run(start, stop):
        runs.append((start, stop))
        for failure in failures:
            if (start is None or start < (failure + 0.75) * loop.PERIOD) and stop > (failure + 0.75) * loop.PERIOD:
                failures.remove(failure)
                runs[-1] = (start, (failure - 2 + 0.75) * loop.PERIOD)
                return runs[-1][1]
        return stop

    def judged(stop):
        cycle = int(round(stop / loop.PERIOD - 0.75))
        if cycle < loop.LOCK_CYCLES:
            return False
        window = offsets[cycle - loop.LOCK_CYCLES:cycle + 1]
        return measure.settled(window, -8e-12)["settled"]

    first = (first_cycles + 0.75) * loop.PERIOD
    stop, judged_at_end, pieces = loop.run_in_pieces(run, judged, first, (limit_cycles + 0.75) * loop.PERIOD,
                                                     chunk=chunk_cycles * loop.PERIOD)
    return int(round(stop / loop.PERIOD - 0.75)), judged_at_end, pieces, runs


def test_stop_rule_ends_at_the_first_piece_after_the_settling_cycle():
    cycle, judged, pieces, runs = stop_rule_on(settling_offsets(150), 120, 300)
    assert judged
    # the window of 16 cycles after the settling cycle ends in the piece that follows cycle 166
    assert cycle == 120 + 8 * math.ceil((150 + loop.LOCK_CYCLES - 120) / 8)
    assert pieces == (cycle - 120) // 8
    assert runs[0] == (None, pytest.approx((120 + 0.75) * loop.PERIOD))
    assert all(start == pytest.approx(previous[1]) for start, previous in zip((run[0] for run in runs[1:]), runs))


def test_stop_rule_makes_the_first_run_in_chunks_and_may_end_before_the_count():
    cycle, judged, pieces, runs = stop_rule_on(settling_offsets(150), 200, 300, chunk_cycles=32)
    ends = [int(round(end / loop.PERIOD - 0.75)) for _, end in runs]
    # chunks of 32 cycles end 200 - 32 k, the first after the start; the run is judged at 168
    assert ends == [8, 40, 72, 104, 136, 168]
    assert (cycle, judged, pieces) == (168, True, 5)
    assert runs[0][0] is None and all(start is not None for start, _ in runs[1:])


def test_stop_rule_continues_a_run_that_ended_early_to_the_same_end():
    cycle, judged, pieces, runs = stop_rule_on(settling_offsets(150), 200, 300, chunk_cycles=32, failures=(50,))
    ends = [int(round(end / loop.PERIOD - 0.75)) for _, end in runs]
    assert ends == [8, 40, 48, 72, 104, 136, 168]
    assert (cycle, judged) == (168, True)
    assert all(start == pytest.approx(previous[1]) for start, previous in zip((run[0] for run in runs[1:]), runs))


def test_clean_stop_lies_whole_periods_before_the_end_and_half_a_period_before_the_failure():
    stop = (200 + 0.75) * loop.PERIOD
    # a failure 0.3 periods after the stop point of cycle 90 is too close to it
    end = loop.clean_stop_before(40e-9, (90 + 0.75 + 0.3) * loop.PERIOD, stop)
    assert end == pytest.approx((89 + 0.75) * loop.PERIOD)
    end = loop.clean_stop_before(40e-9, (90 + 0.75 + 0.6) * loop.PERIOD, stop)
    assert end == pytest.approx((90 + 0.75) * loop.PERIOD)
    # nothing a period after the start
    assert loop.clean_stop_before((89 + 0.75) * loop.PERIOD, (90 + 0.75 + 0.3) * loop.PERIOD, stop) is None


def test_stop_rule_needs_no_piece_when_the_model_count_holds():
    cycle, judged, pieces, runs = stop_rule_on(settling_offsets(100), 120, 300)
    assert (cycle, judged, pieces, len(runs)) == (120, True, 0, 1)


def test_stop_rule_runs_to_the_limit_and_says_so():
    offsets = -8e-12 + 1e-12 * np.arange(400)[::-1]
    cycle, judged, pieces, runs = stop_rule_on(offsets, 120, 300)
    assert not judged
    assert cycle <= 300 < cycle + 8
    assert pieces == len(runs) - 1 == (300 - 120) // 8


def test_lock_prediction_counts_from_the_last_ldw_low():
    ldw = np.ones(200, dtype=bool)
    ldw[:30] = False
    ldw[40] = False
    assert loop.predicted_lock_cycles(ldw) == 41 + loop.LOCK_COUNT_CYCLES + loop.CLOCK_ENABLE_CYCLES + loop.LOCK_CYCLES
    assert loop.predicted_lock_cycles(ldw[:100]) is None
    ldw[-1] = False
    assert loop.predicted_lock_cycles(ldw) is None


def test_judgement_waits_for_the_later_of_settling_and_lock():
    trajectory = settling_offsets(150)
    early = np.ones(400, dtype=bool)
    late = np.zeros(400, dtype=bool)
    late[200:] = True
    settle = loop.predicted_cycles(trajectory, -8e-12)
    assert loop.judgement_cycles(trajectory, early, -8e-12) == max(settle, 85)
    assert loop.judgement_cycles(trajectory, late, -8e-12) == 200 + 85
    assert loop.judgement_cycles(trajectory, late, -8e-12, controller=False) == settle


# DECK PIECES

def test_static_pins_through_resistors_and_switching_pins_through_inverters():
    levels = loop.start_levels(19, 23)
    lines = loop.controller_lines({"vdd": 0.7}, "image.vvp", levels)
    assert "Rdrive_b0 b0_drive b0 2000" in lines and "Xdrive_b0" not in lines
    assert "Xdrive_pfden vbench 0 pfden_in pfden logic_drive" in lines and "Rdrive_pfden" not in lines
    ports = lines.splitlines()[1].split("[")[2].split()
    named = dict(zip(loop.CONTROLLER_OUTPUTS, ports))
    # band 19 has b0 high: the resistor path carries the level itself, so its port is inverted
    assert named["b0"] == "~b0_logic" and named["b2"] == "b2_logic"
    # PRE_EN starts high and PFD_EN low: the inverter path carries the complement
    assert named["preen"] == "preen_logic" and named["pfden"] == "~pfden_logic"
    every = loop.controller_lines({"vdd": 0.7}, "image.vvp", levels, bridged=())
    assert "Rdrive" not in every and every.count("logic_drive") == len(loop.CONTROLLER_OUTPUTS)


def test_tone_rides_on_every_supply():
    assert loop.supply_sources() == "Vdd vdd 0 {vdd}\nVbench vbench 0 {vdd}"
    toned = loop.supply_sources((0.01, 6.75e6)).splitlines()
    assert toned == ["Vdd vdd 0 sin({vdd} 0.005 6.75e+06)", "Vbench vbench 0 sin({vdd} 0.005 6.75e+06)"]
    continued = loop.supply_sources((0.01, 2.5e6, 90.0)).splitlines()
    assert continued == ["Vdd vdd 0 sin({vdd} 0.005 2.5e+06 0 0 90)", "Vbench vbench 0 sin({vdd} 0.005 2.5e+06 0 0 90)"]


def test_joined_tables_drop_the_repeated_point():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 2.0])}
    second = {"time": np.array([0.0, 0.5, 1.0]), "v(a)": np.array([2.0, 2.5, 3.0])}
    table = loop.joined(first, second, 2.0)
    assert table["time"] == pytest.approx([0.0, 1.0, 2.0, 2.5, 3.0])
    assert table["v(a)"] == pytest.approx([0.0, 1.0, 2.0, 2.5, 3.0])



# TIME STEP AND FALLBACKS

def test_step_shorter_than_the_ff_clock_edge():
    assert loop.max_step({"corner": "ff"}) == pytest.approx(2e-12)
    assert loop.max_step({"corner": "tt"}) == pytest.approx(4e-12)
    assert loop.max_step({"corner": "ss"}) == pytest.approx(4e-12)


def test_fallbacks_halve_and_quarter_the_step():
    deck = "title\n.option method=trap\n.tran 1p 4e-09 0 2e-12\n.end\n"
    assert loop.deck_step(deck) == pytest.approx(2e-12)
    steps = [deck.replace(old, new) for _, old, new in loop.fallbacks(loop.deck_step(deck))[3:]]
    assert [loop.deck_step(step) for step in steps] == pytest.approx([1e-12, 0.5e-12])
    labels = [label for label, _, _ in loop.fallbacks(4e-12)]
    assert labels[0] == "vntol = 10 uV"
    assert labels[3:] == ["a 2 ps step", "a 1 ps step"]


def test_deck_without_a_largest_step_fails():
    with pytest.raises(loop.ngspice.SimulationError):
        loop.deck_step("title\n.tran 1p 4e-09\n.end\n")
    with pytest.raises(loop.ngspice.SimulationError):
        loop.deck_step("title\n.op\n.end\n")


def test_whole_loop_leaves_the_divider_free(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider VDD VSS CK N0 N1 N2 N3 FB\nNm1 a1 CK VSS VSS nmos_lvt l=20n nfin=1\n"
                       "Cw_a1 a1 VSS 1f\n.ends divider\n")
    corner = {"netlist": netlist, "vdd": 0.735}
    assert "v(xdivider.a1)=0" in loop.start_conditions(corner, "")
    free = loop.start_conditions(corner, "xpll.", hold_divider=False)
    assert "xdivider" not in free
    assert "v(xpll.xring.r2)=0.5" in free


# MODEL FROM THE BENCH'S OWN FIGURES

def model_run(first_error, static_offset, cycles=300):
    bands = loop.model_bands(18, loop.GAIN_POINTS, (2.70e9, 3.02e9, 3.35e9))
    corner = {"res_scale": 1.0, "cap_scale": 1.0}
    return loop.model_trajectory(bands, 43.5e-6, 21, corner, 18, static_offset, first_error, cycles)


def test_model_starts_at_the_first_error_and_settles_on_the_static_offset():
    trajectory = model_run(100e-12, -8e-12)
    assert trajectory[0] == pytest.approx(100e-12)
    assert trajectory[-1] == pytest.approx(-8e-12, abs=0.1e-12)
    assert model_run(100e-12, 8e-12)[-1] == pytest.approx(8e-12, abs=0.1e-12)
    assert model_run(60e-12, -8e-12)[0] == pytest.approx(60e-12)


def test_predicted_cycles_cover_the_window():
    trajectory = model_run(100e-12, -8e-12)
    cycles = loop.predicted_cycles(trajectory, -8e-12)
    start = cycles - loop.LOCK_CYCLES
    assert measure.settled(trajectory[start:cycles + 1], -8e-12)["settled"]
    assert not measure.settled(trajectory[start - 20:cycles - 19], -8e-12)["settled"]
    assert loop.predicted_cycles(trajectory[:40], -8e-12) is None


def test_trajectory_table(tmp_path):
    path = tmp_path / "trajectory.txt"
    loop.write_trajectory(path, [4e-9, 8e-9], [100e-12, 50e-12], [100e-12, 45e-12])
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle time_ns transistor_ps model_ps"
    assert [float(value) for value in lines[2].split()] == pytest.approx([1, 8.0, 50.0, 45.0])


def test_corner_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        loop.corner_from_environment()


def test_model_rejects_a_garbled_first_error():
    with pytest.raises(model.ModelError):
        model_run(math.nan, -8e-12, cycles=3)


def test_model_starts_with_fb_early_and_settles():
    trajectory = model_run(-100e-12, -8e-12)
    assert trajectory[0] == pytest.approx(-100e-12)
    assert trajectory[-1] == pytest.approx(-8e-12, abs=0.1e-12)


# CONTROLLER IN THE LOOP

def test_start_levels_in_port_order():
    levels = loop.start_levels(19, 22)
    assert [levels[f"b{i}"] for i in range(5)] == [1, 1, 0, 0, 1]
    assert [levels[f"t{i}"] for i in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"n{i}"] for i in range(4)] == [0, 0, 1, 1]
    assert loop.levels_word(levels) == 19 + (22 << 5) + (12 << 10) + (1 << 14) + (1 << 17)
    assert loop.levels_word(loop.start_levels(22, 19)) == 22 + (19 << 5) + (12 << 10) + (1 << 14) + (1 << 17)


def test_inverter_ports_that_start_low_are_inverted():
    corner = {"vdd": 0.7}
    text = loop.controller_lines(corner, Path("/run/loop_ctrl.vvp"), loop.start_levels(19, 22), bridged=())
    outputs = text.splitlines()[1].split("[")[2].split("]")[0].split()
    assert outputs[:5] == ["b0_logic", "b1_logic", "~b2_logic", "~b3_logic", "b4_logic"]
    assert outputs[-9:] == ["en_logic", "~fs_logic", "~pfden_logic", "preen_logic", "~presel0_logic",
                            "~presel1_logic", "~clken_logic", "~lock_logic", "~lol_logic"]
    models = [line for line in text.splitlines() if line.startswith(".model")]
    assert len(models) == 3 and "Astatic" not in text
    assert all(line.count("2e-11") == 2 for line in models[:2]) and "delay=2e-11" in models[2]
    assert "in_low=0.35 in_high=0.35" in models[0] and "out_high=0.7" in models[1]


def write_state(path, saved_ps, word):
    path.write_text(f"{saved_ps} 1f3a\n{word}\n")
    return path


def test_state_file_gives_the_levels_at_the_join(tmp_path):
    levels = loop.start_levels(19, 22)
    levels.update({"pfden": 1, "preen": 0, "clken": 1, "lock": 1})
    word = format(loop.levels_word(levels), "023b")
    path = write_state(tmp_path / "controller.state", 610_000, word)
    assert loop.read_state(path, 611e-9) == levels
    assert loop.read_state(path, 613e-9) == levels
    with pytest.raises(SystemExit):
        loop.read_state(path, 615e-9)
    with pytest.raises(SystemExit):
        loop.read_state(path, 609e-9)


def test_state_file_of_a_continued_piece_counts_from_its_start(tmp_path):
    # a piece that started at 51.615 ns saves at 127.017 ns of its own time
    levels = loop.start_levels(19, 22)
    path = write_state(tmp_path / "controller.state", 127_017, format(loop.levels_word(levels), "023b"))
    assert loop.read_state(path, 179.615e-9, origin=51.615e-9) == levels
    with pytest.raises(SystemExit):
        loop.read_state(path, 179.615e-9)


@pytest.mark.parametrize("text", ["", "610000\n", "610000 1f3a\n0102\n", "late 1f3a\n" + "0" * 23 + "\n",
                                  "610000 1f3a\n" + "0" * 20 + "\n"])
def test_garbled_state_file_fails(tmp_path, text):
    path = tmp_path / "controller.state"
    path.write_text(text)
    with pytest.raises(SystemExit):
        loop.read_state(path, 611e-9)
    with pytest.raises(SystemExit):
        loop.read_state(tmp_path / "missing.state", 611e-9)


def square(time, first, period):
    """A clock at 0.7 V that starts high at first."""
    return np.where((time >= first) & (((time - first) % period) < period / 2), 0.7, 0.0)


def test_edges_before_a_moment():
    time = np.linspace(0, 20e-9, 20001)
    clock = square(time, 10e-9, 1e-9)
    assert loop.edges_before(time, clock, 0.35, 5e-9) == 0
    assert loop.edges_before(time, clock, 0.35, 12.25e-9) == 5
    assert loop.edges_before(time, clock, 0.35, 12.75e-9) == 6
    with pytest.raises(measure.MeasurementError):
        loop.edges_before(time[:-1], clock, 0.35, 12e-9)


def controller_table(lock_at, clock_at, release_at=10e-9, lol_at=None):
    time = np.linspace(0, 600e-9, 60001)
    return {"time": time,
            "v(preen)": np.where(time < release_at, 0.7, 0.0),
            "v(pfden)": np.where(time < release_at, 0.0, 0.7),
            "v(lock)": np.where(time >= lock_at, 0.7, 0.0),
            "v(clken)": np.where(time >= clock_at, 0.7, 0.0),
            "v(lol)": np.where(time >= (lol_at or 1.0), 0.7, 0.0),
            "v(clkout)": square(time, clock_at + 0.1e-9, 1 / 3e9)}


def test_lock_from_the_preset_and_no_edge_before_it():
    corner = {"vdd": 0.7}
    events = loop.controller_events(corner, controller_table(430e-9, 438e-9))
    assert events["lock_from_preset_ns"] == pytest.approx(420, abs=0.02)
    assert events["clkout_edges_before_lock"] == 0
    assert events["lock_held"] and not events["lol"]
    early = loop.controller_events(corner, controller_table(430e-9, 420e-9))
    assert early["clkout_edges_before_lock"] == 60
    assert loop.detector_enable(corner, controller_table(430e-9, 438e-9)) == pytest.approx(10e-9, abs=0.02e-9)


def test_no_lock_or_no_release_fails():
    corner = {"vdd": 0.7}
    with pytest.raises(SystemExit):
        loop.controller_events(corner, controller_table(700e-9, 710e-9))
    with pytest.raises(SystemExit):
        loop.controller_events(corner, controller_table(430e-9, 438e-9, release_at=700e-9))
    with pytest.raises(SystemExit):
        loop.detector_enable(corner, controller_table(430e-9, 438e-9, release_at=700e-9))
    assert loop.controller_events(corner, controller_table(430e-9, 438e-9, lol_at=500e-9))["lol"]


def test_clock_enabled_over_the_window():
    corner = {"vdd": 0.7}
    table = controller_table(430e-9, 438e-9)
    assert loop.clock_enabled(corner, table, 500e-9)
    assert not loop.clock_enabled(corner, table, 435e-9)
    assert not loop.clock_enabled(corner, table, 420e-9)


def test_controller_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit):
        loop.compile_controller(tmp_path, 19, 22, loop.start_levels(19, 22))


def test_a_failed_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module loop_ctrl (input logic clk_ref\n")
    monkeypatch.setattr(loop, "CONTROLLER", broken)
    with pytest.raises(SystemExit):
        loop.compile_controller(tmp_path, 19, 22, loop.start_levels(19, 22))
    assert not (tmp_path / "loop_ctrl.vvp").exists()


# WRAPPER IN ICARUS

def run_wrapper(folder, levels, **parameters):
    """Port changes of the wrapper under tests/cases/loop_ctrl_tb.sv as (time in ps, word)."""
    image = folder / "tb.vvp"
    settings = {"LEVELS": f"23'd{loop.levels_word(levels)}", "SAVE": f'"{folder / "controller.state"}"',
                **parameters}
    sources = [loop.CONTROLLER, *sorted((ROOT / "rtl").glob("*.sv")), ROOT / "tests/cases/loop_ctrl_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "loop_ctrl_tb",
                    *(f"-Ploop_ctrl_tb.{name}={value}" for name, value in settings.items()), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder)
    assert "error" not in result.stdout.lower()
    changes = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("ports ")]
    return [(int(time), int(word, 2)) for time, word in changes]


PFD_EN_PORT = 1 << loop.CONTROLLER_OUTPUTS.index("pfden")
PRE_EN_PORT = 1 << loop.CONTROLLER_OUTPUTS.index("preen")
CLK_EN_PORT = 1 << loop.CONTROLLER_OUTPUTS.index("clken")
LOCK_PORT = 1 << loop.CONTROLLER_OUTPUTS.index("lock")


def test_wrapper_acquires_on_the_second_edge_and_locks_after_64_cycles(tmp_path):
    # REF rises at 2, 6, 10 ns ... and LDW at 151 ns, seen through two flops from 162 ns
    changes = run_wrapper(tmp_path, loop.start_levels(19, 22), STOP=500000)
    assert changes == [(0, 0), (6000, PFD_EN_PORT | PRE_EN_PORT),
                       (162000 + 64 * 4000, PFD_EN_PORT | PRE_EN_PORT | LOCK_PORT),
                       (162000 + 66 * 4000, PFD_EN_PORT | PRE_EN_PORT | LOCK_PORT | CLK_EN_PORT)]


def test_wrapper_continues_from_its_saved_state(tmp_path):
    first = run_wrapper(tmp_path, loop.start_levels(19, 22), STOP=301000)
    assert first[-1] == (6000, PFD_EN_PORT | PRE_EN_PORT)
    levels = loop.read_state(tmp_path / "controller.state", 301e-9)
    assert levels["pfden"] == 1 and levels["preen"] == 0 and levels["lock"] == 0
    # the second run starts at 301 ns of the first, where REF has been low for 1 ns
    resumed = run_wrapper(tmp_path, levels, RESUME=f'"{tmp_path / "controller.state"}"', FIRST_EDGE=1000,
                          LDW_AT=0, STOP=200000, SAVE=f'"{tmp_path / "second.state"}"')
    assert resumed == [(0, 0), (418000 - 301000, LOCK_PORT), (426000 - 301000, LOCK_PORT | CLK_EN_PORT)]


def test_wrapper_rejects_levels_that_do_not_match_its_start(tmp_path):
    levels = loop.start_levels(19, 22)
    levels["fs"] = 1
    with pytest.raises(AssertionError):
        run_wrapper(tmp_path, levels, STOP=10000)


def test_whole_run_table_reads_back_for_the_plot(tmp_path):
    sys.path.insert(0, str(ROOT / "doc"))
    import plots

    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(vctrl)": np.array([0.30, 0.31, 0.305]),
             "v(lock)": np.array([0.0, 0.0, 0.7]), "v(fb)": np.array([0.0, 0.7, 0.0])}
    path = tmp_path / "whole.txt"
    loop.write_whole_run(path, table)
    read = plots.read_whole_run(path)
    assert list(read) == ["time", "v(vctrl)", "v(lock)"]
    assert read["v(vctrl)"] == pytest.approx([0.30, 0.31, 0.305])
    path.write_text("time v(vctrl)\n0 0.3\n1e-9\n")
    with pytest.raises(SystemExit):
        plots.read_whole_run(path)
    with pytest.raises(SystemExit):
        plots.read_whole_run(tmp_path / "missing.txt")


def test_model_starts_from_the_filter_before_the_first_pulse():
    # FB 104 ps early: the pump's first pulse pulls VCTRL down 5.5 mV from FB's edge on
    time = np.linspace(0, 20e-9, 20001)
    fb_edge = 12.56e-9 - 104e-12
    table = {"time": time, "v(vctrl)": np.where(time < fb_edge + 30e-12, 0.3065, 0.3010),
             "v(xpll.vz)": np.full(time.size, 0.3091)}
    assert loop.filter_state_before(table, 12.56e-9, -104e-12) == pytest.approx((0.3065, 0.3091))
    table["v(vctrl)"] = np.where(time < 12.56e-9 + 30e-12, 0.3065, 0.3120)
    assert loop.filter_state_before(table, 12.56e-9, +50e-12) == pytest.approx((0.3065, 0.3091))


def fallback_runs(monkeypatch, stops):
    """simulate_from on a deck whose attempts stop while their label is in stops; the decks run."""
    decks = []

    def run(deck, folder, name, data=None, stop=None):
        decks.append(deck)
        if any(marker in deck for marker in stops):
            raise ngspice.SimulationError(f"{name}: 'timestep too small' in log", stopped_at=1e-9, cpu=2.0)
        return {"time": np.array([0.0, stop])}, 3.0

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_ladder_goes_on_past_an_attempt_that_has_already_stopped(monkeypatch):
    deck = ".option method=trap\n.tran 1p 10n 0 4e-12\n"
    decks = fallback_runs(monkeypatch, ("method=trap\n", "vntol"))
    stopped = ngspice.SimulationError("lock: 'timestep too small' in log", stopped_at=1e-9, cpu=2.0)
    _, cpu, attempt = loop.simulate_from(deck, ".", "lock", "lock.txt", 10e-9, failed=stopped)
    # the default options are not run again: vntol stops, gmin runs through
    assert [("vntol" in text, "gmin" in text) for text in decks] == [(True, False), (False, True)]
    assert attempt == 2 and cpu == pytest.approx(5.0)


def test_without_the_ladder_only_the_first_attempt_runs(monkeypatch):
    deck = ".option method=trap\n.tran 1p 10n 0 4e-12\n"
    decks = fallback_runs(monkeypatch, ("method=trap\n",))
    with pytest.raises(ngspice.SimulationError) as stopped:
        loop.simulate_from(deck, ".", "lock", "lock.txt", 10e-9, ladder=False)
    assert len(decks) == 1 and stopped.value.cpu == pytest.approx(2.0) and stopped.value.stopped_at == 1e-9


# POWER BY BLOCK

SMALL_PLL = """* a pll of three blocks
.subckt pll VDD VSS REF
+ CLKOUT
Xreg1 VDD VSS VDD_CP reg1
Xpump VDD_CP VSS REF pump
Xbuffer VDD VDD_CP VSS REF CLKOUT buffer gain=2
.ends pll
"""


def test_probe_splits_every_rail_but_at_its_regulator():
    text, senses = loop.probed_pll(SMALL_PLL)
    assert ".subckt pll_probed VDD VSS REF CLKOUT" in text
    assert "Xreg1 vdd_xreg1 VSS VDD_CP reg1" in text
    assert "Xpump vdd_cp_xpump VSS REF pump" in text
    assert "Xbuffer vdd_xbuffer vdd_cp_xbuffer VSS REF CLKOUT buffer gain=2" in text
    assert "Vsense_xbuffer_vdd_cp vdd_cp vdd_cp_xbuffer 0" in text
    assert text.rstrip().endswith(".ends pll_probed")
    assert senses == {"v.xpll.vsense_xreg1_vdd": ("xreg1", "vdd"), "v.xpll.vsense_xpump_vdd_cp": ("xpump", "vdd_cp"),
                      "v.xpll.vsense_xbuffer_vdd": ("xbuffer", "vdd"),
                      "v.xpll.vsense_xbuffer_vdd_cp": ("xbuffer", "vdd_cp")}


@pytest.mark.parametrize("text", ["", ".subckt filter A B\nR1 A B 1k\n.ends filter\n",
                                  ".subckt pll A B\nXpump VDD_CP B pump\n.ends pll\n"])
def test_probe_without_a_pll_or_a_vdd_block_fails(text):
    with pytest.raises(SystemExit):
        loop.probed_pll(text)


def test_block_power_charges_the_rail_loads_to_vdd_and_the_rest_to_the_regulator():
    _, senses = loop.probed_pll(SMALL_PLL)
    time = np.linspace(0, 8e-9, 801)
    # REG1 takes 300 uA from VDD, of which the pump takes 100 uA and the buffer 50 uA, and the
    # buffer takes a square 0 / 400 uA from VDD, 200 uA on average
    table = {"time": time, "i(v.xpll.vsense_xreg1_vdd)": np.full_like(time, 300e-6),
             "i(v.xpll.vsense_xpump_vdd_cp)": np.full_like(time, 100e-6),
             "i(v.xpll.vsense_xbuffer_vdd_cp)": np.full_like(time, 50e-6),
             "i(v.xpll.vsense_xbuffer_vdd)": np.where((time % 2e-9) < 1e-9, 400e-6, 0.0)}
    power = loop.block_power(table, senses, 0.7, 0.0, 8e-9)
    assert power["reg1"] == pytest.approx(0.7 * 150e-6)
    assert power["pump"] == pytest.approx(0.7 * 100e-6)
    assert power["buffer"] == pytest.approx(0.7 * 250e-6, rel=5e-3)
    assert sum(power.values()) == pytest.approx(0.7 * 500e-6, rel=5e-3)


def test_block_power_needs_every_sense_current():
    _, senses = loop.probed_pll(SMALL_PLL)
    time = np.linspace(0, 8e-9, 801)
    table = {"time": time, "i(v.xpll.vsense_xreg1_vdd)": np.full_like(time, 300e-6)}
    with pytest.raises(KeyError):
        loop.block_power(table, senses, 0.7, 0.0, 8e-9)
