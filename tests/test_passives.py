import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import passives  # noqa: E402
from dalrail import ngspice  # noqa: E402

CORNER = {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
          "params": {"res_scale": 1.2, "cap_scale": 1.2, "cwire": 0.15e-15}}


# HEADER

def test_header_sets_both_scales_and_keeps_the_corner(monkeypatch, tmp_path):
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("* cards\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = passives.header(CORNER, 0.8).splitlines()
    assert lines[0] == f".include {models / '7nm_SS.pm'}"
    assert ".temp 125" in lines and ".param vdd=0.665" in lines
    assert ".param res_scale=0.8" in lines and ".param cap_scale=0.8" in lines
    assert ".param res_scale=1.2" not in lines and ".param cwire=1.5e-16" in lines


def test_header_without_model_cards_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        passives.header(CORNER, 0.8)


def test_deck_keeps_the_title_line_first(monkeypatch, tmp_path):
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("* cards\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = passives.deck("bias", CORNER, 0.8, ["bias"])
    title = (ROOT / "bench" / "bias.sp").read_text().split("\n", 1)[0]
    assert text.split("\n", 1)[0] == title
    assert text.index(".param res_scale=0.8") < text.index(f".include {ROOT / 'spice' / 'bias'}.sp") < text.index("Xbias")


# FIGURES

def test_figures_are_read_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vref_v = 0.40397\nNote: done\niref_vco_ua         =  4.182600e+00\n")
    assert passives.figures(log) == [("vref_v", "0.40397"), ("iref_vco_ua", "4.182600e+00")]


@pytest.mark.parametrize("text", [
    "vref_v = 0.4\n meas tran tx when v(a)=2 rise=1 failed!\n",
    "vref_v = 0.4\npump bench: transient stopped early\n",
    "Note: no figure here\n",
    "",
])
def test_a_failed_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        passives.figures(log)
