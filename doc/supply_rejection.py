import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = "build"
SWEEP_RUN = "rejection_ss"
TONE_RUNS = ("tone_2m5_ss", "tone_10m_ss", "tone_50m_ss")
OUTPUT = "doc/supply_rejection.md"
PLOT = "doc/supply_rejection.png"
TABLE_FREQUENCIES = (0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6)
TIME_LINE = re.compile(r"^\s*(User|System) time \(seconds\):\s*([0-9.]+)\s*$", re.MULTILINE)


class RunError(ValueError):
    """A run folder that cannot be read."""


# RUNS

def bench_name(run):
    return run[:-len("_ss")] if run.endswith("_ss") else run


def run_folder(build, run):
    return Path(build) / run / "spec" / bench_name(run) / "ss"


def commit_of(build, run):
    path = Path(build) / f"{run}.commit"
    return path.read_text().strip() if path.is_file() else "unknown"


def cpu_of(build, run):
    """User and system CPU seconds of the signoff sim command, from /usr/bin/time -v."""
    path = Path(build) / f"{run}.time"
    if not path.is_file():
        return None
    found = dict(TIME_LINE.findall(path.read_text()))
    if set(found) != {"User", "System"}:
        raise RunError(f"{path}: no user and system time")
    return float(found["User"]) + float(found["System"])


def command_of(run):
    return f"signoff sim bench/blocks.toml {bench_name(run)} --corner ss --out build/{run}"


def failure_of(folder):
    """The bench's own last complaint, from the run log."""
    log = folder / "command.log"
    if not log.is_file():
        return "no run log"
    lines = [line for line in log.read_text().splitlines() if line.startswith(("tone:", "rejection:", "Traceback"))]
    return lines[-1] if lines else "no figure file and no complaint in the run log"


def read_run(build, run, name):
    folder = run_folder(build, run)
    path = folder / name
    record = json.loads(path.read_text()) if path.is_file() else None
    return {"run": run, "folder": f"{build}/{run}", "commit": commit_of(build, run), "cpu": cpu_of(build, run),
            "command": command_of(run), "record": record, "failure": None if record else failure_of(folder)}


# FIGURES

def nearest(frequency, point):
    return int(np.argmin(np.abs(np.log(np.asarray(frequency) / point))))


def comparison(point, model_tones):
    """The transistor point beside the model's regulators-in figure at the same frequency."""
    record = point["record"]
    model = next((tone for tone in model_tones if math.isclose(tone["tone_mhz"], record["tone_mhz"])), None)
    if model is None:
        raise RunError(f"the sweep has no model figure at {record['tone_mhz']:g} MHz")
    difference = record["dj_pp_ps"] - model["dj_pp_ps"]
    return {"model": model, "difference": difference, "share": difference / record["dj_pp_ps"],
            "phase": angle(record["dj_phase_deg"] - model["phase_deg"]),
            "agrees": abs(difference) <= record["method_error_pp_ps"]}


def angle(degrees):
    return (degrees + 180) % 360 - 180


def run_label(point, own_cpu=None):
    cpu = "not timed" if point["cpu"] is None else f"{point['cpu']:.0f} CPU s"
    own = "" if own_cpu is None else f", {own_cpu:.0f} s by its own count"
    return f"commit {point['commit']}, `{point['command']}`, folder {point['folder']}, {cpu}{own}"


# DOCUMENT

