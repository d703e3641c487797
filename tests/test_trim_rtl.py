import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dalrail import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from checks import BenchError, load_bands, load_ldw_windows  # noqa: E402

TRIM_SOURCES = [ROOT / "rtl" / "ctrl_trim.sv", ROOT / "tests" / "logic" / "ctrl_trim_tb.sv"]


def run_rtl_trim(vectors, directory):
    """(valid, TRIM, cycles) from the RTL trim block for each (n, count_low, count_high)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the PATH")
    listing = directory / "vectors.hex"
    listing.write_text("".join(f"{n:01x}{low:03x}{high:03x}\n" for n, low, high in vectors))
    image = directory / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "ctrl_trim_tb",
                    *map(str, TRIM_SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+vectors={listing}", f"+count={len(vectors)}"],
                         capture_output=True, text=True, check=True)
    lines = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result ")]
    assert "trim vectors done" in run.stdout and len(lines) == len(vectors), run.stdout[-500:]
    results = []
    for vector, fields in zip(vectors, lines):
        n, low, high, valid, trim, cycles = map(int, fields)
        assert (n, low, high) == vector
        results.append((valid, trim, cycles))
    return results


def table_counts(bands):
    """FB counts of 1024 cycles at 0.20 and 0.40 V for every band and N, as the counter reads them."""
    vectors = []
    for n in model.N_VALUES:
        for band in range(model.BAND_COUNT):
            low, high = (math.floor(bands.frequency_at(band, v) / (n * model.F_REF) * model.GAIN_CYCLES)
                         for v in (model.VCTRL_LOW, model.VCTRL_HIGH))
            vectors.append((n, low, high))
    return vectors


# RTL AGAINST THE MODEL

def test_rtl_trim_equals_trim_rule_for_every_band_and_n(tmp_path):
    vectors = table_counts(load_bands())
    # the clamps, a flat and a falling gain, and the widest counts
    vectors += [(6, 1000, 1000), (12, 1000, 999), (12, 4095, 0), (6, 0, 4095), (12, 100, 101),
                (6, 2000, 2010), (9, 1500, 1600)]
    for (n, low, high), (valid, trim, cycles) in zip(vectors, run_rtl_trim(vectors, tmp_path)):
        rule = model.trim_rule(n, n * low, n * high)
        assert (valid, trim) == (int(rule > 0), rule), f"N = {n}, counts {low} and {high}"
        assert cycles <= 40


def test_trim_known_answers(tmp_path):
    # d = 110 FB counts is 0.54 per V at 1024 cycles: 2560 / 110 = 23.27 rounds to 23
    vectors = [(12, 969, 1079), (6, 969, 1079), (12, 1000, 1102), (12, 1000, 1103)]
    results = run_rtl_trim(vectors, tmp_path)
    assert [trim for _, trim, _ in results] == [23, 23, 25, 25]
    assert model.trim_rule(12, 12 * 969, 12 * 1079) == 23
    # 2560 / 103 = 24.9 and 2560 / 104 = 24.6 give 25, and 2560 / 105 = 24.4 gives 24
    assert model.trim_rule(12, 0, 12 * 103) == 25 and model.trim_rule(12, 0, 12 * 104) == 25
    assert model.trim_rule(12, 0, 12 * 105) == 24


def test_counts_cover_the_table_and_differ_by_band():
    vectors = table_counts(load_bands())
    assert len(vectors) == 7 * 32
    assert all(0 < low < high < 4096 for _, low, high in vectors)
    lows = [low for n, low, _ in vectors if n == 12]
    assert lows == sorted(lows) and lows[0] < lows[-1] / 2


# TEST INPUTS

def test_band_table_matches_the_fitted_figures():
    bands = load_bands()
    assert bands.frequency_at(0, 0.15) == pytest.approx(1.115e9, rel=1e-5)
    assert bands.frequency_at(31, 0.45) == pytest.approx(4.134e9, rel=1e-5)
    assert bands.gain(20) == pytest.approx(0.54, rel=1e-5)


def test_ldw_windows_read_both_signs():
    windows = {(w.corner, w.temp_c): w for w in load_ldw_windows()}
    assert len(windows) == 7
    assert windows[("ss", 125)].plus_s == pytest.approx(75.0e-12)
    assert windows[("ss", 125)].minus_s == pytest.approx(76.6e-12)
    assert windows[("ff", -40)].plus_s > windows[("ff", -40)].minus_s


@pytest.mark.parametrize("text", [
    "",
    "band,0.20,0.40\n0,1e9\n",
    "band,0.20,0.40\n" + "".join(f"{b},1e9,1.1e9\n" for b in range(31)),
    "band,0.20,0.40\n" + "".join(f"{b},1e9,x\n" for b in range(32)),
])
def test_garbled_band_table_fails(tmp_path, text):
    path = tmp_path / "bands.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        load_bands(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(BenchError):
        load_bands(tmp_path / "none.csv")
    path = tmp_path / "window.csv"
    path.write_text("corner,temp_c,edge_plus_ps,edge_minus_ps\ntt,25,54.7,-54.7\n")
    with pytest.raises(BenchError):
        load_ldw_windows(path)
