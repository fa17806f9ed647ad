"""Random jitter estimate from the ring's impulse sensitivity function, .noise at frozen bias points and the loop."""

import math
import numbers
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from jonspan import design, measure, pump, ring
from jonspan.cputime import run_seconds
from jonspan.filter import Filter, open_loop
from jonspan.spice import SimulationError, read_table

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 100e6)

# Kicks into the ring
RING_KICKS = 20
SUPPLY_KICKS = 6
KICK_CHARGE = 0.5e-15
KICK_SPACING = 2.5
KICK_SETTLE = 1.0
LINEARITY_LIMIT = 0.1
KICK_EDGE = 2e-12
FIRST_KICK_CYCLE = 6
STEPS_PER_CYCLE = 200
FREQUENCY_TOLERANCE = 0.01
GOLDEN = (math.sqrt(5) - 1) / 2

# Frozen bias points and their .noise
BIAS_POINTS = 12
NOISE_FREQUENCIES = (1e4, 1e9)
CAPACITANCE_HZ = 1e9

# A net of the ring shared by this many device terminals is a lowered supply, kicked and forced like a phase
SHARED_TERMINALS = 8

SPECTRUM_POINTS = 400
CHECK_CYCLES = 300
CHECK_CYCLE_JITTER = 15e-15


class JitterError(ValueError):
    pass


# Edges and kicks

