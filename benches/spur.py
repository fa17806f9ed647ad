"""Reference spur bench: detector, pump, clamp and loop filter at the 4.0 GHz lock point and the calibrated trim."""

import argparse
import copy
import sys

import numpy as np

from jonspan import lockpoint, pump, spur
from jonspan.cputime import cpu_seconds, total_seconds
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError, read_table

CELLS = ["pfd", "charge_pump", "bias", "tune_clamp", "loop_filter", "ring_vco", "lane_buffer"]
START = 2e-9
SEARCH_OFFSETS = (0.0, 10e-12)
# The charge a cycle holds within 0.1% from the second cycle on, and the offset from that cycle alone came
# within 0.001 ps of the offset from three, so one cycle is skipped and one is measured.
SEARCH_SKIP = 1
SEARCH_CYCLES = 1
# Two settling cycles leave the ripple within 0.01 dB of eight at tt, ss and ff
SETTLE_CYCLES = 2
DFT_CYCLES = 8
# Each deck runs a little past its last window so that the window ends inside the waveform
RUN_ON = 0.5e-9
# The window a cycle earlier must give the same ripple, within this, or the run has not settled
SETTLED_DB = 0.1
# Halving moved the spur by at most 0.15 dB from 2 ps to 1 ps at tt, ss and ff, and the search decks stopped
# on a too-small step at 4 ps, so the step stays 2 ps
MAX_STEP = 2e-12
FAILURES = (SimulationError, MeasurementError, ValueError)


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def step_label(step):
    return f"{step * 1e12:g}ps"


def step_session(session, step):
    """The session with its runs at step in a folder of their own; the CPU record stays shared."""
    child = copy.copy(session)
    child.folder = session.folder / f"step_{step_label(step)}"
    child.folder.mkdir(parents=True, exist_ok=True)
    return child


def deck(session, point, offset, cycles, step, waves):
    """PFD, pump at the calibrated trim, bias, clamp (code 00) and filter from the lock voltage, fb rising
    offset seconds after ref.

    A 0 V source between the pump and the filter reads the charge that the filter receives.
    """
    vdd = session.corner.vdd
    period = 1.0 / session.corner["fref"]
    ref_rises = [START + index * period for index in range(cycles)]
    fb_rises = [rise + offset for rise in ref_rises]
    stop = START + cycles * period + RUN_ON
    vlock = point.vlock
    body = [
        pump.reference_sources(),
        "Vdd vdd 0 {vdd}",
        "Vdrive vdrive 0 {vdd}",
        "Ven en_source 0 PWL(0 0 1n 0 1.018n {vdd})",
        f"Vref_source ref_source 0 {pump.pwl(pump.clock_edges(ref_rises, period, period / 2), vdd)}",
        f"Vfb_source fb_source 0 {pump.pwl(pump.clock_edges(fb_rises, period, period / 2), vdd)}",
        "Xref_drive ref_source ref vdrive 0 bench_driver",
        "Xfb_drive fb_source fb vdrive 0 bench_driver",
        "Xen_drive en_source en vdrive 0 bench_driver",
        "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(pump.trim_levels(point.trim, vdd))],
        "Xclamp 0 0 vlo vmid vhi vcp vdd 0 tune_clamp",
        "Vsense vcp filter_in 0",
        "Xfilter filter_in vtune vdd loop_filter",
        f"Cheader vtune vdd {point.header:g}",
        f".ic v(vcp)={vlock:.6f} v(filter_in)={vlock:.6f} v(xfilter.mid)={vlock:.6f} v(vtune)={vlock:.6f}",
        "",
        ".control",
        "option method=trap",
        f"tran 1p {stop:g} 0 {step:g}",
        f"wrdata {waves} v(vtune) i(vsense) v(vcp) v(xfilter.mid)",
        "let stop_reached = time[length(time)-1]",
        "print stop_reached",
        ".endc",
    ]
    return "\n".join(body), stop, period


def run(session, point, name, offset, cycles, step):
    waves = f"{name}.txt"
    body, stop, period = deck(session, point, offset, cycles, step, waves)
    try:
        session.run(name, body, includes=(pump.CLOCK_DRIVER,), stop_time=stop)
    finally:
        if name in session.cpu:
            log(f"{name}: {session.cpu[name]:.1f} s CPU")
    table = read_table(session.path(waves))
    names = ["vtune", "current", "vcp", "mid"]
    return {key: table[index] for index, key in enumerate(names)}, period


