"""Monitor bench: the phase-spacing monitor's residual after auto-zero, its settling and its power."""

import csv
import sys

import numpy as np

from jonspan import mismatch
from jonspan import monitor as measure
from jonspan.cputime import total_seconds
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError, read_table, values

CELLS = ["spacing_monitor"]

# Seeds of their own, apart from the phases bench's 1 to 16 and its ring draws at 1001 and up
SEED_OFFSET = 2000

# The level lies halfway between codes 83 and 84, 3.05 ps above an eighth of the period at 4.0 GHz, and the
# scan runs from the outside in, so that every comparison but the last follows a step of several codes.
LEVEL_CODE = 83.5
SCAN = [offset for pair in zip(range(-7, 0), range(7, 0, -1)) for offset in pair] + [0]

SAMPLE_PERIOD = 4e-9
EDGE = 20e-12
ZERO_END = 1e-9
FIRST_CODE = 1.5e-9
CODE_TO_SAMPLE = 3.5e-9  # code changes 0.5 ns after a decision, as the logic would step it
READ_AFTER = 1e-9

# Steps from a halving check at tt (python3 -m benches.monitor --halve). At 20 ps and 10 ps the four seeds
# flipped at the same codes, the search steps settled within 0.002 ns of each other and the filter within
# 0.01 ns; the power read 125.475 and 125.448 uW at 5 and 2.5 ps, and the ripple 5.8e-4 and 5.8e-4 ps at 1 and
# 0.5 ps. The kit's devices put too little charge on these nodes for the default chgtol to limit the step, so
# chgtol is set below a wire load's charge; without it runs of 10 ps stopped on a time step too small where
# the latch fired.
STEP = 20e-12
POWER_STEP = 5e-12
FILTER_STEP = 1e-9
OPTIONS = ".options method=trap chgtol=1e-18"

# search steps: 64 to 32 and back, 64 to 96, then one code
SETTLE_CODES = [64, 32, 64, 96, 97]
SETTLE_WINDOW = 10e-9
SEARCH_STEPS = {"64_to_32": 1, "32_to_64": 2, "64_to_96": 3}
ONE_CODE_STEP = 4

# the filter's 4 GHz ripple after a few of its time constants from its mean
RIPPLE_STEP = 1e-12
RIPPLE_SETTLE = 30e-9
RIPPLE_PERIODS = 4

# pair change: the mean steps by 10 ps at 4.0 GHz, up and then down
FILTER_STEP_PS = 10.0
FILTER_FROM_CODE = 64
FILTER_WINDOW = 800e-9
FILTER_TOLERANCE_PS = 0.1

# The power run resolves the lanes' 4 GHz edges; there the looser chgtol of 1e-16 suffices, and the run holds
# only one sample period after a nanosecond of settling to keep within its CPU.
POWER_OPTIONS = ".options method=trap chgtol=1e-16"
POWER_ZERO_END = 0.5e-9
POWER_SETTLE = 1e-9
POWER_PERIODS = 1
OFF_SETTLE = 1e-9
OFF_WINDOW = 0.2e-9

FAILURES = (SimulationError, MeasurementError, mismatch.MismatchError)


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def steps(times, levels, edge=EDGE):
    """PWL points holding levels[k] from times[k], with edges of the given length."""
    points = [(0.0, levels[0])]
    for time, level, before in zip(times[1:], levels[1:], levels[:-1]):
        points += [(time, before), (time + edge, level)]
    return points


def code_sources(times, codes, vdd):
    return "\n".join(f"Vcode{bit} code{bit} 0 " + pwl(steps(times, [vdd * ((code >> bit) & 1) for code in codes]))
                     for bit in range(7))


def zero_source():
    return f"Vzero zero 0 pwl(0 {{vdd}} {ZERO_END:.4e} {{vdd}} {ZERO_END + EDGE:.4e} 0)"


