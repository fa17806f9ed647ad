"""Supply bench: a tone on the ring's and lane buffers' supplies at the 4.0 GHz lock point with vtune held, against
the model's open-loop figure from the pushing measured at the same point."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

from jonspan import lockpoint, ring, supply
from jonspan.cputime import total_seconds
from jonspan.design import LOCK_HZ, LOCK_N
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError, read_table

CELLS = ["ring_vco", "lane_buffer"]
LANE = "lane0_ph0"

TONE_HZ = 100e6
AMPLITUDE = 1e-3
LARGER_AMPLITUDE = 4e-3
RESIDUAL_SHARE = 0.1

# Run sizing from a halving check at tt (python3 -m benches.supply --halve). At 5 ns of settling and three tone
# periods, 1 mV read 8.828 and 8.833 ps peak to peak at 2 and 1 ps steps, and 8.833 ps at 0.5 ps in a run beside
# it. The length matters more than the step: twice the settling and twice the periods read 8.680 ps, because the
# band bank's floating switch nodes still move the ring by about 1e-4 over tens of nanoseconds. A twin run without
# the tone, subtracted edge for edge, gave 8.733 ps at 2 ps and 8.736 ps at the double length, and 8.733 ps per mV
# at 4 mV, so the run below reads about 1% high at 1 mV.
STEP = 2e-12
SETTLE = 5e-9
TONE_PERIODS = 3

FAILURES = (SimulationError, MeasurementError, ring.RingError, lockpoint.LockPointError, supply.SupplyError)


def log(message):
    print(message, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Modulation:
    """Edge time modulation at one tone: edges late by cosine cos(wt) + sine sin(wt) after the best straight line
    is taken out, and the rms of what the fit leaves (all in s)."""
    cosine: float
    sine: float
    residual: float
    edges: int
    period: float

    @property
    def phasor(self):
        """Re(phasor e^(jwt)) gives the shift, as supply.edge_shift does."""
        return complex(self.cosine, -self.sine)

    @property
    def amplitude(self):
        return abs(self.phasor)

    @property
    def peak_to_peak(self):
        return 2 * self.amplitude


def edge_modulation(time, value, level, tone, start, tone_periods=1):
    """Rising crossings of value at level after start, fitted together with a straight line in the edge count and
    a cosine and sine at tone (Hz) about time zero.

    The line and the tone are fitted together, so that a window of a part tone period does not leak the
    line into the tone. Fewer than tone_periods tone periods of edges, or a missed or doubled edge, raise.
    """
    tone = float(tone)
    if not (math.isfinite(tone) and tone > 0):
        raise MeasurementError(f"tone frequency {tone!r} is not positive")
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 8:
        raise MeasurementError(f"only {edges.size} rising edges after {start:.4g} s")
    spacing = np.diff(edges)
    typical = float(np.median(spacing))
    if np.any(np.abs(spacing / typical - 1) > 0.2):
        raise MeasurementError("a cycle differs from the median by more than 20%: an edge is missed or doubled")

    # a cycle may be cut off at either end of the window
    if edges[-1] - edges[0] < tone_periods / tone - 2 * typical:
        raise MeasurementError(f"the edges span {(edges[-1] - edges[0]) * 1e9:.3f} ns, less than {tone_periods} "
                               f"tone periods of {1e9 / tone:.3f} ns")

    count = np.arange(edges.size, dtype=float)
    angle = 2 * math.pi * tone * edges
    terms = np.column_stack([np.ones_like(count), count, np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(terms, edges, rcond=None)
    if rank < terms.shape[1]:
        raise MeasurementError("the edges cannot separate the tone from the straight line")
    left = edges - terms @ solution
    return Modulation(cosine=float(solution[2]), sine=float(solution[3]),
                      residual=float(np.sqrt(np.mean(left ** 2))), edges=int(edges.size), period=float(solution[1]))


def read_modulation(path, level, tone, start, tone_periods=1):
    """edge_modulation of the lane output in a wrdata file of one waveform."""
    table = read_table(path)
    if len(table) != 1:
        raise SimulationError(f"{path} holds {len(table)} waveforms, not the lane output alone")
    (time, value), = table
    return edge_modulation(time, value, level, tone, start, tone_periods)


# Decks

def tone(amplitude):
    return f"sin({{vdd}} {amplitude:.6g} {TONE_HZ:.6g})"


def tone_deck(band, vtune, amplitude, step, stop, waves):
    """The ring, its lane buffers and loads as lock_deck builds them, with every supply of the two and the band
    bits that are high carrying the tone, and vtune held at the lock voltage."""
    supplies = f"Vsupply vdd 0 dc {{vdd}} {tone(amplitude)}\nVring vdd_ring 0 dc {{vdd}} {tone(amplitude)}"
    bands = "\n".join(f"Vband{bit} band{bit} 0 " + (f"dc {{vdd}} {tone(amplitude)}" if (band >> bit) & 1 else "0")
                      for bit in range(4))
    return "\n".join([supplies, f"Vtune vtune 0 {vtune:.5f}", bands, ring.ring_with_buffers(ring_supply="vdd_ring"),
                      ring.running_state(), ".options method=trap", ".control", f"tran {step:.4g} {stop:.4g}",
                      f"wrdata {waves} v({LANE})", "let stop_reached = time[length(time)-1]", "print stop_reached",
                      ".endc"])


def tone_run(session, name, band, vtune, amplitude, step=STEP, settle=SETTLE, periods=TONE_PERIODS):
    stop = settle + periods / TONE_HZ
    waves = f"{name}.txt"
    session.run(name, tone_deck(band, vtune, amplitude, step, stop, waves), stop_time=stop)
    return read_modulation(session.path(waves), 0.5 * session.corner.vdd, TONE_HZ, settle, periods)


def lock_point(session):
    """Band and vtune at 4.0 GHz from calibration on the design clamp, since the bench holds no clamp."""
    curves = lockpoint.RingCurves(session)
    found = lockpoint.find(curves, LOCK_N, session.corner["fref"], lockpoint.design_clamp())
    for band, values in sorted(curves.measured.items()):
        log(f"band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in values) + " GHz")
    return found


# Comparison

@dataclass(frozen=True)
class Check:
    amplitude: float
    measured: Modulation
    model: complex

    @property
    def ratio(self):
        return self.measured.peak_to_peak / (2 * abs(self.model))

    @property
    def phase_deg(self):
        """Angle of the measured shift against the model's; near 180 means the sign is wrong."""
        return math.degrees(np.angle(self.measured.phasor / self.model))

    @property
    def clean(self):
        return self.measured.residual <= RESIDUAL_SHARE * self.measured.amplitude


