import csv
import math
import os
import random
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

from checks import (CASES, LOCK_WINDOW, ORDERED, SWEEP_SCALES, BenchError, expected_count, load_bands,
                    load_ldw_windows, lock_rule_mismatches, scaled_table)
from dalrail import model
from plant import PERIOD_PS, OrderMonitor, Plant

BANDS = load_bands(CASES / "bands_tt.csv")
WINDOWS = load_ldw_windows(CASES / "ldw_window.csv")
TT = next(window for window in WINDOWS if window.corner == "tt" and window.temp_c == 25)


def sequencer_state(name):
    """Encoding of a sequencer state, from its place in the RTL's enum."""
    text = (Path(__file__).resolve().parents[2] / "rtl" / "ctrl_sequencer.sv").read_text()
    match = re.search(r"typedef enum logic \[\d+:0\] \{([^}]*)\} state_t;", text)
    names = [word.strip() for word in match.group(1).split(",")] if match else []
    if name not in names:
        raise BenchError(f"state {name} not found in the sequencer's enum")
    return names.index(name)


S_SEARCH_COUNT = sequencer_state("S_SEARCH_COUNT")

# REGISTER MAP
ADDR_N, ADDR_COMMAND, ADDR_STATUS, ADDR_BAND, ADDR_TRIM, ADDR_TABLE = 0x0, 0x1, 0x2, 0x3, 0x4, 0x8
LOCK, LOL, CAL_FAIL, ERR, CAL_DONE, BUSY, PENDING = (1 << bit for bit in range(7))

# CYCLE BUDGETS
# Start-up: three 64-cycle counts with FS, the 1325-cycle wait, three 1024-cycle counts. Each N:
# six search counts of 70 cycles, two gain counts of 1030 and the trim. Then one relock search.
SEARCH = 6 * 70
CALIBRATION = 3 * 66 + 1325 + 3 * 1026 + 7 * (SEARCH + 2 * 1030 + 40)
ACQUISITION = 1000
COLD_START = CALIBRATION + SEARCH + ACQUISITION
RELOCK_LIMIT_S = 3e-6                # the specification's relock row