def sample_source(first_rise):
    return (f"Vsample sample 0 pulse(0 {{vdd}} {first_rise - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{SAMPLE_PERIOD / 2 - EDGE:.4e} {SAMPLE_PERIOD:.4e})")


def control(step, stop, waves, vectors, tmax=None, options=None, start_from_rest=False):
    """A transient from the operating point, or from rest (uic) where the operating point does not converge:
    with the monitor off its taps' stack nodes float on leakage alone, and at ff (-40 C) the off run's
    operating point failed."""
    analysis = f"tran {step:.4g} {stop:.6g}" + (f" 0 {tmax:.4g}" if tmax else "") + (" uic" if start_from_rest else "")
    return [options or OPTIONS, ".control", analysis, f"wrdata {waves} {' '.join(vectors)}",
            "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"]


# Ladder

def ladder_taps(session, codes):
    """Tap voltages of the threshold block by code, and vb and vl, from an operating point at each code."""
    lines = ["Vsupply vdd 0 {vdd}", "Venb enb 0 0"]
    lines += [f"Vcode{bit} code{bit} 0 0" for bit in range(7)]
    lines += ["X code0 code1 code2 code3 code4 code5 code6 enb tap vb vl vdd 0 spacing_monitor_threshold", ".control"]
    for code in codes:
        lines += [f"alter vcode{bit} dc={session.corner.vdd * ((code >> bit) & 1)}" for bit in range(7)]
        lines += ["op", f"let tap{code} = v(tap)", f"print tap{code}"]
    lines += ["let vb = v(vb)", "let vl = v(vl)", "print vb vl", ".endc"]
    found = values(session.run("ladder", "\n".join(lines)))
    missing = [f"tap{code}" for code in codes if f"tap{code}" not in found] + [name for name in ("vb", "vl")
                                                                             if name not in found]
    if missing:
        raise SimulationError(f"ladder: no value printed for {', '.join(missing)}")
    return {code: found[f"tap{code}"] for code in codes}, found["vb"], found["vl"]


# Residual after auto-zero

def scan_plan():
    codes = [int(LEVEL_CODE - 0.5) + offset for offset in SCAN]
    changes = [FIRST_CODE + k * SAMPLE_PERIOD for k in range(len(codes))]
    rises = [change + CODE_TO_SAMPLE for change in changes]
    return codes, changes, rises


def residual_deck(session_vdd, step, waves):
    codes, changes, rises = scan_plan()
    stop = rises[-1] + 2 * READ_AFTER
    level = LEVEL_CODE - 64
    lines = ["Vsupply vdd 0 {vdd}", f"Vpulse pulse 0 {{vdd*(1/8+{level}/1600)}}",
             code_sources(changes, codes, session_vdd), "Venb enb 0 0",
             "Xthreshold code0 code1 code2 code3 code4 code5 code6 enb tap vb vl vdd 0 spacing_monitor_threshold",
             zero_source(), sample_source(rises[0]), "Ven mon_en 0 {vdd}",
             "Xfilter pulse level 0 spacing_monitor_filter",
             "X level tap vb vl zero sample mon_en out vdd 0 spacing_monitor_comparator",
             # the hold latch starts in a state, not balanced between two
             "Cout out 0 {wire_cap*wire_scale}", ".ic v(x.xlatch.q)=0 v(x.xlatch.qb)={vdd}"]
    return "\n".join(lines + control(step, stop, waves, ["v(out)", "v(level)"])), stop


