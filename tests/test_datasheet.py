import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

POWER_LOG = """# power by block
power_ring_mw = 2.0000
power_reg1_mw = 0.5000
power_bias_mw = 0.2500
power_blocks_mw = 2.7500
power_split_run_mw = 2.7500
power_mw = 3.1000
"""


def make_run(folder, values, verdict="SIGNOFF OPEN", power=POWER_LOG):
    (folder / "spec/loop/tt").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,configured" for row, where, value in values]
    (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": verdict}))
    (folder / "spec/loop/tt/command.log").write_text(power)
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    figures = [("tt", -77.1, "dBc", ""), ("ss", -74.0, "dBc", ""), ("ff", -75.5, "dBc", "")][::order]
    value, where, margin, status = datasheet.judge({"name": "spur", "max": -35}, figures)
    assert (value, where, status) == (-74.0, "ss", "met")
    assert margin == pytest.approx(39.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest_and_a_miss_has_a_negative_margin(order):
    figures = [("tt", 62.0, "", ""), ("ss", 48.0, "", "")][::order]
    value, where, margin, status = datasheet.judge({"name": "pm", "min": 50, "stretch": True}, figures)
    assert (value, where, status) == (48.0, "ss", "stretch not met")
    assert margin == pytest.approx(-2.0)


def test_a_worst_found_at_several_places_names_each():
    figures = [("tt", 1.0, "", ""), ("ss", 0.0, "", ""), ("ff", 1.0, "", "")]
    assert datasheet.judge({"name": "locked", "min": 1}, figures[::2])[1] == "tt, ff"
    assert datasheet.judge({"name": "locked", "min": 1}, figures)[1] == "ss"


def test_a_row_without_figures_says_so():
    assert datasheet.judge({"name": "pm", "min": 50}, []) == (None, "", None, "no figure")


@pytest.mark.parametrize("text", ["row,where,value\nx,tt,1\n", "row,where,value,unit,netlist\nx,tt,abc,,c\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_or_empty_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_power_shares_add_up_to_vdd():
    table = datasheet.power_table(datasheet.read_figures_text(POWER_LOG, "power_"), "abc1234")
    assert "| ring oscillator (VDD_VCO) | 2.0000 | 72.7% |" in table
    assert "| total from VDD | 2.7500 | 100% |" in table
    assert table.index("ring oscillator") < table.index("REG1") < table.index("bias")


@pytest.mark.parametrize("log", [POWER_LOG.replace("power_blocks_mw = 2.7500", "power_blocks_mw = 3.0000"),
                                 POWER_LOG.replace("power_split_run_mw = 2.7500\n", ""),
                                 POWER_LOG.replace("power_ring_mw", "power_antenna_mw")])
def test_power_that_does_not_add_up_or_names_no_block_fails(log):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table(datasheet.read_figures_text(log, "power_"), "abc1234")


def test_register_map_comes_from_the_controller_description():
    table = datasheet.registers_table((ROOT / "doc/controller.rst").read_text())
    assert table.splitlines()[0] == "| Address | Name | Access | Reset | Bits |"
    assert "| 0x3 | BAND | read | 16 | [4:0] BAND now |" in table


def test_a_garbled_list_table_fails():
    text = "\nRegister map\n------------\n\n.. list-table::\n\n   * - a\n     - b\n   * - c\n\nNext\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.list_table(text, "Register map")


def test_datasheet_fills_every_place_and_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "PLOTS", ("tuning_tt.png",))
    run = make_run(tmp_path, [("power", "tt", 3.17), ("range_low", "ss/temp=-40", 1.24),
                              ("range_low", "ff/temp=-40", 1.31)])
    text = datasheet.datasheet(run, "abc1234")
    assert "{{" not in text
    assert "commit abc1234" in text and "verdict SIGNOFF OPEN" in text
    assert "| Power at 3.0 GHz, regulators included (transistors) | at most 13 mW | 3.17 mW | 9.83 mW | tt |" in text
    assert "| 1.31 GHz | 0.19 GHz | ff/temp=-40 | schematic |" in text
    assert "| none |  |  | model | model, abc1234 | no figure |" in text


def test_datasheet_without_a_verdict_or_a_plot_fails(tmp_path, monkeypatch):
    run = make_run(tmp_path, [("power", "tt", 3.17)])
    (run / "report.json").write_text("{}")
    monkeypatch.setattr(datasheet, "PLOTS", ("tuning_tt.png",))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.datasheet(run, "abc1234")
    (run / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN"}))
    monkeypatch.setattr(datasheet, "PLOTS", ("no_such_plot.png",))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.datasheet(run, "abc1234")