def edge_delays(kicked, reference, period):
    """Each reference edge's delay in the kicked run (s), matched to the kicked edge nearest it."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if kicked.size < 2 or reference.size < 2 or not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(reference))):
        raise JitterError("an edge train needs two or more finite edges")
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearest = np.where(np.abs(kicked[index] - reference) < np.abs(kicked[index - 1] - reference),
                       kicked[index], kicked[index - 1])
    delay = nearest - reference
    if np.any(np.abs(delay) > 0.25 * period):
        raise JitterError("an edge of the kicked run lies a quarter period or more from its reference")
    return reference, delay


def kick_shifts(edges, delays, kicks, settle, trains=None):
    """Time shift (s) that each kick adds to the edges, and the rms misfit of the model.

    edges are reference edge times and delays how much later each edge came in the kicked run. After the
    settling time a kick's shift persists, so every later edge carries the sum of the shifts before it. Edges
    within settle of a kick are left out. A negative shift is a phase advance. When several trains are
    joined, trains labels each edge's train and each train gets its own constant offset.
    """
    edges = np.asarray(edges, dtype=float)
    delays = np.asarray(delays, dtype=float)
    trains = np.zeros(edges.size, dtype=int) if trains is None else np.asarray(trains, dtype=int)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.size == 0 or edges.size == 0 or edges.shape != delays.shape:
        raise JitterError("no kicks, or edges and delays differ")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(delays))) or settle < 0:
        raise JitterError("edges and delays must be finite and the settling time non-negative")
    since = edges[:, None] - kicks[None, :]
    settling = np.any((since > 0) & (since < settle), axis=1)
    steps = (since[~settling] >= settle).astype(float)
    if trains.shape != edges.shape:
        raise JitterError("every edge needs its train")
    labels = np.unique(trains)
    offsets = (trains[~settling, None] == labels[None, :]).astype(float)
    for column, label in enumerate(labels):
        if not (offsets[:, column].astype(bool) & ~steps.any(axis=1)).any():
            raise JitterError(f"edge train {label} has no edge before the first kick")
    matrix = np.column_stack([offsets, steps])
    solution, _, rank, _ = np.linalg.lstsq(matrix, delays[~settling], rcond=None)
    # a kick with no edge between it and the next leaves the matrix short of rank
    if rank < matrix.shape[1]:
        raise JitterError("the edges do not determine every kick's shift")
    residual = delays[~settling] - matrix @ solution
    return solution[labels.size:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference_edges):
    """Phase of each kick (0 to 1) in the cycle of the reference's edges, 0 at an edge."""
    kicks = np.asarray(kicks, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    index = np.searchsorted(reference_edges, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= reference_edges.size):
        raise JitterError("a kick lies outside the reference edges")
    start, stop = reference_edges[index], reference_edges[index + 1]
    return (kicks - start) / (stop - start)


def sensitivity(shifts, period, charge):
    """Phase per charge (rad/C) from each kick's time shift: an earlier edge is a phase advance."""
    if not (period > 0) or charge == 0:
        raise JitterError("the period must be positive and the charge non-zero")
    return -2 * math.pi * np.asarray(shifts, dtype=float) / (period * charge)


@dataclass
class Periodic:
    """A real Fourier series in the phase x (0 to 1), periodic in 1/fold."""
    coefficients: np.ndarray
    fold: int = 1

    def __call__(self, phase):
        u = (np.asarray(phase, dtype=float) * self.fold) % 1.0
        harmonics = (self.coefficients.size - 1) // 2
        value = np.full(u.shape, self.coefficients[0])
        for n in range(1, harmonics + 1):
            value = value + self.coefficients[2 * n - 1] * np.cos(2 * math.pi * n * u)
            value = value + self.coefficients[2 * n] * np.sin(2 * math.pi * n * u)
        return value

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


def fit_periodic(phases, values, harmonics, fold=1):
    """Least-squares Fourier series through samples at phases (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or not np.all(np.isfinite(values)):
        raise JitterError("phases and values must be equal lists of finite numbers")
    if phases.size < 2 * harmonics + 2:
        raise JitterError(f"{phases.size} samples cannot fix {harmonics} harmonics")
    u = (phases * fold) % 1.0
    columns = [np.ones_like(u)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * u), np.sin(2 * math.pi * n * u)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise JitterError("the sample phases do not fix the series")
    return Periodic(solution, fold)


# Device noise

def white_and_flicker(frequencies, density):
    """White level W (A^2/Hz) and flicker coefficient F (A^2) of a one-sided density S = W + F/f."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise JitterError("a noise density needs two or more frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequencies > 0)):
        raise JitterError("a noise density must be positive and finite")
    matrix = np.column_stack([1 / density, 1 / (frequencies * density)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    if white < 0:
        white = 0.0
    return float(white), float(max(flicker, 0.0))


def ring_coefficients(sensitivities, white, flicker):
    """One-sided free-running phase noise S(f) = A/f^2 + B/f^3 (rad^2/Hz) from cyclostationary sources.

    Each argument is indexed [node][bias point], the bias points evenly weighted over the cycle: h in rad/C,
    W in A^2/Hz and F in A^2. The white part of h*i has the low-frequency density mean(h^2 W), and the flicker
    part mean(h sqrt(F))^2 / f, because the slow noise sees only the mean of the sensitivity that modulates it.
    """
    h = np.asarray(sensitivities, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if h.shape != white.shape or h.shape != flicker.shape or h.ndim != 2 or h.size == 0:
        raise JitterError("sensitivities and noise need one value for each node and bias point")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(h)):
        raise JitterError("noise levels must be non-negative and sensitivities finite")
    a = float(np.sum(np.mean(h ** 2 * white, axis=1))) / (2 * math.pi) ** 2
    b = float(np.sum(np.mean(h * np.sqrt(flicker), axis=1) ** 2)) / (2 * math.pi) ** 2
    return a, b


def cycle_variance_rate(sensitivities, white, period):
    """Growth of the timing error's variance (s^2 a cycle) that white sources give a free-running ring."""
    a, _ = ring_coefficients(sensitivities, white, np.zeros_like(np.asarray(white, dtype=float)))
    # S = A/f^2 one-sided is a phase diffusion of (2 pi)^2 A / 2 rad^2/s
    return (2 * math.pi) ** 2 * a / 2 * period / (2 * math.pi / period) ** 2


# Loop

def filter_transfers(parts, frequency):
    """vtune per unit of pump current (ohm), of R2's noise voltage and of R3's noise voltage."""
    if not parts.third_order:
        raise JitterError("the estimate needs the third-order filter")
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    branch = parts.r2 + 1 / (s * parts.c2)
    y11 = s * parts.c1 + 1 / branch + 1 / parts.r3
    y12 = -1 / parts.r3
    y22 = s * parts.c3 + 1 / parts.r3
    determinant = y11 * y22 - y12 * y12
    z21 = -y12 / determinant
    z22 = y11 / determinant
    return z21, z21 / branch, (z22 - z21) / parts.r3


def loop_spectra(frequency, free_running, parts, kpd, kvco, n, delay, pump_density, temperature):
    """One-sided output phase noise (rad^2/Hz) of each source: ring, resistors (R2 and R3), pump. kpd is the
    detector and pump's gain in lock (A), and the pump's noise is a current into vcp."""
    frequency = np.asarray(frequency, dtype=float)
    if not (math.isfinite(kpd) and math.isfinite(kvco)) or kpd <= 0 or kvco <= 0 or n <= 0:
        raise JitterError("Kpd, |KVCO| and N must be positive")
    gain = open_loop(parts, kpd, kvco, n, frequency, delay)
    closed = 1 / (1 + gain)
    to_phase = 2 * math.pi * kvco / (2j * math.pi * frequency) * closed
    pump_z, r2_z, r3_z = filter_transfers(parts, frequency)
    thermal = 4 * BOLTZMANN * temperature
    return {
        "ring": np.abs(closed) ** 2 * free_running,
        "resistors": np.abs(to_phase) ** 2 * thermal * (parts.r2 * np.abs(r2_z) ** 2 + parts.r3 * np.abs(r3_z) ** 2),
        "pump": np.abs(to_phase * pump_z) ** 2 * pump_density,
    }


def integrated_jitter(frequency, density, carrier, band=BAND_HZ):
    """rms jitter (s) of a one-sided phase noise density (rad^2/Hz) over band, at carrier (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequencies must increase and match the density")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise JitterError("a phase noise density must be non-negative and finite")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise JitterError("the density does not cover the band")
    if carrier <= 0:
        raise JitterError("the carrier must be positive")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    # trapezoids in log frequency follow the power laws of a phase noise spectrum
    variance = np.trapezoid(density[inside] * frequency[inside], np.log(frequency[inside]))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def frequency_grid(band=BAND_HZ, points=SPECTRUM_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


# Ring netlist

def shared_nodes(netlist_text):
    """Internal nets of ring_vco that many device terminals share, such as a lowered supply."""
    match = re.search(r"^\.subckt\s+ring_vco\s+(.*?)$(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise JitterError("no ring_vco subcircuit in the netlist")
    ports = set(match.group(1).split())
    counts = {}
    for line in match.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("N") or len(words) < 5:
            continue
        for net in words[1:5]:
            if net not in ports:
                counts[net] = counts.get(net, 0) + 1
    return sorted(net for net, count in counts.items() if count >= SHARED_TERMINALS)


# Decks

@dataclass
class Lock:
    """The lock point at the corner: ring band and vtune, divider, filter at the corner (C3 with the header's
    gate), Icp (A) and |KVCO| (Hz/V) there, the pump's trim code and, if measured, its reset pulse (s).
    kpd_over_icp is the detector and pump's gain in lock over Icp, 1 for an ideal detector."""
    band: int
    vtune: float
    n: int
    parts: Filter
    icp: float
    kvco: float
    trim: int = design.RESET_TRIM
    reset_pulse: float | None = None
    frequency: float = design.LOCK_HZ
    kpd_over_icp: float = 1.0

    def __post_init__(self):
        if not (0 <= self.band <= 15 and self.n > 0 and self.icp > 0 and self.kvco != 0):
            raise JitterError("a lock point needs a band of 0 to 15, N, Icp and KVCO")
        ratio = self.kpd_over_icp
        if isinstance(ratio, bool) or not isinstance(ratio, numbers.Real) or not (math.isfinite(ratio) and ratio > 0):
            raise JitterError(f"Kpd over Icp must be a positive number, not {self.kpd_over_icp!r}")
        self.kvco = abs(self.kvco)

    @property
    def kpd(self):
        """The detector and pump's gain in lock (A)."""
        return self.kpd_over_icp * self.icp

    @classmethod
    def from_lock_point(cls, point, parts, reset_pulse=None):
        """From the shared lock-point search: band, vlock, N, fref, signed KVCO, trim and Icp at each code."""
        return cls(band=point.band, vtune=float(point.vlock), n=point.n, parts=parts,
                   icp=float(point.icp[point.trim]), kvco=float(point.kvco), trim=point.trim,
                   reset_pulse=reset_pulse, frequency=point.n * point.fref)


def _phase_nodes():
    return [f"ph{k}" for k in range(8)]


def _kick_pwl(times, current):
    points = ["0 0"]
    for at in times:
        start = at - 1.5 * KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6g}",
                   f"{start + 2 * KICK_EDGE:.6e} {current:.6g}", f"{start + 3 * KICK_EDGE:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def kick_plan(supplies, period, ring_kicks=RING_KICKS, supply_kicks=SUPPLY_KICKS):
    """Times of the kicks into ph0 and into each shared net, interleaved, KICK_SPACING cycles apart, at
    phases that fill the cycle (and the eighth of it for a shared net)."""
    wanted = {"ph0": ring_kicks, **{net: supply_kicks for net in supplies}}
    plan = {net: [] for net in wanted}
    total = sum(wanted.values())
    order = []
    for slot in range(total):
        net = max(wanted, key=lambda name: wanted[name] * (slot + 1) / total - order.count(name))
        order.append(net)
    for slot, net in enumerate(order):
        count = len(plan[net])
        phase = (count * GOLDEN) % 1.0 if net == "ph0" else ((count * GOLDEN) % 1.0) / 8
        plan[net].append((FIRST_KICK_CYCLE + slot * KICK_SPACING + phase) * period)
    return plan


def transient_deck(lock, probes, stop, step, name, extra=()):
    lines = ["Vsupply vdd 0 {vdd}", f"Vtune vtune 0 {lock.vtune:.5f}", ring.band_sources(lock.band),
             ring.ring_with_buffers(), *extra, ring.running_state()]
    lines += [".options method=trap", ".control", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes),
              "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"]
    return "\n".join(lines)