def residual_run(session, name, netlist, taps, step=STEP):
    codes, _, rises = scan_plan()
    waves = f"{name}.txt"
    deck, stop = residual_deck(session.corner.vdd, step, waves)
    session.run(name, deck, stop_time=stop, netlist=netlist)
    table = read_table(session.path(waves))
    if len(table) != 2:
        raise SimulationError(f"{name}: {len(table)} waveforms, out and level expected")
    (time, out), (_, level) = table
    vdd = session.corner.vdd
    highs = measure.decisions(time, out, [rise + READ_AFTER for rise in rises], vdd)
    flip = measure.flip_code(codes, highs)
    known = vdd * measure.code_ratio(LEVEL_CODE)
    residual = measure.threshold(taps, flip) - known
    recovery = measure.settle_time(time, level, ZERO_END, time[-1], FILTER_TOLERANCE_PS * 1e-12 * measure.READ_HZ
                                   * vdd)
    return flip, measure.spacing_ps(residual, vdd), float(np.interp(rises[-1], time, level)) - known, recovery


# Settling

def settle_deck(vdd, step, waves):
    changes = [ZERO_END + 1e-9 + k * SETTLE_WINDOW for k in range(len(SETTLE_CODES))]
    stop = changes[-1] + SETTLE_WINDOW
    lines = ["Vsupply vdd 0 {vdd}", f"Vpulse pulse 0 {{vdd*(1/8+{LEVEL_CODE - 64}/1600)}}",
             code_sources(changes, SETTLE_CODES, vdd), zero_source(),
             "Vsample sample 0 0", "Ven mon_en 0 {vdd}",
             "X pulse code0 code1 code2 code3 code4 code5 code6 zero sample mon_en out vdd 0 spacing_monitor_back",
             "Cout out 0 {wire_cap*wire_scale}",
             ".ic v(x.xcomparator.xlatch.q)=0 v(x.xcomparator.xlatch.qb)={vdd}"]
    return "\n".join(lines + control(step, stop, waves, ["v(x.level)", "v(x.xcomparator.inn)", "i(Vsupply)"])), \
        changes, stop


def settle_run(session, name, step=STEP):
    waves = f"{name}.txt"
    deck, changes, stop = settle_deck(session.corner.vdd, step, waves)
    session.run(name, deck, stop_time=stop)
    table = read_table(session.path(waves))
    if len(table) != 3:
        raise SimulationError(f"{name}: {len(table)} waveforms, level, inn and the supply current expected")
    (time, level), (_, inn), (_, current) = table
    vdd = session.corner.vdd
    quarter = 0.25 * vdd / measure.LADDER_UNITS
    # The level side is a DC source behind the filter, still coming back from zero's switch charge in the
    # first window, so the step is read on inn alone; the residual runs give that recovery.
    found = {}
    for label, index in list(SEARCH_STEPS.items()) + [("one_code", ONE_CODE_STEP)]:
        start = changes[index]
        found[label] = measure.settle_time(time, inn, start, start + SETTLE_WINDOW, quarter)
    back = measure.mean_power(time, current, vdd, changes[1], SETTLE_WINDOW, len(changes) - 1)
    return found, back


def filter_deck(step, waves):
    first = FILTER_FROM_CODE - 64
    moved = first + FILTER_STEP_PS * 1e-12 * measure.READ_HZ * measure.LADDER_UNITS
    up, down = 2e-9, 2e-9 + FILTER_WINDOW
    stop = down + FILTER_WINDOW
    source = (f"Vpulse pulse 0 pwl(0 {{vdd*(1/8+{first}/1600)}} {up:.4e} {{vdd*(1/8+{first}/1600)}} "
              f"{up + EDGE:.4e} {{vdd*(1/8+{moved:.4f}/1600)}} {down:.4e} {{vdd*(1/8+{moved:.4f}/1600)}} "
              f"{down + EDGE:.4e} {{vdd*(1/8+{first}/1600)}})")
    # zero stays high, so that nothing switches and the run can take long steps; in- then loads the filter
    # beside in+, a gate and a switch more than in a search
    lines = ["Vsupply vdd 0 {vdd}", source, "Vtap tap 0 {vdd/8}", "Vvb vb 0 {vdd*0.3}", "Vvl vl 0 {vdd/2}",
             "Vzero zero 0 {vdd}", "Vsample sample 0 0", "Ven mon_en 0 {vdd}",
             "Xfilter pulse level 0 spacing_monitor_filter",
             "X level tap vb vl zero sample mon_en out vdd 0 spacing_monitor_comparator",
             "Cout out 0 {wire_cap*wire_scale}", ".ic v(x.xlatch.q)=0 v(x.xlatch.qb)={vdd}"]
    return "\n".join(lines + control(step, stop, waves, ["v(level)"], tmax=step)), (up, down), stop


