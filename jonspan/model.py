"""Event-driven phase-domain loop: a tri-state detector, pump pulses into the third-order filter, a linear ring
and the divider."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from jonspan.filter import Filter


class ModelError(ValueError):
    pass


@dataclass
class PhaseLoop:
    """Parts of the filter (C3 with the header's gate), pump currents in A, the ring's slope in Hz/V
    (negative for the header), its frequency f0 at v0, the divider N and the reference.

    kpd_over_icp is the detector and pump's gain in lock over the pump's DC current, 1 for an ideal
    detector. A pulse of width t moves Kpd t, so each side's pulse current is its Icp times that ratio.
    """
    parts: Filter
    icp_up: float
    icp_down: float
    kvco: float
    f0: float
    v0: float
    n: int
    fref: float
    kpd_over_icp: float = 1.0

    def __post_init__(self):
        if not self.parts.third_order:
            raise ModelError("the loop model needs the third-order filter")
        values = (self.icp_up, self.icp_down, self.kvco, self.f0, self.v0, self.n, self.fref, self.kpd_over_icp)
        try:
            finite = all(math.isfinite(value) for value in values)
        except TypeError:
            finite = False
        if not finite:
            raise ModelError("a loop parameter is missing or not finite")
        if self.icp_up <= 0 or self.icp_down <= 0 or self.kvco == 0 or self.n <= 0 or self.fref <= 0:
            raise ModelError("pump currents, N and the reference must be positive and KVCO non-zero")
        if self.kpd_over_icp <= 0:
            raise ModelError(f"Kpd over Icp must be positive, not {self.kpd_over_icp}")

    @property
    def kpd_up(self):
        return self.kpd_over_icp * self.icp_up

    @property
    def kpd_down(self):
        return self.kpd_over_icp * self.icp_down

    def matrix(self, current):
        """d/dt of (vcp, v_c2, vtune, fb phase in cycles, 1) with current into vcp."""
        p = self.parts
        g2, g3 = 1 / p.r2, 1 / p.r3
        a = np.zeros((5, 5))
        a[0, 0] = -(g2 + g3) / p.c1
        a[0, 1] = g2 / p.c1
        a[0, 2] = g3 / p.c1
        a[0, 4] = current / p.c1
        a[1, 0] = g2 / p.c2
        a[1, 1] = -g2 / p.c2
        a[2, 0] = g3 / p.c3
        a[2, 2] = -g3 / p.c3
        a[3, 2] = self.kvco / self.n
        a[3, 4] = (self.f0 - self.kvco * self.v0) / self.n
        return a

    def fb_rate(self, vtune):
        return (self.f0 + self.kvco * (vtune - self.v0)) / self.n

    def lock_voltage(self):
        return self.v0 + (self.n * self.fref - self.f0) / self.kvco

    def current(self, detector):
        """Pulse current into vcp for detector state +1 (up: sinks), -1 (dn: sources) or 0."""
        return {1: -self.kpd_up, -1: self.kpd_down, 0: 0.0}[detector]


def start_state(vtune, phase=0.0, vcp=None, v_c2=None):
    """Filter nodes and fb phase (cycles) at time zero."""
    vcp = vtune if vcp is None else vcp
    v_c2 = vcp if v_c2 is None else v_c2
    return np.array([vcp, v_c2, vtune, phase, 1.0])


def advance(loop, state, current, duration):
    """State after duration seconds with current held into vcp."""
    if duration < 0:
        raise ModelError("time runs forward only")
    if duration == 0:
        return np.array(state, dtype=float)
    return expm(loop.matrix(current) * duration) @ state


def _fb_edge(loop, state, current, start, target, horizon):
    """Time at which the fb phase reaches target before start + horizon, with the current held, or None."""
    def phase_at(t):
        return advance(loop, state, current, t - start)[3] - target

    if horizon <= 0 or phase_at(start + horizon) < 0:
        return None
    # an edge that lands on a ref edge can leave the phase a rounding step past its target
    if phase_at(start) >= 0:
        return start

    # Newton on the phase, which is close to a straight line over one period
    t = start + (target - state[3]) / max(loop.fb_rate(state[2]), 1e-3 * loop.fref)
    for _ in range(20):
        t = min(max(t, start), start + horizon)
        moved = advance(loop, state, current, t - start)
        error = moved[3] - target
        if abs(error) < 1e-12:
            return t
        rate = loop.fb_rate(moved[2])
        if rate <= 0:
            break
        t -= error / rate
    return brentq(phase_at, start, start + horizon, xtol=1e-16, rtol=1e-15)


@dataclass
class Response:
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    phase_at_ref: np.ndarray
    vtune_at_ref: np.ndarray
    state: np.ndarray
    detector: int
    time: float

    def phase_errors(self):
        """fb minus ref for each ref edge, pairing the k-th fb edge with the k-th ref edge."""
        count = min(self.ref_edges.size, self.fb_edges.size)
        return self.fb_edges[:count] - self.ref_edges[:count]


def simulate(loop, state, ref_edges, detector=0, start=0.0):
    """Run the loop through the given ref rising edges from state at time start.

    fb rises where its phase reaches the next whole cycle. The detector is ideal: the first of the two edges
    turns its side on and the other turns both off, so a cycle slip leaves that side on.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size < 1 or not np.all(np.isfinite(ref_edges)):
        raise ModelError("ref edges must be a finite 1-D array")
    if ref_edges[0] < start or np.any(np.diff(ref_edges) <= 0):
        raise ModelError("ref edges must start at or after the start time and increase")
    if detector not in (-1, 0, 1):
        raise ModelError("the detector state is -1, 0 or 1")
    state = np.array(state, dtype=float)
    if state.shape != (5,) or not np.all(np.isfinite(state)):
        raise ModelError("the state is five finite numbers")
    time = start
    target = np.floor(state[3]) + 1
    fb_edges, phases, vtunes = [], [], []
    for ref in ref_edges:
        while True:
            current = loop.current(detector)
            fb = _fb_edge(loop, state, current, time, target, ref - time)
            if fb is None or fb >= ref:
                break
            state = advance(loop, state, current, fb - time)
            time = fb
            fb_edges.append(fb)
            target += 1
            detector = 0 if detector == 1 else -1
        state = advance(loop, state, loop.current(detector), ref - time)
        time = ref
        phases.append(state[3])
        vtunes.append(state[2])
        detector = 0 if detector == -1 else 1
        if loop.fb_rate(state[2]) <= 0:
            raise ModelError(f"the ring stops at vtune = {state[2]:.3f} V")

    # one more fb edge, within half a period, pairs with the last ref edge
    period = 1 / loop.fref
    fb = _fb_edge(loop, state, loop.current(detector), time, target, 0.5 * period)
    if fb is not None:
        fb_edges.append(fb)
    return Response(ref_edges, np.array(fb_edges), np.array(phases), np.array(vtunes), state, detector, time)


def first_edge(loop):
    """Time of the first ref edge of every run, half a period after time zero."""
    return 0.5 / loop.fref


def locked_start(loop, vtune, error):
    """State at time zero that puts the first fb edge error seconds after the first ref edge."""
    rate = loop.fb_rate(vtune)
    if rate <= 0:
        raise ModelError("the ring does not run at the start voltage")
    if abs(error) >= first_edge(loop):
        raise ModelError("the starting error must lie within half a period")
    return start_state(vtune, phase=-rate * (first_edge(loop) + error))


def phase_step(loop, vlock, step, cycles):
    """fb minus ref at each ref edge after fb starts step seconds late, from lock at vlock."""
    if cycles < 2:
        raise ModelError("at least two cycles are needed")
    period = 1 / loop.fref
    response = simulate(loop, locked_start(loop, vlock, step), first_edge(loop) + period * np.arange(cycles))
    errors = response.phase_errors()
    if errors.size < cycles or np.any(np.abs(errors) > 0.5 * period):
        raise ModelError("fb slipped by more than half a period")
    return errors


def settling_cycles(errors, tolerance):
    """Cycles until the phase error stays within tolerance of its last value."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or not tolerance > 0:
        raise ModelError("settling needs two or more finite errors and a positive tolerance")
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    if settled >= errors.size - 1:
        raise ModelError("the response has not settled within its run")
    return settled


def step_error_pct(reference, model, settled_reference, settled_model):
    """Largest difference of two step responses, each less its settled value before the step, as a share of
    the reference's peak deviation."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.size < 2 or reference.size != model.size:
        raise ModelError("the two responses need equal lengths of two or more")
    values = np.concatenate([reference, model, [settled_reference, settled_model]])
    if not np.all(np.isfinite(values)):
        raise ModelError("a response holds a non-finite value")
    ref = reference - settled_reference
    mod = model - settled_model
    peak = np.max(np.abs(ref))
    if peak == 0:
        raise ModelError("the reference response does not move")
    return float(np.max(np.abs(ref - mod)) / peak * 100)


def window_count(phase_start, phase_end, n):
    """Both edges of div8 between two fb phases (cycles): one edge every four ring cycles."""
    return int(np.floor((phase_end - phase_start) * n / 4))


def acquisition_cycles(loop, vstart, phase=0.0, window=128, renew=32, tolerance=0.01, limit=4096):
    """Reference cycles from the clamp's release at vstart to the end of the first window count within
    tolerance of W N / 4, with the count renewed every renew cycles. fb starts phase cycles into its period."""
    if window < 1 or renew < 1 or limit < window or not 0 < tolerance < 1:
        raise ModelError("window, renewal and limit must be whole cycles and the tolerance a fraction")
    period = 1 / loop.fref
    target = window * loop.n / 4
    state = start_state(vstart, phase=phase)
    response = None
    phases = []
    done = 0
    while done < limit:
        block = min(8 * renew, limit - done)
        start = 0.0 if response is None else response.time
        edges = first_edge(loop) + period * np.arange(done, done + block)
        response = simulate(loop, state, edges, detector=0 if response is None else response.detector, start=start)
        state = response.state
        phases += list(response.phase_at_ref)
        done += block

        # phases[k] is the phase at the end of cycle k + 1 after the release
        timeline = [phase] + phases
        for end in range(window, len(timeline), renew):
            if abs(window_count(timeline[end - window], timeline[end], loop.n) - target) <= tolerance * target:
                return end
    raise ModelError(f"no {window}-cycle count within {tolerance:.0%} in {limit} cycles")
