"""Supply bench: a tone on the IP's one vdd at the 4.0 GHz lock point with en low, against the model's open-loop
edge shift from the pushing and the lane buffers' delay measured at the same point."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

import numpy as np

from jonspan import design, lockpoint, pushing, ring, sizing, supply
from jonspan.cputime import total_seconds
from jonspan.design import LOCK_HZ, LOCK_N
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError, read_table

CELLS = pushing.CELLS

FIXED_TONE = 100e6
AMPLITUDE = 1e-3
RESIDUAL_SHARE = 0.1
WORST_LOW, WORST_HIGH = 1e6, 1e9

# Every tone run is fitted against a flat twin of the same deck, edge for edge, rather than rerun at 4 mV. The
# ring's period still creeps after the deck's start, and the creep leaks into the tone's terms of a one-period
# fit. In the worst tone's twin at tt the lane's period grew by 0.46 ps from 5 ns to 180 ns, and the 6.14 MHz tone
# fitted alone read 30 ps peak to peak against 3.6 ps with the twin. At 100 MHz (python3 -m benches.supply --halve)
# the 1 mV tone fitted alone read 0.004 ps with 36 fs rms left, and against the twin 0.308 ps with 1.2 fs left.
# At 4 mV the leak would still be about a quarter of the tone, while the fit would leave only 6% of its amplitude.
#
# The lane's edges are sharp against a 2 ps step. At 100 MHz the 2 ps step read 0.303 ps, 1.8% low and 1.4 deg
# off the 1 ps run, with 17 fs left, so the 100 MHz tone runs at 1 ps. The worst tone runs at 2 ps at half the
# CPU, because its shift is 12 times larger and its fit takes about 650 edges.
SETTLE = 5e-9
TONE_PERIODS = 1
STEP = 2e-12
FINE_STEP = 1e-12

FAILURES = (SimulationError, MeasurementError, ring.RingError, lockpoint.LockPointError, supply.SupplyError,
            ValueError)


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


def edge_modulation(time, value, level, tone, start, tone_periods=1, twin=None):
    """Rising crossings of value at level after start, fitted together with a straight line in the edge count and
    a cosine and sine at tone (Hz) about time zero.

    With twin, the rising edges of a flat run of the same deck, each edge is taken less the twin's edge of the
    same count before the fit, so that the drift the two runs share drops out. The line and the tone are fitted
    together, so that a window of a part tone period does not leak the line into the tone. Fewer than
    tone_periods tone periods of edges, or a missed or doubled edge in either run, raise.
    """
    tone = float(tone)
    if not (math.isfinite(tone) and tone > 0):
        raise MeasurementError(f"tone frequency {tone!r} is not positive")
    edges = crossings(time, value, level, "rise")
    shifts = edges
    if twin is not None:
        twin = np.asarray(twin, dtype=float)
        if twin.ndim != 1 or not np.all(np.isfinite(twin)):
            raise MeasurementError("the flat twin's edges are not a list of finite times")
        # the two runs stop together, so the one whose edges come earlier may hold one more
        count = min(edges.size, twin.size)
        edges, twin = edges[:count], twin[:count]
        shifts = edges - twin

    kept = edges >= start
    if np.count_nonzero(kept) < 8:
        raise MeasurementError(f"only {np.count_nonzero(kept)} rising edges after {start:.4g} s")
    spacing = np.diff(edges[kept])
    typical = float(np.median(spacing))
    if np.any(np.abs(spacing / typical - 1) > 0.2):
        raise MeasurementError("a cycle differs from the median by more than 20%: an edge is missed or doubled")

    # a cycle may be cut off at either end of the window
    span = edges[kept][-1] - edges[kept][0]
    if span < tone_periods / tone - 2 * typical:
        raise MeasurementError(f"the edges span {span * 1e9:.3f} ns, less than {tone_periods} tone periods of "
                               f"{1e9 / tone:.3f} ns")

    count = np.arange(np.count_nonzero(kept), dtype=float)
    line = 0.0
    if twin is not None:
        if np.any(np.abs(shifts) > 0.25 * typical):
            raise MeasurementError("an edge lies over a quarter period from its twin: an edge is missed or doubled")
        line = float(np.polyfit(count, twin[kept], 1)[0])

    angle = 2 * math.pi * tone * edges[kept]
    terms = np.column_stack([np.ones_like(count), count, np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(terms, shifts[kept], rcond=None)
    if rank < terms.shape[1]:
        raise MeasurementError("the edges cannot separate the tone from the straight line")
    left = shifts[kept] - terms @ solution
    return Modulation(cosine=float(solution[2]), sine=float(solution[3]),
                      residual=float(np.sqrt(np.mean(left ** 2))), edges=int(count.size),
                      period=float(solution[1]) + line)


def read_lane(path):
    """(time, lane output) from a wrdata file of the ring node and the lane, as pushing.deck writes them."""
    table = read_table(path)
    if len(table) != 2:
        raise SimulationError(f"{path} holds {len(table)} waveforms, not the ring node and the lane")
    return table[1]


def read_modulation(path, level, tone, start, tone_periods=1, twin_path=None):
    """edge_modulation of the lane in a tone run's wrdata file, against the flat twin's file when given."""
    time, value = read_lane(path)
    twin = None
    if twin_path is not None:
        twin = crossings(*read_lane(twin_path), level, "rise")
    return edge_modulation(time, value, level, tone, start, tone_periods, twin)


# Runs

def tone_deck(band, vtune, amplitude, tone, step, stop, waves):
    """pushing.deck with amplitude (V) at tone (Hz) on vdd, or the flat twin with amplitude None."""
    source = pushing.flat_source() if amplitude is None else pushing.tone_source(amplitude, tone)
    return pushing.deck(band, vtune, source, step, stop, waves)


def tone_run(session, name, band, vtune, tone, amplitude=AMPLITUDE, step=STEP, settle=SETTLE, periods=TONE_PERIODS):
    """Modulation of the lane's edges with amplitude (V) at tone (Hz) on vdd, against its flat twin, which
    runs first under name_flat."""
    stop = settle + periods / tone
    for kind, level in (("_flat", None), ("", amplitude)):
        session.run(name + kind, tone_deck(band, vtune, level, tone, step, stop, f"{name}{kind}.txt"), stop_time=stop)
    return read_modulation(session.path(f"{name}.txt"), 0.5 * session.corner.vdd, tone, settle, periods,
                           session.path(f"{name}_flat.txt"))


def lock_point(session):
    """Band and vtune at 4.0 GHz from calibration on the design clamp, since the bench holds no clamp."""
    curves = lockpoint.RingCurves(session)
    found = lockpoint.find(curves, LOCK_N, session.corner["fref"], lockpoint.design_clamp())
    for band, values in sorted(curves.measured.items()):
        log(f"band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in values) + " GHz")
    return found


def worst_tone(session, found, push, delay):
    """The tone that moves the lanes most in the loop, from the model on the corner's filter parts.

    Kpd is taken as the Icp that the filter is sized for, because the model bench's Kpd needs the detector
    runs, and the worst tone only names the frequency at which the check runs.
    """
    corner = session.corner
    header = ring.header_gate_capacitance(session, found.band, found.vlock, name="header_cap_lock")
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"], header)
    loop = supply.Loop(parts=parts, kpd=design.sizing_current(), kvco=found.kvco, n=LOCK_N, fref=corner["fref"])
    tone, _ = supply.worst_tone(push, AMPLITUDE, LOCK_HZ, loop, WORST_LOW, WORST_HIGH, delay=delay)
    return tone, header


# Comparison

@dataclass(frozen=True)
class Check:
    amplitude: float
    measured: Modulation
    model: complex
    tone: float = FIXED_TONE
    tag: str = "100mhz"
    step: float = STEP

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


def compare(measured, push, delay, frequency, tone, tag, step, amplitude=AMPLITUDE):
    """The measured shift against the model's open-loop edge shift from the pushing and the buffers' delay."""
    model = supply.edge_shift(push, amplitude, tone, frequency, delay=delay)
    return Check(amplitude, measured, model, tone, tag, step)


CHECK_COLUMNS = ("corner", "band", "vtune_v", "frequency_hz", "pushing_hz_per_v", "tone_hz", "amplitude_v", "step_s",
                 "measured_pp_s", "model_open_pp_s", "ratio", "phase_deg", "residual_rms_s", "edges", "delay_s_per_v")


def write_checks(path, corner, found, frequency, push, checks, step=None, delay=None):
    """One row a check. step, when given, must be every check's own; a delay that is not given leaves its
    cells empty."""
    if step is not None and any(check.step != step for check in checks):
        raise MeasurementError(f"a check ran at a step other than {step:g} s")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CHECK_COLUMNS)
        for check in checks:
            writer.writerow([corner, found.band, f"{found.vlock:.5f}", f"{frequency:.6e}", f"{push:.6e}",
                             f"{check.tone:.6g}", f"{check.amplitude:.6g}", f"{check.step:.4g}",
                             f"{check.measured.peak_to_peak:.6e}", f"{2 * abs(check.model):.6e}",
                             f"{check.ratio:.5f}", f"{check.phase_deg:.3f}", f"{check.measured.residual:.6e}",
                             check.measured.edges, "" if delay is None else f"{delay:.6e}"])


def describe(check):
    millivolts = check.amplitude * 1e3
    return (f"{millivolts:g} mV at {check.tone / 1e6:.4g} MHz: {check.measured.peak_to_peak * 1e12:.4f} ps peak to "
            f"peak ({check.measured.peak_to_peak / millivolts * 1e12:.4f} ps per mV), model open loop "
            f"{2 * abs(check.model) * 1e12:.4f} ps, ratio {check.ratio:.4f}, {check.phase_deg:+.1f} deg from the "
            f"model, fit residual {check.measured.residual * 1e15:.1f} fs rms over {check.measured.edges} edges")


def halving(session, found):
    """The 100 MHz tone at FINE_STEP and at twice it, each fitted against its twin and alone."""
    level = 0.5 * session.corner.vdd
    for step in (FINE_STEP, 2 * FINE_STEP):
        name = f"halve_{step * 1e12:g}ps"
        against = tone_run(session, name, found.band, found.vlock, FIXED_TONE, step=step)
        alone = read_modulation(session.path(f"{name}.txt"), level, FIXED_TONE, SETTLE, TONE_PERIODS)
        for kind, fit in (("twin", against), ("alone", alone)):
            angle = math.degrees(np.angle(fit.phasor))
            log(f"{name} {kind}: {fit.peak_to_peak * 1e12:.4f} ps peak to peak at {angle:+.1f} deg, "
                f"{fit.residual * 1e15:.1f} fs rms left")
            print(f"{name}_{kind}_pp_ps = {fit.peak_to_peak * 1e12:.4f}")
            print(f"{name}_{kind}_angle_deg = {angle:.2f}")
            print(f"{name}_{kind}_residual_fs = {fit.residual * 1e15:.1f}")
        print(f"{name}_cpu_s = {session.cpu[name] + session.cpu[name + '_flat']:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.supply")
    parser.add_argument("--halve", action="store_true",
                        help="run the 100 MHz tone at the fine step and at twice it, with and without the twin")
    args = parser.parse_args(argv)
    session = Session("supply", CELLS)
    corner = session.corner
    log(f"supply bench at {corner.name}, wire_scale {corner['wire_scale']:g}: tones on the one vdd with en low and "
        f"the filter floating on vdd")
    try:
        found = lock_point(session)
        log(f"lock point: band {found.band} at vtune {found.vlock:.5f} V")
        if args.halve:
            return halving(session, found)

        push, delay, frequency = pushing.step_run(session, found.band, found.vlock)
        log(f"the ring runs at {frequency / 1e9:.4f} GHz with pushing {push / 1e9:.4f} GHz/V, and the lane buffers' "
            f"delay moves by {delay * 1e12:+.2f} ps/V "
            f"({session.cpu['supply_step'] + session.cpu['supply_step_flat']:.0f} s CPU)")
        worst, header = worst_tone(session, found, push, delay)
        log(f"worst tone {worst / 1e6:.3f} MHz in the loop, with Kpd at the sized Icp and the header's "
            f"{header * 1e15:.2f} fF on C3")

        checks = []
        for tag, tone, step in (("100mhz", FIXED_TONE, FINE_STEP), ("worst", worst, STEP)):
            name = f"tone_{tag}"
            measured = tone_run(session, name, found.band, found.vlock, tone, step=step)
            checks.append(compare(measured, push, delay, frequency, tone, tag, step))
            log(f"{describe(checks[-1])} ({session.cpu[name] + session.cpu[name + '_flat']:.0f} s CPU)")
        unclean = [check.tag for check in checks if not check.clean]
        if unclean:
            raise MeasurementError(f"the fit leaves more than {RESIDUAL_SHARE:g} of the tone's amplitude at "
                                   f"{' and '.join(unclean)}")
        write_checks(session.path("check.csv"), corner.name, found, frequency, push, checks, delay=delay)
    except FAILURES as error:
        log(f"supply bench failed: {error}; {total_seconds():.0f} s CPU")
        return 1

    print(f"band = {found.band}")
    print(f"vtune_v = {found.vlock:.5f}")
    print(f"frequency_ghz = {frequency / 1e9:.5f}")
    print(f"supply_pushing_ghz_per_v = {push / 1e9:.4f}")
    print(f"delay_ps_per_v = {delay * 1e12:.3f}")
    print(f"worst_tone_mhz = {worst / 1e6:.4f}")
    for check in checks:
        millivolts = check.amplitude * 1e3
        print(f"measured_{check.tag}_pp_ps_per_mv = {check.measured.peak_to_peak / millivolts * 1e12:.4f}")
        print(f"model_{check.tag}_pp_ps_per_mv = {2 * abs(check.model) / millivolts * 1e12:.4f}")
        print(f"ratio_{check.tag} = {check.ratio:.4f}")
        print(f"phase_{check.tag}_deg = {check.phase_deg:.2f}")
        print(f"residual_{check.tag}_fs = {check.measured.residual * 1e15:.1f}")
        print(f"step_{check.tag}_ps = {check.step * 1e12:g}")
    print(f"cpu_s = {total_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
