import math
import re
from pathlib import Path

import pytest

from dalrail import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EDGE = 10e-12
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# DECK ASSEMBLY

def bench_lines(deck, first, until=None, through=None):
    """The lines of deck from the one reading first, up to the first line starting with until
    (left out) or with through (kept). Both are matched with the line's own indent."""
    lines = (ROOT / deck).read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == first]
    if len(starts) != 1:
        raise AssertionError(f"{deck}: '{first}' found {len(starts)} times")
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].rstrip()
        if until is not None and line.startswith(until):
            return "\n".join(lines[starts[0]:number])
        if through is not None and line.startswith(through):
            return "\n".join(lines[starts[0]:number + 1])
    raise AssertionError(f"{deck}: no end after '{first}'")


def assemble(template, blocks, **fields):
    text = (CASES / template).read_text().format(**fields)
    for marker, block in blocks.items():
        assert text.count(marker) == 1
        text = text.replace(marker, block)
    return text


def pwl(name, node, level, edges, stop):
    """A PWL source starting at 0 that toggles to level and back at each listed time, with each
    transition centred on its time."""
    points = [(0.0, 0.0)]
    high = False
    for time in edges:
        before, after = (level, 0.0) if high else (0.0, level)
        points += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
        high = not high
    points.append((stop, points[-1][1]))
    pairs = [f"{time:.9e} {value:g}" for time, value in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return f"V{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")"


def log_figures(folder):
    text = (Path(folder) / "case.log").read_text()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, text


def simulate(deck, folder, stop):
    ngspice.run(deck, folder, "case", data="waveform.txt", stop=stop)
    return log_figures(folder)


# GATE BENCH GLITCH COUNTER

GATE = "bench/gate.sp"
GATE_STOP = 12e-9
GATE_BLOCKS = {
    "* BENCH LINES: STATE": bench_lines(GATE, "* RESULTS AND STATE KEPT ACROSS RUNS", until="* levels and edge time"),
    "* BENCH LINES: GLITCH COUNT": bench_lines(GATE, "* GLITCH COUNT", through='  echo "gate bench: run $run ends'),
    "* BENCH LINES: FIGURES": bench_lines(GATE, "* FIGURES", until=".endc"),
}

# A 1 GHz ring with edges at 0.505 ns and every 0.5 ns after, and an enable from 2.3 to 7.3 ns.
# The clean output follows the ring by 20 ps for five cycles from 3.525 ns.
RING = "Vring ring_out 0 pulse(0 0.55 0.5n 10p 10p 490p 1n)"
ENABLE_EDGES = [2.3e-9, 7.3e-9]
CLEAN_EDGES = [edge * 1e-9 for cycle in range(3, 8) for edge in (cycle + 0.525, cycle + 1.025)]


def gate_deck(output_edges, run=1, ring=RING):
    sources = "\n".join([ring, pwl("en", "en", 0.7, ENABLE_EDGES, GATE_STOP),
                         pwl("clkout", "clkout", 0.7, output_edges, GATE_STOP)])
    return assemble("gate_glitch_count.sp", GATE_BLOCKS, sources=sources, run=run, stop="12n")


