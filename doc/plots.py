#!/usr/bin/env python3
"""Makes the datasheet plots: tuning curves at tt from short ring runs, and the lock transient from
the last loop run at tt (make typical runs it first). Generated PNGs go beside this script."""

import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import cost  # noqa: E402
import loop  # noqa: E402
from dalrail import measure, ngspice  # noqa: E402

LOOP_RUN = ROOT / "build/signoff/dalrail.sim.loop/spec/loop/tt"
VOLTAGES = (0.15, 0.30, 0.45)
WORKERS = 4


def typical_setting():
    corner = next(c for c in cost.corners() if c["name"] == "tt")
    folder = ROOT / "build/plots"
    header, netlist = cost.write_header(folder, corner)
    return {"corner": "tt", "vdd": corner["vdd"], "temp": corner["temp"], **corner["params"],
            "header": header, "netlist": netlist, "dir": folder}


def band_frequency(job):
    setting, band, vctrl = job
    folder = Path(setting["dir"]) / f"b{band}_{vctrl:.3f}"
    ngspice.write_spiceinit(folder)
    return loop.frequency_at(setting, folder, band, vctrl, [])


def tuning_curves():
    setting = typical_setting()
    jobs = [(setting, band, vctrl) for band in range(32) for vctrl in VOLTAGES]
    with ProcessPoolExecutor(WORKERS) as pool:
        frequencies = np.array(list(pool.map(band_frequency, jobs))).reshape(32, len(VOLTAGES))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(32):
        axes.plot(VOLTAGES, frequencies[band] / 1e9, color=plt.cm.viridis(band / 31), linewidth=1)
    axes.axhspan(1.5, 3.0, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, bands 0 to 31, tt 25 C (bias, REG2, ring, outbuf)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_tt.png")
    np.savetxt(ROOT / "build/plots/tuning_tt.txt", frequencies, header="rows: band 0..31; columns: VCTRL "
               + " ".join(f"{v}" for v in VOLTAGES))


def lock_transient():
    table = measure.read_table(LOOP_RUN / "lock.txt")
    time = table["time"]
    ref = measure.crossings(time, table["v(xpll.refb)"], 0.35)
    fb = measure.crossings(time, table["v(fb)"], 0.35)
    offsets = measure.phase_offsets(ref, fb)
    compared = np.abs(offsets) < 1e-9  # REF edges before the PFD is enabled have no FB partner
    ref, offsets = ref[compared], offsets[compared]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    step = max(1, time.size // 20000)
    top.plot(time[::step] * 1e9, table["v(vctrl)"][::step], linewidth=0.8)
    top.set_ylabel("VCTRL (V)")
    top.set_title("Lock at N = 12, 3.0 GHz, tt 25 C (whole loop on transistors)")
    bottom.plot(ref * 1e9, offsets * 1e12, marker=".", linewidth=0.8)
    bottom.set_ylabel("FB - REF (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_tt.png")


if __name__ == "__main__":
    what = sys.argv[1:] or ["tuning", "lock"]
    if "tuning" in what:
        tuning_curves()
    if "lock" in what:
        lock_transient()