def sweep_section(sweep):
    record = sweep["record"]
    data = record["sweep"]
    frequency = np.asarray(data["frequency_hz"])
    decap = record["decap_f"]
    lines = [
        "## Sweep",
        "",
        f"The model's loop at N = {record['n']} (band {record['band']}, TRIM {record['trim']}, "
        f"{record['bandwidth_mhz']:.2f} MHz of bandwidth) takes a sine of {record['amplitude_mv_pp']:g} mV pp on VDD "
        f"at ss and {record['temp']:g} C. Deterministic jitter (DJ) is the peak-to-peak movement of the output "
        "edges, and the spur is 20 log10(beta/2) with beta = 2 pi f_out times the edge movement's amplitude (half "
        "the DJ). The benefit is 20 log10(DJ out / DJ in).",
        "",
        f"Run: {run_label(sweep)}.",
        "",
        "| frequency (MHz) | DJ in (ps pp) | DJ out (ps pp) | spur in (dBc) | spur out (dBc) | benefit (dB) |",
        "|---|---|---|---|---|---|",
    ]
    rows = sorted({nearest(frequency, point) for point in TABLE_FREQUENCIES}
                  | {nearest(frequency, record["dj_in_worst_mhz"] * 1e6),
                     nearest(frequency, record["dj_out_worst_mhz"] * 1e6)})
    for index in rows:
        marks = []
        if index == nearest(frequency, record["dj_in_worst_mhz"] * 1e6):
            marks.append("worst in")
        if index == nearest(frequency, record["dj_out_worst_mhz"] * 1e6):
            marks.append("worst out")
        label = f"{frequency[index] / 1e6:.3g}" + (f" ({', '.join(marks)})" if marks else "")
        lines.append(f"| {label} | {data['dj_in_ps'][index]:.3f} | {data['dj_out_ps'][index]:.2f} | "
                     f"{data['spur_in_dbc'][index]:.1f} | {data['spur_out_dbc'][index]:.1f} | "
                     f"{data['benefit_db'][index]:.1f} |")
    lines += [
        "",
        f"The worst DJ with the regulators in is {record['dj_in_worst_ps']:.3f} ps pp at "
        f"{record['dj_in_worst_mhz']:.3g} MHz, and with them modelled out {record['dj_out_worst_ps']:.2f} ps pp at "
        f"{record['dj_out_worst_mhz']:.3g} MHz, {record['benefit_of_worst_db']:.1f} dB apart. At the regulators-in "
        f"worst frequency the benefit is {record['benefit_at_in_worst_db']:.1f} dB, at the modelled-out worst "
        f"{record['benefit_at_out_worst_db']:.1f} dB, and its least over the sweep is {record['benefit_min_db']:.1f} dB "
        f"at {record['benefit_min_mhz']:.3g} MHz. The worst spurs are {record['spur_in_worst_dbc']:.1f} dBc in and "
        f"{record['spur_out_worst_dbc']:.1f} dBc out. Note that 20 log10(beta/2) is the small-index form of the "
        "first sideband against the carrier, J1(beta)/J0(beta). It reads 1 dB low near -7 dBc (beta near 0.9) and "
        "6 dB low at -0.6 dBc (beta 1.86), so the modelled-out spurs near their worst are lower bounds.",
        "",
        "## Regulators modelled out",
        "",
        "With the regulators in, the paths are the model bench's: REG2 with VREF into the ring, the IREF_VCO line "
        "and the band lines into the ring, REG1 and the pump's bias into VCTRL, REG1 into the detector's static "
        "offset, and the edge delays of the reference buffer, the divider and the output buffer.",
        "",
        "With the regulators modelled out, each regulator's transfer is replaced by the supply itself on its rail:",
        "",
        "- The ring's frequency per volt of VDD_VCO is REG2's path divided by H_REG2, both from the same AC run of "
        "the held ring, in which the ring sees VDD only through VDD_VCO. It is multiplied by the rail's transfer.",
        f"- The rail's transfer is 1/(1 + j 2 pi f R C), with R the supply's own impedance and C the regulator's "
        f"output capacitor at the corner ({decap['reg2'] * 1e12:.0f} pF on VDD_VCO, {decap['reg1'] * 1e12:.0f} pF on "
        f"VDD_CP). Every bench drives VDD from an ideal source, so R is {record['supply_ohm']:g} ohm and the rails "
        "follow VDD one for one at every frequency.",
        "- The pump deck is run again with a source on VDD_CP at REG1's operating output in place of REG1. Its AC "
        "runs give the current into VCTRL per volt of VDD_CP with the bias cell's supply held, and per volt of the "
        "bias cell's supply with VDD_CP held. The pump's path is the first times the rail's transfer plus the "
        f"second. With H_REG1 in place of the rail's transfer the two give the regulated pump path within "
        f"{record['pump_split_departure_pct']:.2f}%.",
        "- The detector's static offset per volt of VDD_CP is taken through the rail's transfer in place of H_REG1.",
        "- The IREF_VCO line, the band lines and the edge delays reach their blocks from VDD directly and are kept.",
        "",
        "The rails keep their regulated levels and the ring's and pump's sensitivities there, so the sweep shows the "
        "rejection alone and not the ring or pump at a higher rail. The input stage of the output buffer on VDD_VCO "
        "is held in the model bench's edge path runs and is in neither curve.",
    ]
    return lines


