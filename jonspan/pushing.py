"""The supply's paths into the lanes at the lock point, as a step or a tone on the IP's one vdd."""

import numpy as np

from jonspan import measure, ring, supply
from jonspan.spice import read_table

# The deck holds every block that the supply reaches the lanes through: the ring, its header and the header's
# bias leg, diode and RC, the lane buffers with their loads and the monitor's taps, and the filter returned to
# vdd. The detector and pump are held off, as en low holds them, so the filter floats at the lock voltage. The
# leg's gate comes from a bench source at the clamp ladder's top tap, as in the ring bench, since the ladder
# hangs between vref and vss and the supply does not reach it.
CELLS = ["ring_vco", "lane_buffer", "loop_filter", "spacing_monitor"]

# Step sizing, by count of edges at 4 GHz: 8 cycles before the step and 20 after it settles
STEP = 2e-12
STEP_START = 2e-9
STEP_EDGE = 1e-9
STEP_AMPLITUDE = 10e-3
STEP_WAIT = 3e-9
STEP_AFTER = 5e-9
RING_NODE = "ph0"
LANE = "lane0_ph0"


def bands_on_supply(band):
    """Band bits from vdd or vss through the logic's outputs, taken as ties, so that high bits carry the supply."""
    return "\n".join(f"Vband{bit} band{bit} {'vdd' if (band >> bit) & 1 else '0'} 0" for bit in range(4))


def monitor_taps():
    """The phase-spacing monitor's two taps on every lane output, off, with their buses held low as an idle
    lane's buses are. The rest of the monitor sits behind the buses, and with mon_en low its floating stack
    nodes give no operating point at ff, so it is left out."""
    lines = []
    for lane in range(4):
        for phase in range(8):
            for bus in ("a", "b"):
                lines.append(f"Xtap{bus}{lane}_{phase} lane{lane}_ph{phase} 0 0 0 spacing_monitor_tap")
    return "\n".join(lines)


def deck(band, vtune, supply_line, step, stop, waves):
    """The supply's paths at band and vtune with vdd from supply_line, writing ph0 and lane0_ph0 to waves."""
    lines = [supply_line, bands_on_supply(band), ring.ring_with_buffers(),
             "Xfilter vcp vtune vdd loop_filter", monitor_taps(),
             f".ic v(vcp)={vtune:.5f} v(vtune)={vtune:.5f} v(xfilter.mid)={vtune:.5f}", ring.running_state(),
             ".options method=trap", ".control", f"tran {step:.4g} {stop:.4g}",
             f"wrdata {waves} v({RING_NODE}) v({LANE})", "let stop_reached = time[length(time)-1]",
             "print stop_reached", ".endc"]
    return "\n".join(lines)


def step_source(start=STEP_START, edge=STEP_EDGE, amplitude=STEP_AMPLITUDE):
    return f"Vsupply vdd 0 pwl(0 {{vdd}} {start:.4g} {{vdd}} {start + edge:.4g} {{vdd+{amplitude:.4g}}})"


def tone_source(amplitude, frequency):
    return f"Vsupply vdd 0 dc {{vdd}} sin({{vdd}} {amplitude:.6g} {frequency:.6g})"


def edges(path, vdd):
    """Rising edges of the ring node, at the middle of its own swing, and of the lane, at vdd/2."""
    (time, node), (_, lane) = read_table(path)
    level = 0.5 * (node.max() + node.min())
    return measure.crossings(time, node, level, "rise"), measure.crossings(time, lane, 0.5 * vdd, "rise")


def flat_source():
    return "Vsupply vdd 0 {vdd}"


def step_run(session, band, vtune, name="supply_step", step=STEP):
    """(pushing Hz/V, the lane buffers' delay sensitivity s/V, frequency Hz) at band and vtune from a 10 mV
    step with a 1 ns edge on the one vdd, against a twin run without it."""
    stop = STEP_START + STEP_EDGE + STEP_WAIT + STEP_AFTER
    found = {}
    for kind, source in (("", step_source()), ("_flat", flat_source())):
        waves = f"{name}{kind}.txt"
        session.run(name + kind, deck(band, vtune, source, step, stop, waves), stop_time=stop)
        ring_edges, lane_edges = edges(session.path(waves), session.corner.vdd)
        found[kind] = (ring_edges, lane_edges)
    return supply.step_figures(found[""], found["_flat"], STEP_START, STEP_EDGE, STEP_AMPLITUDE, STEP_WAIT)
