import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import mismatch  # noqa: E402
from dalrail import model  # noqa: E402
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


# SWEEP DECK

def test_sweep_deck_keeps_the_sweep_and_cuts_the_supply_runs():
    deck = mismatch.sweep_deck(mismatch.VCO_DECK.read_text(), "header.spice", "cells.spice", 4)
    lines = deck.splitlines()
    assert lines[:3] == ["vco band sweep, mismatch seed 4", ".include header.spice", ".include cells.spice"]
    assert "* BAND SWEEP" in lines
    assert "echo overlap_min_pct = $&overlap" in deck
    assert mismatch.SUPPLY_PART not in deck
    assert "ac lin" not in deck
    assert [line.strip() for line in lines].count(".endc") == 1
    assert lines[-1] == ".end"


def test_sweep_deck_without_its_supply_part_fails():
    deck = mismatch.VCO_DECK.read_text().replace(mismatch.SUPPLY_PART, "* SUPPLY")
    with pytest.raises(mismatch.BenchError):
        mismatch.sweep_deck(deck, "header.spice", "cells.spice", 1)


def sweep_log(lows, highs, overlap=40.0):
    lines = ["Circuit: vco band sweep"]
    lines += [f"band {band} GHz {low / 1e9:.6g} {high / 1e9:.6g}" for band, (low, high) in enumerate(zip(lows, highs))]
    lines.append(f"overlap_min_pct = {overlap}")
    return "\n".join(lines) + "\n"


def linear_bands():
    """Band b runs from (1.0 + 0.1 b) GHz at 0.15 V to 1.5 times that at 0.45 V."""
    lows = 1.0e9 + 0.1e9 * np.arange(32)
    return lows, 1.5 * lows


def test_sweep_is_read_back():
    lows, highs = linear_bands()
    read_lows, read_highs, overlap = mismatch.read_sweep(sweep_log(lows, highs, 57.25))
    assert read_lows == pytest.approx(lows, rel=1e-6)
    assert read_highs == pytest.approx(highs, rel=1e-6)
    assert overlap == 57.25


@pytest.mark.parametrize("change", ["missing band", "repeated band", "no overlap", "failed", "falling band"])
def test_a_broken_sweep_fails(change):
    lows, highs = linear_bands()
    text = sweep_log(lows, highs)
    if change == "missing band":
        text = text.replace("band 7 GHz", "band 77 GHz")
    elif change == "repeated band":
        text += "band 3 GHz 1.3 1.9\n"
    elif change == "no overlap":
        text = text.replace("overlap_min_pct", "overlap")
    elif change == "failed":
        text += "vco bench: 1 measurements failed, no figures\n"
    else:
        text = text.replace(f"band 5 GHz {lows[5] / 1e9:.6g} {highs[5] / 1e9:.6g}", "band 5 GHz 1.5 1.4")
    with pytest.raises(mismatch.BenchError):
        mismatch.read_sweep(text)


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


def test_lock_point_beyond_every_band_fails():
    lows, highs = linear_bands()
    with pytest.raises(mismatch.BenchError):
        mismatch.lock_point(lows / 3, highs / 3)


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
