"""cocotb testbench of pll_ctrl around the ring's event model; results go to $LOGIC_RESULTS as JSON."""

import bisect
import json
import math
import os

import cocotb
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from jonspan import calibration, curvature, design, monitor_logic, pump_table, trim_law

FREF = design.FREF
CLAMP = curvature.design_clamp()
TAPS = dict(zip((1, 2, 3), CLAMP))
SETTLE_TAU_NS = 30.0

# Clamp settling runs (transistors, make clamp-settling at each corner and wire scale): ns for vtune to come
# within 1 mV of vlo after the step from vmid, of vhi after the step from vlo and of vmid after the step from
# vhi. Each tap's first-order time constant reproduces its 1 mV time at the ring's corner and wire scale, and
# a band switch settles with the time constant of the tap held.
CLAMP_SETTLE_NS = {"ss": {1: 109.6, 3: 185.2, 2: 51.4},
                   "ss_wire_scale_2": {1: 109.6, 3: 185.2, 2: 51.4},
                   "tt": {1: 28.9, 3: 93.7, 2: 27.7},
                   "tt_wire_scale_2": {1: 28.9, 3: 93.7, 2: 27.7},
                   "ff": {1: 14.7, 3: 38.4, 2: 15.0},
                   "ff_wire_scale_2": {1: 14.7, 3: 38.4, 2: 15.0}}
CLAMP_STEP_FROM = {1: 2, 3: 1, 2: 3}
SETTLE_TOLERANCE_V = 1e-3
CLAMP_TAU_NS = {setting: {tap: settled / math.log(abs(TAPS[tap] - TAPS[CLAMP_STEP_FROM[tap]]) / SETTLE_TOLERANCE_V)
                          for tap, settled in times.items()}
                for setting, times in CLAMP_SETTLE_NS.items()}
LOCK_WAIT_CYCLES = 600
DETECT_WAIT_CYCLES = 1024
QUIET_CYCLES = 1024
RESULTS = {"failures": 0, "messages": [], "loop_gain": [], "detect": [], "false_flags": 0,
           "unreachable": [], "lock": [], "acquisition": [], "settle": [], "spacing": [], "done": []}
PUMP = pump_table.load()


def fail(message):
    RESULTS["failures"] += 1
    RESULTS["messages"].append(message)
    cocotb.log.error(message)


Scaled = curvature.Scaled


