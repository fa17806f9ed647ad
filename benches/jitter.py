"""Jitter bench: the random jitter estimate alone at one corner, and its check against a noisy transient."""

import argparse
import sys

import numpy as np

from jonspan import design, jitter, plots, pump, ring, sizing
from jonspan.cputime import total_seconds
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError

CELLS = ["ring_vco", "lane_buffer", "charge_pump", "bias", "loop_filter", "pfd"]

# Wide enough for the scatter of a slope from a few hundred cycles, narrow enough to fail a lost factor of 2
CHECK_RATIO = (0.7, 1.4)


def log(text):
    print(text, file=sys.stderr, flush=True)


def lock_band(session):
    """The band whose curve crosses 4.0 GHz nearest vmid, its vtune and local KVCO, by bisection on the band
    (band 0 is the fastest) and then a look at both neighbours."""
    curves = {}

    def crossing(band):
        if band not in curves:
            curves[band] = ring.ring_frequency(session, band, design.VTUNE_POINTS)
            log(f"band {band:2d}: " + " ".join(f"{value / 1e9:.3f}" for value in curves[band]) + " GHz")
        try:
            slope, vtune = ring.kvco_at(design.VTUNE_POINTS, curves[band], design.LOCK_HZ)
            return vtune, slope
        except ring.RingError:
            return None

    low, high = min(ring.BANDS), max(ring.BANDS)
    found = None
    while low <= high and found is None:
        band = (low + high) // 2
        if crossing(band) is not None:
            found = band
        elif min(curves[band]) > design.LOCK_HZ:
            low = band + 1
        else:
            high = band - 1
    if found is None:
        raise ring.RingError("no band crosses 4.0 GHz")
    candidates = {band: crossing(band) for band in (found - 1, found, found + 1) if band in ring.BANDS}
    candidates = {band: value for band, value in candidates.items() if value is not None}
    band = min(candidates, key=lambda b: abs(candidates[b][0] - design.VMID))
    return band, *candidates[band]


def lock_point(session):
    corner = session.corner
    band, vtune, slope = lock_band(session)
    currents = pump.pump_currents(session, [design.RESET_TRIM], [round(vtune, 4)])
    icp = 0.5 * sum(next(iter(currents.values())))
    header = ring.header_gate_capacitance(session, band, vtune)
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"], header)
    log(f"lock point at {corner.name}: band {band}, vtune {vtune:.4f} V, KVCO {slope / 1e9:.3f} GHz/V, "
        f"Icp {icp * 1e6:.2f} uA at trim {design.RESET_TRIM}, header gate {header * 1e15:.3f} fF (transistors)")
    return jitter.Lock(band=band, vtune=vtune, n=design.LOCK_N, parts=parts, icp=icp, kvco=slope)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.jitter")
    parser.add_argument("--check", action="store_true",
                        help="compare the white-noise estimate with a transient driven by seeded trrandom sources")
    parser.add_argument("--cycles", type=int, default=jitter.CHECK_CYCLES)
    parser.add_argument("--wire-scale", type=float, help="run with this wire_scale instead of the corner's")
    args = parser.parse_args(argv)
    session = Session("jitter", CELLS, overrides={"wire_scale": args.wire_scale} if args.wire_scale else None)
    log(f"jitter bench at {session.corner.name}, wire_scale {session.corner.params.get('wire_scale', 1)} "
        f"(random jitter estimate from .noise and the ring's ISF, transistors)")
    try:
        lock = lock_point(session)
        if args.check:
            result = jitter.transient_check(session, lock, args.cycles, log)
            log("CPU by run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in session.cpu.items()))
            log(f"bench CPU time {total_seconds():.0f} s, ngspice included")
            for name, value in result.items():
                print(f"{name} = {value:.4g}")
            return 0 if CHECK_RATIO[0] <= result["check_ratio"] <= CHECK_RATIO[1] else 1
        figures = jitter.estimate(session, lock, log)
    except (SimulationError, MeasurementError, ring.RingError, jitter.JitterError) as error:
        log(f"jitter bench failed: {error}")
        return 1
    if args.wire_scale:
        log("the phase noise plot is drawn at the corner's own wire loads only")
    else:
        try:
            plots.phase_noise(session.path("phase_noise.csv"),
                              f"Phase noise estimate, jitter bench at {session.corner.name} (transistors)\n"
                              f"random jitter estimate {figures['jitter_rms_ps']:.2f} ps rms, 10 kHz to 100 MHz")
        except (OSError, ValueError) as error:
            log(f"phase noise plot failed: {error}")
            return 1
    log(f"bench CPU time {total_seconds():.0f} s, ngspice included")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if np.isfinite(figures["jitter_rms_ps"]) else 1


if __name__ == "__main__":
    sys.exit(main())
