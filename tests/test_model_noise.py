import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model_noise as noise  # noqa: E402
import model_supply as supply  # noqa: E402
from dalrail import measure  # noqa: E402

ORDER = [0, 3, 4, 7, 8, 1, 2, 5, 6, 9]  # crossing labels of a five-stage ring in time order
PERIOD = 1 / 3e9


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


# SYNTHETIC RING EDGES

def steady_edges(count, period=PERIOD, start=0.0):
    offsets = np.array([0.0, -1.3, -0.6, -1.2, -0.4, -1.3, -0.6, -1.35, -0.66, -1.3]) * 1e-12
    index = np.arange(count)
    labels = np.array([ORDER[n % 10] for n in index])
    return start + index * period / 10 + offsets[labels], labels, offsets


def kicked_edges(response, drift=0.0):
    """Edges of a ring kicked at the schedule's times; response(phase) in rad/C. Each kick also
    changes the period by drift (relative), as a slow node would."""
    kicks, charges, stop = noise.kick_schedule(PERIOD)
    count = int(stop / PERIOD * 10) + 20
    times, labels, offsets = steady_edges(count)
    index = np.arange(count)
    expected = []
    for kick, charge in zip(kicks, charges):
        reference = times[(labels == 2) & (times < kick - noise.KICK_WIDTH)][-1]
        phase = 2 * math.pi * ((kick - reference) / PERIOD % 1.0)
        value = response(phase)
        expected.append((phase, value))
        after = times > kick
        middle = np.interp(kick, times, index)
        times = times + after * (-value * charge * PERIOD / (2 * math.pi) + drift * PERIOD / 10 * (index - middle))
    return times, labels, offsets, kicks, charges, np.array(expected)


def test_kick_response_recovers_the_sensitivity_with_its_sign():
    def response(phase):
        return 4e12 * math.cos(phase) + 1e12 * math.sin(2 * phase) + 3e11

    times, labels, offsets, kicks, charges, expected = kicked_edges(response)
    phases, values, residual = noise.kick_response(times, labels, kicks, charges, 2, offsets, PERIOD)
    assert phases == pytest.approx(expected[:, 0], abs=1e-9)
    assert values == pytest.approx(expected[:, 1], rel=1e-6, abs=1e3)
    assert residual < 1e-18


def test_kick_response_ignores_a_slow_frequency_nudge():
    times, labels, offsets, kicks, charges, expected = kicked_edges(lambda phase: 2e12, drift=1e-5)
    _, values, _ = noise.kick_response(times, labels, kicks, charges, 2, offsets, PERIOD)
    assert values == pytest.approx(np.full(values.size, 2e12), rel=1e-4)


def test_late_edges_after_a_positive_kick_give_a_negative_response():
    times, labels, offsets, kicks, charges, _ = kicked_edges(lambda phase: -2e12)
    _, values, _ = noise.kick_response(times, labels, kicks, charges, 2, offsets, PERIOD)
    assert np.all(values < 0)
    assert values == pytest.approx(np.full(values.size, -2e12), rel=1e-6)