class Bench:
    """Drives clk_div8 from f(band, vtune), vtune settling to the clamp tap while clamped and to the lock point
    once closed, first order in each."""

    def __init__(self, dut):
        self.dut = dut
        self.ring = None
        self.fref = FREF
        self.error = 0.0
        self.state = None
        self.heading = (None, None)
        self.history = []
        self.windows = []
        self.window_ends = []
        self.last_update = 0.0
        self.event = Event()
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.observe())

    def period_ns(self):
        return 1e9 / self.fref

    def target(self):
        n = int(self.dut.ndiv.value)
        return n * self.fref

    def controls(self):
        """Band, and the vtune that the ring heads for with its time constant (None while nothing holds it)."""
        band = int(self.dut.band.value)
        clamp = int(self.dut.clamp.value)
        if clamp:
            return band, TAPS[clamp], CLAMP_TAU_NS[self.ring.setting.name][clamp]
        if int(self.dut.pfd_en.value):
            return band, self.ring.lock_voltage(band, self.target()), SETTLE_TAU_NS
        return band, None, None

    def frequency(self, vtune, residual, band):
        return self.ring(band, vtune) * (1 + residual)

    @staticmethod
    def decayed(entry, when):
        """(vtune, band residual, band) at when from a history entry (time, vtune, residual, band, target, tau)."""
        time, vtune, residual, band, target, tau = entry
        if target is None:
            return vtune, residual, band
        decay = math.exp(-(when - time) / tau)
        return target + (vtune - target) * decay, residual * decay, band

    def entry_at(self, when):
        index = bisect.bisect_right(self.history, when, key=lambda entry: entry[0]) - 1
        if index < 0:
            raise calibration.CalibrationError(f"the bench holds no ring state at {when:.1f} ns")
        return index

    def at(self, when):
        """The ring's state at a past time of this calibration."""
        return self.decayed(self.history[self.entry_at(when)], when)

    def edges(self, start, end):
        """Edges of both polarities of div8 that the modelled ring gave between two times (ns)."""
        total = 0.0
        for index in range(self.entry_at(start), len(self.history)):
            entry = self.history[index]
            low = max(entry[0], start)
            high = min(self.history[index + 1][0] if index + 1 < len(self.history) else end, end)
            if high <= low:
                break
            # Simpson's rule: an entry that still settles lasts one reference cycle at most
            middle = (low + high) / 2
            total += (high - low) / 6 * sum(weight * self.frequency(*self.decayed(entry, when))
                                            for weight, when in ((1, low), (4, middle), (1, high)))
        return total * 1e-9 / 4

    def mark(self):
        """Forget the counts and states before now, keeping the state that holds now."""
        self.windows, self.window_ends = [], []
        self.history = self.history[-1:]

    async def drive(self):
        while True:
            if self.ring is None:
                self.dut.div_run.value = 0
                await Timer(self.period_ns(), unit="ns", round_mode="round")
                continue
            now = get_sim_time(unit="ns")
            try:
                band, target, tau = self.controls()
            except ValueError:
                # Outputs still unknown before the first reset
                await Timer(self.period_ns(), unit="ns", round_mode="round")
                continue
            if self.state is None:
                # A reset starts from the tap settled
                self.state = (design.VMID if target is None else target, 0.0, band)
            else:
                vtune, residual, held = self.decayed((self.last_update, *self.state, *self.heading), now)
                if band != held:
                    # The band's switch keeps the frequency for the moment and then settles like vtune
                    residual = self.frequency(vtune, residual, held) / self.ring(band, vtune) - 1
                self.state = (vtune, residual, band)
            self.heading = (target, tau)
            self.last_update = now
            self.history.append((now, *self.state, target, tau))

            # Hold the frequency of the middle of the next reference cycle until the next update
            ahead = self.decayed(self.history[-1], now + self.period_ns() / 2)
            output = self.frequency(*ahead) * (1 + self.error)
            self.dut.div_half_ns.value = 4e9 / output
            self.dut.div_run.value = 1
            triggers = [ValueChange(self.dut.band), ValueChange(self.dut.clamp), ValueChange(self.dut.pfd_en),
                        ValueChange(self.dut.ndiv), self.event.wait()]
            vtune, residual, _ = self.state
            if target is not None and (abs(vtune - target) > 1e-7 or abs(residual) > 1e-9):
                triggers.append(Timer(self.period_ns(), unit="ns", round_mode="round"))
            await First(*triggers)

    async def observe(self):
        sequencer = self.dut.u_pll.u_sequencer
        while True:
            await RisingEdge(sequencer.window_done_q)
            self.windows.append(int(sequencer.count_q.value))
            self.window_ends.append(get_sim_time(unit="ns"))

    def poke(self):
        """Wake the driver after a change that no signal shows (ring, error)."""
        self.event.set()
        self.event = Event()

    async def cycles(self, count):
        await Timer(count * self.period_ns(), unit="ns", round_mode="round")

    async def reset(self, ring, fref=FREF):
        self.ring, self.fref, self.error, self.state = ring, fref, 0.0, None
        self.history, self.windows, self.window_ends = [], [], []
        self.dut.ref_half_ns.value = self.period_ns() / 2
        self.dut.we.value = 0
        self.dut.rst_n.value = 0
        self.poke()
        await self.cycles(4)
        await RisingEdge(self.dut.clk_ref)
        await Timer(self.period_ns() / 2, unit="ns", round_mode="round")
        self.dut.rst_n.value = 1
        await self.cycles(calibration.RESET_SYNC_CYCLES)

    async def write(self, address, value):
        """One register write; returns the time of the clock edge that takes it."""
        await Timer(self.period_ns() / 4, unit="ns", round_mode="round")
        self.dut.addr.value = address
        self.dut.wdata.value = value
        self.dut.we.value = 1
        await RisingEdge(self.dut.clk_ref)
        edge = get_sim_time(unit="ns")
        await Timer(self.period_ns() / 4, unit="ns", round_mode="round")
        self.dut.we.value = 0
        return edge

    async def read(self, address):
        await Timer(self.period_ns() / 4, unit="ns", round_mode="round")
        self.dut.addr.value = address
        await Timer(self.period_ns() / 4, unit="ns", round_mode="round")
        return int(self.dut.rdata.value)

    async def calibrate(self, n):
        """Write N, which restarts the sequence, and wait for Close; returns the RTL's result."""
        self.mark()
        start = await self.write(0, n)
        self.mark()
        close = First(RisingEdge(self.dut.pfd_en), Timer(20000 * self.period_ns(), unit="ns", round_mode="round"))
        await close
        if not int(self.dut.pfd_en.value):
            return None
        cycles = round((get_sim_time(unit="ns") - start) / self.period_ns())
        await Timer(self.period_ns() / 4, unit="ns", round_mode="round")
        return {"band": int(self.dut.band.value), "trim": int(self.dut.trim.value),
                "failed": bool(int(self.dut.cal_fail.value)), "cycles": cycles, "counts": list(self.windows),
                "start": start}

    async def wait_locked(self):
        if int(self.dut.locked.value):
            return True
        await First(RisingEdge(self.dut.locked), Timer(LOCK_WAIT_CYCLES * self.period_ns(), unit="ns", round_mode="round"))
        return bool(int(self.dut.locked.value))


def twin(ring, n, fref, counts):
    """The Python twin on the RTL's own counts."""
    def rounding(index, exact):
        if index >= len(counts):
            raise calibration.CalibrationError(f"the RTL took {len(counts)} counts, the twin more")
        return counts[index]
    return calibration.calibrate(ring, n, fref, CLAMP, rounding=rounding)


