#!/usr/bin/env python3
import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
from dalrail import measure, ngspice, rejection  # noqa: E402

PERIOD = loop.PERIOD
SETTLE_MARGIN = 16  # REF cycles after the model's count before the window starts
CHUNK = loop.CHUNK_CYCLES * PERIOD
HIGHER_DEGREE = 3  # the fit again with a cubic, for the window's slow drift


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def tone_cycles(f_tone):
    """Reference cycles in one tone period, which must be a whole number so that the window
    holds whole periods of both."""
    cycles = loop.F_REF / f_tone
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 3:
        raise SystemExit(f"tone: {f_tone / 1e6:g} MHz is not the reference over a whole number of 3 or more")
    return int(round(cycles))


def chunk_ends(first_edge, stop):
    count = max(1, math.ceil((stop - first_edge) / CHUNK - 1e-9))
    return [stop - (count - 1 - place) * CHUNK for place in range(count)]


class TonedLoop:
    """The whole loop with the controller in Icarus and a tone on VDD and the bench supply, run
    in chunks that continue from each other's node voltages and controller state. Each chunk
    starts the tone at the phase that it has reached, and a step too small is met as the loop
    bench meets it."""

    def __init__(self, corner, folder, setup, tone):
        self.corner, self.folder, self.setup, self.tone = corner, Path(folder), setup, tone
        self.table, self.cpu, self.attempt = None, 0.0, 0
        self.run_folder, self.origin, self.failed = self.folder, 0.0, None
        self.runs = []

    def piece(self, start, stop, ladder, failed=None):
        setup, band, trim = self.setup, self.setup["band"], self.setup["trim"]
        if start is None:
            here, resume, state, origin = self.folder, None, None, 0.0
            levels = loop.start_levels(band, trim)
            ref_delay = setup["ref_delay"]
        else:
            previous = self.run_folder
            here = self.folder / f"piece{int(round((start - setup['first_edge']) / PERIOD)):03d}"
            ngspice.write_spiceinit(here)
            resume, state, origin = (previous / "end.ic").resolve(), previous / loop.STATE_FILE, start
            levels = loop.read_state(state, start, self.origin)
            next_edge = setup["ref_delay"] + math.ceil((start - setup["ref_delay"]) / PERIOD) * PERIOD
            ref_delay = next_edge - start
        image = loop.compile_controller(here, band, trim, levels, resume=state)
        phase = (360.0 * self.tone[1] * origin) % 360.0
        deck = loop.lock_deck(self.corner, band, trim, ref_delay, setup["enable_time"], stop - origin,
                              resume=resume, controller=(image, levels), vz_start=setup["vz_start"],
                              tone=(self.tone[0], self.tone[1], phase))
        table, seconds, attempt = loop.simulate_from(deck, here, "lock", "lock.txt", stop - origin, self.attempt,
                                                     ladder, failed)
        if start is not None and attempt != self.attempt:
            print("# a continued piece needed other options than the run before it, so its ring frequency "
                  "may step at the join", file=sys.stderr)
        self.table = table if start is None else loop.joined(self.table, table, start)
        self.run_folder, self.origin, self.attempt = here, origin, attempt
        self.cpu += seconds
        self.runs.append((str(here.relative_to(self.folder)), origin, stop, attempt, seconds))
        (self.folder / "pieces.json").write_text(json.dumps(self.runs, indent=1) + "\n")

    def advance(self, start, stop):
        """Run from start to stop, or to an earlier clean stop that it returns."""
        origin = 0.0 if start is None else start
        try:
            self.piece(start, stop, ladder=False)
            return stop
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error):
                raise
            self.cpu += error.cpu or 0.0
            failed = None if error.stopped_at is None else origin + error.stopped_at
            repeated = failed is None or (self.failed is not None and abs(failed - self.failed) < PERIOD)
            clean = None if repeated else loop.clean_stop_before(origin, failed, stop)
            self.failed = failed
            if clean is None:
                self.piece(start, stop, ladder=True, failed=error)
                return stop
        print(f"# lock: time step too small at {failed * 1e9:.3f} ns, so the run stops at {clean * 1e9:.0f} ns and "
              f"continues from there with the same options", file=sys.stderr)
        self.piece(start, clean, ladder=True)
        return clean

    def run(self, stop):
        ends = chunk_ends(self.setup["first_edge"], stop)
        reached = None
        while ends:
            target = ends[0]
            reached = self.advance(reached, target)
            if reached >= target * (1 - 1e-9):
                ends.pop(0)
        return self.table