class Bench:
    def __init__(self, dut, bands=BANDS, **model_arguments):
        model_arguments.setdefault("ldw_window_s", (-TT.minus_s, TT.plus_s))
        self.dut = dut
        self.bands = bands
        self.plant = Plant(dut, bands, **model_arguments)
        self.monitor = None
        self.calibration = {}
        self.searches = {}      # N: (band, count) of each search count in calibration
        self.failures = []
        self.reset_cycle = None
        self.tasks = []

    # SET-UP AND END

    async def start(self):
        dut = self.dut
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = 0
        reset_ps = get_sim_time("ps")
        self.tasks.append(self.plant.start())
        await ClockCycles(dut.tick, 6, rising=False)
        self.plant.armed = True
        self.monitor = OrderMonitor(dut, reset_ps)
        self.tasks += self.monitor.start()
        self.tasks.append(cocotb.start_soon(self._log_calibration()))
        self.tasks.append(cocotb.start_soon(self._log_searches()))
        dut.rst_n.value = 1
        self.reset_cycle = self.plant.cycle

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def _log_calibration(self):
        sequencer = self.dut.controller.sequencer
        while True:
            await RisingEdge(sequencer.table_write)
            await ReadOnly()
            if sequencer.table_write.value == 1:
                n = int(sequencer.cal_n.value)
                self.calibration[n] = (int(sequencer.gain_low.value), int(sequencer.gain_high.value),
                                       int(sequencer.trim_value.value), int(sequencer.found.value))
            await FallingEdge(self.dut.tick)

    async def _log_searches(self):
        sequencer = self.dut.controller.sequencer
        while True:
            await RisingEdge(sequencer.count_done)
            await ReadOnly()
            if int(sequencer.state.value) == S_SEARCH_COUNT and sequencer.for_cal.value == 1:
                self.searches.setdefault(int(sequencer.n.value), []).append(
                    (int(sequencer.trial.value), int(sequencer.count.value)))

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error(message)

    def verify(self):
        violations = self.monitor.check()
        self.check(not violations, f"order: {violations[:5]}")
        unknown = self.plant.unknown + self.monitor.unknown
        self.check(not unknown, f"unknown outputs: {unknown[:5]}")
        self.check(not self.plant.errors, f"plant: {self.plant.errors[:5]}")

    def finish(self):
        self.verify()
        assert not self.failures, "; ".join(self.failures)

    # REGISTER PORT

    async def write(self, address, data):
        await FallingEdge(self.dut.tick)
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await FallingEdge(self.dut.tick)
        self.dut.we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.tick)
        self.dut.addr.value = address
        await FallingEdge(self.dut.tick)
        return int(self.dut.rdata.value)

    async def table(self):
        entries = {}
        for n in model.N_VALUES:
            value = await self.read(ADDR_TABLE + n - 6)
            entries[n] = (value & 31, (value >> 5) & 31, bool(value >> 10 & 1))
        return entries

    # WAITING

    async def until(self, predicate, cycles):
        """Tick at which predicate(outputs) first held, or None after cycles."""
        waiter = self.plant.until(predicate, cycles)
        await waiter["event"].wait()
        return waiter["cycle"] if waiter["found"] else None

    async def cycles(self, count):
        await ClockCycles(self.dut.tick, count, rising=False)

    async def relock(self, n, cycles=SEARCH + ACQUISITION):
        """Write N, see LOCK fall, and return the ticks of the write and of the new LOCK."""
        written = self.plant.cycle
        await self.write(ADDR_N, n)
        dropped = await self.until(lambda outputs: not outputs.lock, 10)
        self.check(dropped is not None, f"LOCK stayed high after the write of N = {n}")
        tick = await self.until(lambda outputs: outputs.lock and outputs.n == n, cycles)
        self.check(tick is not None, f"no LOCK at N = {n} within {cycles} cycles of the write")
        enabled = await self.until(lambda outputs: outputs.clk_en, 10)
        self.check(enabled is not None, f"no CLK_EN after LOCK at N = {n}")
        return written, tick

    async def locked(self, cycles=COLD_START):
        tick = await self.until(lambda outputs: outputs.lock and outputs.clk_en, cycles)
        self.check(tick is not None, f"no LOCK with CLK_EN within {cycles} cycles")
        return tick

    # CALIBRATION CHECKS

    def check_entry(self, n, band, trim, valid):
        self.check(valid, f"N = {n}: table entry invalid")
        if n not in self.calibration:
            self.check(False, f"N = {n}: never calibrated")
            return
        low, high, logged_trim, logged_band = self.calibration[n]
        rule = model.trim_rule(n, n * low, n * high)
        self.check(trim == rule == logged_trim,
                   f"N = {n}: TRIM {trim}, trim_rule gives {rule} from counts {low} and {high}")
        self.check(band == logged_band, f"N = {n}: table BAND {band}, calibrated {logged_band}")
        for level, count in ((model.VCTRL_LOW, low), (model.VCTRL_HIGH, high)):
            expected = expected_count(self.bands, band, level, n, model.GAIN_CYCLES)
            self.check(abs(count - expected) <= 2,
                       f"N = {n}: count {count} at {level} V, the band table gives {expected:.1f}")
        target = n * model.F_REF
        frequency = self.bands.frequency_at(band, model.VCTRL_PRESET)
        self.check(abs(frequency / target - 1) < 0.04,
                   f"N = {n}: band {band} gives {frequency / 1e9:.3f} GHz for {target / 1e9:.2f} GHz")

    async def check_table(self):
        table = await self.table()
        for n, entry in table.items():
            self.check_entry(n, *entry)
        return table

    async def status(self):
        return await self.read(ADDR_STATUS)


def scaled_bands(factor=1.0, gain=0.54):
    """The tt band law with every frequency scaled, or with another gain about 0.30 V."""
    middle = BANDS.frequency[:, list(BANDS.vctrl).index(model.VCTRL_PRESET)]
    frequency = np.outer(middle, 1 + gain * (BANDS.vctrl - model.VCTRL_PRESET)) * factor
    return model.Bands(BANDS.vctrl, frequency)


# COLD START

