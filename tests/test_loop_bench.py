import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402


def run_behavioural(folder, *options):
    result = subprocess.run([sys.executable, str(ROOT / "bench/loop.py"), "--behavioural", "--folder", str(folder),
                             *options], capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


def test_behavioural_loop_locks(tmp_path):
    figures = run_behavioural(tmp_path, "--stop", "600e-9")
    assert figures["locked"] == 1
    assert figures["lock_time_ns"] < 550
    assert figures["spur_dbc"] < -50
    assert abs(figures["frequency_error_ppm"]) < 500


def test_behavioural_loop_not_yet_settled_is_not_locked(tmp_path):
    figures = run_behavioural(tmp_path, "--stop", "150e-9")
    assert figures["locked"] == 0


def test_trim_follows_the_gain():
    assert loop.trim_for(0.6) == 21
    assert loop.trim_for(1.2) == 10
    assert loop.trim_for(0.3) == 31
    assert loop.trim_for(10.0) == 1


def test_bits_are_lsb_first():
    assert loop.bits(12, 4) == [0, 0, 1, 1]
    assert loop.bits(21, 5) == [1, 0, 1, 0, 1]


def test_corner_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        loop.corner_from_environment()
