"""Divider bench: prescaler, feedback counter and divide-by-8 at 4.2 GHz and at the ring's fastest."""

import sys

import numpy as np

from jonspan import divider, ring
from jonspan.design import VTUNE_WINDOW
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError, read_table
from jonspan.cputime import cpu_seconds, total_seconds

NOMINAL_HZ = 4.2e9
EDGE = 18e-12
MODULI = range(10, 17)
FB_PERIODS = 3
DIV8_PERIODS = 8
START_CYCLES = 2
# Every deck's maximum step is a fraction of a cycle of its fastest clock, 50 a cycle for the ring. At 50
# a cycle (4.76 ps) the driven decks stopped with a timestep too small on the driver's inverter at tt, so
# they take the next halving.
STEPS_PER_CYCLE = 50
DRIVEN_STEPS_PER_CYCLE = 100
# Runs are sized for the N asked for. A counter that divides by more shows too few periods, so its run is
# repeated at twice the length, at most LONGER_RUNS times, and the ratio that it shows is reported.
LONGER_RUNS = 2


class ShortRun(MeasurementError):
    """A run that ended before it showed the periods to be counted."""

DRIVER = """
* supplies, the dividers on their own so that their power can be read
Vdiv vdd_div 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* clock: pulse source and an inverter pair standing for the lane buffer's restoring inverter and out4
Vsrc src 0 pulse(0 {vdd} %(delay)g %(edge)g %(edge)g %(width)g %(period)g)
Nsrc_p mid src vdd_drv vdd_drv pmos_lvt nfin=18 $ as the restoring inverter of lane_buffer
Nsrc_n mid src 0 0 nmos_lvt nfin=18
Nbuf_p clk mid vdd_drv vdd_drv pmos_lvt nfin=8 $ as out4 of lane_buffer
Nbuf_n clk mid 0 0 nmos_lvt nfin=8
Cmid mid 0 {wire_cap*wire_scale}
Cclk clk 0 {wire_cap*wire_scale}
"""

# gate fins that each divider's clk pin presents, for the stand-in loads
PRESCALER_CLK_FINS = {"n": 12, "p": 10}
DIV8_CLK_FINS = {"n": 4, "p": 3}

# all-zero state: every flop output low, its precharged node high, inverters settled
COUNTER_START = {"low": ["xpre.a", "xpre.b", "xcnt.j1", "xcnt.j2", "xcnt.j3", "xcnt.j4", "fb", "mc"],
                 "high": ["xpre.xa.y", "xpre.xb.y", "xpre.abar", "xpre.mcbar", "prescaled", "xcnt.xj1.y", "xcnt.xj2.y",
                          "xcnt.xj3.y", "xcnt.xj4.y", "xcnt.j1bar", "xcnt.j3bar"]}
DIV8_START = {"low": ["xdiv.q1", "xdiv.q2", "xdiv.q3", "out"],
              "high": ["xdiv.xt1.y", "xdiv.xt2.y", "xdiv.xt3.y", "xdiv.c2", "xdiv.c3", "xdiv.q3bar"]}

CONTROL = """
.control
tran %(step).4g %(stop)g 0 %(step).4g uic
wrdata %(table)s %(vectors)s
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""


def cycle_step(frequency):
    return 1.0 / (DRIVEN_STEPS_PER_CYCLE * frequency)


def control(frequency, stop, table, vectors):
    return CONTROL % {"step": cycle_step(frequency), "stop": stop, "table": table, "vectors": vectors}


def initial_state(start, vdd, rename=None):
    rename = rename or (lambda node: node)
    levels = [f"v({rename(node)})=0" for node in start["low"]]
    levels += [f"v({rename(node)})={vdd:g}" for node in start["high"]]
    return ".ic " + " ".join(levels) + "\n"


def clock_source(frequency):
    period = 1.0 / frequency
    return DRIVER % {"delay": 20e-12, "edge": EDGE, "width": period / 2 - EDGE, "period": period}


def gate_load(name, net, fins):
    """Gates standing for a block on the same net: an n device and a p device, drain and source on their rails."""
    return (f"N{name}_n 0 {net} 0 0 nmos_lvt nfin={fins['n']}\n"
            f"N{name}_p vdd_div {net} vdd_div vdd_div pmos_lvt nfin={fins['p']}\n")


def code_sources(modulus):
    bits = [(modulus >> k) & 1 for k in range(5)]
    return "".join(f"Vn{k} n{k} 0 {{{'vdd' if bit else 0}}}\n" for k, bit in enumerate(bits))


def counter_deck(modulus, frequency, table, vdd, span=None):
    """The counter set to modulus, run for FB_PERIODS periods of span input cycles (modulus unless given)."""
    stop = (START_CYCLES + FB_PERIODS * (span or modulus) + 1.5) / frequency
    body = clock_source(frequency) + code_sources(modulus) + f"""