def compare(measured, pushing, amplitude, frequency):
    return Check(amplitude, measured, supply.edge_shift(pushing, amplitude, TONE_HZ, frequency))


CHECK_COLUMNS = ("corner", "band", "vtune_v", "frequency_hz", "pushing_hz_per_v", "tone_hz", "amplitude_v", "step_s",
                 "measured_pp_s", "model_open_pp_s", "ratio", "phase_deg", "residual_rms_s", "edges")


def write_checks(path, corner, found, frequency, pushing, checks, step):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CHECK_COLUMNS)
        for check in checks:
            writer.writerow([corner, found.band, f"{found.vlock:.5f}", f"{frequency:.6e}", f"{pushing:.6e}",
                             f"{TONE_HZ:.6g}", f"{check.amplitude:.6g}", f"{step:.4g}",
                             f"{check.measured.peak_to_peak:.6e}", f"{2 * abs(check.model):.6e}",
                             f"{check.ratio:.5f}", f"{check.phase_deg:.3f}", f"{check.measured.residual:.6e}",
                             check.measured.edges])


def describe(check):
    millivolts = check.amplitude * 1e3
    return (f"{millivolts:g} mV at {TONE_HZ / 1e6:g} MHz: {check.measured.peak_to_peak * 1e12:.4f} ps peak to peak "
            f"({check.measured.peak_to_peak / millivolts * 1e12:.4f} ps per mV), model open loop "
            f"{2 * abs(check.model) * 1e12:.4f} ps, ratio {check.ratio:.4f}, {check.phase_deg:+.1f} deg from the "
            f"model, fit residual {check.measured.residual * 1e15:.1f} fs rms over {check.measured.edges} edges")