def bracketing(ring, target, margin):
    return [band for band in range(16)
            if ring(band, CLAMP[2]) * (1 + margin) <= target <= ring(band, CLAMP[0]) * (1 - margin)]


def loop_gain_error(ring, band, trim, n, fref):
    """Icp |KVCO| / N against its target, Icp being the pump bench's current at the code and the lock point
    at the ring's corner."""
    vlock = ring.lock_voltage(band, n * fref)
    kvco = abs(ring.slope(band, vlock))
    icp = PUMP[ring.setting.name].current(trim, vlock)
    return icp * kvco / n / design.target_product() - 1


def check_counts(bench, model, n, label):
    """Every count within one edge of what the modelled ring gave over its window, no search decision
    turned by the band's settling, and every bracket count started within 1 mV of its tap, in vtune."""
    period = bench.period_ns()
    search_target = calibration.SEARCH_WINDOW // 4 * n
    for index, (step, band, clamp_name, window, value) in enumerate(model.counts):
        if index >= len(bench.window_ends):
            fail(f"{label}: count {index} has no end time")
            return
        # The edges counted reached the reference domain SYNC_LATENCY cycles after they came
        end = bench.window_ends[index] - calibration.SYNC_LATENCY * period
        start = end - window * period
        tap = CLAMP[calibration.CLAMP_NAMES.index(clamp_name)]
        try:
            given = bench.edges(start, end)
            vtune, residual, held = bench.at(start)
        except calibration.CalibrationError as error:
            fail(f"{label}: {error}")
            return
        if abs(value - given) >= 1 + 1e-6:
            fail(f"{label}: count {index} is {value}, the ring gave {given:.3f}")
        if held != band:
            fail(f"{label}: count {index} started in band {held}, not {band}")
        if step == "search":
            settled = calibration.exact_count(bench.ring(band, tap), window, bench.fref)
            if abs(settled - search_target) >= 1 and (value > search_target) != (settled > search_target):
                fail(f"{label}: search count {index} in band {band} is {value} against {search_target}, and "
                     f"{settled:.3f} once settled")
            continue
        offset = abs(bench.frequency(vtune, residual, held) - bench.ring(band, tap)) / abs(bench.ring.slope(band, tap))
        RESULTS["settle"].append((label.strip(), index, offset))
        if offset > SETTLE_TOLERANCE_V:
            fail(f"{label}: count {index} at {clamp_name} started {offset * 1e3:.2f} mV from the tap")


async def check_calibration(bench, ring, n, fref=FREF, label="", expect=None):
    """One calibration, checked against the twin and the true curves; returns the RTL's result."""
    label = f"{label} {ring.name} N={n} fref={fref / 1e6:.2f} MHz"
    result = await bench.calibrate(n)
    if result is None:
        fail(f"{label}: the PFD was never enabled")
        return None
    try:
        model = twin(ring, n, fref, result["counts"])
    except calibration.CalibrationError as error:
        fail(f"{label}: {error}")
        return result
    if len(model.counts) != len(result["counts"]):
        fail(f"{label}: the RTL took {len(result['counts'])} counts, the twin {len(model.counts)}")
    check_counts(bench, model, n, label)
    for key in ("band", "trim", "failed", "cycles"):
        if getattr(model, key) != result[key]:
            fail(f"{label}: {key} is {result[key]} in the RTL and {getattr(model, key)} in the twin")

    target = n * fref
    safe = bracketing(ring, target, 0.015)
    hopeless = not bracketing(ring, target, 0.005)
    if result["failed"]:
        if safe:
            fail(f"{label}: cal_fail although bands {safe} bracket the target")
    else:
        if hopeless:
            fail(f"{label}: no cal_fail although no band brackets the target")
        band = result["band"]
        if not ring(band, CLAMP[2]) <= target <= ring(band, CLAMP[0]):
            fail(f"{label}: band {band} does not reach {target / 1e9:.4f} GHz")
        elif not await bench.wait_locked():
            fail(f"{label}: locked not set within {LOCK_WAIT_CYCLES} cycles of Close")
        else:
            locked = round((get_sim_time(unit="ns") - result["start"]) / bench.period_ns())
            RESULTS["lock"].append((label.strip(), result["cycles"], locked))
    if expect is not None and result["failed"] != expect:
        fail(f"{label}: cal_fail is {int(result['failed'])}, expected {int(expect)}")
    return result


@cocotb.test()
async def corners(dut):
    """Every N at every corner and wire scale."""
    bench = Bench(dut)
    for setting, curves in sorted(curvature.load().items(), key=lambda item: item[0].name):
        ring = Scaled(curves)
        await bench.reset(ring)
        for n in range(10, 17):
            result = await check_calibration(bench, ring, n, label="corner")
            if result and not result["failed"]:
                error = loop_gain_error(ring, result["band"], result["trim"], n, FREF)
                RESULTS["loop_gain"].append((f"{setting.name} N={n} band {result['band']} trim {result['trim']}",
                                             error))
    RESULTS["done"].append("corners")