* dividers on out4, div8 as its clock gates only
Xpre clk mc prescaled vdd_div 0 prescaler
Xcnt prescaled n0 n1 n2 n3 n4 mc fb vdd_div 0 feedback_counter
{gate_load('div8', 'clk', DIV8_CLK_FINS)}
* fb into the PFD's clock gates
Nfb_n 0 fb 0 0 nmos_lvt nfin=3 $ pfd_cell ck n device
Nfb_p vdd_div fb vdd_div vdd_div pmos_lvt nfin=2 $ pfd_cell ck p device
""" + initial_state(COUNTER_START, vdd) + control(frequency, stop, table, "v(clk) v(fb) v(prescaled) i(vdiv)")
    return body, stop


def div8_deck(frequency, table, vdd):
    stop = (START_CYCLES + 8 * DIV8_PERIODS + 3) / frequency
    body = clock_source(frequency) + f"""
* div8 on out4, the prescaler as its clock gates only
Xdiv clk out vdd_div 0 div8
{gate_load('pre', 'clk', PRESCALER_CLK_FINS)}
* out into a counter flop's clock gates
Nout_n 0 out 0 0 nmos_lvt nfin=2
Nout_p vdd_div out vdd_div vdd_div pmos_lvt nfin=2
""" + initial_state(DIV8_START, vdd) + control(frequency, stop, table, "v(clk) v(out) i(vdiv)")
    return body, stop


# fastest: the ring in band 0 at vlo, one lane buffer's out4 for each divider
FASTEST_BAND = 0
FASTEST_VTUNE = VTUNE_WINDOW[0]
FASTEST_FB_PERIODS = 3
FASTEST_DIV8_PERIODS = 5
# The ring starts from its running state and settles within a cycle, so edges before the second out4
# edge are dropped. From the all-zero start fb first rose within 3 cycles and div8 out within 5 (tt, ss
# and ff), which sets the run length with the periods counted.
SETTLE_CYCLES = 1
FIRST_FB_CYCLES = 3
FIRST_DIV8_CYCLES = 5

# Three spare cycles cover the difference between the loaded ring and the probe, which stayed within 0.1%
# (divider bench at tt, ss and ff).
SPARE_CYCLES = 3

# The probe runs the ring and buffers alone until out4 of ph0 shows PROBE_PERIODS whole periods after
# settling. Its first try would just do so at the nominal input rate, and each retry doubles it. Its step
# is 50 a cycle at 10 GHz, above the ring's fastest at any corner (9.07 GHz at ff), because the ring's
# frequency is what the probe is for.
PROBE_PERIODS = 8
PROBE_TRIES = 4
# The fastest run's step is capped at the probe's: at ff the ring on its held header stopped with a time step
# too small at 3.1 ps (a fiftieth of the period) and ran at 2 ps and at 1 ps.
PROBE_STEP = 2e-12

# out4 of ph0 clocks the prescaler and div8 as in the core. The out4 of ph1 to ph6 each clock one more
# counter beside a div8 stand-in, so that all N share one ring run while every out4 still carries the
# load of one prescaler and one div8; ph7 keeps the core's dummy load.
COUNTER_PHASES = {16: 0, 10: 1, 11: 2, 12: 3, 13: 4, 14: 5, 15: 6}
DUMMY_PHASE = 7


def counter_name(node, phase):
    """A node of the counter start state, moved to the copy on one phase."""
    for prefix in ("xpre.", "xcnt."):
        if node.startswith(prefix):
            return f"{prefix[:-1]}{phase}.{node[len(prefix):]}"
    return f"{node}{phase}"


def fastest_cycles():
    """Ring cycles that the ring-clocked run needs for its counted periods."""
    needed = max(FIRST_FB_CYCLES + FASTEST_FB_PERIODS * max(MODULI), FIRST_DIV8_CYCLES + FASTEST_DIV8_PERIODS * 8)
    return SETTLE_CYCLES + needed + SPARE_CYCLES


def fastest_plan(frequency):
    """Step and stop time of the ring-clocked run from the probe's ring frequency."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"ring frequency {frequency} is not a positive number")
    period = 1.0 / frequency
    return min(period / STEPS_PER_CYCLE, PROBE_STEP), fastest_cycles() * period