def tone_section(points, model_tones, edges):
    lines = [
        "## Transistor points",
        "",
        "The whole transistor loop at ss runs with the controller's RTL at N = 12 and the same sine on VDD and on "
        "the bench supply of the pin drivers and the spine stage from the start. It is run in chunks that continue "
        "from each other's node voltages and start the sine at the phase that it has reached. The window starts 16 "
        "reference cycles after the cycle-step model's count for a judged lock and holds whole periods of the tone. "
        "The rising CLKOUT edges at half VDD are fitted by least squares to a quadratic in the edge count and a "
        "cosine and sine at the tone. DJ is twice the fitted amplitude, and its phase is the edge delay's against "
        "the supply sine. The method's error is the fit's standard error plus the change of the amplitude with a "
        "cubic, as peak-to-peak. Each figure is from the schematic, beside the model's regulators-in figure at the "
        "same frequency.",
        "",
        "| tone (MHz) | model DJ (ps pp) | transistor DJ (ps pp) | method error (ps pp) | difference (ps) | "
        "difference (% of transistors) | phase, transistors less model (deg) | model spur (dBc) | "
        "transistor spur (dBc) | locked over the window | agrees |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    runs = []
    for point in points:
        record = point["record"]
        if record is None:
            lines.append(f"| {point['run']} | | no figure | | | | | | | | |")
            runs.append(f"- {point['run']}: no figure ({point['failure']}); {run_label(point)}.")
            continue
        found = comparison(point, model_tones)
        model = found["model"]
        lines.append(
            f"| {record['tone_mhz']:g} | {model['dj_pp_ps']:.3f} | {record['dj_pp_ps']:.3f} | "
            f"{record['method_error_pp_ps']:.3f} | {found['difference']:+.3f} | {found['share'] * 100:+.1f} | "
            f"{found['phase']:+.1f} | {model['spur_dbc']:.1f} | {record['spur_dbc']:.1f} | "
            f"{'yes' if record['locked_window'] else 'no'} | {'yes' if found['agrees'] else 'no'} |")
        runs.append(f"- {record['tone_mhz']:g} MHz: {run_label(point, record['cpu_s'])}; window of "
                    f"{record['window_cycles']} reference cycles from {record['window_start_ns']:.1f} ns, "
                    f"{record['clkout_edges']} CLKOUT edges, residual {record['residual_rms_ps']:.3f} ps rms, "
                    f"FB edges {record['fb_dj_pp_ps']:.3f} ps pp at {record['fb_phase_deg']:+.1f} deg, "
                    f"FB - REF settled at {record['offset_mean_ps']:.2f} ps against "
                    f"{record['static_offset_predicted_ps']:.2f} ps predicted.")
    judged = [comparison(point, model_tones)["agrees"] for point in points if point["record"] is not None]
    if judged and all(judged):
        lines += ["", "Every transistor point lies within the method's error of the model's figure."]
    elif judged:
        lines += ["", f"{judged.count(False)} of {len(judged)} transistor points lie outside the method's error of "
                      "the model's figure. The supply rejection note discusses the differences."]
    names = {"reference": "reference buffer", "shared": "shared by FB and CLKOUT (input stage and level shifter)",
             "divider": "divider", "outbuf": "output buffer"}
    edge_rows = [f"| {names[name]} | {value * 1e12:+.1f} |" for name, value in edges.items()]
    return lines + ["", "Runs:", ""] + runs + [
        "", "### Edge delays",
        "",
        "The model bench reads every edge of its path runs where the node crosses half of its own rail at that "
        "instant, the rail being the supply that its driving transistors reach. This reads a slow edge such as "
        "CLKOUT's at half its swing both before and after the 3% step of VDD. The input stage of the output "
        "buffer sits on VDD_VCO, which the runs hold, and the other stages on VDD. The sweep's run gives these delay "
        "changes:",
        "",
        "| stages | delay per volt of VDD (ps/V) |", "|---|---|"] + edge_rows


def write_document(build, sweep, points, command):
    lines = [
        "# Supply rejection",
        "",
        f"This file is generated by `{command}` from the run folders named in it. Do not edit it by hand.",
        "",
        "REG1 feeds the detector and the pump at 0.60 V and REG2 the ring at 0.55 V, so that supply ripple "
        "reaches the loop's most sensitive nodes only through their rejection. The sweep below sets the model's "
        "deterministic jitter and spur with the regulators in against the same loop with the regulators modelled "
        "out, from 100 kHz to 200 MHz at the slow corner, from the transfers that the benches measure at that "
        "corner. Every curve is from the model; the transistor points are from the schematic.",
        "",
    ]
    if sweep["record"] is None:
        lines += ["## Sweep", "", f"No figure: {sweep['failure']}. Run: {run_label(sweep)}.", ""]
        model_tones = []
    else:
        lines += sweep_section(sweep) + [""]
        model_tones = sweep["record"]["tones"]
    if sweep["record"] is not None:
        lines += tone_section(points, model_tones, sweep["record"]["edge_s_per_v"])
    lines += ["", f"The plot ({Path(PLOT).name}) shows both curves and the transistor points."]
    return "\n".join(lines) + "\n"


def plot(path, sweep, points):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = sweep["record"]["sweep"]
    frequency = np.asarray(data["frequency_hz"]) / 1e6
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 5.6), sharex=True)
    upper.loglog(frequency, data["dj_out_ps"], label="regulators modelled out (model)")
    upper.loglog(frequency, data["dj_in_ps"], label="regulators in (model)")
    lower.semilogx(frequency, data["spur_out_dbc"])
    lower.semilogx(frequency, data["spur_in_dbc"])
    found = [point["record"] for point in points if point["record"] is not None]
    if found:
        tones = [record["tone_mhz"] for record in found]
        upper.errorbar(tones, [record["dj_pp_ps"] for record in found],
                       yerr=[record["method_error_pp_ps"] for record in found], fmt="o", color="black",
                       label="regulators in (transistor loop)")
        lower.plot(tones, [record["spur_dbc"] for record in found], "o", color="black")
    upper.set_ylabel("DJ (ps pp)")
    lower.set_ylabel("spur (dBc)")
    lower.set_xlabel("supply tone (MHz), 10 mV pp on VDD, ss 125 C")
    upper.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="supply-rejection note and plot from the sweep's runs")
    parser.add_argument("--build", default=BUILD, help="folder that holds the run folders")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--plot", default=PLOT)
    args = parser.parse_args()
    command = "python3 doc/supply_rejection.py" + ("" if args.build == BUILD else f" --build {args.build}")
    try:
        sweep = read_run(args.build, SWEEP_RUN, "rejection.json")
        points = [read_run(args.build, run, "tone.json") for run in TONE_RUNS]
        text = write_document(args.build, sweep, points, command)
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"supply_rejection: {error}", file=sys.stderr)
        sys.exit(1)
    Path(ROOT / args.output).write_text(text)
    if sweep["record"] is not None:
        plot(ROOT / args.plot, sweep, points)
    print(f"wrote {args.output}" + (f" and {args.plot}" if sweep["record"] is not None else ""))
    if sweep["record"] is None or any(point["record"] is None for point in points):
        sys.exit(1)


if __name__ == "__main__":
    main()