@cocotb.test()
async def reference_sweep(dut):
    """The reference in 0.5% steps across band edges and across both ends of the range (tt)."""
    bench = Bench(dut)
    curves = curvature.load()
    ring = Scaled(next(c for s, c in curves.items() if s.name == "tt"))
    centres = [(16, ring(0, CLAMP[0])), (10, ring(15, CLAMP[2]))]
    centres += [(n, ring(band, CLAMP[2])) for n, band in ((16, 2), (13, 6), (10, 9))]
    centres += [(n, ring(band, CLAMP[0])) for n, band in ((16, 3), (12, 8))]
    await bench.reset(ring)
    for n, edge in centres:
        for step in range(-6, 7):
            fref = edge * (1 + 0.005 * step) / n
            await bench.reset(ring, fref)
            await check_calibration(bench, ring, n, fref, label="sweep")
    RESULTS["done"].append("reference_sweep")


@cocotb.test()
async def unreachable(dut):
    """References above the fastest band and below the slowest must report cal_fail."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    for n, frequency in ((16, ring(0, CLAMP[0]) * 1.10), (10, ring(15, CLAMP[2]) * 0.90)):
        fref = frequency / n
        await bench.reset(ring, fref)
        result = await check_calibration(bench, ring, n, fref, label="unreachable", expect=True)
        status = await bench.read(3)
        RESULTS["unreachable"].append(bool(result and result["failed"] and status & 0x8))
    RESULTS["done"].append("unreachable")


@cocotb.test()
async def restart(dut):
    """N written during the search, during the bracket and after lock restarts from Reset."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    await bench.reset(ring)
    for first, second, delay in ((16, 10, 300), (10, 16, 900), (12, 15, 1500), (16, 10, None)):
        label = f"restart {first}->{second} after {delay if delay is not None else 'lock'}"
        bench.mark()
        await bench.write(0, first)
        if delay is None:
            await First(RisingEdge(dut.locked), Timer(20000 * bench.period_ns(), unit="ns", round_mode="round"))
            if not int(dut.locked.value):
                fail(f"{label}: N = {first} never locked")
        else:
            await bench.cycles(delay)
        await check_calibration_after_write(bench, ring, second, label)
    RESULTS["done"].append("restart")


async def check_calibration_after_write(bench, ring, n, label):
    """Like check_calibration, and the cycle after the write must show Reset (PFD off, locked low)."""
    dut = bench.dut
    await Timer(bench.period_ns() / 4, unit="ns", round_mode="round")
    dut.addr.value, dut.wdata.value, dut.we.value = 0, n, 1
    await RisingEdge(dut.clk_ref)
    start = get_sim_time(unit="ns")
    bench.mark()
    await Timer(bench.period_ns() / 4, unit="ns", round_mode="round")
    dut.we.value = 0
    if int(dut.pfd_en.value) or int(dut.locked.value) or int(dut.cal_done.value) or int(dut.clamp.value) != 2:
        fail(f"{label}: the cycle after the write is not Reset")
    await First(RisingEdge(dut.pfd_en), Timer(20000 * bench.period_ns(), unit="ns", round_mode="round"))
    if not int(dut.pfd_en.value):
        fail(f"{label}: the PFD was never enabled")
        return
    cycles = round((get_sim_time(unit="ns") - start) / bench.period_ns())
    await Timer(bench.period_ns() / 4, unit="ns", round_mode="round")
    try:
        model = twin(ring, n, bench.fref, bench.windows)
    except calibration.CalibrationError as error:
        fail(f"{label}: {error}")
        return
    check_counts(bench, model, n, label)
    if (model.band, model.trim, model.failed, model.cycles) != (int(dut.band.value), int(dut.trim.value),
                                                               bool(int(dut.cal_fail.value)), cycles):
        fail(f"{label}: the RTL ends at band {int(dut.band.value)} trim {int(dut.trim.value)} after {cycles}"
             f" cycles, the twin at band {model.band} trim {model.trim} after {model.cycles}")
    if not ring(model.band, CLAMP[2]) <= n * bench.fref <= ring(model.band, CLAMP[0]):
        fail(f"{label}: band {model.band} does not reach N = {n}")
    if not await bench.wait_locked():
        fail(f"{label}: locked not set after the restart")