def ring_lines(loaded_phases):
    """The ring and its eight lane buffers with lane loads, and divider stand-ins on the out4 of loaded_phases."""
    lines = ["* ring supply apart from the dividers' own",
             "Vsupply vdd 0 {vdd}", "Vdiv vdd_div 0 {vdd}", "Vcode code_high 0 {vdd}",
             f"Vtune vtune 0 {FASTEST_VTUNE}", ring.band_sources(FASTEST_BAND), "",
             "* ring and lane buffers, lane loads as in the ring bench",
             ring.HEADER_BIAS, "Xring vtune vhdr band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco"]
    for phase in range(8):
        outs = " ".join(f"lane{lane}_ph{phase}" for lane in range(4))
        lines.append(f"Xbuffer{phase} ph{phase} ph{(phase + 4) % 8} {outs} clk{phase} vdd 0 lane_buffer")
        lines += [f"Clane{lane}_ph{phase} lane{lane}_ph{phase} 0 {{lane_load+wire_cap*wire_scale}}" for lane in range(4)]
    lines += ["", "* divider stand-ins"]
    for phase in loaded_phases:
        lines.append(gate_load(f"pre_{phase}", f"clk{phase}", PRESCALER_CLK_FINS).strip())
        lines.append(gate_load(f"div8_{phase}", f"clk{phase}", DIV8_CLK_FINS).strip())
    return lines


def probe_deck(table, stop, header=""):
    """The ring and buffers with every out4 under divider stand-ins, for the ring's frequency. header is an .ic
    of the ring's header bias at its operating point, since the run starts from uic."""
    lines = ring_lines(range(8)) + [ring.running_state(), header, ".options method=trap"]
    analysis = CONTROL % {"step": PROBE_STEP, "stop": stop, "table": table, "vectors": "v(clk0)"}
    return "\n".join(lines + [analysis])


def fastest_deck(table, vdd, step, stop, header=""):
    """The ring, its eight lane buffers and lane loads, and the dividers on the out4 outputs."""
    lines = ring_lines([DUMMY_PHASE]) + ["* one counter on each out4"]
    start = [ring.running_state(), header]
    for modulus, phase in COUNTER_PHASES.items():
        bits = " ".join("code_high" if (modulus >> k) & 1 else "0" for k in range(5))
        lines += [f"Xpre{phase} clk{phase} mc{phase} prescaled{phase} vdd_div 0 prescaler",
                  f"Xcnt{phase} prescaled{phase} {bits} mc{phase} fb{phase} vdd_div 0 feedback_counter",
                  f"Nfb{phase}_n 0 fb{phase} 0 0 nmos_lvt nfin=3 $ pfd_cell ck n device",
                  f"Nfb{phase}_p vdd_div fb{phase} vdd_div vdd_div pmos_lvt nfin=2 $ pfd_cell ck p device"]
        if phase != 0:
            lines.append(gate_load(f"div8_{phase}", f"clk{phase}", DIV8_CLK_FINS).strip())
        start.append(initial_state(COUNTER_START, vdd, lambda node, phase=phase: counter_name(node, phase)).strip())

    lines += ["", "* div8 on out4 of ph0, beside the counter",
              "Xdiv clk0 div8out vdd_div 0 div8",
              "Nout_n 0 div8out 0 0 nmos_lvt nfin=2",
              "Nout_p vdd_div div8out vdd_div vdd_div pmos_lvt nfin=2", ""]
    start.append(initial_state(DIV8_START, vdd, lambda node: "div8out" if node == "out" else node).strip())

    vectors = " ".join([f"v(clk{phase}) v(fb{phase})" for phase in sorted(COUNTER_PHASES.values())] + ["v(div8out)"])
    analysis = CONTROL % {"step": step, "stop": stop, "table": table, "vectors": vectors}
    return "\n".join(lines + start + [".options method=trap", analysis])