def supply_net(net):
    return f"xring.{net}"


def run_length(count, period):
    return (FIRST_KICK_CYCLE + KICK_SPACING * count + 2) * period


def ring_run(session, lock, supplies, name, stop, sources=()):
    """A transient of the loaded ring at the lock point, with the waves of its phases and shared nets."""
    step = 1 / lock.frequency / STEPS_PER_CYCLE
    probes = _phase_nodes() + [supply_net(net) for net in supplies]
    session.run(name, transient_deck(lock, probes, stop, step, name, sources), stop_time=stop)
    table = read_table(session.path(f"{name}.txt"))
    if len(table) != len(probes):
        raise SimulationError(f"{name}: {len(table)} waves for {len(probes)} probes")
    return {probe: table[index] for index, probe in enumerate(probes)}


def kick_sources(plan, charge):
    current = charge / (2 * KICK_EDGE)
    return [f"Ikick_{net} 0 {net if net == 'ph0' else supply_net(net)} {_kick_pwl(times, current)}"
            for net, times in plan.items()]


def kick_run(session, lock, supplies, plan, charge, name, count):
    """The first count kicks of the plan at the given charge."""
    period = 1 / lock.frequency
    every = np.sort(np.concatenate([np.asarray(times) for times in plan.values()]))
    if not 0 < count <= every.size:
        raise JitterError(f"{count} kicks asked of a plan of {every.size}")
    last = every[count - 1]
    kept = {net: [at for at in times if at <= last] for net, times in plan.items()}
    waves = ring_run(session, lock, supplies, name, run_length(count, period), kick_sources(kept, charge))
    return kept, waves


def edge_trains(waves, start, stop, nodes=("ph0", "ph4")):
    """Rising and falling mid-swing crossings of the given nodes between start and stop."""
    trains = {}
    for node in nodes:
        time, value = waves[node]
        window = (time >= start) & (time <= stop)
        if not window.any():
            raise JitterError(f"no samples of {node} in the window")
        swing = value[window].max() - value[window].min()
        if swing < 0.1:
            raise JitterError(f"{node} swings {swing:.3f} V: no oscillation")
        level = 0.5 * (value[window].max() + value[window].min())
        for edge in ("rise", "fall"):
            trains[(node, edge)] = measure.crossings(time[window], value[window], level, edge)
    return trains