@cocotb.test()
async def monitor(dut):
    """Frequency errors after lock: 1% is never flagged, 3% within 256 reference cycles."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    await bench.reset(ring)
    # The 3% steps land at every fourth cycle of the monitor's 32-cycle renewal
    cases = [(error, offset) for error in (0.01, -0.01) for offset in (0, 16)]
    cases += [(error, offset) for error in (0.03, -0.03) for offset in range(0, 32, 4)]
    for n in (10, 16):
        for error, offset in cases:
            label = f"monitor N={n} error {error:+.0%} offset {offset}"
            result = await check_calibration(bench, ring, n, label=label)
            if result is None or result["failed"] or not int(dut.locked.value):
                fail(f"{label}: no lock to start from")
                continue
            await bench.cycles(64 + offset)
            bench.error = error
            bench.poke()
            applied = get_sim_time(unit="ns")
            quiet = abs(error) < 0.02
            limit = QUIET_CYCLES if quiet else DETECT_WAIT_CYCLES
            await First(RisingEdge(dut.lol), Timer(limit * bench.period_ns(), unit="ns", round_mode="round"))
            flagged = bool(int(dut.lol.value))
            if quiet:
                RESULTS["false_flags"] += int(flagged)
            elif flagged:
                RESULTS["detect"].append(round((get_sim_time(unit="ns") - applied) / bench.period_ns()))
                if int(dut.locked.value):
                    fail(f"{label}: locked still set with lol")
            else:
                RESULTS["detect"].append(limit)
                fail(f"{label}: not flagged within {limit} cycles")
            bench.error = 0.0
            bench.poke()
    RESULTS["done"].append("monitor")


@cocotb.test()
async def kvco_sweep(dut):
    """N = 10 and 16 on the tt shape and the ff band 0 shape, the fine range stretched down to 13%, across the
    bracket."""
    bench = Bench(dut)
    for case in trim_law.cases():
        if case.group == "corners":
            continue
        await bench.reset(case.ring)
        result = await check_calibration(bench, case.ring, case.n, label="kvco")
        if result and not result["failed"]:
            error = loop_gain_error(case.ring, result["band"], result["trim"], case.n, FREF)
            RESULTS["loop_gain"].append((f"{case.name} band {result['band']} trim {result['trim']}", error))
    RESULTS["done"].append("kvco_sweep")


@cocotb.test()
async def registers(dut):
    """Reset values, read-back and the manual override of the analog controls."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    await bench.reset(ring)
    await Timer(bench.period_ns() / 4, unit="ns", round_mode="round")
    state = tuple(int(getattr(dut, name).value) for name in ("band", "trim", "clamp", "pfd_en", "locked", "cal_done"))
    if state != (design.RESET_BAND, design.RESET_TRIM, 2, 0, 0, 0):
        fail(f"registers: band, trim, clamp, pfd_en, locked, cal_done are {state} in Reset")
    # The monitor idle with no flag, its threshold at 2 ps at the reset N, an empty spacing
    expected = {0: design.LOCK_N, 1: 0, 2: design.RESET_TRIM << 4 | design.RESET_BAND, 5: 0,
                6: monitor_logic.RESET_THRESHOLD, 7: 0}
    for address, value in expected.items():
        got = await bench.read(address)
        if got != value:
            fail(f"registers: address {address} reads {got:#04x} after reset, not {value:#04x}")
    await bench.write(2, 0x5A)
    await bench.write(1, 0b1111)
    await Timer(bench.period_ns(), unit="ns", round_mode="round")
    if (int(dut.band.value), int(dut.trim.value), int(dut.clamp.value), int(dut.pfd_en.value)) != (0xA, 0x5, 3, 1):
        fail("registers: the override does not reach band, trim, clamp and pfd_en")
    await bench.write(1, 0)
    RESULTS["done"].append("registers")


async def check_acquisition(bench, ring, n, label, error=0.0, stop=False):
    """From Close, a frequency error or a stopped div8 must raise lol within the acquisition time, never locked."""
    dut = bench.dut
    await bench.reset(ring)
    result = await bench.calibrate(n)
    if result is None or result["failed"]:
        fail(f"{label}: no calibration to start from")
        return
    close = get_sim_time(unit="ns") - bench.period_ns() / 4
    if stop:
        bench.ring = None
    bench.error = error
    bench.poke()
    seen = []

    async def watch():
        await RisingEdge(dut.locked)
        seen.append(round((get_sim_time(unit="ns") - close) / bench.period_ns()))
    watcher = cocotb.start_soon(watch())
    limit = calibration.ACQUISITION_CYCLES
    await First(RisingEdge(dut.lol), Timer(2 * limit * bench.period_ns(), unit="ns", round_mode="round"))
    cycles = round((get_sim_time(unit="ns") - close) / bench.period_ns())
    flagged = bool(int(dut.lol.value))
    await bench.cycles(64)
    watcher.cancel()
    RESULTS["acquisition"].append((label, cycles if flagged else None))
    if not flagged:
        fail(f"{label}: lol not raised within {2 * limit} cycles of Close")
    elif cycles > limit:
        fail(f"{label}: lol raised {cycles} cycles after Close, beyond {limit}")
    if seen or int(dut.locked.value):
        fail(f"{label}: locked set {seen[0] if seen else 'at the end'} cycles after Close")
    bench.error = 0.0
    bench.ring = ring
    bench.poke()


@cocotb.test()
async def acquisition_fast(dut):
    """The ring 5% fast from Close, at both ends of N."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    for n in (10, 16):
        await check_acquisition(bench, ring, n, f"acquisition N={n} error +5%", error=0.05)
    RESULTS["done"].append("acquisition_fast")


@cocotb.test()
async def acquisition_slow(dut):
    """The ring 5% slow from Close, at both ends of N."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    for n in (10, 16):
        await check_acquisition(bench, ring, n, f"acquisition N={n} error -5%", error=-0.05)
    RESULTS["done"].append("acquisition_slow")


