import pytest

from dalrail import ngspice

RC_DECK = """rc step
V1 in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.tran 10p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out)
.endc
.end
"""


def test_run_returns_the_table(tmp_path):
    table, cpu = ngspice.run(RC_DECK.format(stop="5n"), tmp_path, "rc", data="rc.txt", stop=5e-9)
    assert table["time"][-1] == pytest.approx(5e-9)
    assert table["v(out)"][-1] == pytest.approx(1 - 2.718281828 ** -5, abs=2e-3)
    assert cpu >= 0


def test_run_fails_when_the_stop_time_is_not_reached(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC_DECK.format(stop="2n"), tmp_path, "rc", data="rc.txt", stop=5e-9)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC_DECK.replace("R1 in out 1k", "R1 in out").format(stop="5n"), tmp_path, "rc",
                    data="rc.txt", stop=5e-9)


def test_run_fails_when_no_data_is_written(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(RC_DECK.replace("wrdata rc.txt v(out)", "").format(stop="5n"), tmp_path, "rc",
                    data="rc.txt", stop=5e-9)
