"""cocotb testbench of pll_ctrl around the ring's event model; results go to $LOGIC_RESULTS as JSON."""

import json
import math
import os

import cocotb
from cocotb.triggers import Event, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from jonspan import calibration, curvature, design

FREF = design.FREF
CLAMP = curvature.design_clamp()
TAPS = dict(zip((1, 2, 3), CLAMP))
SETTLE_TAU_NS = 30.0
LOCK_WAIT_CYCLES = 600
DETECT_WAIT_CYCLES = 1024
QUIET_CYCLES = 1024
RESULTS = {"failures": 0, "messages": [], "loop_gain": [], "detect": [], "false_flags": 0,
           "unreachable": [], "lock": [], "acquisition": [], "done": []}


def fail(message):
    RESULTS["failures"] += 1
    RESULTS["messages"].append(message)
    cocotb.log.error(message)


class Scaled:
    """A ring curve set with its frequency multiplied by a factor, or its fine range stretched about vmid."""

    def __init__(self, curves, factor=1.0, stretch=1.0, name=None):
        self.curves, self.factor, self.stretch = curves, factor, stretch
        self.name = name or curves.setting.name

    def __call__(self, band, vtune):
        middle = self.curves(band, design.VMID)
        return self.factor * middle * (1 + self.stretch * (self.curves(band, vtune) / middle - 1))

    def slope(self, band, vtune):
        return self.factor * self.stretch * self.curves.slope(band, vtune)

    def lock_voltage(self, band, frequency):
        low, high = design.VTUNE_WINDOW
        if frequency >= self(band, low):
            return low
        if frequency <= self(band, high):
            return high
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self(band, middle) > frequency else (low, middle)
        return (low + high) / 2

    def fine_range(self, band):
        return (self(band, CLAMP[0]) - self(band, CLAMP[2])) / self(band, design.VMID)


class Bench:
    """Drives clk_div8 from f(band, vtune): the clamp tap while clamped, a first-order loop once closed."""

    def __init__(self, dut):
        self.dut = dut
        self.ring = None
        self.fref = FREF
        self.error = 0.0
        self.frequency = None
        self.windows = []
        self.last_update = 0.0
        self.event = Event()
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.observe())

    def period_ns(self):
        return 1e9 / self.fref

    def target(self):
        n = int(self.dut.ndiv.value)
        return n * self.fref

    def aim(self):
        """Frequency that the ring heads for now, and whether it follows the loop."""
        band = int(self.dut.band.value)
        clamp = int(self.dut.clamp.value)
        if clamp:
            return self.ring(band, TAPS[clamp]), False
        if int(self.dut.pfd_en.value):
            vlock = self.ring.lock_voltage(band, self.target())
            return self.ring(band, vlock), True
        return self.frequency, False

    async def drive(self):
        while True:
            if self.ring is None:
                self.dut.div_run.value = 0
                await Timer(self.period_ns(), unit="ns", round_mode="round")
                continue
            now = get_sim_time(unit="ns")
            try:
                aim, closed = self.aim()
            except ValueError:
                # Outputs still unknown before the first reset
                await Timer(self.period_ns(), unit="ns", round_mode="round")
                continue
            if self.frequency is None or not closed:
                self.frequency = aim
            else:
                decay = math.exp(-(now - self.last_update) / SETTLE_TAU_NS)
                self.frequency = aim + (self.frequency - aim) * decay
            self.last_update = now
            output = self.frequency * (1 + self.error)
            self.dut.div_half_ns.value = 4e9 / output
            self.dut.div_run.value = 1
            triggers = [ValueChange(self.dut.band), ValueChange(self.dut.clamp), ValueChange(self.dut.pfd_en),
                        ValueChange(self.dut.ndiv), self.event.wait()]
            if closed and abs(self.frequency / aim - 1) > 1e-7:
                triggers.append(Timer(self.period_ns(), unit="ns", round_mode="round"))
            await First(*triggers)

    async def observe(self):
        sequencer = self.dut.u_pll.u_sequencer
        while True:
            await RisingEdge(sequencer.window_done_q)
            self.windows.append(int(sequencer.count_q.value))

    def poke(self):
        """Wake the driver after a change that no signal shows (ring, error)."""
        self.event.set()
        self.event = Event()

    async def cycles(self, count):
        await Timer(count * self.period_ns(), unit="ns", round_mode="round")

    async def reset(self, ring, fref=FREF):
        self.ring, self.fref, self.error, self.frequency = ring, fref, 0.0, None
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
        self.windows = []
        start = await self.write(0, n)
        self.windows = []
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
    """The Python twin on the RTL's own counts, after checking that each is the exact count to within one."""
    def rounding(index, exact):
        if index >= len(counts):
            raise calibration.CalibrationError(f"the RTL took {len(counts)} counts, the twin more")
        if abs(counts[index] - exact) >= 1 + 1e-6:
            raise calibration.CalibrationError(f"count {index} is {counts[index]}, exactly {exact:.3f}")
        return counts[index]
    return calibration.calibrate(ring, n, fref, CLAMP, rounding=rounding)


def bracketing(ring, target, margin):
    return [band for band in range(16)
            if ring(band, CLAMP[2]) * (1 + margin) <= target <= ring(band, CLAMP[0]) * (1 - margin)]


def loop_gain_error(ring, band, trim, n, fref):
    vlock = ring.lock_voltage(band, n * fref)
    kvco = abs(ring.slope(band, vlock))
    product = design.SIZED.icp * design.TRIM_RATIOS[trim] * kvco / n
    return product / design.target_product() - 1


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
        bench.windows = []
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
    bench.windows = []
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
    """N = 10 on tt curves with the fine range stretched down to 13%, across the bracket."""
    bench = Bench(dut)
    curves = next(c for s, c in curvature.load().items() if s.name == "tt")
    base = Scaled(curves)
    band = min(range(16), key=lambda b: abs(base(b, design.VMID) - 10 * FREF))
    for fine in (0.13, 0.15, 0.18, 0.22, 0.26):
        ring = Scaled(curves, stretch=fine / base.fine_range(band), name=f"tt fine range {fine:.0%}")
        for position in (-0.35, 0.0, 0.35):
            # Move the ring so that 10 fref sits at this place across the band's own range
            centre = ring(band, design.VMID)
            span = ring(band, CLAMP[0]) - ring(band, CLAMP[2])
            ring.factor = 10 * FREF / (centre + position * span)
            await bench.reset(ring)
            result = await check_calibration(bench, ring, 10, label="kvco")
            if result and not result["failed"]:
                error = loop_gain_error(ring, result["band"], result["trim"], 10, FREF)
                RESULTS["loop_gain"].append((f"{ring.name} place {position:+.2f} band {result['band']}"
                                             f" trim {result['trim']}", error))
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
    expected = {0: design.LOCK_N, 1: 0, 2: design.RESET_TRIM << 4 | design.RESET_BAND}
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


@cocotb.test()
async def report(dut):
    with open(os.environ["LOGIC_RESULTS"], "w") as handle:
        json.dump(RESULTS, handle, indent=1)