@cocotb.test()
async def acquisition_stopped(dut):
    """div8 stopped at Close, at both ends of N."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    for n in (10, 16):
        await check_acquisition(bench, ring, n, f"acquisition N={n} div8 stopped", stop=True)
    RESULTS["done"].append("acquisition_stopped")


# Phase-spacing monitor

# Each lane's eight spacings less an eighth of the period (ps), as the lane outputs give them. The quiet
# pattern reaches 1 ps at pairs 0 and 3; the planted lanes add +3 ps at pair 5 of lane 1 and -3 ps at pair 2
# of lane 2, where their own pattern is zero, and share the opposite among the other seven pairs, since
# the eight spacings add up to the period.
QUIET_PS = (1.0, -0.4, 0.3, -1.0, 0.6, -0.2, -0.5, 0.2)
LOW_PS = (0.5, -0.3, 0.0, 0.4, -0.6, 0.0, 0.2, -0.2)
PLANTED = ((1, 5, 3.0), (2, 2, -3.0))
# What each pair's reading adds of its own (its two taps' mismatch, within the read error row's 0.5 ps),
# and what all readings share (the gate's skew and the comparator's residual after zero), in ps
TAP_PS = (0.12, -0.25, 0.05, 0.2, -0.1, 0.08, -0.15, 0.25)
COMMON_PS = -0.26
# The settled level that a sample needs, as the monitor bench measures the filter to (ps)
LEVEL_TOLERANCE_PS = 0.1
ZERO_MIN_NS = 1.0  # zero's width in the monitor bench's residual runs
DECISION_NS = 0.5  # mon_out follows sample's rise


def lane_spacings():
    """The eight deviations of each lane (ps)."""
    lanes = [list(QUIET_PS), list(LOW_PS), list(LOW_PS), list(reversed(QUIET_PS))]
    for lane, pair, error in PLANTED:
        lanes[lane] = [value + (error if index == pair else -error / 7) for index, value in enumerate(lanes[lane])]
    return lanes


class SpacingMonitor:
    """The phase-spacing monitor as the logic sees it: the filter follows the chosen pair's pulse mean with
    the slow time constant that the monitor bench's settling at ss gives, and each rising edge of sample
    compares the level with code's threshold. Every sample is checked against the monitor bench's settling:
    the filter within 0.1 ps, a zero of 1 ns or more since the pair was chosen, its recovery, and the code
    held for the search step's settling."""

    def __init__(self, dut, bench, lanes):
        self.dut, self.bench, self.lanes = dut, bench, lanes
        self.tau_ns = monitor_logic.SETTLE_NS["ss"]["pair"] / math.log(10.0 / LEVEL_TOLERANCE_PS)
        self.level = (0.0, 0.0, 0.0)  # time, level and target, ps of spacing
        self.chosen = 0.0
        self.zero_rise = self.zero_fall = None
        self.code_time = 0.0
        self.samples = []  # (lane, pair, code, out)
        self.messages = 0
        dut.mon_out.value = 0
        # One task a signal: a task cancelled inside First() is reported as still running
        self.tasks = [cocotb.start_soon(self.selection(signal)) for signal in (dut.mon_en, dut.mon_lane, dut.mon_sel)]
        self.tasks += [cocotb.start_soon(self.zero()), cocotb.start_soon(self.code()), cocotb.start_soon(self.sample())]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def period_ps(self):
        return 1e12 / (int(self.dut.ndiv.value) * self.bench.fref)

    def reading_ps(self, lane, pair):
        """What the pulse mean stands for: the spacing, the pair's own part and the common part."""
        return self.period_ps() / 8 + self.lanes[lane][pair] + TAP_PS[pair] + COMMON_PS

    def level_at(self, now):
        start, level, target = self.level
        return target + (level - target) * math.exp(-(now - start) / self.tau_ns)

    def fail(self, message):
        self.messages += 1
        if self.messages <= 5:
            fail(message)

    async def selection(self, signal):
        dut = self.dut
        while True:
            await ValueChange(signal)
            now = get_sim_time(unit="ns")
            target = self.reading_ps(int(dut.mon_lane.value), int(dut.mon_sel.value)) if int(dut.mon_en.value) else 0.0
            self.level = (now, self.level_at(now), target)
            self.chosen = now
            self.zero_rise = self.zero_fall = None

    async def zero(self):
        dut = self.dut
        while True:
            await ValueChange(dut.mon_zero)
            now = get_sim_time(unit="ns")
            if int(dut.mon_zero.value):
                self.zero_rise = now
            elif self.zero_rise is not None:
                self.zero_fall = now

    async def code(self):
        while True:
            await ValueChange(self.dut.mon_code)
            self.code_time = get_sim_time(unit="ns")

    async def sample(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.mon_sample)
            now = get_sim_time(unit="ns")
            lane, pair, code = int(dut.mon_lane.value), int(dut.mon_sel.value), int(dut.mon_code.value)
            label = f"spacing monitor lane {lane} pair {pair} code {code} at {now:.1f} ns"
            if not int(dut.mon_en.value):
                self.fail(f"{label}: sample with mon_en low")
            _, _, target = self.level
            if abs(self.level_at(now) - target) > LEVEL_TOLERANCE_PS:
                self.fail(f"{label}: the filter is {self.level_at(now) - target:+.3f} ps from its level, "
                          f"{now - self.chosen:.1f} ns after the pair was chosen")
            if self.zero_fall is None:
                self.fail(f"{label}: no zero since the pair was chosen")
            else:
                if self.zero_fall - self.zero_rise < ZERO_MIN_NS:
                    self.fail(f"{label}: zero lasted {self.zero_fall - self.zero_rise:.2f} ns")
                if now - self.zero_fall < monitor_logic.worst_settle_ns("zero"):
                    self.fail(f"{label}: sample {now - self.zero_fall:.1f} ns after zero fell, the level needs "
                              f"{monitor_logic.worst_settle_ns('zero'):.1f} ns")
            if now - self.code_time < monitor_logic.worst_settle_ns("step"):
                self.fail(f"{label}: sample {now - self.code_time:.2f} ns after the code moved")
            out = self.above(lane, pair, code, self.level_at(now))
            self.samples.append((lane, pair, code, out))
            await Timer(DECISION_NS, unit="ns", round_mode="round")
            dut.mon_out.value = int(out)

    def above(self, lane, pair, code, level=None):
        level = self.reading_ps(lane, pair) if level is None else level
        return level / self.period_ps() > monitor_logic.threshold_ratio(code)

    def expected_codes(self, lane):
        return [monitor_logic.search(lambda code: self.above(lane, pair, code))[0] for pair in range(8)]


