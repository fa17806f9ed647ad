"""Divider bench: prescaler, feedback counter and divide-by-8 at 4.2 GHz and at the ring's fastest."""

import resource
import sys

from jonspan import divider
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError, read_table

NOMINAL_HZ = 4.2e9
FASTEST_HZ = 7.0e9
EDGE = 18e-12
MODULI = range(10, 17)
FB_PERIODS = 4
DIV8_PERIODS = 8
START_CYCLES = 2
STEP = 1e-12

DRIVER = """
* supplies, the dividers on their own so that their power can be read
Vdiv vdd_div 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* clock: pulse source and an inverter pair standing for the lane buffer's output stage
Vsrc src 0 pulse(0 {vdd} %(delay)g %(edge)g %(edge)g %(width)g %(period)g)
Nsrc_p mid src vdd_drv vdd_drv pmos_lvt nfin=6 $ INVx2 of the kit
Nsrc_n mid src 0 0 nmos_lvt nfin=6 $ INVx2 of the kit
Nbuf_p clk mid vdd_drv vdd_drv pmos_lvt nfin=4 $ as out4 of lane_buffer
Nbuf_n clk mid 0 0 nmos_lvt nfin=4 $ as out4 of lane_buffer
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
tran %(step)g %(stop)g 0 %(step)g uic
wrdata %(table)s %(vectors)s
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""


def control(stop, table, vectors):
    return CONTROL % {"step": STEP, "stop": stop, "table": table, "vectors": vectors}


def initial_state(start, vdd):
    levels = [f"v({node})=0" for node in start["low"]] + [f"v({node})={vdd:g}" for node in start["high"]]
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


def counter_deck(modulus, frequency, table, vdd):
    stop = (START_CYCLES + FB_PERIODS * modulus + 1.5) / frequency
    body = clock_source(frequency) + code_sources(modulus) + f"""
* dividers on out4, div8 as its clock gates only
Xpre clk mc prescaled vdd_div 0 prescaler
Xcnt prescaled n0 n1 n2 n3 n4 mc fb vdd_div 0 feedback_counter
{gate_load('div8', 'clk', DIV8_CLK_FINS)}
* fb into the PFD's clock gates
Nfb_n 0 fb 0 0 nmos_lvt nfin=3 $ pfd_cell ck n device
Nfb_p vdd_div fb vdd_div vdd_div pmos_lvt nfin=2 $ pfd_cell ck p device
""" + initial_state(COUNTER_START, vdd) + control(stop, table, "v(clk) v(fb) v(prescaled) i(vdiv)")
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
""" + initial_state(DIV8_START, vdd) + control(stop, table, "v(clk) v(out) i(vdiv)")
    return body, stop


def note(text):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"[{usage.ru_utime + usage.ru_stime:.0f} s] {text}", file=sys.stderr, flush=True)


def run_counter(session, modulus, frequency, tag):
    name = f"counter_{tag}_n{modulus}"
    body, stop = counter_deck(modulus, frequency, f"{name}.dat", session.corner.vdd)
    session.run(name, body, stop_time=stop)
    (time, clock), (_, fb), (_, prescaled), (_, current) = read_table(session.path(f"{name}.dat"))
    level = 0.5 * session.corner.vdd
    clock_edges = crossings(time, clock, level)
    fb_edges = crossings(time, fb, level)
    counts = divider.cycle_counts(clock_edges, fb_edges)
    if counts.size < FB_PERIODS:
        raise MeasurementError(f"N = {modulus}: only {counts.size} fb periods")
    delays = divider.edge_delays(clock_edges, fb_edges)
    power = divider.supply_power(time, current, session.corner.vdd, fb_edges[0], fb_edges[-1])
    note(f"{tag} N={modulus}: counts {counts.tolist()}, clk to fb {1e12 * delays.mean():.1f} ps, "
         f"power {1e6 * power:.1f} uW")
    return divider.ratio_error(counts, modulus), power


def run_div8(session, frequency, tag):
    name = f"div8_{tag}"
    body, stop = div8_deck(frequency, f"{name}.dat", session.corner.vdd)
    session.run(name, body, stop_time=stop)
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
    session = Session("divider", ["prescaler", "feedback_counter", "div8"])
    note(f"divider bench at {session.corner.name}")
    note(f"fastest runs are driven at {FASTEST_HZ / 1e9:.1f} GHz from the pulse source, not by the ring")
    figures = {}
    try:
        ratio, div8_power = run_div8(session, NOMINAL_HZ, "nominal")
        figures["div8_ratio"] = ratio
        errors, powers = {}, {}
        for modulus in MODULI:
            errors[modulus], powers[modulus] = run_counter(session, modulus, NOMINAL_HZ, "nominal")
        figures["feedback_ratio_error"] = divider.worst_error(errors, MODULI)
        figures["div8_ratio_fastest"], _ = run_div8(session, FASTEST_HZ, "fastest")
        fastest = {modulus: run_counter(session, modulus, FASTEST_HZ, "fastest")[0] for modulus in MODULI}
        figures["feedback_ratio_error_fastest"] = divider.worst_error(fastest, MODULI)
        figures["divider_power_uw"] = 1e6 * (max(powers.values()) + div8_power)
    except (SimulationError, MeasurementError) as error:
        note(f"divider bench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