def filter_run(session, name, step=FILTER_STEP):
    waves = f"{name}.txt"
    deck, starts, stop = filter_deck(step, waves)
    session.run(name, deck, stop_time=stop)
    table = read_table(session.path(waves))
    if len(table) != 1:
        raise SimulationError(f"{name}: {len(table)} waveforms, the level alone expected")
    (time, level), = table
    vdd = session.corner.vdd
    tolerance = FILTER_TOLERANCE_PS * 1e-12 * measure.READ_HZ * vdd
    return [measure.settle_time(time, level, start, start + FILTER_WINDOW - EDGE, tolerance, flat_span=20e-9)
            for start in starts]


def ripple_deck(step, waves):
    """The filter alone on an ideal pulse train of an eighth of the 4.0 GHz period, started at its mean."""
    period = 1 / measure.READ_HZ
    high = period / 8 - 10e-12
    stop = RIPPLE_SETTLE + RIPPLE_PERIODS * period
    lines = ["Vsupply vdd 0 {vdd}", f"Vpulse pulse 0 pulse(0 {{vdd}} 0 10p 10p {high:.4e} {period:.4e})",
             "Xfilter pulse level 0 spacing_monitor_filter", "Cload level 0 {wire_cap*wire_scale}",
             ".ic v(xfilter.f1)={vdd/8} v(level)={vdd/8}"]
    return "\n".join(lines + control(step, stop, waves, ["v(level)"], tmax=step)), stop


def ripple_run(session, name, step=RIPPLE_STEP):
    waves = f"{name}.txt"
    deck, stop = ripple_deck(step, waves)
    session.run(name, deck, stop_time=stop)
    table = read_table(session.path(waves))
    if len(table) != 1:
        raise SimulationError(f"{name}: {len(table)} waveforms, the level alone expected")
    (time, level), = table
    period = 1 / measure.READ_HZ
    return measure.spacing_ps(measure.ripple(time, level, stop - 4 * period, period, 4), session.corner.vdd)


# Power

def lane_sources(period):
    lines = []
    for lane in range(4):
        for phase in range(8):
            delay = 0.5e-9 + phase * period / 8
            lines.append(f"Vlane{lane}_{phase} lane{lane}_ph{phase} 0 pulse(0 {{vdd}} {delay:.6e} 10p 10p "
                         f"{period / 2 - 10e-12:.6e} {period:.6e})")
    return "\n".join(lines)


def monitor_instance():
    lanes = " ".join(f"lane{lane}_ph{phase}" for lane in range(4) for phase in range(8))
    return (f"X {lanes} lane0 lane1 sel0 sel1 sel2 code0 code1 code2 code3 code4 code5 code6 zero mon_en sample out "
            "vdd 0 spacing_monitor")