async def watch_monitor_enable(dut):
    """mon_en must stay low whenever the sequence holds the clamp or the PFD is off (band search, bracket)."""
    while True:
        await RisingEdge(dut.clk_ref)
        if int(dut.mon_en.value) and (int(dut.clamp.value) or not int(dut.pfd_en.value)):
            fail(f"mon_en high with clamp {int(dut.clamp.value)} and pfd_en {int(dut.pfd_en.value)} at "
                 f"{get_sim_time(unit='ns'):.0f} ns")
            return


# Register addresses of the monitor: a write of a lane starts a read, which reads back busy and the lane
# flags; the threshold; a write of a pair picks the spacing that reads back
MONITOR, THRESHOLD, SPACING = 5, 6, 7
# Cycles for the ring to turn a pair to its head
TURN_CYCLES = 8


async def read_spacing(bench, lane, label, write=True):
    """Ask for a read of a lane, or wait for one asked for before, and wait for mon_en to drop; returns the
    cycles from the write, or from now."""
    dut = bench.dut
    start = await bench.write(MONITOR, lane) if write else get_sim_time(unit="ns")
    limit = 2 * monitor_logic.read_cycles()
    if not int(dut.mon_en.value):
        await First(RisingEdge(dut.mon_en), Timer(limit * bench.period_ns(), unit="ns", round_mode="round"))
    await First(FallingEdge(dut.mon_en), Timer(limit * bench.period_ns(), unit="ns", round_mode="round"))
    if int(dut.mon_en.value) or (await bench.read(MONITOR)) & 0x80:
        fail(f"{label}: the read did not end within {limit} cycles")
        return None
    cycles = round((get_sim_time(unit="ns") - start) / bench.period_ns())
    if cycles != monitor_logic.read_cycles():
        fail(f"{label}: the read took {cycles} cycles, the twin counts {monitor_logic.read_cycles()}")
    return cycles


