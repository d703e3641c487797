#!/usr/bin/env python3
"""Makes the datasheet plots from the runs of make typical: the tuning curves from the vco bench at
tt 25 C, the lock transient from the loop bench at tt, and the phase noise by source from the model
bench at tt. Generated PNGs go beside this script."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dalrail import measure  # noqa: E402

LOOP_RUN = ROOT / "build/signoff/dalrail.sim.loop/spec/loop/tt"
VCO_RUNS = ROOT / "build/signoff/dalrail.sim.vco/spec/vco"
MODEL_RUN = ROOT / "build/signoff/dalrail.sim.model/spec/model/tt"
VOLTAGES = (0.15, 0.45)


def read_bands(log):
    """Band frequencies at the two ends of the control window, from a vco bench log."""
    rows = []
    for line in Path(log).read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "band" and fields[2] == "GHz":
            rows.append((int(fields[1]), float(fields[3]), float(fields[4])))
    if sorted(row[0] for row in rows) != list(range(32)):
        raise SystemExit(f"plots: {log} does not hold all 32 bands")
    return np.array([row[1:] for row in sorted(rows)])


def tuning_curves(log):
    frequencies = read_bands(log)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(32):
        axes.plot(VOLTAGES, frequencies[band], color=plt.cm.viridis(band / 31), linewidth=1)
    axes.axhspan(1.5, 3.0, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning, bands 0 to 31, tt 25 C (vco bench: bias, REG2, ring, outbuf)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_tt.png")


def read_whole_run(path):
    """The loop bench's joined lock run: a header of names, then one row of numbers a time point."""
    try:
        lines = Path(path).read_text().splitlines()
        names = lines[0].split()
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except (OSError, ValueError, IndexError) as error:
        raise SystemExit(f"plots: cannot read {path} ({error})") from error
    if names[:2] != ["time", "v(vctrl)"] or values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        raise SystemExit(f"plots: {path} is not a table of time, VCTRL and LOCK")
    return {name: values[:, place] for place, name in enumerate(names)}


def lock_transient(run):
    table = read_whole_run(Path(run) / "whole.txt")
    time = table["time"]
    trajectory = np.loadtxt(Path(run) / "trajectory.txt", skiprows=1, ndmin=2)
    if trajectory.shape[1] != 4:
        raise SystemExit(f"plots: {run}/trajectory.txt is not cycle, time, transistor and model columns")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    step = max(1, time.size // 20000)
    top.plot(time[::step] * 1e9, table["v(vctrl)"][::step], linewidth=0.8)
    top.set_ylabel("VCTRL (V)")
    top.set_title("Lock at N = 12, 3.0 GHz, tt 25 C (transistor loop with the controller, and model)", fontsize=10)
    bottom.plot(trajectory[:, 1], trajectory[:, 2], marker=".", linewidth=0.8, label="schematic")
    bottom.plot(trajectory[:, 1], trajectory[:, 3], linewidth=1.0, label="model")
    bottom.set_ylabel("FB - REF (ps)")
    bottom.set_xlabel("time (ns)")
    if "v(lock)" in table:
        rise = measure.crossings(time, table["v(lock)"], table["v(lock)"].max() / 2)
        if rise.size:
            for axes in (top, bottom):
                axes.axvline(rise[0] * 1e9, color="0.4", linestyle="--", linewidth=0.8, label="LOCK")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_tt.png")


def phase_noise(run):
    path = Path(run) / "phase_noise.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split()[1:]
    data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise SystemExit(f"plots: {path} is not a table of frequency and {len(names)} sources")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column, name in enumerate(names, start=1):
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"color": plt.cm.tab20(column % 20),
                                                                              "linewidth": 0.9}
        if name == "total" or data[:, column].max() > -160:
            axes.semilogx(data[:, 0], data[:, column], label=name, **style)
    axes.set_ylim(-160, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at 3.0 GHz, tt (model bench, estimate from device noise)",
                   fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/phase_noise_tt.png")


if __name__ == "__main__":
    # plots.py [tuning|lock|noise [RUN]]: RUN is another vco log, loop or model run folder, such as a
    # sign-off run's
    what = sys.argv[1:2] or ["tuning", "lock", "noise"]
    source = sys.argv[2:3]
    if "tuning" in what:
        logs = sorted(VCO_RUNS.glob("tt_temp_25*/run.log"))
        if not source and not logs:
            raise SystemExit(f"plots: no vco run at tt 25 C under {VCO_RUNS}; run make typical first")
        tuning_curves(source[0] if source else logs[0])
    if "lock" in what:
        lock_transient(source[0] if source else LOOP_RUN)
    if "noise" in what:
        phase_noise(source[0] if source else MODEL_RUN)