def header_start(session):
    return ring.header_ic(ring.header_bias_point(session, FASTEST_BAND, FASTEST_VTUNE))


def run_probe(session, name="probe", header=""):
    """The ring's frequency on out4 of ph0, from runs that double in length until enough periods are seen."""
    stop = (SETTLE_CYCLES + PROBE_PERIODS + 1) / NOMINAL_HZ
    level = 0.5 * session.corner.vdd
    for _ in range(PROBE_TRIES):
        simulate(session, name, probe_deck(f"{name}.dat", stop, header), stop, PROBE_STEP)
        ((time, clock),) = read_table(session.path(f"{name}.dat"))
        edges = crossings(time, clock, level)
        if edges.size > SETTLE_CYCLES + PROBE_PERIODS:
            frequency = divider.settled_frequency(edges, SETTLE_CYCLES, PROBE_PERIODS)
            note(f"{name}: ring at {frequency / 1e9:.3f} GHz on out4 of ph0 in {1e9 * stop:.2f} ns")
            return frequency
        stop *= 2
    raise MeasurementError(f"{name}: fewer than {PROBE_PERIODS} ring periods in {1e9 * stop / 2:.2f} ns")


def run_fastest(session, name="fastest"):
    """Worst div8 count and largest N ratio error clocked by the ring, and the ring's frequency on out4 of ph0."""
    header = header_start(session)
    step, stop = fastest_plan(run_probe(session, header=header))
    for _ in range(LONGER_RUNS + 1):
        simulate(session, name, fastest_deck(f"{name}.dat", session.corner.vdd, step, stop, header), stop, step)
        try:
            return fastest_figures(read_table(session.path(f"{name}.dat")), 0.5 * session.corner.vdd, name)
        except ShortRun as error:
            short = error
            stop *= 2
    raise MeasurementError(f"{short} in the longest run")


def fastest_figures(columns, level, name="fastest"):
    if len(columns) != 2 * len(COUNTER_PHASES) + 1:
        raise MeasurementError(f"{len(columns)} columns in the ring-clocked table, not {2 * len(COUNTER_PHASES) + 1}")
    waves = {phase: (columns[2 * index], columns[2 * index + 1])
             for index, phase in enumerate(sorted(COUNTER_PHASES.values()))}
    time, out = columns[-1]

    errors = {}
    for modulus, phase in COUNTER_PHASES.items():
        (clock_time, clock), (fb_time, fb) = waves[phase]
        clock_edges = crossings(clock_time, clock, level)
        fb_edges = divider.settled_edges(clock_edges, crossings(fb_time, fb, level), SETTLE_CYCLES)
        if fb_edges.size <= FASTEST_FB_PERIODS:
            raise ShortRun(f"ring-clocked N = {modulus}: only {max(fb_edges.size - 1, 0)} fb periods")
        counts = divider.cycle_counts(clock_edges, fb_edges)
        errors[modulus] = divider.ratio_error(counts, modulus)
        note(f"{name} N={modulus} on ph{phase}: counts {counts.tolist()}")

    (clock_time, clock), _ = waves[0]
    clock_edges = crossings(clock_time, clock, level)
    out_edges = divider.settled_edges(clock_edges, crossings(time, out, level), SETTLE_CYCLES)
    if out_edges.size <= FASTEST_DIV8_PERIODS:
        raise ShortRun(f"ring-clocked div8: only {max(out_edges.size - 1, 0)} output periods")
    counts = divider.cycle_counts(clock_edges, out_edges)
    frequency = divider.window_frequency(clock_edges, out_edges[0], out_edges[-1])
    note(f"{name} div8 on ph0: counts {counts.tolist()}, ring at {frequency / 1e9:.3f} GHz on out4 of ph0")
    return divider.worst_count(counts, 8), divider.worst_error(errors, MODULI), frequency