async def check_spacing(bench, model, n, lane, label, found):
    """The lane's error registers against the twin on the codes that the model's comparisons give, and
    against the spacings themselves; its flag against the threshold."""
    dut = bench.dut
    threshold = await bench.read(THRESHOLD)
    unit = monitor_logic.unit_ps(n, bench.fref)
    bound = monitor_logic.code_ps(n, bench.fref) + 0.5 * unit
    planted = {(lane, pair): error for lane, pair, error in PLANTED}
    registers = []
    for pair in (3, 0, 7, 1, 6, 2, 5, 4):  # out of order, so that the ring turns both ways round
        await bench.write(SPACING, pair)
        await bench.cycles(TURN_CYCLES)
        registers.append((pair, await bench.read(SPACING)))
    errors = [monitor_logic.from_register(value) for _, value in sorted(registers)]
    expected = monitor_logic.errors(model.expected_codes(lane))
    if errors != expected:
        fail(f"{label} lane {lane}: errors {errors} in the RTL and {expected} in the twin")
    readings = [model.reading_ps(lane, pair) for pair in range(8)]
    mean = sum(readings) / 8
    for pair, value in enumerate(errors):
        truth = readings[pair] - mean
        found["worst_ps"] = max(found["worst_ps"], abs(value * unit - truth))
        if abs(value * unit - truth) > bound:
            fail(f"{label} lane {lane} pair {pair}: reads {value * unit:+.3f} ps against {truth:+.3f} ps")
    pair_flags = monitor_logic.flags(errors, threshold)
    lane_flag = (await bench.read(MONITOR)) >> lane & 1
    if bool(lane_flag) != bool(pair_flags):
        fail(f"{label} lane {lane}: lane flag {lane_flag} with pairs {pair_flags:08b} beyond the threshold")
    for pair in range(8):
        flagged = bool(lane_flag and pair_flags >> pair & 1)
        if (lane, pair) in planted:
            right = flagged and (errors[pair] > 0) == (planted[lane, pair] > 0)
            found["planted_flagged"] += int(right)
            if not right:
                fail(f"{label}: planted {planted[lane, pair]:+.1f} ps at lane {lane} pair {pair} reads "
                     f"{errors[pair] * unit:+.3f} ps, lane flag {lane_flag}")
        elif flagged:
            found["false_flags"] += 1
            fail(f"{label}: lane {lane} pair {pair} flagged at {errors[pair] * unit:+.3f} ps")


async def read_lanes(bench, model, n, lanes, label):
    """Read each lane in turn at N with the threshold at 2 ps; the read time is the four reads' sum."""
    await bench.write(THRESHOLD, monitor_logic.threshold_units(2.0, n, bench.fref))
    found = {"name": label, "n": n, "lanes": len(lanes), "cycles": 0, "false_flags": 0, "planted_flagged": 0,
             "worst_ps": 0.0}
    for lane in lanes:
        cycles = await read_spacing(bench, lane, f"{label} lane {lane}")
        if cycles is None:
            return
        found["cycles"] += cycles
        await check_spacing(bench, model, n, lane, label, found)
    RESULTS["spacing"].append(found)


@cocotb.test()
async def spacing_read(dut):
    """Four lanes read one after another at N = 16 and 10 around the model's spacings: the quiet lanes raise
    no flag, and the planted +3 and -3 ps errors are flagged on their pairs with their signs."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    model = SpacingMonitor(dut, bench, lane_spacings())
    watcher = cocotb.start_soon(watch_monitor_enable(dut))
    await bench.reset(ring)
    for n in (16, 10):
        label = f"spacing read N={n}"
        result = await check_calibration(bench, ring, n, label=label)
        if result is None or result["failed"]:
            fail(f"{label}: no lock to start from")
            continue
        await read_lanes(bench, model, n, (3, 1, 0, 2), label)
    watcher.cancel()
    model.stop()
    RESULTS["done"].append("spacing_read")


@cocotb.test()
async def spacing_held_off(dut):
    """A read asked for during the band search waits for Close, and a write of N during a read stops it,
    drops mon_en until the loop is closed again and then reads the lane from its first pair."""
    bench = Bench(dut)
    ring = Scaled(next(c for s, c in curvature.load().items() if s.name == "tt"))
    model = SpacingMonitor(dut, bench, lane_spacings())
    watcher = cocotb.start_soon(watch_monitor_enable(dut))
    await bench.reset(ring)
    n = 16
    label = "spacing held off"
    bench.mark()
    await bench.write(0, n)
    await bench.cycles(100)
    await bench.write(MONITOR, 2)
    if int(dut.pfd_en.value):
        fail(f"{label}: the calibration had already closed the loop")
    await First(RisingEdge(dut.mon_en), Timer(20000 * bench.period_ns(), unit="ns", round_mode="round"))
    if not int(dut.mon_en.value) or not int(dut.cal_done.value):
        fail(f"{label}: mon_en {int(dut.mon_en.value)} with cal_done {int(dut.cal_done.value)}")
    await bench.cycles(monitor_logic.read_cycles() // 3)
    if not int(dut.mon_en.value):
        fail(f"{label}: the read ended before the write of N")
    bench.mark()
    await bench.write(0, n)
    await Timer(bench.period_ns() / 2, unit="ns", round_mode="round")
    if int(dut.mon_en.value):
        fail(f"{label}: mon_en still high after the write of N")
    await First(RisingEdge(dut.pfd_en), Timer(20000 * bench.period_ns(), unit="ns", round_mode="round"))
    # From Close the read takes as long as from a write with the loop closed
    found = {"name": label, "n": n, "lanes": 1, "cycles": 0, "false_flags": 0, "planted_flagged": 0,
             "worst_ps": 0.0}
    cycles = await read_spacing(bench, 2, label, write=False)
    if cycles is not None:
        found["cycles"] = cycles
        await check_spacing(bench, model, n, 2, label, found)
        RESULTS["spacing"].append(found)
    watcher.cancel()
    model.stop()
    RESULTS["done"].append("spacing_held_off")


@cocotb.test()
async def report(dut):
    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(RESULTS, handle, indent=1)
