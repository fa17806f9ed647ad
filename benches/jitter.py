"""Jitter bench: the random jitter estimate alone at one corner, and its check against a noisy transient."""

import argparse
import sys

import numpy as np

from jonspan import design, jitter, lockpoint, plots, ring, sizing
from jonspan.calibration import CalibrationError
from jonspan.cputime import total_seconds
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError

CELLS = ["ring_vco", "lane_buffer", "charge_pump", "bias", "tune_clamp", "loop_filter", "pfd"]

# Wide enough for the scatter of a slope from a few hundred cycles, narrow enough to fail a lost factor of 2
CHECK_RATIO = (0.7, 1.4)


def log(text):
    print(text, file=sys.stderr, flush=True)


def lock_point(session):
    """The shared lock point at the corner, with the pump held at the reset trim code."""
    corner = session.corner
    point = lockpoint.measure(session, codes=(design.RESET_TRIM,))
    icp = point.icp[design.RESET_TRIM]
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"],
                                       point.header)
    log(f"lock point at {corner.name}: band {point.band}, vtune {point.vlock:.4f} V, "
        f"KVCO {point.kvco / 1e9:.3f} GHz/V, Icp {icp * 1e6:.2f} uA at trim {design.RESET_TRIM} "
        f"(calibration picks {point.trim}), header gate {point.header * 1e15:.3f} fF (transistors)")
    return jitter.Lock(band=point.band, vtune=float(point.vlock), n=point.n, parts=parts, icp=float(icp),
                       kvco=float(point.kvco), trim=design.RESET_TRIM)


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
    except (SimulationError, MeasurementError, ring.RingError, lockpoint.LockPointError, jitter.JitterError,
            CalibrationError) as error:
        log(f"jitter bench failed: {error}")
        return 1
    if args.wire_scale:
        log("the phase noise plot is drawn at the corner's own wire loads only")
    else:
        try:
            plots.phase_noise(session.path("phase_noise.csv"),
                              f"Phase noise estimate, jitter bench at {session.corner.name} (transistors)\n"
                              f"random jitter estimate {figures['jitter_rms_ps']:.2f} ps rms, 10 kHz to 100 MHz",
                              out=session.folder)
        except (OSError, ValueError) as error:
            log(f"phase noise plot failed: {error}")
            return 1
    log(f"bench CPU time {total_seconds():.0f} s, ngspice included")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if np.isfinite(figures["jitter_rms_ps"]) else 1


if __name__ == "__main__":
    sys.exit(main())