def node_phase(waves, node, reference_edges, period, start, stop):
    """Where the node's rising mid-swing crossing lies in the cycle of the reference's rising edges (0 to 1)."""
    own = edge_trains(waves, start, stop, (node,))[(node, "rise")]
    if own.size < 2 or reference_edges.size < 2:
        raise JitterError(f"too few edges of {node}")
    offsets = [((edge - reference_edges[np.argmin(np.abs(reference_edges - edge))]) / period) % 1.0 for edge in own]
    angle = np.angle(np.mean(np.exp(2j * math.pi * np.array(offsets))))
    return float((angle / (2 * math.pi)) % 1.0)


def measure_isf(session, lock, supplies, reference, plan, charge, name, count):
    """Sensitivity (rad/C) of ph0 and of each shared net from a kicked run against the noiseless reference
    run: a fitted series over the cycle with the kick phases and samples behind it, and the edges' misfit."""
    plan, waves = kick_run(session, lock, supplies, plan, charge, name, count)
    period = 1 / lock.frequency
    start, stop = (FIRST_KICK_CYCLE - 4) * period, waves["ph0"][0][-1] - 0.5 * period
    kicked = edge_trains(waves, start - 0.5 * period, waves["ph0"][0][-1], _phase_nodes())
    clean = edge_trains(reference, start, stop, _phase_nodes())
    edges, delays, labels = [], [], []
    for label, (key, train) in enumerate(clean.items()):
        joined, delay = edge_delays(kicked[key], train, period)
        edges.append(joined)
        delays.append(delay)
        labels.append(np.full(joined.size, label))
    edges, delays, labels = np.concatenate(edges), np.concatenate(delays), np.concatenate(labels)
    kicks = np.sort(np.concatenate([np.asarray(times) for times in plan.values()]))
    shifts, residual = kick_shifts(edges, delays, kicks, KICK_SETTLE * period, labels)
    phases = kick_phases(kicks, clean[("ph0", "rise")])
    period = float(np.mean(np.diff(clean[("ph0", "rise")])))
    series = {}
    for net, times in plan.items():
        index = np.searchsorted(kicks, times)
        h = sensitivity(shifts[index], period, charge)
        fold = 1 if net == "ph0" else len(_phase_nodes())
        harmonics = min(6 if fold == 1 else 2, (len(times) - 2) // 2)
        series[net] = (fit_periodic(phases[index], h, harmonics, fold), phases[index], h)
    return series, residual


def freeze_points(waves, cycle_start, period, probes, points=BIAS_POINTS):
    """Node voltages at points spread over one cycle of the noiseless run, and their phases."""
    phases = (np.arange(points) * GOLDEN) % 1.0
    values = {}
    for probe in probes:
        time, value = waves[probe]
        values[probe] = np.interp(cycle_start + phases * period, time, value)
    return phases, values


HEADER = "header"
QUIET_HEADER = "header_quiet"
BIAS_CAPACITOR = "cfix"


def noise_sources(nodes):
    """The sources whose noise is read one by one: every phase, and the header through the ring's own supply
    pin when the ring has a lowered supply."""
    supplies = [node for node in nodes if not node.startswith("ph")]
    if len(supplies) > 1:
        raise JitterError(f"the ring has {len(supplies)} shared nets; the estimate handles one lowered supply")
    return [node for node in nodes if node.startswith("ph")] + ([HEADER] if supplies else [])


def noise_deck(lock, nodes, frozen, weights):
    """Every ring node held at its frozen voltage. At each bias point, .noise of the short-circuit current
    into each phase and through the header, and of the sum of all nodes' currents weighted by their
    sensitivities there, which keeps the correlation of a device that sits between two forced nodes."""
    points = weights.shape[1]
    netlist = ring.ring_with_buffers()
    netlist, found = re.subn(r"^(Xring\s.*)\svdd\s+0\s+ring_vco\s*$", r"\1 vdd_ring 0 ring_vco", netlist, flags=re.M)
    if found != 1:
        raise JitterError("the loaded ring's deck has no ring_vco instance on vdd")
    # the header's bias leg from the bias block's ladder, so that the ladder's noise reaches it
    if ring.HEADER_BIAS not in netlist:
        raise JitterError("the loaded ring's deck no longer feeds the header bias where the estimate expects it")
    netlist = netlist.replace(ring.HEADER_BIAS, "\n".join([
        pump.reference_sources(), "Xbias iref vref ibias vlo vmid vhdr vdd_ring 0 bias"]))
    forced = {node: (node if node.startswith("ph") else supply_net(node)) for node in nodes}
    lines = ["Vsupply vdd 0 {vdd}", "Vring_supply vdd_ring 0 {vdd}", "Hsense_header sense_header 0 Vring_supply 1",
             f"Vtune vtune 0 {lock.vtune:.5f}", ring.band_sources(lock.band), netlist,
             "Vac nac 0 dc 0 ac 1", "Rac nac 0 1k"]
    for node, net in forced.items():
        lines.append(f"Vforce_{node} {net} 0 dc {frozen[node][0]:.6f} ac {1 if node == 'ph0' else 0}")
        lines.append(f"Hsense_{node} sense_{node} 0 Vforce_{node} 1")
    for point in range(points):
        terms = " + ".join(f"({weights[row, point]:.6e})*v(sense_{node})" for row, node in enumerate(nodes))
        lines.append(f"Bweighted_{point} weighted_{point} 0 V = {terms}")
    low, high = NOISE_FREQUENCIES
    lines.append(".control")
    for point in range(points):
        for node in nodes:
            lines.append(f"alter Vforce_{node} dc = {frozen[node][point]:.6f}")
        lines += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"let cnode_{point} = imag(i(vforce_ph0))/(2*3.141592653589793*{CAPACITANCE_HZ:g})",
                  f"print cnode_{point}", "destroy all"]
        outputs = [(f"weighted_{point}", "weighted")] + [(f"sense_{node}", node) for node in noise_sources(nodes)]
        for output, name in outputs:
            lines += [f"noise v({output}) Vac dec 1 {low:g} {high:g}",
                      "setplot previous", f"wrdata noise_{point}_{name}.txt onoise_spectrum", "destroy all"]

    # The header once more with the fixed fingers' gate held to vdd by a huge Cfix: what the header loses is
    # the bias chain's share (the ladder's tap, the leg, the diode and the RC).
    if HEADER in noise_sources(nodes):
        lines.append(f"alter @c.xring.{BIAS_CAPACITOR}[capacitance] = 1")
        for point in range(points):
            for node in nodes:
                lines.append(f"alter Vforce_{node} dc = {frozen[node][point]:.6f}")
            lines += [f"noise v(sense_{HEADER}) Vac dec 1 {low:g} {high:g}", "setplot previous",
                      f"wrdata noise_{point}_{QUIET_HEADER}.txt onoise_spectrum", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_density(path):
    """Frequencies and one-sided density (unit^2/Hz) of a wrdata noise spectrum."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path.name} is missing or garbled ({error})") from error
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise SimulationError(f"{path.name} holds {data.shape} values")
    return data[:, 0], data[:, 1] ** 2


def freeze_noise(session, lock, nodes, frozen, weights):
    """At each bias point: the white level of the weighted sum (rad^2/s^2/Hz), white and flicker of each
    source (A^2/Hz, A^2) and the capacitance of ph0."""
    points = weights.shape[1]
    sources = noise_sources(nodes)
    for stale in session.folder.glob("noise_*.txt"):
        stale.unlink()
    log = session.run("jitter_noise", noise_deck(lock, nodes, frozen, weights))
    found = dict(re.findall(r"^\s*cnode_(\d+)\s*=\s*(\S+)", log, re.M))
    if len(found) != points:
        raise SimulationError(f"jitter_noise: {len(found)} of {points} capacitances in the log")
    capacitance = np.array([abs(float(found[str(point)])) for point in range(points)])
    weighted = np.zeros(points)
    white = np.zeros((len(sources), points))
    flicker = np.zeros((len(sources), points))
    quiet = None
    for point in range(points):
        weighted[point], _ = white_and_flicker(*read_density(session.path(f"noise_{point}_weighted.txt")))
        for row, name in enumerate(sources):
            white[row, point], flicker[row, point] = white_and_flicker(
                *read_density(session.path(f"noise_{point}_{name}.txt")))
    if HEADER in sources:
        quiet = bias_spectra(session, points)
    return weighted, white, flicker, capacitance, quiet


def bias_spectra(session, points):
    """The header's noise with its bias chain held quiet, fitted as white and flicker at each bias point, and
    the bias chain's own share as a spectrum (frequencies, density [point][frequency] in A^2/Hz). Its RC shapes
    that share, so it is kept as read rather than fitted as white and flicker."""
    fitted = np.zeros((2, points))
    shares = []
    for point in range(points):
        frequencies, full = read_density(session.path(f"noise_{point}_{HEADER}.txt"))
        quiet_frequencies, quiet = read_density(session.path(f"noise_{point}_{QUIET_HEADER}.txt"))
        if not np.array_equal(frequencies, quiet_frequencies):
            raise JitterError(f"the header's two noise runs at bias point {point} differ in frequency")
        fitted[:, point] = white_and_flicker(quiet_frequencies, quiet)
        shares.append(np.clip(full - quiet, 0.0, None))
    return fitted, (frequencies, np.array(shares))


def pump_noise(session, lock):
    """One-sided noise current into vcp (A^2/Hz) with both sources steered to it, as white and flicker."""
    vdd = session.corner.vdd
    low, high = NOISE_FREQUENCIES
    body = "\n".join([
        pump.reference_sources(), "Vdd vdd 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(pump.trim_levels(lock.trim, vdd))],
        f"Vcp vcp 0 {lock.vtune:.5f}", "Hsense sense 0 Vcp 1", "Vac nac 0 dc 0 ac 1", "Rac nac 0 1k",
        ".control", f"noise v(sense) Vac dec 1 {low:g} {high:g}", "setplot previous",
        "wrdata pump_noise.txt onoise_spectrum", ".endc"])
    session.run("jitter_pump_noise", body)
    data = np.loadtxt(session.path("pump_noise.txt"), ndmin=2)
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise SimulationError(f"jitter_pump_noise: pump_noise.txt holds {data.shape} values")
    return white_and_flicker(data[:, 0], data[:, 1] ** 2)


def reset_pulse_deck(vdd, trim, vcp, enable=0.3e-9, edge=0.6e-9, stop=0.9e-9):
    """The PFD, held in reset and then enabled, sees one coincident ref and fb edge while it drives the pump."""
    rise = pump.EDGE_SECONDS
    return "\n".join([
        pump.reference_sources(), "Vdd vdd 0 {vdd}", "Vdrive vdrive 0 {vdd}",
        f"Ven en_source 0 PWL(0 0 {enable:.4e} 0 {enable + rise:.4e} {vdd})",
        f"Vclock clock_source 0 PWL(0 0 {edge:.4e} 0 {edge + rise:.4e} {vdd})",
        "Xref_drive clock_source ref vdrive 0 bench_driver",
        "Xfb_drive clock_source fb vdrive 0 bench_driver",
        "Xen_drive en_source en vdrive 0 bench_driver",
        "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(pump.trim_levels(trim, vdd))],
        f"Vcp vcp 0 {vcp:.5f}",
        ".options method=trap", ".control", f"tran 1p {stop:.4e} 0 1p", "wrdata reset_pulse.txt v(up) v(dn)",
        "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"])


def reset_pulse(session, lock):
    """Width (s) of the up and dn pulses at mid-supply for coincident ref and fb edges, the longer of them."""
    vdd = session.corner.vdd
    stop = 0.9e-9
    session.run("jitter_reset_pulse", reset_pulse_deck(vdd, lock.trim, lock.vtune, stop=stop),
                includes=(pump.CLOCK_DRIVER,), stop_time=stop)
    (time, up), (_, down) = read_table(session.path("reset_pulse.txt"))
    widths = [pump.pulse_widths(time, wave, 0.5 * vdd) for wave in (up, down)]
    if any(width.size != 1 for width in widths):
        raise JitterError("the PFD gave other than one up and one dn pulse for one pair of edges")
    return float(max(width[0] for width in widths))


# Estimate

@dataclass
class Ring:
    """The ring's free-running noise: S(f) = white/f^2 + flicker/f^3 (rad^2/Hz, one-sided), with the
    sensitivities and sources it came from."""
    white: float
    flicker: float
    period: float
    series: dict
    sensitivities: np.ndarray
    noise_white: np.ndarray
    noise_flicker: np.ndarray
    nodes: list
    qmax: float
    linearity: float
    residual: float
    bias: "BiasChain | None" = None

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white / frequency ** 2 + self.flicker / frequency ** 3 + self.bias_density(frequency)

    def bias_density(self, frequency):
        """The share of the free-running noise that the header's bias chain gives (rad^2/Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        return np.zeros_like(frequency) if self.bias is None else self.bias.phase_density(frequency)


@dataclass
class BiasChain:
    """The header bias chain's noise current into vring, read at frequencies (Hz) and at each bias point
    (A^2/Hz), and the header's sensitivity at each point (rad/C)."""
    frequencies: np.ndarray
    density: np.ndarray
    sensitivity: np.ndarray

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        self.sensitivity = np.asarray(self.sensitivity, dtype=float)
        if (self.frequencies.ndim != 1 or self.frequencies.size < 2 or np.any(np.diff(self.frequencies) <= 0)
                or np.any(self.frequencies <= 0)):
            raise JitterError("the bias chain's frequencies must be positive and increase")
        if self.density.shape != (self.sensitivity.size, self.frequencies.size):
            raise JitterError("the bias chain needs a density at each bias point and frequency")
        if not (np.all(np.isfinite(self.density)) and np.all(self.density >= 0)
                and np.all(np.isfinite(self.sensitivity))):
            raise JitterError("the bias chain's density must be non-negative and finite")

    def phase_density(self, frequency):
        """(mean over the cycle of h sqrt(S))^2 / (2 pi f)^2: the chain's noise is slow beside the ring, so it
        sees the mean of the sensitivity. S is read between the .noise points on a log-log line."""
        frequency = np.asarray(frequency, dtype=float)
        points = np.atleast_1d(frequency)
        logs = np.log(self.frequencies)
        floor = 1e-60
        spectra = np.exp(np.array([np.interp(np.log(points), logs, np.log(row + floor)) for row in self.density]))
        current = np.mean(self.sensitivity[:, None] * np.sqrt(spectra), axis=0)
        return (current ** 2 / (2 * math.pi * points) ** 2).reshape(frequency.shape)


def ring_noise(session, lock, log=None):
    """Kicks at KICK_CHARGE and at twice it against a noiseless run, frozen bias points and .noise, combined
    into the ring's free-running noise."""
    supplies = shared_nodes(session.netlist.read_text())
    nominal = 1 / lock.frequency
    plan = kick_plan(supplies, nominal)
    count = sum(len(times) for times in plan.values())
    # zero-current kicks keep the noiseless run on the time steps of the kicked ones
    reference = ring_run(session, lock, supplies, "jitter_clean", run_length(count, nominal), kick_sources(plan, 0.0))
    series, residual = measure_isf(session, lock, supplies, reference, plan, KICK_CHARGE, "jitter_kicks", count)
    # the check at twice the charge takes half the kicks, to save CPU time
    double, _ = measure_isf(session, lock, supplies, reference, plan, 2 * KICK_CHARGE, "jitter_kicks2", count // 2)
    fit, (_, phases_two, h_two) = series["ph0"][0], double["ph0"]
    linearity = float(np.sqrt(np.mean((h_two - fit(phases_two)) ** 2)) / fit.rms)
    if linearity > LINEARITY_LIMIT:
        raise JitterError(f"twice the kick changes the ISF by {linearity * 100:.1f}% rms: the kick is not small")

    # the ring's own period, phases and bias points from the late, settled cycles of the noiseless run
    time, ph0 = reference["ph0"]
    start = time[-1] - 8 * nominal
    rises = edge_trains(reference, start, time[-1], ("ph0",))[("ph0", "rise")]
    period = float(np.mean(np.diff(rises)))
    if abs(period * lock.frequency - 1) > FREQUENCY_TOLERANCE:
        raise JitterError(f"the ring runs at {1 / period / 1e9:.4f} GHz, not at the lock point's "
                          f"{lock.frequency / 1e9:.4f} GHz")
    offsets = {node: node_phase(reference, node, rises, period, start, time[-1]) for node in _phase_nodes()}
    nodes = _phase_nodes() + supplies
    probes = {node: (node if node.startswith("ph") else supply_net(node)) for node in nodes}
    phases, frozen_by_probe = freeze_points(reference, rises[-3], period, list(probes.values()))
    frozen = {node: frozen_by_probe[probe] for node, probe in probes.items()}
    h = np.zeros((len(nodes), len(phases)))
    for row, node in enumerate(nodes):
        if node.startswith("ph"):
            h[row] = series["ph0"][0](phases - offsets[node])
        else:
            h[row] = series[node][0](phases)
    weighted, noise_white, noise_flicker, capacitance, quiet = freeze_noise(session, lock, nodes, frozen, h)

    # white noise from the weighted sum, flicker from each source with its own signed sensitivity; the header's
    # own devices as white and flicker, its bias chain as a spectrum of its own
    sources = noise_sources(nodes)
    h_sources = np.array([h[nodes.index(name)] if name in nodes else h[len(_phase_nodes())] for name in sources])
    bias = None
    if quiet is not None:
        fitted, (bias_frequencies, bias_density) = quiet
        row = sources.index(HEADER)
        noise_white[row], noise_flicker[row] = fitted
        bias = BiasChain(bias_frequencies, bias_density, h_sources[row])
    white = float(np.mean(weighted)) / (2 * math.pi) ** 2
    _, flicker = ring_coefficients(h_sources, np.zeros_like(noise_white), noise_flicker)
    independent, _ = ring_coefficients(h_sources, noise_white, noise_flicker)
    late = time >= start
    swing = float(ph0[late].max() - ph0[late].min())
    qmax = float(np.mean(capacitance)) * swing
    if log:
        log(f"ring at {1 / period / 1e9:.4f} GHz, ph0 swing {swing * 1e3:.0f} mV, node capacitance "
            f"{np.mean(capacitance) * 1e15:.2f} fF, q_max {qmax * 1e15:.2f} fC, kick {KICK_CHARGE * 1e15:.2f} fC")
        log(f"ph0 ISF: Gamma_rms {fit.rms * qmax:.3f}, Gamma_dc {fit.mean * qmax:+.4f}; edge misfit "
            f"{residual * 1e15:.1f} fs; twice the charge changes the ISF by {linearity * 100:.1f}% rms")
        for node in supplies:
            log(f"{node} ISF: dc {series[node][0].mean:.3e} rad/C, rms {series[node][0].rms:.3e} rad/C "
                f"(ph0 {fit.mean:.3e}, {fit.rms:.3e})")
        for row, name in enumerate(sources):
            log(f"{name}: white {np.mean(noise_white[row]):.3e} A^2/Hz over the cycle, flicker corner "
                f"{np.mean(noise_flicker[row]) / max(np.mean(noise_white[row]), 1e-40) / 1e6:.2f} MHz")
        log(f"white part with correlations {white:.3e} rad^2 Hz, as independent sources {independent:.3e}")
    if log and bias is not None:
        log(f"header bias chain: {math.sqrt(np.mean(bias.density[:, 0])) * 1e12:.2f} pA/rtHz at "
            f"{bias.frequencies[0] / 1e3:g} kHz and {math.sqrt(np.mean(bias.density[:, -1])) * 1e12:.3f} pA/rtHz at "
            f"{bias.frequencies[-1] / 1e6:g} MHz into vring, over the cycle")
    return Ring(white, flicker, period, series, h_sources, noise_white, noise_flicker, sources, qmax, linearity,
                residual, bias)


def variance_growth(errors, max_lag):
    """Slope (s^2 a cycle) and intercept of the variance of e[n + m] - e[n] against the lag m = 1 to max_lag."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise JitterError("timing errors must be a list of finite numbers")
    if max_lag < 2 or errors.size < 4 * max_lag:
        raise JitterError(f"{errors.size} cycles are too few for lags up to {max_lag}")
    lags = np.arange(1, max_lag + 1)
    variance = np.array([np.var(errors[lag:] - errors[:-lag]) for lag in lags])
    slope, intercept = np.polyfit(lags, variance, 1)
    return float(slope), float(intercept)


def transient_check(session, lock, cycles=CHECK_CYCLES, log=None, target=CHECK_CYCLE_JITTER):
    """The estimate's white-noise slope against a transient with seeded trrandom current sources.

    Each node gets a stationary white source at its mean .noise level over the cycle, all scaled by one
    factor so that the timing error grows well above the simulator's own floor (target seconds rms a cycle).
    The timing error is taken against the noiseless run of the same length, and the slope of its variance
    over the lag must agree with the phase diffusion that the sensitivities predict.
    """
    free = ring_noise(session, lock, log)
    supplies = [net for net in free.series if net != "ph0"]
    targets = [node if node.startswith("ph") else supply_net(supplies[0]) for node in free.nodes]
    rms = [free.series["ph0"][0].rms if node.startswith("ph") else free.series[supplies[0]][0].rms
           for node in free.nodes]
    white = np.mean(free.noise_white, axis=1)
    flat = np.array([[r] * 2 for r in rms])
    predicted = cycle_variance_rate(flat, np.column_stack([white, white]), free.period)
    scale = target ** 2 / predicted
    hold = free.period / 40
    sigma = np.sqrt(scale * white / (2 * hold))
    nominal = 1 / lock.frequency
    stop = (FIRST_KICK_CYCLE + cycles) * nominal
    sources = [f"Inoise_{node} 0 {target} dc 0 trrandom(2 {hold:.4e} 0 {value:.4e} 0)"
               for node, target, value in zip(free.nodes, targets, sigma)]
    noisy = ring_run(session, lock, supplies, "jitter_check_noisy", stop, sources)
    clean = ring_run(session, lock, supplies, "jitter_check_clean", stop)
    start = FIRST_KICK_CYCLE * nominal
    reference = edge_trains(clean, start, stop - 0.5 * nominal, ("ph0",))[("ph0", "rise")]
    moved = edge_trains(noisy, start - 0.5 * nominal, stop, ("ph0",))[("ph0", "rise")]
    _, errors = edge_delays(moved, reference, free.period)
    # lags beyond a twentieth of the run scatter widely, since few independent spans remain
    slope, floor = variance_growth(errors, max(2, cycles // 20))
    result = {"check_scale": scale, "check_predicted_fs2": predicted * scale * 1e30,
              "check_measured_fs2": slope * 1e30, "check_ratio": slope / (predicted * scale),
              "check_floor_fs2": floor * 1e30}
    if log:
        log(f"transient check over {cycles} cycles, white sources scaled by {scale:.3g}, held {hold * 1e12:.2f} ps: "
            f"variance grows {slope * 1e30:.1f} fs^2 a cycle, the estimate gives {predicted * scale * 1e30:.1f} "
            f"(ratio {slope / (predicted * scale):.3f}), intercept {floor * 1e30:.1f} fs^2")
    return result


def estimate(session, lock, log=None, spectrum_file="phase_noise.csv"):
    """Random jitter estimate at the lock point: jitter_rms_ps from 10 kHz to 100 MHz and each source's share.

    lock is a Lock (band, vtune, N, the filter at the corner, Icp, |KVCO|, trim, reset pulse if known). The
    reference is taken as clean, so the pump share holds the pump alone. The spectra by source are written to
    spectrum_file in the session's folder for the phase noise plot.
    """
    # CPU of this thread and of its own runs (each named jitter_...), so that runs of the bench beside the
    # estimate are not counted in it
    started, earlier_runs = time.thread_time(), run_seconds(session, "jitter_")
    corner = session.corner
    temperature = corner.temp + 273.15
    # the pump's runs are independent of the ring's, so they go beside them
    with ThreadPoolExecutor(2) as pool:
        pump_job = pool.submit(pump_noise, session, lock)
        pulse_job = pool.submit(reset_pulse, session, lock) if lock.reset_pulse is None else None
        free = ring_noise(session, lock, log)
        pump_white, pump_flicker = pump_job.result()
        pulse = lock.reset_pulse if pulse_job is None else pulse_job.result()
    fref = lock.frequency / lock.n
    duty = pulse * fref
    if not 0 < duty < 0.5:
        raise JitterError(f"reset pulse {pulse:.3g} s is not a small part of the reference period")

    frequency = frequency_grid()
    # wideband pump noise is gated, so its mean density scales with the duty; slow flicker follows the mean current
    pump_density = duty * pump_white + duty ** 2 * pump_flicker / frequency
    spectra = loop_spectra(frequency, free.density(frequency), lock.parts, lock.kpd, lock.kvco, lock.n,
                           0.5 / fref, pump_density, temperature)
    jitter = {name: integrated_jitter(frequency, value, lock.frequency) for name, value in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))

    with open(session.path(spectrum_file), "w") as table:
        table.write("frequency_hz,free_running,ring,resistors,pump,total\n")
        free_density = free.density(frequency)
        for index, f in enumerate(frequency):
            values = [spectra[name][index] for name in ("ring", "resistors", "pump")]
            table.write(f"{f:.6e},{free_density[index]:.6e}," + ",".join(f"{v:.6e}" for v in values)
                        + f",{sum(values):.6e}\n")
    cpu = time.thread_time() - started + run_seconds(session, "jitter_") - earlier_runs
    if log:
        log(f"free-running ring (estimate): {10 * math.log10(float(free.density(1e6)) / 2):.1f} dBc/Hz at 1 MHz, "
            f"1/f^3 corner {free.flicker / max(free.white, 1e-300) / 1e3:.0f} kHz")
        log(f"pump: {math.sqrt(pump_white) * 1e12:.2f} pA/rtHz white with both sources on, reset pulse "
            f"{pulse * 1e12:.1f} ps, duty {duty * 100:.2f}%; reference taken as clean")
        log(f"loop gain in lock Kpd {lock.kpd * 1e6:.3f} uA, {lock.kpd_over_icp:.4f} times Icp "
            f"{lock.icp * 1e6:.3f} uA")
        log(f"random jitter estimate {total * 1e12:.3f} ps rms, 10 kHz to 100 MHz at "
            f"{lock.frequency / 1e9:.2f} GHz; CPU {cpu:.0f} s")
    figures = {"jitter_rms_ps": total * 1e12}
    for name in ("ring", "resistors", "pump"):
        figures[f"jitter_{name}_ps"] = jitter[name] * 1e12
        figures[f"jitter_{name}_pct"] = 100 * jitter[name] ** 2 / total ** 2
    # the header bias chain is part of the ring's share, named on its own
    closed = 1 / (1 + open_loop(lock.parts, lock.kpd, lock.kvco, lock.n, frequency, 0.5 / fref))
    bias_jitter = integrated_jitter(frequency, np.abs(closed) ** 2 * free.bias_density(frequency), lock.frequency)
    figures["jitter_header_bias_ps"] = bias_jitter * 1e12
    if log:
        log(f"of the ring's share, the header bias chain gives {bias_jitter * 1e12:.3f} ps (estimate)")
    figures["jitter_ring_linearity_pct"] = free.linearity * 100
    figures["jitter_cpu_s"] = cpu
    return figures