@cocotb.test()
async def cold_start_calibrates_every_n_and_locks(dut):
    bench = Bench(dut)
    await bench.start()
    tick = await bench.locked()
    table = await bench.check_table()
    if tick is not None:
        cycles = tick - bench.reset_cycle
        dut._log.info(f"cold start to LOCK: {cycles} cycles ({cycles * PERIOD_PS / 1e6:.2f} us)")
        outputs = bench.plant.outputs
        first_lock = next(i for i in range(bench.reset_cycle, len(outputs)) if outputs[i].lock)
        early = [i for i in range(bench.reset_cycle, first_lock) if outputs[i].clk_en]
        bench.check(not early, f"CLK_EN before the first LOCK at ticks {early[:3]}")

    reference = model.calibrate(BANDS, ldw_window_s=(-TT.minus_s, TT.plus_s))
    for n in model.N_VALUES:
        bench.check(abs(table[n][0] - reference[n][0]) <= 1,
                    f"N = {n}: BAND {table[n][0]}, the model's calibration gives {reference[n][0]}")
    dut._log.info("table (band, trim, valid): " + ", ".join(f"{n}: {table[n]}" for n in table))

    await bench.cycles(200)
    last = bench.plant.last
    bench.check(last.lock and last.clk_en and last.n == 12, f"not locked at N = 12 after the cold start: {last}")
    bench.check(last.trim == table[12][1], f"TRIM {last.trim} against the table's {table[12][1]}")
    status = await bench.status()
    bench.check(status & (LOCK | CAL_DONE) == LOCK | CAL_DONE and not status & (LOL | CAL_FAIL | ERR),
                f"STATUS {status:#x} after the cold start")
    bench.finish()


# CALIBRATION THAT CANNOT SUCCEED

async def check_gated(bench, cycles, n_failed):
    await bench.cycles(cycles)
    status = await bench.status()
    bench.check(status & CAL_FAIL and not status & (CAL_DONE | LOCK), f"STATUS {status:#x}, CAL_FAIL expected")
    seen = [outputs for outputs in bench.plant.outputs[bench.reset_cycle:] if outputs]
    bench.check(not any(outputs.clk_en or outputs.lock for outputs in seen), "CLK_EN or LOCK rose")
    last = bench.plant.last
    bench.check(not last.pfd_en and last.pre_en, f"PFD not parked after CAL_FAIL: {last}")
    table = await bench.table()
    bench.check(not table[n_failed][2], f"N = {n_failed} left valid after a failed calibration")
    await bench.cycles(2000)
    bench.check(not any(outputs and outputs.clk_en for outputs in bench.plant.outputs), "CLK_EN rose later")
    bench.finish()


@cocotb.test()
async def calibration_fails_when_no_band_reaches(dut):
    # the ring runs 1.5 times fast, so band 0 already lies above 1.5 GHz at N = 6
    bench = Bench(dut, bands=scaled_bands(factor=1.5))
    await bench.start()
    await check_gated(bench, 3 * 66 + 1325 + 3 * 1026 + SEARCH + 200, 6)


@cocotb.test()
async def calibration_fails_on_a_falling_gain(dut):
    bench = Bench(dut, bands=scaled_bands(gain=-0.54))
    await bench.start()
    await check_gated(bench, 3 * 66 + 1325 + 3 * 1026 + SEARCH + 2 * 1030 + 300, 6)


@cocotb.test()
async def dead_ring_times_out_with_fs_held(dut):
    bench = Bench(dut)
    bench.plant.ring_enabled = False
    await bench.start()
    await bench.cycles(16384 + 3 * 66)
    status = await bench.status()
    bench.check(status & CAL_FAIL, f"STATUS {status:#x} after 16384 cycles without FB")
    seen = bench.plant.outputs[bench.reset_cycle:]
    bench.check(all(outputs.fs and outputs.band == 16 and not outputs.clk_en for outputs in seen),
                "FS fell, BAND moved or CLK_EN rose without FB")
    bench.finish()


# SLOW START

@cocotb.test()
async def slow_start_holds_fs_until_the_ring_runs(dut):
    ring_start_s = 4e-6
    bench = Bench(dut, ring_start_s=ring_start_s, settle_tau_s=3e-6, settle_error=0.05)
    await bench.start()
    tick = await bench.locked(cycles=COLD_START + 5000)
    outputs = bench.plant.outputs
    start = bench.reset_cycle
    fs_fall = next((i for i in range(start + 1, len(outputs)) if not outputs[i].fs), None)
    moved = next((i for i in range(start + 1, len(outputs)) if outputs[i].band != 16), None)
    ring_tick = math.ceil(ring_start_s * model.F_REF)
    bench.check(fs_fall is not None and fs_fall >= ring_tick + 2 * model.SEARCH_CYCLES,
                f"FS fell at tick {fs_fall}, the ring starts at tick {ring_tick}")
    if fs_fall is not None and moved is not None:
        wait = moved - fs_fall
        bench.check(wait >= 1325 + 2 * model.GAIN_CYCLES,
                    f"calibration began {wait} cycles after FS fell")
        dut._log.info(f"ring starts at tick {ring_tick}, FS falls at {fs_fall}, "
                      f"calibration begins at {moved}, LOCK at {tick}")
    await bench.check_table()
    bench.finish()