def power_deck(enabled, step, waves):
    """The whole monitor on lane 0, pair 0 and code 64. Enabled, the lanes run at 4.0 GHz and sample at 250 MHz;
    disabled, every input is held, zero high ties the comparator's floating nodes to the ladder (then off), and
    the run only lets the nodes come to rest."""
    period = 1 / measure.READ_HZ
    statics = ["Vlane0 lane0 0 0", "Vlane1 lane1 0 0", "Vsel0 sel0 0 0", "Vsel1 sel1 0 0", "Vsel2 sel2 0 0"]
    statics += [f"Vcode{bit} code{bit} 0 {{vdd*{(64 >> bit) & 1}}}" for bit in range(7)]
    lanes = lane_sources(period) if enabled else "\n".join(f"Vlane{lane}_{phase} lane{lane}_ph{phase} 0 0"
                                                            for lane in range(4) for phase in range(8))
    lines = ["Vsupply vdd 0 {vdd}", lanes, "\n".join(statics), monitor_instance(), "Cout out 0 {wire_cap*wire_scale}",
             ".ic v(x.xback.xcomparator.xlatch.q)=0 v(x.xback.xcomparator.xlatch.qb)={vdd}"]
    if enabled:
        first_rise = POWER_ZERO_END + 0.5e-9
        start = first_rise + POWER_SETTLE
        stop = start + POWER_PERIODS * SAMPLE_PERIOD
        lines += [f"Vzero zero 0 pwl(0 {{vdd}} {POWER_ZERO_END:.4e} {{vdd}} {POWER_ZERO_END + EDGE:.4e} 0)",
                  sample_source(first_rise), "Ven mon_en 0 {vdd}"]
    else:
        start, stop = OFF_SETTLE - OFF_WINDOW, OFF_SETTLE
        lines += ["Vzero zero 0 {vdd}", "Vsample sample 0 0", "Ven mon_en 0 0"]
    body = "\n".join(lines + control(step, stop, waves, ["i(Vsupply)"], tmax=step, options=POWER_OPTIONS,
                                      start_from_rest=not enabled))
    return body, (start, stop)


def power_run(session, name, step=POWER_STEP, enabled=True):
    """Mean supply power over whole cycles (W), or over the last OFF_WINDOW of rest when disabled."""
    waves = f"{name}.txt"
    deck, (start, stop) = power_deck(enabled, step, waves)
    session.run(name, deck, stop_time=stop)
    table = read_table(session.path(waves))
    if len(table) != 1:
        raise SimulationError(f"{name}: {len(table)} waveforms, the supply current alone expected")
    (time, current), = table
    if enabled:
        return measure.mean_power(time, current, session.corner.vdd, start, SAMPLE_PERIOD, POWER_PERIODS)
    return measure.mean_power(time, current, session.corner.vdd, start, OFF_WINDOW, 1)


# Bench

def write_residuals(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "draw", "flip_code", "residual_ps", "level_shift_mv", "zero_recovery_ns"])
        for seed, draw, flip, residual, shift, recovery in rows:
            writer.writerow([seed, draw, f"{flip:.1f}", f"{residual:.4f}", f"{shift * 1e3:.4f}",
                             f"{recovery * 1e9:.2f}"])


def residuals(session, taps, step=STEP, seeds=None, progress=None):
    base = session.netlist.read_text()
    vth_sigma = session.corner["vth_sigma"]
    seeds = seeds if seeds is not None else range(1, int(session.corner["mismatch_seeds"]) + 1)
    found, rows = {}, []
    for seed in seeds:
        netlist = session.path(f"cells_seed{seed:02d}.spice")
        netlist.write_text(mismatch.apply(base, SEED_OFFSET + seed, vth_sigma))
        name = f"residual_seed{seed:02d}" + ("" if step == STEP else "_half")
        flip, residual, shift, recovery = residual_run(session, name, netlist, taps, step)
        found[seed] = residual
        rows.append((seed, SEED_OFFSET + seed, flip, residual, shift, recovery))
        if progress:
            progress(f"seed {seed:2d} (draw {SEED_OFFSET + seed}): flips at code {flip:.1f}, residual "
                     f"{residual:+.3f} ps, filter level {shift * 1e3:+.3f} mV off the source, back from zero "
                     f"in {recovery * 1e9:.1f} ns "
                     f"({session.cpu[name]:.1f} s CPU)")
    return found, rows