def test_kick_response_refuses_bad_kicks():
    times, labels, offsets, kicks, charges, _ = kicked_edges(lambda phase: 1e12)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(times, labels, kicks, charges[:-1], 2, offsets, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(times, labels, kicks, np.zeros_like(charges), 2, offsets, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(times, labels, kicks[0] + 0.5 * (kicks - kicks[0]), charges, 2, offsets, PERIOD)


def test_kick_phases_step_evenly():
    kicks, charges, stop = noise.kick_schedule(PERIOD)
    steps = ((kicks - kicks[0]) / PERIOD) % 1.0
    assert np.sort(steps) == pytest.approx(np.arange(noise.KICKS) / noise.KICKS, abs=1e-9)
    assert np.abs(charges) == pytest.approx(np.full(noise.KICKS, noise.KICK_CHARGE))
    assert charges[0] == -charges[1]
    assert stop > kicks[-1]


def test_label_offsets_and_period():
    times, labels, offsets = steady_edges(60, start=1e-9)
    found, period = noise.label_offsets(times, labels, 10)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found - found[0] == pytest.approx(offsets - offsets[0], abs=1e-18)


def test_labelled_crossings_need_a_steady_order():
    time = np.linspace(0, 4e-9, 8001)
    waves = [0.55 * (np.sin(2 * math.pi * 3e9 * time - 2 * math.pi * k * 2 / 5) > 0) for k in range(5)]
    times, labels = noise.labelled_crossings(time, waves, 0.275)
    assert set(labels) == set(range(10))
    assert np.all(labels[10:] == labels[:-10])
    waves[2] = 0.55 * (np.sin(2 * math.pi * 4.1e9 * time) > 0)
    with pytest.raises(noise.NoiseError):
        noise.labelled_crossings(time, waves, 0.275)


def test_isf_summary_from_even_samples():
    phases = 2 * math.pi * np.arange(36) / 36
    mean, rms = noise.isf_summary(phases, 1 + 2 * np.cos(phases))
    assert mean == pytest.approx(1.0)
    assert rms == pytest.approx(math.sqrt(3.0))
    with pytest.raises(noise.NoiseError):
        noise.isf_summary(phases / 2, 1 + 2 * np.cos(phases))


# NOISE ARITHMETIC

def snapshots(white, flicker, count=36):
    return [{"n.x.m1": (white[k] + flicker[k], flicker[k])} for k in range(count)]


def test_ring_phase_psd_white_noise_known_answer():
    frequency = np.array([1e5, 1e6, 1e7])
    phases = 2 * math.pi * np.arange(36) / 36
    white = [np.full(3, 4e-24)] * 36
    flicker = [np.zeros(3)] * 36
    total, fast, slow = noise.ring_phase_psd(frequency, np.full(36, 5e12), snapshots(white, flicker), 5)
    assert total == pytest.approx(5 * 25e24 * 4e-24 / (2 * math.pi * frequency) ** 2, rel=1e-12)
    assert np.all(slow == 0)
    total, _, _ = noise.ring_phase_psd(frequency, 5e12 * np.cos(phases), snapshots(white, flicker), 5)
    assert total == pytest.approx(5 * 12.5e24 * 4e-24 / (2 * math.pi * frequency) ** 2, rel=1e-9)


def test_ring_phase_psd_flicker_follows_the_mean_sensitivity():
    frequency = np.array([1e5, 1e6])
    phases = 2 * math.pi * np.arange(36) / 36
    level = np.array([1e-21, 1e-22])
    white = [np.zeros(2)] * 36
    even = [level] * 36
    _, _, slow = noise.ring_phase_psd(frequency, 3e12 * np.cos(phases), snapshots(white, even), 5)
    assert slow == pytest.approx(np.zeros(2), abs=1e-30)
    shaped = [level * (1 + math.cos(phase)) ** 2 for phase in phases]
    _, _, slow = noise.ring_phase_psd(frequency, 3e12 * np.cos(phases), snapshots(white, shaped), 5)
    assert slow == pytest.approx(5 * (3e12 / 2) ** 2 * level / (2 * math.pi * frequency) ** 2, rel=1e-9)


def test_ring_phase_psd_refuses_mismatched_snapshots():
    frequency = np.array([1e6])
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd(frequency, np.ones(35), snapshots([np.ones(1)] * 36, [np.zeros(1)] * 36), 5)
    broken = snapshots([np.ones(1)] * 36, [np.zeros(1)] * 36)
    broken[3] = {"n.x.m2": (np.ones(1), np.zeros(1))}
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd(frequency, np.ones(36), broken, 5)


# Held levels and DC points of stage 2 from the model bench at tt with 0.30 fF of wire load,
# where Newton from zero put the kicked node at -2732 V.
SNAPSHOT = {"r2": 0.017895, "s1": 0.553626, "t1": 0.0129, "supply": 0.553626}


def test_snapshot_deck_starts_from_the_run_and_prints_its_point():
    ring = noise.Ring(ROOT / "spice" / "ring.sp")
    values = {node: 0.25 for node in ring.nodes} | SNAPSHOT | {"iref": 0.195}
    corner = {"header": "header.spice", "netlist": "cells.spice"}
    deck = noise.snapshot_deck(corner, ring, 19, values, "stage14")
    assert ".nodeset v(xring.r2)=0.017895 v(xring.s1)=0.553626 v(xring.t1)=0.012900" in deck
    assert "Vsnap_r2 snap_r2 0 0.017895" in deck and "Vsnap_s1" not in deck
    for node in ("r2", "s1", "t1"):
        assert f"echo dc_{node} = $&value" in deck
    assert deck.index("\nop\n") < deck.index("\nrun\n") < deck.index("wrdata stage14_noise.txt")


def test_check_snapshot_takes_the_held_point_and_refuses_a_false_root():
    ring = noise.Ring(ROOT / "spice" / "ring.sp")
    good = {"dc_r2": 0.014594, "dc_s1": 0.553647, "dc_t1": 0.012929}
    found = noise.check_snapshot(good, ring, SNAPSHOT, "stage14")
    assert found == {"r2": 0.014594, "s1": 0.553647, "t1": 0.012929}
    for bad in ({"dc_r2": -2731.72}, {"dc_t1": 1284.87}, {"dc_r2": SNAPSHOT["r2"] + 0.06},
                {"dc_s1": SNAPSHOT["supply"] + 0.06}, {"dc_t1": -0.06}, {"dc_r2": math.nan}):
        with pytest.raises(noise.NoiseError):
            noise.check_snapshot(good | bad, ring, SNAPSHOT, "stage14")
    with pytest.raises(noise.NoiseError):
        noise.check_snapshot({"dc_r2": 0.014594, "dc_s1": 0.553647}, ring, SNAPSHOT, "stage14")


def test_gated_noise_scales_white_by_duty_and_flicker_by_its_square():
    assert noise.gated(np.array([4.0]), np.array([8.0]), 0.25) == pytest.approx([1.5])
    with pytest.raises(noise.NoiseError):
        noise.gated(np.array([4.0]), np.array([8.0]), 0.0)
    with pytest.raises(noise.NoiseError):
        noise.gated(np.array([4.0]), np.array([8.0]), 1.5)


# LOCK PULSES AND THE DETECTOR ON VDD_CP

def lock_table(pulses, level=0.6, step=0.5e-12):
    """UP and DN as 10 ps ramps, each (rise, fall) in s after LOCK_EDGE, at VDD_CP level."""
    time = np.arange(0, noise.LOCK_EDGE + 0.6e-9 + step / 2, step)
    table = {"time": time}
    for name, (rise, fall) in pulses.items():
        up = np.clip((time - noise.LOCK_EDGE - rise) / 10e-12, 0, 1)
        down = np.clip((time - noise.LOCK_EDGE - fall) / 10e-12, 0, 1)
        table[name] = level * (up - down)
    return table, noise.LOCK_EDGE + 0.6e-9


def test_lock_pulse_widths_of_up_and_dn_in_order():
    table, stop = lock_table({"v(up)": (20e-12, 78e-12), "v(dn)": (21e-12, 79.8e-12)})
    assert noise.lock_pulse_widths(table, 0.6, stop) == [near(58e-12, 1e-6), near(58.8e-12, 1e-6)]
    table, stop = lock_table({"v(up)": (21e-12, 79.8e-12), "v(dn)": (20e-12, 78e-12)})
    assert noise.lock_pulse_widths(table, 0.6, stop) == [near(58.8e-12, 1e-6), near(58e-12, 1e-6)]


def test_a_missing_or_doubled_lock_pulse_fails():
    table, stop = lock_table({"v(up)": (20e-12, 78e-12), "v(dn)": (21e-12, 79.8e-12)})
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(noise.NoiseError):
        noise.lock_pulse_widths(table, 0.6, stop)
    table, stop = lock_table({"v(up)": (20e-12, 78e-12), "v(dn)": (21e-12, 79.8e-12)})
    table["v(up)"] = table["v(up)"] + lock_table({"v(up)": (200e-12, 260e-12)})[0]["v(up)"]
    with pytest.raises(noise.NoiseError):
        noise.lock_pulse_widths(table, 0.6, stop)
    table, stop = lock_table({"v(up)": (20e-12, 78e-12)})
    with pytest.raises(measure.MeasurementError):
        noise.lock_pulse_widths(table, 0.6, stop)


def test_lock_charge_counts_the_comparison_alone_with_up_positive():
    table, stop = lock_table({"v(up)": (20e-12, 78e-12), "v(dn)": (21e-12, 79.8e-12)})
    time = table["time"]
    up = (time >= noise.LOCK_EDGE + 20e-12) & (time < noise.LOCK_EDGE + 70e-12)
    dn = (time >= noise.LOCK_EDGE + 80e-12) & (time < noise.LOCK_EDGE + 100e-12)
    early = time < noise.LOCK_EDGE - 0.2e-9
    table["i(vhold)"] = np.where(up, 20e-6, 0.0) - np.where(dn, 10e-6, 0.0) + np.where(early, 1e-3, 0.0)
    assert noise.lock_charge(table, stop) == pytest.approx(1e-15 - 0.2e-15, rel=0.02)


def test_lock_charge_needs_the_current_and_the_whole_comparison():
    table, stop = lock_table({"v(up)": (20e-12, 78e-12), "v(dn)": (21e-12, 79.8e-12)})
    with pytest.raises(measure.MeasurementError):
        noise.lock_charge(table, stop)
    table["i(vhold)"] = np.zeros_like(table["time"])
    with pytest.raises(noise.NoiseError):
        noise.lock_charge(table, stop + 1e-9)


def test_width_change_is_a_central_difference_with_its_sign():
    low, high = [60e-12, 61e-12], [57e-12, 58.5e-12]
    up, dn = supply.width_change(low, high, 0.018)
    assert up == near(-3e-12 / 0.036, 1e-9)
    assert dn == near(-2.5e-12 / 0.036, 1e-9)
    assert supply.width_change(high, low, 0.018) == [near(3e-12 / 0.036, 1e-9), near(2.5e-12 / 0.036, 1e-9)]


@pytest.mark.parametrize("low, high, step", [([60e-12], [57e-12, 58e-12], 0.018),
                                             ([60e-12, 61e-12], [57e-12, math.nan], 0.018),
                                             ([60e-12, 61e-12], [57e-12, 58e-12], 0.0)])
def test_width_change_needs_both_widths_and_a_step(low, high, step):
    with pytest.raises(noise.NoiseError):
        supply.width_change(low, high, step)


def test_supply_paths_need_the_pump_currents(tmp_path):
    corner = {"header": "h.spice", "netlist": "n.spice", "ref_edge_s": 40e-12}
    for currents in (None, (20e-6,)):
        with pytest.raises(noise.NoiseError):
            supply.measure_all(corner, tmp_path, 23, 25, currents)
    assert not any(tmp_path.iterdir())


def test_lock_deck_is_taken_over_only_when_it_is_the_same():
    corner = {"header": "h.spice", "netlist": "n.spice", "ref_edge_s": 40e-12}
    point = {"vddcp": 0.5962, "sink": 3.1e-6}
    assert supply.same_lock_deck(corner, 25, point, {"vddcp": 0.59620001, "sink": 3.1e-6, "duty": 0.01})
    assert not supply.same_lock_deck(corner, 25, point, {"vddcp": 0.5963, "sink": 3.1e-6, "duty": 0.01})
    assert not supply.same_lock_deck(corner, 25, point, {"vddcp": 0.5962, "sink": 3.2e-6, "duty": 0.01})
    assert not supply.same_lock_deck(corner, 25, point, None)


REFBUF = """.subckt refbuf VDD VSS IN OUT
Nmp1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nmn1 mid IN VSS VSS nmos_lvt l=20n nfin=1
Nmp2 OUT mid VDD VDD pmos_lvt l=20n nfin=4
Nmn2 OUT mid VSS VSS nmos_lvt l=20n nfin=2
.ends refbuf
"""


def test_path_run_is_taken_over_only_when_it_is_the_same(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(REFBUF)
    corner = {"header": "h.spice", "netlist": str(netlist), "ref_edge_s": 50e-12, "vdd": 0.7}
    deck = noise.path_plan(corner, "reference", 0.55, 20e-12, 0.5962, True)[3]
    assert "pwl(" in deck and ".tran 1p 4.7000e-09" in deck
    assert supply.same_path_deck(corner, "reference", 0.55, 20e-12, 0.59620001, {"deck": deck})
    assert not supply.same_path_deck(corner, "reference", 0.55, 20e-12, 0.5963, {"deck": deck})
    nominal = noise.path_plan(corner, "reference", 0.55, 20e-12, 0.5962, False)[3]
    assert not supply.same_path_deck(corner, "reference", 0.55, 20e-12, 0.5962, {"deck": nominal})
    assert not supply.same_path_deck(corner, "reference", 0.55, 20e-12, 0.5962, None)
    written = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert "v(vdd)" in written.split() and "v(vddcp)" in written.split()


def test_rows_until_keeps_the_rows_up_to_the_stop():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    rows = noise.rows_until({"time": time, "v(a)": np.array([0.1, 0.2, 0.9, 0.4])}, 2e-9)
    assert list(rows["time"]) == [0.0, 1e-9, 2e-9] and list(rows["v(a)"]) == [0.1, 0.2, 0.9]
    with pytest.raises(noise.NoiseError):
        noise.rows_until({"time": time, "v(a)": time}, 4e-9)
    with pytest.raises(measure.MeasurementError):
        noise.rows_until({"v(a)": time}, 2e-9)


def test_edge_psd_is_single_sided():
    slow = np.array([1e-35, 0.0])
    assert noise.edge_psd(1e-26, slow, 250e6) == pytest.approx([8e-35 + 1e-35, 8e-35])


def test_sensitivities_solve_both_bias_lines_and_the_supply():
    base = {"period": PERIOD, "pb": 0.22, "nb": 0.31, "supply": 0.55}
    kpb, knb = -2e10, 3e10
    frequency = 1 / PERIOD

    def window(dpb, dnb, dv=0.0, dfrequency=0.0):
        move = kpb * dpb + knb * dnb + dfrequency
        return {"period": 1 / (frequency + move), "pb": 0.22 + dpb, "nb": 0.31 + dnb, "supply": 0.55 + dv}

    windows = {"pb": window(1e-3, 2e-4), "nb": window(0.0, 1e-3),
               "supply": window(5e-3, 3e-4, 5.5e-3, dfrequency=-0.2 * frequency * 0.01 - kpb * 5e-3 - knb * 3e-4)}
    found_pb, found_nb, s_ring = noise.sensitivities(base, windows)
    assert found_pb == pytest.approx(kpb, rel=1e-6)
    assert found_nb == pytest.approx(knb, rel=1e-6)
    assert s_ring == pytest.approx(-0.2, rel=1e-6)
    windows["nb"] = window(2e-3, 4e-4)
    with pytest.raises(noise.NoiseError):
        noise.sensitivities(base, windows)


# EDGE PATHS

TOY = """.subckt toy VDD VSS IREF OUT
Np0 IREF IREF VDD VDD pmos_lvt l=40n nfin=6 ; diode
Np1 NG IREF VDD VDD pmos_lvt l=40n nfin=8 ; copy
Nn0 NG NG VSS VSS nmos_lvt l=40n nfin=5 ; diode
Rf NG NF {1meg*res_scale}
Cf NF VSS {2p*cap_scale}
Nleg PB NF VSS VSS nmos_lvt l=40n nfin=5 ; leg
Npd PB PB VDD VDD pmos_lvt l=40n nfin=10 ; diode
Nps1 S1 PB VDD VDD pmos_lvt l=40n nfin=80 ; source
Npi1 R2 R1 S1 VDD pmos_lvt l=20n nfin=100 ; switch
Nni1 R2 R1 T1 VSS nmos_lvt l=20n nfin=100 ; switch
Nns1 T1 PB VSS VSS nmos_lvt l=40n nfin=80 ; source
Ninv OUT R2 VSS VSS nmos_lvt l=20n nfin=1 ; load
.ends toy
.subckt inv2 VDD VSS IN OUT
Nmp1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nmn1 mid IN VSS VSS nmos_lvt l=20n nfin=1
Nmp2 OUT mid VDD VDD pmos_lvt l=20n nfin=4
Nmn2 OUT mid s2 VSS nmos_lvt l=20n nfin=2
Nmn3 s2 VDD VSS VSS nmos_lvt l=20n nfin=2
+ ; continued
.ends inv2
"""


@pytest.fixture
def toy(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(TOY)
    return path


def test_subcircuit_groups(toy):
    ports, devices = noise.subcircuit(toy, "toy")
    assert ports == ["vdd", "vss", "iref", "out"]
    line = {device.name for device in noise.line_group(devices, "iref", {"vdd", "vss"})}
    assert line == {"np0", "np1", "nn0", "rf"}
    stage = {device.name for device in noise.channel_group(devices, "r2", set(ports) | {"r1", "r2"})}
    assert stage == {"nps1", "npi1", "nni1", "nns1"}
    assert "s1" in noise.internal_nodes(ports, devices) and "iref" not in noise.internal_nodes(ports, devices)


def test_subcircuit_refuses_unknown_lines_and_cells(toy, tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.subcircuit(toy, "missing")
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt bad A B\nQ1 A B 0 npn\n.ends bad\n")
    with pytest.raises(noise.NoiseError):
        noise.subcircuit(broken, "bad")


NESTED = TOY + """.subckt pair VDD VSS IN OUT
Xfirst VDD VSS IN mid inv2
Nload mid OUT VSS VSS nmos_lvt l=20n nfin=1
Xsecond VDD VSS mid OUT inv2
.ends pair
"""


def test_subcircuit_flattens_its_instances_as_ngspice_names_them(tmp_path):
    path = tmp_path / "nested.sp"
    path.write_text(NESTED)
    ports, devices = noise.subcircuit(path, "pair")
    assert ports == ["vdd", "vss", "in", "out"]
    found = {device.name: device for device in devices}
    assert len(devices) == 11 and "nload" in found
    assert found["xfirst.nmp1"].nodes == ["xfirst.mid", "vdd"] and found["xfirst.nmp1"].gate == "in"
    assert found["xfirst.nmp2"].nodes == ["mid", "vdd"] and found["xsecond.nmp1"].gate == "mid"
    assert found["xsecond.nmn3"].nodes == ["xsecond.s2", "vss"] and found["xsecond.nmn3"].gate == "vdd"
    flat = noise.Flat(path, [("xp", "pair", ["vdd", "0", "a", "b"])], {"vdd"})
    names = {device.name for device in flat.devices}
    assert "n.xp.xsecond.nmn2" in names and "n.xp.nload" in names
    assert {"xp.mid", "xp.xfirst.mid", "xp.xsecond.s2"} <= flat.nodes
    assert "xp.xsecond.s2" in flat.series and "xp.mid" not in flat.series


def test_subcircuit_refuses_a_wrong_instance(tmp_path):
    path = tmp_path / "nested.sp"
    for line in ("Xfirst VDD VSS IN inv2", "Xfirst VDD VSS IN mid missing", "Xfirst VDD VSS IN OUT pair"):
        path.write_text(NESTED.replace("Xfirst VDD VSS IN mid inv2", line))
        with pytest.raises(noise.NoiseError):
            noise.subcircuit(path, "pair")


def test_outbuf_holds_its_front_end():
    ports, devices = noise.subcircuit(ROOT / "spice" / "outbuf.sp", "outbuf",
                                      noise.subcircuits(ROOT / "spice" / "outbuf_front.sp")
                                      | noise.subcircuits(ROOT / "spice" / "outbuf.sp"))
    transistors = [device for device in devices if device.kind == "n"]
    assert len(transistors) == 46
    found = {device.name: device for device in devices}
    assert found["xfront.nin_p"].gate == "in" and found["xfront.nls_n"].nodes == ["clk_ls", "vss"]
    assert found["ndv1_p"].gate == "clk_ls" and found["nck1_n"].gate == "clk_ls"


def ramp(time, start, rising, width=10e-12, high=0.7):
    share = np.clip((time - start) / width, 0, 1)
    return high * (share if rising else 1 - share)


def test_trace_edge_follows_the_last_input_to_switch(toy):
    flat = noise.Flat(toy, [("x1", "inv2", ["vdd", "0", "a", "b"])], {"vdd"})
    assert "x1.s2" in flat.series
    time = np.linspace(0, 100e-12, 1001)
    table = {"time": time, "v(a)": ramp(time, 15e-12, True), "v(x1.mid)": ramp(time, 25e-12, False),
             "v(b)": ramp(time, 35e-12, True)}
    chain = noise.trace_edge(flat, table, "b", 40e-12, "a")
    assert [node for node, _ in chain] == ["a", "x1.mid", "b"]
    assert [moment for _, moment in chain] == pytest.approx([20e-12, 30e-12, 40e-12])
    table["v(x1.mid)"] = np.full_like(time, 0.7)
    with pytest.raises(noise.NoiseError):
        noise.trace_edge(flat, table, "b", 40e-12, "a")


def test_edge_rise_time_counts_from_the_rail():
    time = np.linspace(0, 100e-12, 10001)
    table = {"time": time, "v(n)": ramp(time, 30e-12, True, width=20e-12)}
    assert noise.edge_rise_time(table, "n", 40e-12) == pytest.approx(8e-12, abs=0.02e-12)
    table = {"time": time, "v(n)": ramp(time, 30e-12, False, width=20e-12)}
    assert noise.edge_rise_time(table, "n", 40e-12) == pytest.approx(8e-12, abs=0.02e-12)


def test_split_chains():
    feedback = [("in", 0), ("a", 1), ("b", 2), ("d", 3), ("fb", 4)]
    output = [("in", 0), ("a", 1), ("b", 2), ("c", 3), ("out", 4)]
    assert noise.split_chains([feedback, output]) == (["a", "b"], ["d", "fb"], ["c", "out"])
    with pytest.raises(noise.NoiseError):
        noise.split_chains([feedback, [("in", 0), ("a", 1), ("c", 2), ("b", 3), ("out", 4)]])


SHIFT = """.subckt shift VDD VDD_VCO VSS IN OUT
Nin_p mid IN VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2
Nin_n mid IN VSS VSS nmos_lvt l=20n nfin=2
Nout_p OUT mid VDD VDD pmos_lvt l=20n nfin=2
Nout_n OUT mid s VSS nmos_lvt l=20n nfin=3
Nfoot s VDD VSS VSS nmos_lvt l=20n nfin=3
.ends shift
.subckt clash VDD VDD_VCO VSS IN OUT
Np1 OUT IN VDD VDD pmos_lvt l=20n nfin=2
Np2 OUT IN VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2
Nn1 OUT IN VSS VSS nmos_lvt l=20n nfin=2
.ends clash
"""


@pytest.fixture
def shift(tmp_path):
    path = tmp_path / "shift.sp"
    path.write_text(SHIFT)
    return noise.Flat(path, [("xs", "shift", ["vdd", "vddvco", "0", "in", "out"]),
                             ("xc", "clash", ["vdd", "vddvco", "0", "in", "both"])], {"vdd", "vddvco"})


def test_each_node_has_the_rail_of_its_drivers(shift):
    assert shift.rail("out") == "vdd"
    assert shift.rail("xs.mid") == "vddvco"
    assert shift.rail("in") is None
    with pytest.raises(noise.NoiseError, match="2 supplies"):
        shift.rail("both")


STEP_TIME = np.linspace(0.0, 3e-9, 60001)
VDD_LOW, VDD_HIGH = 0.665, 0.665 * 1.03
VDD_WAVE = np.interp(STEP_TIME, [0.0, 1.5e-9, 1.52e-9], [VDD_LOW, VDD_LOW, VDD_HIGH])


def edge_on(rail, start, slope, falling=False):
    """An edge that leaves one rail at start and ends on the other, the top following the rail."""
    rise = np.minimum(np.clip(slope * (STEP_TIME - start), 0.0, None), rail)
    return rail - rise if falling else rise


def stepping_run():
    """in from the bench at 0.3 and 2.3 ns, xs.mid falling on a held 0.55 V rail and out rising at
    7 mV/ps on VDD, which steps by 3% at 1.5 ns. Every node is set back at 2 ns."""
    vco = np.full(STEP_TIME.size, 0.55)
    late = STEP_TIME >= 2e-9
    return {"time": STEP_TIME, "v(vdd)": VDD_WAVE, "v(vddvco)": vco,
            "v(in)": np.where(late, edge_on(0.55, 2.3e-9, 55e9), edge_on(0.55, 0.3e-9, 55e9)),
            "v(xs.mid)": np.where(late, edge_on(vco, 2.31e-9, 40e9, True), edge_on(vco, 0.31e-9, 40e9, True)),
            "v(out)": np.where(late, edge_on(VDD_WAVE, 2.32e-9, 7e9), edge_on(VDD_WAVE, 0.32e-9, 7e9))}


def traced(table, nodes, start, stop):
    return [(node, float(moments[(moments > start) & (moments < stop)][0]))
            for node in nodes for moments in [noise.node_crossings(table, node)[0]]]


def test_a_slow_edge_is_read_at_half_its_moving_rail(shift):
    table = stepping_run()
    nodes = ["in", "xs.mid", "out"]
    before, after = (traced(table, nodes, start, start + 1e-9) for start in (0.2e-9, 2.2e-9))
    # the whole wave's mid level reads the same delay on both sides of the step
    old = [supply.chain_delays(chain)["out"] for chain in (before, after)]
    assert old[1] - old[0] == pytest.approx(0.0, abs=0.01e-12)

    before, after = (noise.on_rails(shift, table, chain) for chain in (before, after))
    # out crosses half of 0.665 V 47.5 ps after its start and half of 0.68495 V 48.925 ps after it
    assert dict(before)["out"] == pytest.approx(0.32e-9 + 47.5e-12, abs=0.01e-12)
    assert dict(after)["out"] == pytest.approx(2.32e-9 + 48.925e-12, abs=0.01e-12)
    assert dict(before)["xs.mid"] == pytest.approx(0.31e-9 + 6.875e-12, abs=0.01e-12)
    assert dict(after)["xs.mid"] == pytest.approx(2.31e-9 + 6.875e-12, abs=0.01e-12)
    assert dict(before)["in"] == dict(traced(table, ["in"], 0.2e-9, 1.2e-9))["in"]
    delays = [supply.chain_delays(chain) for chain in (before, after)]
    change = (delays[1]["out"] - delays[0]["out"]) / (VDD_HIGH - VDD_LOW)
    assert change == pytest.approx(1.425e-12 / (VDD_HIGH - VDD_LOW), rel=1e-3)
    assert change == pytest.approx(71.4e-12, rel=2e-3)


def test_a_crossing_that_is_missing_doubled_or_turned_fails(shift):
    table = stepping_run()
    with pytest.raises(noise.NoiseError, match="0 times"):
        noise.rail_crossing(table, "out", "vdd", 1.0e-9)
    pulse = {"time": STEP_TIME, "v(vdd)": VDD_WAVE,
             "v(out)": edge_on(VDD_WAVE, 0.3e-9, 50e9) - edge_on(VDD_WAVE, 0.33e-9, 50e9)}
    with pytest.raises(noise.NoiseError, match="2 times"):
        noise.rail_crossing(pulse, "out", "vdd", 0.32e-9)
    # a moment on the flat top of out, 30 ps after its crossing, is not on a rising edge
    with pytest.raises(noise.NoiseError, match="other way"):
        noise.rail_crossing(table, "out", "vdd", 0.32e-9 + 47.5e-12 + 60e-12, window=100e-12)
    del table["v(vdd)"]
    with pytest.raises(noise.NoiseError, match="rail vdd"):
        noise.on_rails(shift, table, [("out", 0.37e-9)])


def test_feedback_segments_part_at_the_split():
    feedback = [("in_clk", 1.0e-9), ("a", 1.01e-9), ("split", 1.02e-9), ("d", 1.05e-9), ("fb", 1.08e-9)]
    output = [("in_clk", 1.0e-9), ("a", 1.01e-9), ("split", 1.02e-9), ("c", 1.04e-9), ("clkout", 1.11e-9)]
    found = supply.feedback_segments((feedback, output), "split")
    assert found["shared"] == pytest.approx(20e-12, abs=1e-18)
    assert found["divider"] == pytest.approx(60e-12, abs=1e-18)
    assert found["outbuf"] == pytest.approx(90e-12, abs=1e-18)
    with pytest.raises(noise.NoiseError):
        supply.feedback_segments((feedback, output), "c")


def test_delay_as_ring_moves_the_edge_by_the_delay():
    frequency = np.array([1e5, 1e7])
    transfer = supply.delay_as_ring(frequency, 2e-12)
    # the model turns ring frequency into output edge time as -K / (j f) / (2 pi F) outside the loop
    edge = -transfer / (1j * frequency) / (2 * math.pi * noise.F_TARGET)
    assert edge == pytest.approx(np.full(2, 2e-12 + 0j))
    assert np.all(transfer.imag < 0)


# READING RESULTS

def write_noise(folder, name, frequency, vectors, log="Using SPARSE 1.3 as Direct Linear Solver\n"):
    names = ["frequency"] + list(vectors)
    rows = [" ".join(f"{value:.6e}" for value in [f] + [vectors[key][k] for key in vectors])
            for k, f in enumerate(frequency)]
    Path(folder, f"{name}_noise.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    Path(folder, f"{name}.log").write_text(log)


def test_read_columns_refuses_garbled_tables(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "missing.txt", "frequency")
    path = tmp_path / "table.txt"
    path.write_text("frequency a\n1e3 2\n1e4 x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, "frequency")
    path.write_text("frequency a\n1e3 2\n1e4\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, "frequency")
    path.write_text("time a\n1e3 2\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, "frequency")
    path.write_text("frequency a a\n1e3 2 3\n")
    assert noise.read_columns(path, "frequency")["a"] == pytest.approx([2])


def test_noise_table_checks_solver_and_sweep(tmp_path):
    frequency = np.logspace(math.log10(noise.F_LOW), math.log10(noise.F_HIGH), 45)
    vectors = {"onoise_spectrum": np.ones(45), "inoise_spectrum": np.ones(45)}
    write_noise(tmp_path, "good", frequency, vectors)
    assert noise.noise_table(tmp_path, "good")["frequency"] == pytest.approx(frequency)
    write_noise(tmp_path, "klu", frequency, vectors, log="Using KLU as Direct Linear Solver\n")
    with pytest.raises(noise.NoiseError):
        noise.noise_table(tmp_path, "klu")
    write_noise(tmp_path, "short", frequency[:30], {key: value[:30] for key, value in vectors.items()})
    with pytest.raises(noise.NoiseError):
        noise.noise_table(tmp_path, "short")


def test_group_noise_attributes_every_device(tmp_path):
    frequency = np.array([1e4, 1e5])
    table = {"frequency": frequency, "onoise_spectrum": np.ones(2),
             "onoise_n.xa.m1": np.array([3.0, 2.0]), "onoise_n.xa.m1_1overf": np.array([2.0, 1.0]),
             "onoise_n.xa.m1_id": np.array([2.2, 1.7]), "onoise_r.xa.r1": np.array([4.0, 4.0]),
             "onoise_n.xb.m2": np.array([5.0, 5.0])}
    groups = {"a": noise.within("xa"), "m1": noise.within("xa", {"m1"})}
    with pytest.raises(noise.NoiseError):
        noise.group_noise(table, groups, lambda device: False)
    groups = {"a": noise.within("xa", {"r1"}), "m1": noise.within("xa", {"m1"})}
    with pytest.raises(noise.NoiseError):
        noise.group_noise(table, groups, lambda device: False)
    result = noise.group_noise(table, groups, noise.within("xb"), transfer=np.array([2.0, 2.0]))
    assert result["m1"][0] == pytest.approx([9 / 4, 4 / 4])
    assert result["m1"][1] == pytest.approx([4 / 4, 1 / 4])
    assert result["a"][0] == pytest.approx([16 / 4, 16 / 4])


def test_check_sources_refuses_bad_tables():
    frequency = np.logspace(math.log10(noise.F_LOW), math.log10(noise.F_HIGH), 45)
    good = {"ring": ("vco", frequency, np.full(45, 1e-12))}
    assert noise.check_sources(good) is good
    for bad in ({"ring": ("phase", frequency, np.full(45, 1e-12))},
                {"ring": ("vco", frequency[:20], np.full(20, 1e-12))},
                {"ring": ("vco", frequency, np.full(45, -1e-12))},
                {"ring": ("vco", frequency, np.full(44, 1e-12))},
                {"ring": ("vco", frequency, np.full(45, np.nan))}):
        with pytest.raises(noise.NoiseError):
            noise.check_sources(bad)


def test_read_figures_and_need(tmp_path):
    Path(tmp_path, "run.log").write_text("noise\nvreg = 0.5536\niref = 5.0e-6\n")
    figures = noise.read_figures(tmp_path, "run")
    assert noise.need(figures, ["vreg", "iref"], "run") == [0.5536, 5e-6]
    with pytest.raises(noise.NoiseError):
        noise.need(figures, ["vreg", "missing"], "run")
    Path(tmp_path, "bad.log").write_text("vreg = nonsense\n")
    with pytest.raises(noise.NoiseError):
        noise.read_figures(tmp_path, "bad")
