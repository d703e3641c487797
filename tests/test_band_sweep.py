import sys
from pathlib import Path

import pytest

from dalrail import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from checks import LOCK_WINDOW, SWEEP_SCALES as SCALES, load_bands, scaled_table  # noqa: E402

TT_BANDS = load_bands()


# SWEEP

def scaled(factor):
    return scaled_table(TT_BANDS, factor)


def search_point(n, factor):
    """(band, valid, lock VCTRL, counts) from the model's own search at the preset."""
    bands = scaled(factor)
    currents = [trim * model.ICP_UNIT for trim in range(model.BAND_COUNT)]
    cycle = model.CycleModel(bands, currents, model.Filter(), n=n, vctrl=model.VCTRL_PRESET,
                             vz=model.VCTRL_PRESET)
    band, valid, counts = model._run_search(cycle)
    return band, valid, bands.vctrl_at(band, n * model.F_REF), counts


def describe(n, factor, point):
    band, valid, vctrl, counts = point
    trace = " ".join(f"{trial}:{count}" for trial, count in counts)
    return f"N = {n}, unit x {factor:.3f}: band {band}, valid {valid}, lock {vctrl:.4f} V ({trace})"


def met(point):
    _, valid, vctrl, _ = point
    return valid and LOCK_WINDOW[0] <= vctrl <= LOCK_WINDOW[1]


@pytest.mark.parametrize("n", [6, 12])
def test_lock_vctrl_over_the_unit_frequency(n):
    points = {factor: search_point(n, factor) for factor in SCALES}
    report = "\n".join(describe(n, factor, point) for factor, point in points.items())
    failed = [factor for factor, point in points.items() if not met(point)]
    assert not failed, f"outside {LOCK_WINDOW} V or invalid at {failed}:\n{report}"

    # every band step is crossed, so the sweep reaches the worst offset
    chosen = {point[0] for point in points.values()}
    assert len(chosen) >= 4, report
    lock = [point[2] for point in points.values()]
    print(f"N = {n}: lock VCTRL {min(lock):.4f} to {max(lock):.4f} V over {len(points)} points")


@pytest.mark.parametrize("factor", [1.240, 1.245])
def test_bottom_band_above_the_target_by_one_count_is_kept(factor):
    # band 0 counts 65 against 64 here and locks near 0.29 V
    point = search_point(6, factor)
    assert point[0] == 0 and point[3][-1] == (0, 65) and met(point), describe(6, factor, point)


def test_sweep_catches_a_search_without_the_neighbour_count(monkeypatch):
    original = model.search_band

    def highest_below(count_at, target=model.SEARCH_CYCLES):
        band, valid, counts = original(count_at, target)
        below = [trial for trial, count in counts if count <= target]
        return (max(below) if below else band), valid, counts

    monkeypatch.setattr(model, "search_band", highest_below)
    lock = [search_point(6, factor)[2] for factor in SCALES[::2]]
    assert max(lock) > LOCK_WINDOW[1]


def test_sweep_catches_a_search_without_the_end_tolerance(monkeypatch):
    monkeypatch.setattr(model, "END_TOLERANCE", 0.0)
    assert not search_point(6, 1.240)[1]