def joined_pieces(folder, runs):
    """The whole run again from the tables that its pieces wrote, each from its origin."""
    table = None
    for name, origin, end, _, _ in runs:
        piece = measure.read_table(Path(folder) / name / "lock.txt")
        if piece["time"][-1] < (end - origin) * (1 - 1e-6):
            raise SystemExit(f"tone: the piece in {name} ends at {piece['time'][-1] * 1e9:.3f} ns")
        table = piece if table is None else loop.joined(table, piece, origin)
    if table is None:
        raise SystemExit("tone: no piece of the run is listed")
    return table


def clkout_edges(corner, table):
    """Rising CLKOUT edges at half of VDD as it moves with the tone."""
    return measure.crossings(table["time"], table["v(clkout)"] - table["v(vdd)"] / 2, 0.0)


def main():
    parser = argparse.ArgumentParser(description="whole transistor loop locked with a sine on VDD")
    parser.add_argument("--tone-mhz", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True, help="tone periods in the measured window")
    parser.add_argument("--amplitude-mv", type=float, default=10.0, help="peak-to-peak")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--again", action="store_true",
                        help="measure a finished run in the folder again from its pieces, without simulating")
    args = parser.parse_args()
    f_tone, amplitude = args.tone_mhz * 1e6, args.amplitude_mv * 1e-3
    cycles_per_tone = tone_cycles(f_tone)
    if args.periods < 1:
        raise SystemExit("tone: the window needs at least one tone period")

    corner = loop.corner_from_environment()
    folder = Path(args.folder or corner["dir"])
    ngspice.write_spiceinit(folder)
    for part in ("pump", "charge"):
        ngspice.write_spiceinit(folder / part)

    # SHORT RUNS AND THE MODEL'S COUNT
    if args.again:
        setup = json.loads((folder / "setup.json").read_text())
    else:
        setup = loop.prepare_transistor(corner, folder)
        (folder / "setup.json").write_text(json.dumps(setup, indent=1) + "\n")
    band, trim, offset = setup["band"], setup["trim"], setup["static_offset"]
    bands = loop.model_bands(band, loop.GAIN_POINTS, setup["frequencies"])
    prediction, flags = loop.model_steps(bands, setup["icp"], trim, corner, band, offset, setup["first_error"],
                                         loop.MODEL_CYCLES, vz=setup["vz_start"])
    count = loop.judgement_cycles(prediction, flags, offset)
    if count is None:
        raise SystemExit(f"tone: the model does not settle and lock within {loop.MODEL_CYCLES} cycles")
    window_start = setup["first_edge"] + (count + SETTLE_MARGIN) * PERIOD
    window_cycles = args.periods * cycles_per_tone
    window_end = window_start + window_cycles * PERIOD
    stop = loop.lock_stop(setup["first_edge"], count + SETTLE_MARGIN + window_cycles)
    print(f"# the model can be judged {count} cycles after the first compared edge; the window runs from "
          f"{window_start * 1e9:.1f} to {window_end * 1e9:.1f} ns, {args.periods} periods of "
          f"{f_tone / 1e6:g} MHz, and the run to {stop * 1e9:.0f} ns")

    # TONED LOOP
    toned = TonedLoop(corner, folder, setup, (amplitude, f_tone))
    if args.again:
        toned.runs = [tuple(run) for run in json.loads((folder / "pieces.json").read_text())]
        table = joined_pieces(folder, toned.runs)
        if table["time"][-1] < stop * (1 - 1e-6):
            raise SystemExit(f"tone: the pieces reach {table['time'][-1] * 1e9:.1f} ns, not {stop * 1e9:.1f} ns")
    else:
        table = toned.run(stop)
    enable = loop.detector_enable(corner, table)
    events = loop.controller_events(corner, table)
    ref, offsets = loop.compared_offsets(corner, table, False, enable)
    inside = (ref >= window_start - PERIOD / 4) & (ref <= window_end + PERIOD / 4)
    if inside.sum() != window_cycles + 1:
        raise SystemExit(f"tone: {inside.sum()} REF edges in the window, not {window_cycles + 1}")
    trend = measure.settled(offsets[inside], offset, slope_limit=loop.SLOPE_LIMIT, offset_limit=loop.OFFSET_LIMIT,
                            tone_period=cycles_per_tone)
    enabled = loop.clock_enabled(corner, table, window_start)

    # EDGE DISPLACEMENT AT THE TONE
    reference_edge = ref[inside][0]
    out = measure.edges_within(clkout_edges(corner, table), reference_edge, reference_edge + window_cycles * PERIOD)
    out = out[:int(round(window_cycles * loop.RATIO))]
    fit = measure.tone_fit(out, f_tone)
    cubic = measure.tone_fit(out, f_tone, degree=HIGHER_DEGREE)
    fb = measure.edges_within(measure.crossings(table["time"], table["v(fb)"] - table["v(vdd)"] / 2, 0.0),
                              reference_edge - PERIOD / 2, reference_edge - PERIOD / 2 + window_cycles * PERIOD)
    fb_fit = measure.tone_fit(fb, f_tone)
    phasor = fit["phasor"]
    method_error = fit["standard_error"] + abs(abs(cubic["phasor"]) - abs(phasor))
    figures = {
        "tone_mhz": f_tone / 1e6, "amplitude_mv_pp": amplitude * 1e3, "band": band, "trim": trim,
        "window_start_ns": reference_edge * 1e9, "window_cycles": window_cycles, "clkout_edges": int(out.size),
        "locked_window": int(trend["settled"] and enabled and events["lock_held"] and not events["lol"]),
        "settled": int(trend["settled"]), "trend_ps_per_cycle": trend["slope"] * 1e12,
        "offset_mean_ps": trend["mean"] * 1e12, "static_offset_predicted_ps": offset * 1e12,
        "offset_tone_ps": trend["tone"] * 1e12, "clock_enabled": int(enabled), "lol": int(events["lol"]),
        "lock_from_preset_ns": events["lock_from_preset_ns"],
        "dj_pp_ps": 2 * abs(phasor) * 1e12, "dj_phase_deg": math.degrees(np.angle(phasor)),
        "spur_dbc": rejection.spur_dbc(abs(phasor), loop.F_TARGET),
        "spur_line_fit_dbc": measure.spur_dbc(out, f_tone),
        "standard_error_pp_ps": 2 * fit["standard_error"] * 1e12,
        "cubic_dj_pp_ps": 2 * abs(cubic["phasor"]) * 1e12,
        "method_error_pp_ps": 2 * method_error * 1e12,
        "residual_rms_ps": fit["residual_rms"] * 1e12, "spread_pp_ps": fit["spread"] * 1e12,
        "fb_dj_pp_ps": 2 * abs(fb_fit["phasor"]) * 1e12, "fb_phase_deg": math.degrees(np.angle(fb_fit["phasor"])),
        "stop_ns": stop * 1e9, "runs": len(toned.runs),
        "cpu_s": sum(run[4] for run in toned.runs) + setup["cpu"] if args.again else cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, origin, end, attempt, seconds in toned.runs:
        print(f"# run {name}: {origin * 1e9:.1f} to {end * 1e9:.1f} ns, options {attempt}, {seconds:.0f} CPU s")
    record = {**figures, "phasor_s": [phasor.real, phasor.imag], "pieces": toned.runs}
    (folder / "tone.json").write_text(json.dumps(record, indent=1) + "\n")
    if not figures["locked_window"]:
        print("tone: the loop was not settled and locked over the whole window", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