def note(text):
    print(f"[{cpu_seconds():.0f} s] {text}", file=sys.stderr, flush=True)


def simulate(session, name, body, stop, step):
    session.run(name, body, stop_time=stop)
    note(f"{name}: {1e9 * stop:.3f} ns at {1e12 * step:.3g} ps, CPU {session.cpu[name]:.1f} s")


def run_counter(session, modulus, frequency, tag):
    name = f"counter_{tag}_n{modulus}"
    level = 0.5 * session.corner.vdd
    span = modulus
    for _ in range(LONGER_RUNS + 1):
        body, stop = counter_deck(modulus, frequency, f"{name}.dat", session.corner.vdd, span)
        simulate(session, name, body, stop, cycle_step(frequency))
        (time, clock), (_, fb), (_, prescaled), (_, current) = read_table(session.path(f"{name}.dat"))
        clock_edges = crossings(time, clock, level)
        fb_edges = crossings(time, fb, level)
        if fb_edges.size > FB_PERIODS:
            break
        span *= 2
    else:
        raise MeasurementError(f"N = {modulus}: only {max(fb_edges.size - 1, 0)} fb periods in the longest run")
    counts = divider.cycle_counts(clock_edges, fb_edges)
    delays = divider.edge_delays(clock_edges, fb_edges)
    power = divider.supply_power(time, current, session.corner.vdd, fb_edges[0], fb_edges[-1])
    note(f"{tag} N={modulus}: counts {counts.tolist()}, clk to fb {1e12 * delays.mean():.1f} ps, "
         f"power {1e6 * power:.1f} uW")
    return divider.ratio_error(counts, modulus), power


def run_div8(session, frequency, tag):
    name = f"div8_{tag}"
    body, stop = div8_deck(frequency, f"{name}.dat", session.corner.vdd)
    simulate(session, name, body, stop, cycle_step(frequency))
    (time, clock), (_, out), (_, current) = read_table(session.path(f"{name}.dat"))
    level = 0.5 * session.corner.vdd
    clock_edges = crossings(time, clock, level)
    out_edges = crossings(time, out, level)
    counts = divider.cycle_counts(clock_edges, out_edges)
    if counts.size < DIV8_PERIODS:
        raise MeasurementError(f"div8: only {counts.size} output periods")
    power = divider.supply_power(time, current, session.corner.vdd, out_edges[0], out_edges[-1])
    note(f"{tag} div8: counts {counts.tolist()}, power {1e6 * power:.1f} uW")
    return divider.worst_count(counts, 8), power


def main():
    session = Session("divider", ["prescaler", "feedback_counter", "div8", "ring_vco", "lane_buffer"])
    note(f"divider bench at {session.corner.name}")
    figures = {}
    try:
        ratio, div8_power = run_div8(session, NOMINAL_HZ, "nominal")
        figures["div8_ratio"] = ratio
        errors, powers = {}, {}
        for modulus in MODULI:
            errors[modulus], powers[modulus] = run_counter(session, modulus, NOMINAL_HZ, "nominal")
        figures["feedback_ratio_error"] = divider.worst_error(errors, MODULI)
        ratio, error, frequency = run_fastest(session)
        figures["div8_ratio_fastest"] = ratio
        figures["feedback_ratio_error_fastest"] = error
        figures["ring_fastest_ghz"] = frequency / 1e9
        figures["divider_power_uw"] = 1e6 * (max(powers.values()) + div8_power)
    except (SimulationError, MeasurementError) as error:
        note(f"divider bench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    note(f"divider bench CPU time {total_seconds():.0f} s, ngspice {cpu_seconds():.0f} s of it")
    print(f"cpu_s = {total_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