def ripple(session, point, step):
    """Zero-charge offset, then the 250 MHz ripple on vtune there; runs at step in the step's own folder."""
    session = step_session(session, step)
    label = step_label(step)
    fref = session.corner["fref"]

    # zero-charge offset
    charges = []
    for index, offset in enumerate(SEARCH_OFFSETS):
        waves, period = run(session, point, f"search{index}_{label}", offset, SEARCH_SKIP + SEARCH_CYCLES, step)
        start = START + SEARCH_SKIP * period
        charge = spur.charge_per_cycle(*waves["current"], fref, start, SEARCH_CYCLES)
        charges.append(charge)
        log(f"offset {offset * 1e12:+.1f} ps: {charge * 1e18:+.2f} aC a cycle into the filter")
    offset = spur.zero_charge_offset(SEARCH_OFFSETS, charges)
    log(f"zero-charge offset {offset * 1e12:+.3f} ps")

    # ripple at that offset
    waves, period = run(session, point, f"steady_{label}", offset, SETTLE_CYCLES + DFT_CYCLES, step)
    start = START + SETTLE_CYCLES * period
    amplitude = spur.tone_amplitude(*waves["vtune"], fref, start, DFT_CYCLES)
    early = spur.tone_amplitude(*waves["vtune"], fref, start - period, DFT_CYCLES)
    residual = spur.charge_per_cycle(*waves["current"], fref, start, DFT_CYCLES)
    time_axis, vtune = waves["vtune"]
    window = (time_axis >= start) & (time_axis <= start + DFT_CYCLES * period)
    drift = spur.level_shift_db(early, amplitude)
    log(f"250 MHz amplitude {amplitude * 1e6:.3f} uV, a cycle earlier {early * 1e6:.3f} uV ({drift:.4f} dB)")
    if drift > SETTLED_DB:
        raise MeasurementError(f"the ripple moved {drift:.3f} dB in the last settling cycle, more than "
                               f"{SETTLED_DB} dB: not settled")
    log(f"residual charge {residual * 1e18:+.3f} aC a cycle, vtune {np.mean(vtune[window]):.5f} V mean, "
        f"{np.ptp(vtune[window]) * 1e6:.2f} uV peak to peak")
    return {"dbc": spur.spur_dbc(point.kvco, amplitude, fref), "amplitude": amplitude, "offset": offset,
            "cpu": spur_cpu(session, label)}


def spur_cpu(session, label):
    return sum(seconds for name, seconds in session.cpu.items() if name.endswith(f"_{label}"))


def lock_point(session):
    start = cpu_seconds()
    point = lockpoint.measure(session, codes=())
    log(f"lock point at {session.corner.name}: band {point.band}, trim {point.trim}, vtune {point.vlock:.4f} V, "
        f"KVCO {point.kvco / 1e9:.3f} GHz/V, {point.header * 1e15:.3f} fF into vtune, "
        f"{cpu_seconds() - start:.1f} s CPU")
    return point


def cpu_report(session):
    for name, seconds in session.cpu.items():
        log(f"run {name}: {seconds:.1f} s CPU")
    log(f"spur bench CPU time {total_seconds():.1f} s, ngspice included")


def study(session, steps):
    """The spur at each step, smallest first, and its shift from the spur at half the step. A step whose
    runs fail ends the study, since larger ones fare no better."""
    point = lock_point(session)
    found = {}
    failed = None
    for step in sorted(steps):
        try:
            found[step] = ripple(session, point, step)["dbc"]
        except FAILURES as error:
            failed = f"step {step_label(step)}: {error}"
            log(f"halving study stopped at {failed}")
            break
        log(f"step {step_label(step)}: reference spur {found[step]:.3f} dBc")
    for step, shift in spur.halving_shifts(found).items():
        log(f"step {step_label(step)} against {step_label(step / 2)}: {shift:.3f} dB")
        figure(f"halving_shift_db_{step_label(step)}", shift)
    cpu_report(session)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.spur")
    parser.add_argument("--step", type=float, default=MAX_STEP, help="maximum time step of the 250 MHz decks (s)")
    parser.add_argument("--study", type=float, nargs="+", metavar="STEP",
                        help="run only the spur at each STEP (s) from one lock point, for a halving study")
    args = parser.parse_args(argv)
    if not args.step > 0 or (args.study and min(args.study) <= 0):
        parser.error("steps must be positive")

    session = Session("spur", CELLS)
    log(f"spur bench at {session.corner.name}, wire_scale {session.corner['wire_scale']:g}")
    try:
        if args.study:
            return study(session, args.study)
        point = lock_point(session)
        found = ripple(session, point, args.step)
    except FAILURES as error:
        log(f"spur bench failed: {error}")
        cpu_report(session)
        return 1

    figure("reference_spur_dbc", found["dbc"])
    figure("spur_band", point.band)
    figure("spur_trim", point.trim)
    figure("spur_vtune_v", point.vlock)
    figure("spur_kvco_ghz_per_v", point.kvco / 1e9)
    figure("vtune_ripple_uv", found["amplitude"] * 1e6)
    figure("spur_offset_ps", found["offset"] * 1e12)
    figure("spur_vtune_load_ff", point.header * 1e15)
    figure("spur_step_ps", args.step * 1e12)
    figure("spur_cpu_s", total_seconds())
    cpu_report(session)
    return 0


if __name__ == "__main__":
    sys.exit(main())
