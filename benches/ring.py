"""Ring bench: every band across the tuning window, start-up, with the ring loaded by its lane buffers."""

import os
import sys
import time

from jonspan import ring
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError

LOCK_HZ = 4.0e9


def log(text):
    print(text, file=sys.stderr, flush=True)


def lock_point(curves, currents):
    """The band whose tuning curve crosses 4.0 GHz nearest vmid, with its vtune, KVCO and current."""
    best = None
    for band, curve in enumerate(curves):
        try:
            slope, vtune = ring.kvco_at(ring.VTUNE_POINTS, curve, LOCK_HZ)
        except ring.RingError:
            continue
        if best is None or abs(vtune - 0.25) < abs(best[1] - 0.25):
            best = (band, vtune, slope)
    if best is None:
        return None
    band, vtune, slope = best
    nearest = min(range(len(ring.VTUNE_POINTS)), key=lambda k: abs(ring.VTUNE_POINTS[k] - vtune))
    return band, vtune, slope, currents[band][nearest]


def main():
    start = time.process_time()
    session = Session("ring", ["ring_vco", "lane_buffer"])
    log(f"ring bench at {session.corner.name}, vtune {ring.VTUNE_POINTS}")
    figures = {}
    try:
        # start-up from rest and from both latched states, band 8 at vmid
        started = {}
        for mode in ("rest", "latched0", "latched1"):
            try:
                started[mode] = ring.startup_frequency(session, mode)
                log(f"start-up {mode}: runs at {started[mode] / 1e9:.3f} GHz")
            except MeasurementError as error:
                started[mode] = None
                log(f"start-up {mode}: does not oscillate ({error})")
        figures["startup_ok"] = int(all(value is not None for value in started.values()))

        # every band across the window
        curves, currents = [], []
        for band in ring.BANDS:
            points = ring.ring_frequency(session, band, ring.VTUNE_POINTS, with_current=True)
            curves.append([frequency for frequency, _ in points])
            currents.append([current for _, current in points])
            slopes = ring.local_kvco(ring.VTUNE_POINTS, curves[-1])
            log(f"band {band:2d}: " + " ".join(f"{f / 1e9:6.3f}" for f in curves[-1]) + " GHz, |KVCO| "
                + " ".join(f"{s / 1e9:5.2f}" for s in slopes) + " GHz/V")
    except (SimulationError, MeasurementError) as error:
        log(f"ring bench failed: {error}")
        for name, value in figures.items():
            print(f"{name} = {value}")
        return 1

    figures["fmin_ghz"] = min(min(curve) for curve in curves) / 1e9
    figures["fmax_ghz"] = max(max(curve) for curve in curves) / 1e9
    figures["overlap_min_pct"] = ring.overlap_min_pct(curves)
    figures["fine_range_min_pct"] = min(ring.fine_range_pct(curve) for curve in curves)
    figures["kvco_ratio"] = max(ring.kvco_ratio(ring.VTUNE_POINTS, curve) for curve in curves)

    with open(session.path("curves.csv"), "w") as table:
        table.write("band,vtune_v,frequency_hz\n")
        for band, curve in enumerate(curves):
            for vtune, frequency in zip(ring.VTUNE_POINTS, curve):
                table.write(f"{band},{vtune},{frequency:.6e}\n")

    lock = lock_point(curves, currents)
    if lock is None:
        log("no band crosses 4.0 GHz")
    else:
        band, vtune, slope, current = lock
        log(f"4.0 GHz: band {band} at vtune {vtune:.3f} V, KVCO {slope / 1e9:.2f} GHz/V, "
            f"ring and buffers draw {current * 1e3:.3f} mA ({current * session.corner.vdd * 1e3:.3f} mW) "
            f"at the nearest vtune point")
    try:
        log(f"header gate capacitance on vtune: {ring.header_gate_capacitance(session) * 1e15:.3f} fF (band 8, vmid)")
    except SimulationError as error:
        log(f"header capacitance run failed: {error}")
    log(f"CPU time {time.process_time() + child_time() - start:.0f} s")

    for name in ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "fine_range_min_pct", "kvco_ratio", "startup_ok"):
        print(f"{name} = {figures[name]:.4g}")
    if not figures["startup_ok"]:
        log("the ring does not start from every state")
        return 1
    return 0


def child_time():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