def test_clean_output_has_no_glitch(tmp_path):
    figures, _ = simulate(gate_deck(CLEAN_EDGES), tmp_path, GATE_STOP)
    assert figures["glitches"] == 0
    assert figures["glitches_startup"] == 0
    assert figures["pulse_min_pct"] == pytest.approx(50, abs=0.01)
    assert figures["outbuf_delay_ps"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("run, enable, band", [(1, 3, 0), (3, 0, 3)])
def test_known_glitches_are_counted(tmp_path, run, enable, band):
    # a pulse before the enable (2 edges), a 20% runt at 5.525 ns (1 edge) and a pulse 2.2 ns
    # after the enable fell (2 edges)
    edges = [1.025e-9, 1.525e-9] + [edge for edge in CLEAN_EDGES if abs(edge - 6.025e-9) > 1e-12]
    edges = sorted(edges + [5.725e-9, 9.525e-9, 10.025e-9])
    figures, log = simulate(gate_deck(edges, run=run), tmp_path, GATE_STOP)
    assert figures["glitches"] == 5
    assert figures["glitches_startup"] == 2
    assert figures["glitches_enable"] == enable
    assert figures["glitches_band"] == band
    assert figures["pulse_min_pct"] == pytest.approx(20, abs=0.01)
    assert log.count("gate bench: glitch in run") == 5


def test_a_stopped_ring_gives_no_figures(tmp_path):
    figures, log = simulate(gate_deck([], ring="Vring ring_out 0 0"), tmp_path, GATE_STOP)
    assert "glitches" not in figures
    assert "too few ring edges" in log
    assert "checks failed, no figures" in log


# DIVIDER BENCH PERIOD CHECK

DIVIDER = "bench/divider.sp"
DIVIDER_BLOCKS = {
    "* BENCH LINES: STATE": bench_lines(DIVIDER, "* RESULTS KEPT ACROSS RUNS", until="let vh = @vdd[dc]"),
    "* BENCH LINES: FB PERIODS": bench_lines(DIVIDER, "* FB AND CLOCK EDGES", until="end"),
    "* BENCH LINES: FIGURES": bench_lines(DIVIDER, "* FIGURES", until=".endc"),
}
FREQUENCY = 1.2e9
PERIOD = 1 / FREQUENCY
DIVIDER_STOP = 124 * PERIOD

# FB rises 30 ps after a clock edge (clock edges at k periods plus 5 ps) and stays high for
# 3, 4 and 6 clocks at N = 6, 9 and 12. The segments end at 36, 74 and 124 periods.
FEEDBACK_RISES = {6: [1, 7, 13, 19, 25, 31], 9: [37, 46, 55, 64, 73], 12: [82, 94, 106, 118]}
FEEDBACK_HIGH = {6: 3, 9: 4, 12: 6}


def feedback_edges(shifts=None):
    shifts = shifts or {}
    edges = []
    for modulus, rises in FEEDBACK_RISES.items():
        for cycle in rises:
            rise = (cycle + shifts.get(cycle, 0.0)) * PERIOD + 35e-12
            edges += [rise, (cycle + FEEDBACK_HIGH[modulus]) * PERIOD + 35e-12]
    return [edge for edge in edges if edge < DIVIDER_STOP - EDGE]


def divider_deck(edges):
    clock = f"Vckdiv ckdiv 0 pulse(0 0.7 0 10p 10p {PERIOD / 2 - EDGE:.9e} {PERIOD:.9e})"
    sources = "\n".join([clock, pwl("fb", "fb", 0.7, edges, DIVIDER_STOP)])
    return assemble("divider_period_check.sp", DIVIDER_BLOCKS, sources=sources, frequency=f"{FREQUENCY:g}",
                    stop=f"{DIVIDER_STOP:.9e}")


def test_exact_periods_pass(tmp_path):
    figures, log = simulate(divider_deck(feedback_edges()), tmp_path, DIVIDER_STOP)
    assert figures["div_ok"] == 1
    assert figures["fb_duty_pct"] == pytest.approx(100 * 4 / 9, abs=0.01)
    assert figures["fb_delay_ps"] == pytest.approx(30, abs=0.01)
    assert "clock periods" not in log


def test_a_period_error_beyond_five_hundredths_fails(tmp_path):
    # one N = 9 edge late by 0.06 period (both periods beside it are wrong) and one N = 12
    # edge late by 0.04 period (within the check's tolerance)
    figures, log = simulate(divider_deck(feedback_edges({55: 0.06, 106: 0.04})), tmp_path, DIVIDER_STOP)
    assert figures["div_ok"] == 0
    ratios = [float(value) for value in re.findall(r"N = 9 at \S+ Hz gave (\S+) clock periods", log)]
    assert ratios == pytest.approx([9.06, 8.94], abs=1e-3)
    assert log.count("clock periods") == 2


def test_a_silent_feedback_fails(tmp_path):
    figures, log = simulate(divider_deck([]), tmp_path, DIVIDER_STOP)
    assert figures["div_ok"] == 0
    assert log.count("fewer than two FB periods") == 3


# PRESET BENCH SETTLING

PRESET = "bench/preset.sp"
PRESET_BLOCKS = {
    "* BENCH LINES: SETTLING": bench_lines(PRESET, "* SETTLING AND LEVELS", until="* OFF-STATE LEAKAGE"),
    "* BENCH LINES: FIGURES": bench_lines(PRESET, "* FIGURES", until=".endc"),
}
# The steps start at 50 ns (low), 2.05 us (high) and 4.25 us (mid, after 200 ns disabled). VZ
# moves exponentially to each end value, which stands 2, -3 and 1 mV off a third, two thirds and a
# half of 0.582 V, and VCTRL stands off the end by a fixed share of VZ's error, as behind an
# output resistance against the filter's 6 kohm.
PRESET_STARTS = (50e-9, 2.05e-6, 4.25e-6)
PRESET_ENDS = (0.196, 0.385, 0.292)
PRESET_START_LEVEL = 0.291


def divider_share(rout):
    return rout / (6e3 + rout)


def preset_sources(taus, routs):
    """B-sources for VZ, and VCTRL as the end value plus its divider share of VZ's error."""
    levels = [PRESET_START_LEVEL] + list(PRESET_ENDS)
    vz = [f"{after} + {before - after:.6g}*exp(-(time - {begin:g})/{tau:g})"
          for begin, before, after, tau in zip(PRESET_STARTS, levels, levels[1:], taus)]
    vctrl = [f"{after} + {divider_share(rout):.9g}*({piece} - {after})"
             for after, piece, rout in zip(PRESET_ENDS, vz, routs)]

    def chain(pieces):
        expression = pieces[2]
        for index in (1, 0):
            expression = f"(time < {PRESET_STARTS[index + 1]:g} ? {pieces[index]} : {expression})"
        return f"(time < {PRESET_STARTS[0]:g} ? {PRESET_START_LEVEL} : {expression})"

    return f"Bvz vz 0 v = {chain(vz)}\nBvctrl vctrl 0 v = {chain(vctrl)}"


def simulate_figures(deck, folder):
    """Figures of a check deck that may end with quit 1, and its log."""
    try:
        ngspice.run(deck, folder, "case")
    except ngspice.SimulationError:
        pass
    return log_figures(folder)


def preset_deck(taus, routs):
    return assemble("preset_settling_check.sp", PRESET_BLOCKS, sources=preset_sources(taus, routs))


def settling(tau, step, rout=None):
    """Time for an exponential step to come within 1 mV, in ns, at VZ or behind the divider."""
    share = 1.0 if rout is None else divider_share(rout)
    return tau * 1e9 * math.log(share * step / 1e-3)


def test_exponential_steps_give_settling_levels_and_resistance(tmp_path):
    figures, _ = simulate_figures(preset_deck((150e-9, 170e-9, 160e-9), (1.5e3, 1e3, 2e3)), tmp_path)
    assert figures["settle_vz_low_ns"] == pytest.approx(settling(150e-9, 0.095), abs=2)
    assert figures["settle_vz_high_ns"] == pytest.approx(settling(170e-9, 0.189), abs=2)
    assert figures["settle_vz_mid_ns"] == pytest.approx(settling(160e-9, 0.093), abs=2)
    assert figures["settle_vctrl_low_ns"] == pytest.approx(settling(150e-9, 0.095, 1.5e3), abs=2)
    assert figures["settle_vctrl_high_ns"] == pytest.approx(settling(170e-9, 0.189, 1e3), abs=2)
    assert figures["settle_vctrl_mid_ns"] == pytest.approx(settling(160e-9, 0.093, 2e3), abs=2)
    assert figures["settle_vz_ns"] == pytest.approx(settling(170e-9, 0.189), abs=2)
    assert figures["level_error_low_mv"] == pytest.approx(2, abs=0.01)
    assert figures["level_error_high_mv"] == pytest.approx(-3, abs=0.01)
    assert figures["level_error_mid_mv"] == pytest.approx(1, abs=0.01)
    assert figures["level_error_mv"] == pytest.approx(3, abs=0.01)
    assert figures["rout_low_kohm"] == pytest.approx(1.5, rel=0.01)
    assert figures["rout_high_kohm"] == pytest.approx(1.0, rel=0.01)
    assert figures["rout_mid_kohm"] == pytest.approx(2.0, rel=0.01)
    assert figures["rout_kohm"] == pytest.approx(2.0, rel=0.01)
    early = [divider_share(rout) * step * math.exp(-16e-9 / tau) * 1e3
             for rout, step, tau in ((1.5e3, 0.095, 150e-9), (1e3, 0.189, 170e-9), (2e3, 0.093, 160e-9))]
    assert figures["early_error_mv"] == pytest.approx(max(early), rel=0.01)


@pytest.mark.parametrize("first, last", [(3e3, 0.5e3), (0.5e3, 3e3)])
def test_the_worst_step_is_found_at_either_end(tmp_path, first, last):
    taus = (200e-9, 150e-9, 100e-9) if first > last else (100e-9, 150e-9, 200e-9)
    figures, _ = simulate_figures(preset_deck(taus, (first, 1e3, last)), tmp_path)
    assert figures["rout_kohm"] == pytest.approx(max(first, last) / 1e3, rel=0.01)
    slowest = settling(taus[0], 0.095) if first > last else settling(taus[2], 0.093)
    assert figures["settle_vz_ns"] == pytest.approx(slowest, abs=2)


def test_a_node_still_moving_at_the_end_of_a_step_gives_no_figures(tmp_path):
    figures, log = simulate_figures(preset_deck((150e-9, 1e-6, 150e-9), (1e3, 1e3, 1e3)), tmp_path)
    assert "settle_vz_ns" not in figures
    assert "VZ had not settled well before the end of step 1" in log
    assert "no figures" in log


def test_vctrl_beyond_vz_gives_no_figures(tmp_path):
    figures, log = simulate_figures(preset_deck((150e-9, 150e-9, 150e-9), (1e3, -7e3, 1e3)), tmp_path)
    assert "rout_kohm" not in figures
    assert "VCTRL does not lie between VZ and its end in step 1" in log