def halving(session):
    """Every figure at its step and at half of it, on four seeds."""
    codes = sorted(set(scan_plan()[0]))
    taps, vb, vl = ladder_taps(session, codes)
    for step, suffix in ((STEP, ""), (STEP / 2, "_half")):
        found, _ = residuals(session, taps, step, seeds=range(1, 5), progress=log)
        for seed, value in found.items():
            figure(f"residual_seed{seed}{suffix}_ps", value)
        settle, back = settle_run(session, "settle" + suffix, step)
        for label, value in settle.items():
            figure(f"settle_{label}{suffix}_ns", value * 1e9)
        figure(f"back_power{suffix}_uw", back * 1e6)
        figure(f"filter_settle{suffix}_ns", max(filter_run(session, "filter" + suffix, FILTER_STEP if not suffix
                                                            else FILTER_STEP / 2)) * 1e9)
        figure(f"power{suffix}_uw", power_run(session, "power" + suffix, POWER_STEP if not suffix
                                              else POWER_STEP / 2) * 1e6)
        figure(f"ripple{suffix}_ps", ripple_run(session, "ripple" + suffix, RIPPLE_STEP if not suffix
                                                else RIPPLE_STEP / 2))
    figure("cpu_s", round(total_seconds()))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    session = Session("monitor", CELLS)
    corner = session.corner
    log(f"monitor bench at {corner.name}, wire_scale {corner['wire_scale']:g}")
    try:
        if "--halve" in argv:
            return halving(session)

        codes = sorted(set(scan_plan()[0]))
        taps, vb, vl = ladder_taps(session, codes)
        log(f"ladder: code {codes[0]} at {taps[codes[0]] * 1e3:.3f} mV, vb {vb * 1e3:.2f} mV, vl {vl * 1e3:.2f} mV")
        found, rows = residuals(session, taps, progress=log)
        write_residuals(session.path("residuals.csv"), rows)
        seed, residual = measure.worst(found)

        settle, back = settle_run(session, "settle")
        for label, value in settle.items():
            log(f"settling {label.replace('_', ' ')}: {value * 1e9:.3f} ns")
        search = max(settle[label] for label in SEARCH_STEPS)
        filter_settle = max(filter_run(session, "filter"))
        ripple = ripple_run(session, "ripple")

        power = power_run(session, "power")
        off = power_run(session, "off", enabled=False) / corner.vdd
    except FAILURES as error:
        log(f"monitor bench failed: {error}; {total_seconds():.0f} s CPU")
        return 1

    figure("monitor_residual_ps", abs(residual))
    figure("monitor_residual_signed_ps", residual)
    figure("monitor_residual_seed", seed)
    figure("monitor_residual_spread_ps", measure.spread(found))
    figure("monitor_residual_mean_ps", float(np.mean(list(found.values()))))
    figure("monitor_ladder_error_codes", max(abs(taps[code] / (corner.vdd * measure.code_ratio(code)) - 1)
                                             * (measure.CODE_ZERO_UNITS + code) for code in codes))
    figure("monitor_zero_recovery_ns", max(row[5] for row in rows) * 1e9)
    figure("monitor_settle_ns", search * 1e9)
    figure("monitor_settle_one_code_ns", settle["one_code"] * 1e9)
    figure("monitor_filter_settle_ns", filter_settle * 1e9)
    figure("monitor_ripple_ps", ripple)
    figure("monitor_back_power_uw", back * 1e6)
    figure("monitor_power_uw", power * 1e6)
    figure("monitor_off_current_na", off * 1e9)
    cpu = total_seconds()
    shares = {"residual": 0.0, "settle": 0.0, "filter": 0.0, "ripple": 0.0, "power": 0.0, "off": 0.0, "ladder": 0.0}
    for name, seconds in session.cpu.items():
        shares[name.split("_")[0]] += seconds
    log("ngspice by run: " + ", ".join(f"{kind} {seconds:.1f} s" for kind, seconds in shares.items()))
    log(f"monitor bench CPU time {cpu:.0f} s")
    figure("cpu_s", round(cpu))
    return 0


if __name__ == "__main__":
    sys.exit(main())
