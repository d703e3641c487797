import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, ValueChange

from checks import ORDERED, BenchError, Outputs, cut_rule_violations
from dalrail import model

PERIOD_PS = 4000
GUARD_PS = model.GUARD_CYCLES * PERIOD_PS
SLOTS = 6
PRESET_VOLTS = {0: model.VCTRL_PRESET, 1: model.VCTRL_LOW, 2: model.VCTRL_HIGH}


# PLANT

class Plant:
    """The cycle-step model closed around the controller, one reference period a tick."""

    def __init__(self, dut, bands, ldw_rule=None, **model_arguments):
        self.dut = dut
        icp = [trim * model.ICP_UNIT for trim in range(model.BAND_COUNT)]
        self.model = model.CycleModel(bands, icp, model.Filter(), **model_arguments)
        self.bands = bands
        self.ldw_rule = ldw_rule
        self.ref_enabled = True
        self.ring_enabled = True
        self.cycle = 0
        self.outputs = []       # read at each falling tick edge, after the reference edge
        self.ldw = []           # driven at each tick
        self.unknown = []
        self.errors = []
        self.armed = False      # unknown outputs count as failures once armed
        self.last = None
        self._waiters = []
        self._ref_driven = None

    def start(self):
        return cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        cycle_model = self.model
        while True:
            await FallingEdge(dut.tick)
            value = dut.outputs.value
            if value.is_resolvable:
                outputs = Outputs.decode(int(value))
                if self.last is not None and self.last.fs and not outputs.fs:
                    cycle_model.settle_start_s = cycle_model.time
                self._apply(outputs)
                self.last = outputs
            else:
                outputs = None
                if self.armed:
                    self.unknown.append((get_sim_time("ns"), str(value)))
            cycle_model.ref_running = self.ref_enabled
            cycle_model.ring_running = self.ring_enabled and outputs is not None and bool(outputs.en)
            if self._ref_driven != self.ref_enabled:
                dut.ref_run.value = int(self.ref_enabled)
                self._ref_driven = self.ref_enabled

            result = cycle_model.step()
            ldw = self.ldw_rule(self, result) if self.ldw_rule else result.ldw
            dut.plan.value = self._plan(result, ldw)

            self.outputs.append(outputs)
            self.ldw.append(bool(ldw))
            self.cycle += 1
            self._wake(outputs)

    def _apply(self, outputs):
        cycle_model = self.model
        if outputs.pre_sel not in PRESET_VOLTS:
            self.errors.append(f"cycle {self.cycle}: PRE_SEL {outputs.pre_sel} has no preset level")
        else:
            cycle_model.pre_vctrl = PRESET_VOLTS[outputs.pre_sel]
        if 6 <= outputs.n <= 12:
            cycle_model.n = outputs.n
        else:
            self.errors.append(f"cycle {self.cycle}: N {outputs.n} outside the divider's range")
        cycle_model.band = outputs.band
        cycle_model.trim = outputs.trim
        cycle_model.pfd_en = bool(outputs.pfd_en)
        cycle_model.pre_en = bool(outputs.pre_en)

    def _plan(self, result, ldw):
        offsets = [round((edge - result.time) * 1e12) for edge in result.fb_edges]
        if len(offsets) > SLOTS:
            raise BenchError(f"{len(offsets)} FB edges in one reference period")
        plan = (int(ldw) << (16 * SLOTS + 3)) | (len(offsets) << (16 * SLOTS))
        for slot, offset in enumerate(offsets):
            plan |= min(max(offset, 0), PERIOD_PS - 1) << (16 * slot)
        return plan

    # WAITING

    def until(self, predicate, cycles):
        """Event set when predicate(outputs) holds, or when cycles have passed (then not found).

        The waiter's cycle is the index of the outputs that met it.
        """
        waiter = {"predicate": predicate, "deadline": self.cycle + cycles, "event": Event(),
                  "found": False, "cycle": None}
        self._waiters.append(waiter)
        return waiter

    def _wake(self, outputs):
        for waiter in list(self._waiters):
            if outputs is not None and waiter["predicate"](outputs):
                waiter["found"], waiter["cycle"] = True, self.cycle - 1
            elif self.cycle < waiter["deadline"]:
                continue
            self._waiters.remove(waiter)
            waiter["event"].set()


# ORDER MONITOR

def _now():
    return round(get_sim_time("ps"))


class OrderMonitor:
    """BAND, N, PFD_EN, PRE_EN, PRE_SEL, FS and EN move on a reference edge only after CLK_EN has
    been low 2 cycles, and between reference edges only as the watchdog's cut. CLK_EN is never
    high without LOCK."""

    def __init__(self, dut, low_since_ps):
        self.dut = dut
        self.low_since = low_since_ps
        self.violations = []
        self.unknown = []
        self.changes = 0
        self.record = []        # (ps, Outputs) at the start and at each known change
        self.ref_edges = []
        self.fb_edges = []
        self.alarm = []         # (ps, level) of the watchdog's alarm

    def start(self):
        return [cocotb.start_soon(self._edges(self.dut.clk_ref, self.ref_edges)),
                cocotb.start_soon(self._edges(self.dut.fb, self.fb_edges)),
                cocotb.start_soon(self._alarm()),
                cocotb.start_soon(self._run())]

    def check(self):
        """Every violation, the cut rule's judged on the whole record."""
        return self.violations + cut_rule_violations(self.record, self.ref_edges, self.fb_edges, self.alarm)

    async def _edges(self, signal, edges):
        while True:
            await RisingEdge(signal)
            edges.append(_now())

    async def _alarm(self):
        alarm = self.dut.controller.alarm
        await ReadOnly()
        while True:
            value = alarm.value
            if value.is_resolvable:
                level = int(value)
                if not self.alarm or self.alarm[-1][1] != level:
                    self.alarm.append((_now(), level))
            else:
                self.unknown.append((get_sim_time("ns"), f"alarm {value}"))
            await ValueChange(alarm)
            await ReadOnly()

    async def _run(self):
        await ReadOnly()
        previous = self._read()
        if previous is not None:
            self.record.append((_now(), previous))
        while True:
            await ValueChange(self.dut.outputs)
            await ReadOnly()
            now = _now()
            current = self._read()
            if current is None or previous is None:
                previous = current
                continue
            self.record.append((now, current))
            at_reference = bool(self.ref_edges) and self.ref_edges[-1] == now
            moved = [name for name in ORDERED if getattr(current, name) != getattr(previous, name)]
            if moved:
                self.changes += 1
                if previous.clk_en or current.clk_en:
                    self.violations.append(f"{now / 1e3:.1f} ns: {', '.join(moved)} moved with CLK_EN high")
                elif at_reference and (self.low_since is None or now - self.low_since < GUARD_PS):
                    self.violations.append(f"{now / 1e3:.1f} ns: {', '.join(moved)} moved "
                                           f"{(now - self.low_since) / 1e3:.1f} ns after CLK_EN fell")
            if current.clk_en and not current.lock:
                self.violations.append(f"{now / 1e3:.1f} ns: CLK_EN high without LOCK")
            if previous.clk_en and not current.clk_en:
                self.low_since = now
            elif current.clk_en:
                self.low_since = None
            previous = current

    def _read(self):
        value = self.dut.outputs.value
        if not value.is_resolvable:
            self.unknown.append((get_sim_time("ns"), str(value)))
            return None
        return Outputs.decode(int(value))
