"""Ring bench: every band across the tuning window, start-up, with the ring loaded by its lane buffers."""

import sys

from jonspan import lockpoint, ring
from jonspan.design import LOCK_HZ, LOCK_N, VMID
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError
from jonspan.cputime import total_seconds


def log(text):
    print(text, file=sys.stderr, flush=True)


def lock_point(curves, fref):
    """Calibration's band on the measured curves, with the design clamp since the bench holds no clamp, and
    the lock voltage and signed KVCO of its fitted curve at 4.0 GHz."""
    fits = lockpoint.RingCurves(frequencies=dict(enumerate(curves)), points=ring.VTUNE_POINTS)
    return lockpoint.find(fits, LOCK_N, fref, lockpoint.design_clamp())


def write_curves(path, curves):
    with open(path, "w") as table:
        table.write("band,vtune_v,frequency_hz\n")
        for band, curve in enumerate(curves):
            for vtune, frequency in zip(ring.VTUNE_POINTS, curve):
                table.write(f"{band},{vtune},{frequency:.6e}\n")


def main():
    start = total_seconds()
    session = Session("ring", ["ring_vco", "lane_buffer"])
    log(f"ring bench at {session.corner.name}, wire_scale {session.corner.params.get('wire_scale', 1)}, "
        f"vtune {ring.VTUNE_POINTS}")
    figures = {}
    try:
        # start-up, band 8 at vmid
        fast, slow = ring.probe_periods(session, ring.START_BAND, (VMID,))
        started = {}
        for mode in ring.STARTUP_MODES:
            try:
                started[mode] = ring.startup_frequency(session, mode, slow)
                log(f"start-up {mode}: runs at {started[mode] / 1e9:.3f} GHz")
            except MeasurementError as error:
                started[mode] = None
                log(f"start-up {mode}: does not oscillate ({error})")
        figures["startup_ok"] = int(all(value is not None for value in started.values()))

        # every band across the window, each run sized from the band before
        curves, duties = [], []
        periods = None
        for band in ring.BANDS:
            points = ring.band_points(session, band, ring.VTUNE_POINTS, periods)
            curves.append([frequency for frequency, _, _ in points])
            duties += [duty for _, _, pair in points for duty in pair]
            periods = (1 / max(curves[-1]), ring.BAND_RATIO ** 2 / min(curves[-1]))
            slopes = ring.local_kvco(ring.VTUNE_POINTS, curves[-1])
            log(f"band {band:2d}: " + " ".join(f"{f / 1e9:6.3f}" for f in curves[-1]) + " GHz, |KVCO| "
                + " ".join(f"{s / 1e9:5.2f}" for s in slopes) + " GHz/V, duty "
                + " ".join(f"{duty:4.1f}" for _, _, pair in points for duty in pair) + " %")
        write_curves(session.path("curves.csv"), curves)

        figures["fmin_ghz"] = min(min(curve) for curve in curves) / 1e9
        figures["fmax_ghz"] = max(max(curve) for curve in curves) / 1e9
        figures["overlap_min_pct"] = ring.overlap_min_pct(curves)
        figures["fine_range_min_pct"] = min(ring.fine_range_pct(curve) for curve in curves)
        figures["kvco_ratio"] = max(ring.kvco_ratio(ring.VTUNE_POINTS, curve) for curve in curves)
        figures["duty_min_pct"] = min(duties)
        figures["duty_max_pct"] = max(duties)
        step = ring.band_step_max_pct(curves)
        log(f"largest band step {step:.2f}%, smallest fine range over it {figures['fine_range_min_pct'] / step:.3f}")

        # lock point, ring power and supply pushing
        try:
            found = lock_point(curves, session.corner["fref"])
        except lockpoint.LockPointError as error:
            found = None
            log(f"no 4.0 GHz lock point: {error}")
        if found is not None:
            frequency, current, push = ring.lock_figures(session, found.band, found.vlock, LOCK_HZ)
            figures["lock_band"] = found.band
            figures["lock_vtune_v"] = found.vlock
            figures["lock_kvco_ghz_per_v"] = found.kvco / 1e9
            figures["ring_power_mw"] = current * session.corner.vdd * 1e3
            figures["supply_pushing_ghz_per_v"] = push / 1e9
            log(f"4.0 GHz: band {found.band} at vtune {found.vlock:.4f} V (runs at {frequency / 1e9:.4f} GHz "
                f"there), KVCO {found.kvco / 1e9:.2f} GHz/V, ring alone {current * 1e3:.3f} mA")
        log(f"header gate capacitance on vtune: {ring.header_gate_capacitance(session) * 1e15:.1f} fF "
            f"(band {ring.START_BAND}, vmid)")
    except (SimulationError, MeasurementError, ring.RingError) as error:
        log(f"ring bench failed: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return 1
    finally:
        log(f"CPU time {total_seconds() - start:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {total_seconds() - start:.0f}")
    if not figures["startup_ok"]:
        log("the ring does not start from every state")
        return 1
    if "ring_power_mw" not in figures:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