# RELOCK

@cocotb.test()
async def relock_from_6_to_12_and_back(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.locked()
    table = await bench.table()
    times = {}
    for n in (6, 12, 6):
        written, tick = await bench.relock(n)
        if tick is None:
            continue
        times[n] = (tick - written) * PERIOD_PS * 1e-12
        last = bench.plant.last
        bench.check(last.n == n and last.trim == table[n][1],
                    f"after relock to {n}: N {last.n}, TRIM {last.trim}, table TRIM {table[n][1]}")
        frequency = BANDS.frequency_at(last.band, model.VCTRL_PRESET)
        bench.check(abs(frequency / (n * model.F_REF) - 1) < 0.04, f"relock to {n} chose band {last.band}")
        dut._log.info(f"relock to N = {n}: {times[n] * 1e6:.3f} us, band {last.band}")
    if 12 in times:
        bench.check(times[12] <= RELOCK_LIMIT_S, f"relock 6 to 12 took {times[12] * 1e6:.3f} us")
        icp = [trim * model.ICP_UNIT for trim in range(model.BAND_COUNT)]
        figure = model.relock_time(BANDS, icp, model.Filter(), table, 6, 12,
                                   ldw_window_s=(-TT.minus_s, TT.plus_s))
        dut._log.info(f"relock 6 to 12: logic {times[12] * 1e6:.3f} us, model {figure * 1e6:.3f} us")
    status = await bench.status()
    bench.check(not status & LOL, "LOL set by a relock that was asked for")
    bench.finish()


# REFERENCE AND FB STOPPED

async def fb_edges_until_lol(dut, since_ps, record):
    while True:
        await RisingEdge(dut.fb)
        if get_sim_time("ps") > since_ps:
            record.append(get_sim_time("ps"))
        if dut.lol.value == 1:
            return


@cocotb.test()
async def reference_stop_while_locked(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.locked()
    await FallingEdge(dut.tick)
    vctrl = bench.plant.model.vctrl
    bench.plant.ref_enabled = False
    # the plant writes ref_run at its next tick and the bench gates clk_ref a tick later
    await FallingEdge(dut.tick)
    last_edge = get_sim_time("ps") + PERIOD_PS / 2
    edges = []
    counter = cocotb.start_soon(fb_edges_until_lol(dut, last_edge, edges))
    await FallingEdge(dut.tick)
    tick = await bench.until(lambda outputs: outputs.lol, 20)
    counter.cancel()
    lol_ps = get_sim_time("ps")
    before = [edge for edge in edges if edge <= lol_ps]
    bench.check(tick is not None, "LOL never rose with the reference stopped")
    bench.check(len(before) <= 8, f"LOL after {len(before)} FB edges without a reference edge")
    dut._log.info(f"LOL after {len(before)} FB edges without a reference edge")

    await bench.cycles(100)
    last = bench.plant.last
    bench.check(not (last.clk_en or last.lock or last.pfd_en) and last.lol,
                f"outputs with the reference stopped: {last}")
    dut._log.info(f"VCTRL {1e3 * vctrl:.1f} mV before the stop, {1e3 * bench.plant.model.vctrl:.1f} mV "
                  f"100 cycles later")

    bench.plant.ref_enabled = True
    await bench.locked(cycles=200 + SEARCH + ACQUISITION)
    status = await bench.status()
    bench.check(status & LOL, "LOL not sticky after the reference came back")
    await bench.write(ADDR_STATUS, LOL)
    status = await bench.status()
    bench.check(not status & LOL and not bench.plant.last.lol, "LOL not cleared by writing one")
    bench.finish()


@cocotb.test()
async def fb_stop_while_locked(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.locked()
    await FallingEdge(dut.tick)
    bench.plant.ring_enabled = False
    stopped = bench.plant.cycle
    tick = await bench.until(lambda outputs: not outputs.lock, 30)
    bench.check(tick is not None and tick - stopped <= 10, f"LOCK fell {tick and tick - stopped} ticks after FB stopped")
    dut._log.info(f"LOCK fell {tick and tick - stopped} ticks after FB stopped")
    await bench.cycles(100)
    last = bench.plant.last
    bench.check(not (last.clk_en or last.lock or last.pfd_en) and last.lol, f"outputs with FB stopped: {last}")
    bench.plant.ring_enabled = True
    await bench.locked(cycles=200 + SEARCH + ACQUISITION)
    status = await bench.status()
    bench.check(status & LOL and status & LOCK, f"STATUS {status:#x} after FB came back")
    bench.finish()


# REGISTER PORT

@cocotb.test()
async def bad_register_writes_change_nothing(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.locked()
    before_registers = [await bench.read(address) for address in range(16)]
    before_outputs = bench.plant.last
    marker = bench.plant.cycle
    for address, data in ((ADDR_N, 5), (ADDR_N, 13), (ADDR_N, 0x106), (0x5, 9), (0xF, 12), (ADDR_BAND, 3)):
        await bench.write(address, data)
        await bench.cycles(50)
        status = await bench.status()
        bench.check(status & ERR, f"write of {data} to {address:#x} did not set ERR")
        await bench.write(ADDR_STATUS, ERR)
        status = await bench.status()
        bench.check(not status & ERR, "ERR not cleared by writing one")
    after_registers = [await bench.read(address) for address in range(16)]
    bench.check(after_registers == before_registers,
                f"registers moved: {before_registers} against {after_registers}")
    moved = [outputs for outputs in bench.plant.outputs[marker:] if outputs != before_outputs]
    bench.check(not moved, f"outputs moved after bad writes: {moved[:2]}")
    bench.finish()


@cocotb.test()
async def write_during_calibration_waits(dut):
    bench = Bench(dut)
    await bench.start()
    tick = await bench.until(lambda outputs: outputs.n == 8 and outputs.fs == 0, CALIBRATION)
    bench.check(tick is not None, "calibration never reached N = 8")
    await bench.write(ADDR_N, 9)
    status = await bench.status()
    bench.check(status & BUSY and status & PENDING, f"STATUS {status:#x} during calibration")
    bench.check(await bench.read(ADDR_N) == 9, "N register does not hold the pending write")
    marker = bench.plant.cycle
    await bench.locked()
    sequence = []
    for outputs in bench.plant.outputs[marker:]:
        if outputs and (not sequence or sequence[-1] != outputs.n):
            sequence.append(outputs.n)
    bench.check(sequence == [8, 9, 10, 11, 12, 9], f"N went {sequence}, calibration order then 9 expected")
    await bench.check_table()

    # a recalibration asked for while locked, and a write of N during it
    bench.calibration.clear()
    await bench.write(ADDR_COMMAND, 1)
    tick = await bench.until(lambda outputs: outputs.fs, 20)
    bench.check(tick is not None, "the recalibration command did not restart the start-up")
    await bench.until(lambda outputs: outputs.n == 7 and outputs.fs == 0, CALIBRATION)
    await bench.write(ADDR_N, 11)
    await bench.locked()
    bench.check(bench.plant.last.n == 11, f"locked at N = {bench.plant.last.n} after the recalibration")
    await bench.check_table()
    bench.finish()


# LDW AT THE WINDOW'S EDGE

def jittered_ldw(window, jitter_s, seed):
    source = random.Random(seed)
    low, high = -window.minus_s, window.plus_s

    def rule(plant, result):
        if math.isnan(result.phase_error_s):
            return plant.ldw[-1] if plant.ldw else False
        return low <= result.phase_error_s + source.gauss(0.0, jitter_s) <= high
    return rule


@cocotb.test()
async def ldw_chatter_at_each_corner_window(dut):
    jitter_s, ramp_cycles, hold_cycles = 2e-12, 1500, 300
    bench = Bench(dut)
    await bench.start()
    await bench.locked()
    plant = bench.plant
    for index, window in enumerate(WINDOWS):
        for sign in (1, -1):
            edge = window.plus_s if sign > 0 else -window.minus_s
            # the loop settles where the phase error cancels the static charge
            inside, outside = edge - sign * 3 * jitter_s, edge + sign * 2 * jitter_s
            name = f"{window.corner} {window.temp_c:g} C, {'+' if sign > 0 else '-'} edge"
            plant.model.ldw_window_s = (-window.minus_s, window.plus_s)
            plant.model.static_offset_s = -inside
            plant.ldw_rule = jittered_ldw(window, jitter_s, seed=2 * index + (sign > 0))
            await bench.write(ADDR_STATUS, LOL)
            start = plant.cycle
            _, tick = await bench.relock(12)
            if tick is None:
                continue
            for step in range(ramp_cycles // 10):
                share = (step + 1) / (ramp_cycles // 10)
                plant.model.static_offset_s = -(inside + share * (outside - inside))
                await bench.cycles(10)
            await bench.cycles(hold_cycles)
            outputs, ldw = plant.outputs[start:], plant.ldw[start:]
            mismatches = lock_rule_mismatches(ldw, outputs)
            bench.check(not mismatches, f"{name}: {mismatches[:3]}")
            locked = [i for i in range(4, len(outputs)) if outputs[i].lock]
            lows = sum(1 for i in locked if not ldw[i - 4])
            losses = sum(1 for i in range(tick - start + 1, len(outputs))
                         if outputs[i - 1].lock and not outputs[i].lock)
            relocks = sum(1 for i in range(tick - start + 1, len(outputs))
                          if outputs[i].lock and not outputs[i - 1].lock)
            bench.check(losses and plant.last.lol, f"{name}: lock was never lost past the edge")
            dut._log.info(f"{name}: locked {len(locked)} cycles through {lows} LDW lows, "
                          f"lost {losses} times, locked again {relocks} times")
    bench.finish()


# RESET

def analog_controls(outputs):
    return tuple(getattr(outputs, name) for name in ORDERED)


@cocotb.test()
async def reset_while_locked_drops_clk_en_first(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.locked()
    await FallingEdge(dut.tick)
    changes = bench.monitor.changes
    await Timer(1234, "ps")
    dut.rst_n.value = 0
    await ReadOnly()
    reset_ps = get_sim_time("ps")
    bench.check(dut.clk_en.value == 0 and dut.lock.value == 0, "CLK_EN or LOCK still high in reset")
    await Timer(1, "ps")
    await bench.cycles(6)
    last = bench.plant.last
    bench.check(last.band == 16 and last.n == 12 and not last.en and not last.pfd_en and last.pre_en and last.fs,
                f"outputs after 6 cycles of reset: {last}")
    bench.check(bench.monitor.changes > changes, "the reset moved no analog control")
    dut._log.info(f"reset at {reset_ps / 1e3:.3f} ns moved the analog controls "
                  f"{bench.monitor.changes - changes} times")
    dut.rst_n.value = 1
    await bench.until(lambda outputs: outputs.en, 20)
    bench.finish()


@cocotb.test()
async def reset_with_the_reference_stopped_holds_vctrl(dut):
    bench = Bench(dut)
    plant = bench.plant
    await bench.start()
    monitor = bench.monitor
    await bench.locked()
    await FallingEdge(dut.tick)
    plant.ref_enabled = False
    tick = await bench.until(lambda outputs: outputs.lol and not outputs.pfd_en, 30)
    bench.check(tick is not None, "no LOL and no cut of PFD_EN with the reference stopped")
    await bench.cycles(10)
    held, vctrl, marker = plant.last, plant.model.vctrl, plant.cycle

    # reset asserted and released with the reference stopped
    await Timer(1234, "ps")
    dut.rst_n.value = 0
    await bench.cycles(20)
    await Timer(777, "ps")
    dut.rst_n.value = 1
    released_ps = get_sim_time("ps")
    await bench.cycles(20)
    seen = plant.outputs[marker:]
    moved = [outputs for outputs in seen if analog_controls(outputs) != analog_controls(held)]
    bench.check(not moved, f"analog controls moved with the reference stopped, first to {moved[:1]}")
    bench.check(not any(outputs.clk_en or outputs.lock for outputs in seen), "CLK_EN or LOCK rose in the reset")
    drift = plant.model.vctrl - vctrl
    bench.check(abs(drift) < 1e-3, f"VCTRL moved {1e3 * drift:+.1f} mV through the reset")
    dut._log.info(f"VCTRL {1e3 * vctrl:.1f} mV at the reset, {1e3 * plant.model.vctrl:.1f} mV "
                  f"40 cycles later, PFD_EN high in {sum(outputs.pfd_en for outputs in seen)} of them")

    # the reference returns and the analog controls take their reset values on its third edge
    plant.ref_enabled = True
    tick = await bench.until(lambda outputs: outputs.en and outputs.fs, 20)
    bench.check(tick is not None, "no start-up after the reference returned")
    edges = [edge for edge in monitor.ref_edges if edge > released_ps]
    first_move = next((time for (_, before), (time, now) in zip(monitor.record, monitor.record[1:])
                       if time > released_ps and analog_controls(now) != analog_controls(before)), None)
    bench.check(len(edges) >= 3 and first_move == edges[2],
                f"first analog move at {first_move} ps, third reference edge back at "
                f"{edges[2] if len(edges) >= 3 else None} ps")
    last = plant.last
    bench.check(last.band == 16 and last.n == 12 and last.pre_en and not last.pfd_en and last.pre_sel == 0,
                f"outputs at the start-up after the reset: {last}")
    status = await bench.status()
    bench.check(status & BUSY and not status & (LOL | LOCK | CAL_DONE), f"STATUS {status:#x} after the reset")
    bench.finish()


# BAND SWEEP AGAINST THE MODEL
# Each point is a cold start on the tt band table scaled as in the model's lock sweep. The logic
# bench takes every fifth scale, the top one, and 1.240 and 1.245, where band 0 counts 65 at N = 6
# in the model's search. make bandsweep takes every scale.

SWEEP_FIELDS = ["scale", "n", "band", "trim", "valid", "model_band", "model_trim", "model_valid", "lock_v",
                "gain_low", "gain_high", "search"]


def sweep_scales():
    if os.environ.get("DALRAIL_BAND_SWEEP") == "all":
        return list(SWEEP_SCALES)
    return sorted(set(SWEEP_SCALES[::5]) | {1.240, 1.245, SWEEP_SCALES[-1]})


def replayed_search(counts):
    """(band, valid) of the model's search_band fed the RTL's counts in the RTL's order."""
    asked = list(counts)

    def count_at(band):
        if not asked:
            raise BenchError("the model's search asks for more counts than the RTL took")
        trial, count = asked.pop(0)
        if trial != band:
            raise BenchError(f"the model's search counts band {band} where the RTL counted band {trial}")
        return count

    band, valid, _ = model.search_band(count_at)
    if asked:
        raise BenchError(f"the RTL took {len(asked)} counts more than the model's search")
    return band, valid


def checked_replay(bench, name, counts):
    """The model's search rule on the RTL's counts, or None with a failed check where the counts
    do not make a search."""
    try:
        return replayed_search(counts)
    except BenchError as error:
        bench.check(False, f"{name}: {error}")
        return None


async def calibrate_point(dut, factor, rows):
    bands = scaled_table(BANDS, factor)
    bench = Bench(dut, bands=bands)
    sequencer = dut.controller.sequencer
    await bench.start()
    await First(RisingEdge(sequencer.cal_done), RisingEdge(sequencer.cal_fail),
                ClockCycles(dut.tick, CALIBRATION + 2000))
    bench.check(sequencer.cal_done.value == 1, f"x {factor:.3f}: no CAL_DONE")
    table = await bench.table()
    bench.stop()
    bench.verify()

    reference = model.calibrate(bands, ldw_window_s=(-TT.minus_s, TT.plus_s))
    for n in model.N_VALUES:
        band, trim, valid = table[n]
        model_band, model_trim, model_valid = reference[n]
        name = f"x {factor:.3f}, N = {n}"
        if not (valid and model_valid):
            bench.check(False, f"{name}: valid {valid} in the RTL, {model_valid} in the model")
            break
        counts = bench.searches.get(n, [])
        replay = checked_replay(bench, name, counts)
        bench.check(replay is None or replay == (band, True),
                    f"{name}: RTL band {band}, the model's rule on the RTL's counts gives {replay}")
        low, high, _, _ = bench.calibration.get(n, (0, 0, None, None))
        rule = model.trim_rule(n, n * low, n * high)
        bench.check(trim == rule, f"{name}: TRIM {trim}, trim_rule gives {rule} on counts {low} and {high}")
        lock = bands.vctrl_at(band, n * model.F_REF)
        bench.check(LOCK_WINDOW[0] <= lock <= LOCK_WINDOW[1], f"{name}: band {band} locks at {lock:.4f} V")

        # a count one off, from the FB phase at the window, can move a tie or a rounding by one
        bench.check(abs(band - model_band) <= 1 and (band != model_band or abs(trim - model_trim) <= 1),
                    f"{name}: RTL band {band} TRIM {trim}, model band {model_band} TRIM {model_trim}")
        rows.append({"scale": factor, "n": n, "band": band, "trim": trim, "valid": int(valid),
                     "model_band": model_band, "model_trim": model_trim, "model_valid": int(model_valid),
                     "lock_v": round(lock, 4), "gain_low": low, "gain_high": high,
                     "search": " ".join(f"{trial}:{count}" for trial, count in counts)})
    return bench.failures


@cocotb.test()
async def band_sweep_against_the_model(dut):
    rows, failures = [], []
    for factor in sweep_scales():
        failures += await calibrate_point(dut, factor, rows)

    with open("band_sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SWEEP_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    assert rows, "; ".join(failures[:10])
    bands_equal = sum(row["band"] == row["model_band"] for row in rows)
    trims_equal = sum(row["trim"] == row["model_trim"] for row in rows)
    both_equal = sum(row["band"] == row["model_band"] and row["trim"] == row["model_trim"] for row in rows)
    lock = [row["lock_v"] for row in rows]
    dut._log.info(f"band sweep: {len(rows) // len(model.N_VALUES)} scales, {len(rows)} entries, band equal to "
                  f"the model's in {bands_equal}, TRIM in {trims_equal}, both in {both_equal}; "
                  f"lock VCTRL {min(lock):.4f} to {max(lock):.4f} V")
    for row in rows:
        if row["band"] != row["model_band"] or row["trim"] != row["model_trim"]:
            dut._log.info(f"x {row['scale']:.3f}, N = {row['n']}: RTL band {row['band']} TRIM {row['trim']}, "
                          f"model band {row['model_band']} TRIM {row['model_trim']} (RTL search {row['search']})")
    assert not failures, "; ".join(failures[:10])


# END BANDS AT THE TOLERANCE
# Band 0 at N = 6 and band 31 at N = 12 lie 1 to 2 counts beyond the target at the first scale of
# each pair and 3 to 4 counts beyond it at the second, whatever the FB phase of the count.

END_POINTS = ((1.265, 6, 0, True), (1.305, 6, 0, False), (0.765, 12, 31, True), (0.745, 12, 31, False))


@cocotb.test()
async def end_bands_within_the_tolerance(dut):
    failures = []
    for factor, n, end_band, kept in END_POINTS:
        bench = Bench(dut, bands=scaled_table(BANDS, factor))
        sequencer = dut.controller.sequencer
        await bench.start()
        for _ in range(CALIBRATION // 100 + 20):
            if n in bench.calibration or sequencer.cal_fail.value == 1:
                break
            await bench.cycles(100)
        status = await bench.status()
        band, _, valid = (await bench.table())[n]
        bench.stop()
        bench.verify()

        name = f"x {factor:.3f}, N = {n}"
        counts = bench.searches.get(n, [])
        replay = checked_replay(bench, name, counts)
        last = counts[-1] if counts else (None, None)
        beyond = last[0] == end_band and last[1] is not None and (last[1] > 64 if end_band == 0 else last[1] < 64)
        bench.check(beyond, f"{name}: search ends with {last}, band {end_band} beyond 64 expected")
        bench.check(replay == (end_band, kept), f"{name}: the model's rule on the RTL's counts gives {replay}")
        if kept:
            bench.check(valid and band == end_band and not status & CAL_FAIL,
                        f"{name}: entry band {band} valid {valid}, STATUS {status:#x}")
        else:
            gated = not any(outputs and outputs.clk_en for outputs in bench.plant.outputs)
            bench.check(not valid and status & CAL_FAIL and gated,
                        f"{name}: entry valid {valid}, STATUS {status:#x}, output gated {gated}")
        dut._log.info(f"{name}: band {end_band} counts {last[1]}, "
                      f"{'kept' if valid else 'CAL_FAIL'} (search {counts})")
        failures += bench.failures
    assert not failures, "; ".join(failures)
