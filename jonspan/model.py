"""Event-driven phase-domain loop: pump pulses into the third-order filter, a linear ring and the divider."""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from jonspan.filter import Filter


class ModelError(ValueError):
    pass


@dataclass
class Loop:
    """Parts of the filter (C3 with the header's gate), pump currents in A, the ring's local slope in Hz/V
    (negative for the header), its frequency f0 at v0, the divider N and the reference."""
    parts: Filter
    icp_up: float
    icp_down: float
    kvco: float
    f0: float
    v0: float
    n: int
    fref: float

    def __post_init__(self):
        if not self.parts.third_order:
            raise ModelError("the loop model needs the third-order filter")
        if self.icp_up <= 0 or self.icp_down <= 0 or self.kvco == 0 or self.n <= 0 or self.fref <= 0:
            raise ModelError("pump currents, N and the reference must be positive and KVCO non-zero")

    def matrix(self, current):
        """d/dt of (vcp, v_c2, vtune, fb phase in cycles, 1) with the pump's current into vcp."""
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


def _advance(loop, state, current, duration):
    if duration <= 0:
        return state
    return expm(loop.matrix(current) * duration) @ state


def _next_fb_edge(loop, state, current, start, target_phase, horizon):
    """Time at which the fb phase reaches target_phase, or None within horizon, with the current held."""
    def phase_at(t):
        return _advance(loop, state, current, t - start)[3] - target_phase

    if phase_at(start + horizon) < 0:
        return None
    return brentq(phase_at, start, start + horizon, xtol=1e-16)


def phase_step(loop, vlock, step, cycles):
    """fb minus ref at each ref edge after fb starts step seconds late, from lock at vlock."""
    if cycles < 2:
        raise ModelError("at least two cycles are needed")
    period = 1 / loop.fref
    rate = (loop.f0 + loop.kvco * (vlock - loop.v0)) / loop.n
    if rate <= 0:
        raise ModelError("the ring does not run at the lock voltage")
    state = np.array([vlock, vlock, vlock, -rate * step, 1.0])
    time = 0.0
    errors = []
    for k in range(cycles):
        ref = k * period
        fb = _next_fb_edge(loop, state, 0.0, time, k, ref - time + 0.5 * period)
        if fb is not None and fb <= ref:
            # fb leads: dn sources current from the fb edge to the ref edge
            state = _advance(loop, state, 0.0, fb - time)
            state = _advance(loop, state, loop.icp_down, ref - fb)
            time = ref
            errors.append(fb - ref)
            continue
        state = _advance(loop, state, 0.0, ref - time)
        time = ref
        fb = _next_fb_edge(loop, state, -loop.icp_up, time, k, 0.5 * period)
        if fb is None:
            raise ModelError(f"fb lags ref by more than half a period at cycle {k}")
        state = _advance(loop, state, -loop.icp_up, fb - time)
        time = fb
        errors.append(fb - ref)
    return np.array(errors)


def agreement_pct(reference, model):
    """Largest difference of the two phase-error sequences, each about its own final value, as a share of the
    reference's peak excursion."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.size < 2 or reference.size != model.size:
        raise ModelError("the two responses need equal lengths of two or more")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))):
        raise ModelError("a response holds a non-finite value")
    ref = reference - reference[-1]
    mod = model - model[-1]
    peak = np.max(np.abs(ref))
    if peak == 0:
        raise ModelError("the reference response does not move")
    return float(np.max(np.abs(ref - mod)) / peak * 100)