def halving(session, found, frequency, pushing):
    """The 1 mV run at its step, at half of it, and at twice the settling and twice the tone periods."""
    runs = {"tone": dict(), "tone_half_step": dict(step=STEP / 2),
            "tone_long": dict(settle=2 * SETTLE, periods=2 * TONE_PERIODS)}
    checks = {}
    for name, sizing in runs.items():
        measured = tone_run(session, name, found.band, found.vlock, AMPLITUDE, **sizing)
        checks[name] = compare(measured, pushing, AMPLITUDE, frequency)
        log(f"{name} ({session.cpu[name]:.0f} s CPU): {describe(checks[name])}")
    base = checks["tone"].measured.peak_to_peak
    for name in ("tone_half_step", "tone_long"):
        print(f"{name}_move_pct = {(checks[name].measured.peak_to_peak / base - 1) * 100:.3f}")
        print(f"{name}_cpu_s = {session.cpu[name]:.1f}")
    print(f"tone_cpu_s = {session.cpu['tone']:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.supply")
    parser.add_argument("--halve", action="store_true",
                        help="run the 1 mV tone at half the step and at twice the length as well, and compare")
    args = parser.parse_args(argv)
    session = Session("supply", CELLS)
    corner = session.corner
    log(f"supply bench at {corner.name}, wire_scale {corner['wire_scale']:g}: {TONE_HZ / 1e6:g} MHz on vdd, the "
        f"ring's supply and the high band bits, vtune held")
    try:
        found = lock_point(session)
        frequency, _, pushing = ring.lock_figures(session, found.band, found.vlock, LOCK_HZ)
        log(f"lock point: band {found.band} at vtune {found.vlock:.5f} V, runs at {frequency / 1e9:.4f} GHz, pushing "
            f"{pushing / 1e9:.3f} GHz/V ({session.cpu['lock']:.0f} s CPU)")
        if args.halve:
            return halving(session, found, frequency, pushing)

        checks = [compare(tone_run(session, "tone", found.band, found.vlock, AMPLITUDE), pushing, AMPLITUDE,
                          frequency)]
        log(describe(checks[0]))
        if not checks[0].clean:
            log(f"the fit leaves more than {RESIDUAL_SHARE:g} of the tone's amplitude at {AMPLITUDE * 1e3:g} mV, so "
                f"the tone runs again at {LARGER_AMPLITUDE * 1e3:g} mV")
            larger = tone_run(session, "tone_larger", found.band, found.vlock, LARGER_AMPLITUDE)
            checks.append(compare(larger, pushing, LARGER_AMPLITUDE, frequency))
            log(describe(checks[1]))
        write_checks(session.path("check.csv"), corner.name, found, frequency, pushing, checks, STEP)
    except FAILURES as error:
        log(f"supply bench failed: {error}; {total_seconds():.0f} s CPU")
        return 1

    print(f"band = {found.band}")
    print(f"vtune_v = {found.vlock:.5f}")
    print(f"frequency_ghz = {frequency / 1e9:.5f}")
    print(f"supply_pushing_ghz_per_v = {pushing / 1e9:.4f}")
    for check in checks:
        millivolts = check.amplitude * 1e3
        tag = f"{millivolts:g}mv"
        print(f"measured_{tag}_pp_ps_per_mv = {check.measured.peak_to_peak / millivolts * 1e12:.4f}")
        print(f"model_{tag}_pp_ps_per_mv = {2 * abs(check.model) / millivolts * 1e12:.4f}")
        print(f"ratio_{tag} = {check.ratio:.4f}")
        print(f"phase_{tag}_deg = {check.phase_deg:.2f}")
        print(f"residual_{tag}_fs = {check.measured.residual * 1e15:.1f}")
    print(f"step_ps = {STEP * 1e12:g}")
    print(f"cpu_s = {total_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
