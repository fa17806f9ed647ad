"""Clamp settling: ladder tap, clamp switches and loop filter after each clamp move."""

import math
import sys

import numpy as np

from jonspan import design, pump, ring, spur
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError, read_table
from jonspan.cputime import total_seconds

# the ring and buffers only for the header gate capacitance on vtune
CELLS = ["bias", "tune_clamp", "loop_filter", "ring_vco", "lane_buffer"]
FIRST_STEP = 20e-9
HOLD = 8e-6
STEPS = (("vlo", 1), ("vhi", 3), ("vmid", 2))
TAP_FRACTIONS = dict(zip(("vlo", "vmid", "vhi"), design.CLAMP_FRACTIONS))
TAP_TOLERANCE = 10e-3
WAIT_CYCLES = 65
COUNT_CYCLES = 256
TOLERANCE = 1e-3
FLAT = 20e-6
EDGE = 18e-12
HOLD_CYCLES_LIMIT = 1500


def figure(name, value):
    print(f"{name} = {value:.6g}")


def code_sources(vdd):
    """Clamp code 10 (vmid) at the start, then each step's code for HOLD seconds."""
    levels = {0: [(0.0, 0.0)], 1: [(0.0, 1.0)]}
    for index, (_, code) in enumerate(STEPS):
        start = FIRST_STEP + index * HOLD
        for bit, points in levels.items():
            points += [(start, points[-1][1]), (start + EDGE, float((code >> bit) & 1))]
    return [f"Vclamp{bit} clamp{bit} 0 {pump.pwl(points, vdd)}" for bit, points in levels.items()]


def wait_needed(time_axis, value, step, final, period):
    """Fewest whole reference cycles of wait after which the count window's mean lies within tolerance."""
    for cycles in range(HOLD_CYCLES_LIMIT):
        start = step + cycles * period
        if abs(spur.window_mean(time_axis, value, start, start + COUNT_CYCLES * period) - final) <= TOLERANCE:
            return cycles
    raise MeasurementError("the count window never comes within tolerance")


def step_figures(time_axis, value, step, tap, period, label):
    """Final value, 1 mV settling time, error at the wait and mean error over the count of one step."""
    end = step + HOLD
    final = pump.value_at(time_axis, value, end - 1e-9)
    if abs(final - tap) > TAP_TOLERANCE:
        raise MeasurementError(f"{label} settles at {final:.4f} V, not at the tap {tap:.4f} V")
    drift = final - pump.value_at(time_axis, value, end - 0.25 * HOLD)
    if abs(drift) > FLAT:
        raise MeasurementError(f"{label} still moves {drift * 1e6:.1f} uV at the end")
    held = time_axis < end
    settled = spur.settle_time(time_axis[held], value[held], step, final, TOLERANCE)
    wait = step + WAIT_CYCLES * period
    error = pump.value_at(time_axis, value, wait) - final
    average = spur.window_mean(time_axis, value, wait, wait + COUNT_CYCLES * period) - final
    return final, settled, error, average


# Power-up: vdd ramps from 0 with every node at rest, the clamp at vmid as the logic's reset holds it
POWER_RAMP = 100e-9
POWER_STOP = 4e-6
HEADER_TOLERANCE = 1e-3


def power_up_deck(stop=POWER_STOP):
    """The clamp and the filter from rest, and the ring's header bias with the ring's phases held at 0 V, so
    that the header draws its current without the ring running. The filter's capacitors return to vdd, so vcp
    starts at vdd, and the fixed fingers' gate starts at vdd behind its RC."""
    return "\n".join([
        pump.reference_sources(),
        f"Vdd vdd 0 pwl(0 0 {POWER_RAMP:g} {{vdd}})",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xclamp 0 vdd vlo vmid vhi vcp vdd 0 tune_clamp",
        "Xfilter vcp vtune vdd loop_filter",
        "Xring vtune vhi 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco",
        *[f"Vph{phase} ph{phase} 0 0" for phase in range(8)],
        ".control",
        "option method=gear chgtol=1e-17",
        f"tran 1n {stop:g} 0 5n uic",
        "wrdata power_up.txt v(vtune) v(vmid) v(xring.vfix) v(vdd)",
        "let stop_reached = time[length(time)-1]",
        "print stop_reached",
        ".endc",
    ])


def settled_after(time_axis, value, final, tolerance):
    """First time after which value stays within tolerance of final."""
    outside = np.flatnonzero(np.abs(value - final) > tolerance)
    if outside.size == 0:
        return float(time_axis[0])
    if outside[-1] == value.size - 1:
        raise MeasurementError("the node never settles within tolerance")
    return float(time_axis[outside[-1] + 1])


def power_up(session, progress):
    session.run("power_up", power_up_deck(), stop_time=POWER_STOP)
    (time_axis, vtune), (_, vmid), (_, vfix), (_, supply) = read_table(session.path("power_up.txt"))
    tap = float(vmid[-1])
    clamp = settled_after(time_axis, vtune, tap, TOLERANCE) - POWER_RAMP
    gate = supply - vfix
    header = settled_after(time_axis, gate, float(gate[-1]), HEADER_TOLERANCE) - POWER_RAMP
    progress.write(f"power-up: vtune from vdd within 1 mV of vmid ({tap:.4f} V) {clamp * 1e9:.0f} ns after the "
                   f"ramp, the fixed fingers' gate within 1 mV of vdd - {gate[-1]:.4f} V after "
                   f"{header * 1e9:.0f} ns\n")
    figure("clamp_power_up_ns", clamp * 1e9)
    figure("header_bias_power_up_ns", header * 1e9)


def main():
    session = Session("clamp_settling", CELLS)
    progress = open(session.path("figures.log"), "w")
    vdd = session.corner.vdd
    period = 1.0 / session.corner["fref"]
    stop = FIRST_STEP + len(STEPS) * HOLD
    header = ring.header_gate_capacitance(session, design.RESET_BAND, design.VMID)
    progress.write(f"header gate capacitance on vtune {header * 1e15:.2f} fF at band {design.RESET_BAND}, "
                   f"vtune {design.VMID} V\n")

    # no .ic: the operating point with code 10 is the settled vmid state
    body = [
        pump.reference_sources(),
        "Vdd vdd 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 tune_clamp",
        "Xfilter vcp vtune vdd loop_filter",
        f"Cheader vtune vdd {header:g}",
        *code_sources(vdd),
        ".control",
        # Gear, because trap stops with a too-small step on the code edges at ff (node vref). chgtol well
        # below a wire load's charge, because with the default 1e-14 C the step grew to 12 ps while the tap
        # switch turned on after the edge to vhi, and at ss with doubled wire loads the next step never
        # converged.
        "option method=gear chgtol=1e-17",
        f"tran 0.1n {stop:g} 0 1n",
        "wrdata clamp_waves.txt v(vtune) v(xfilter.mid) v(vcp)",
        "let stop_reached = time[length(time)-1]",
        "print stop_reached",
        ".endc",
    ]
    session.run("clamp_steps", "\n".join(body), stop_time=stop)
    waves = dict(zip(("vtune", "mid", "vcp"), read_table(session.path("clamp_waves.txt"))))

    # each step against its own final value
    settle, vtune_settle, at_wait, in_count, needed = [], [], [], [], []
    for index, (name, _) in enumerate(STEPS):
        step = FIRST_STEP + index * HOLD
        tap = TAP_FRACTIONS[name] * session.corner["vref"]
        for node in ("vtune", "mid"):
            time_axis, value = waves[node]
            label = f"{node} in the {name} step"
            final, settled, error, average = step_figures(time_axis, value, step, tap, period, label)
            progress.write(f"{name} step, {node}: final {final:.5f} V, within 1 mV after {settled * 1e9:.1f} ns, "
                           f"{error * 1e3:+.3f} mV at the wait, {average * 1e3:+.3f} mV over the count\n")
            settle.append(settled)
            if node == "vtune":
                figure(f"clamp_settle_{name}_ns", settled * 1e9)
                vtune_settle.append(settled)
                at_wait.append(error)
                in_count.append(average)
                needed.append(wait_needed(time_axis, value, step, final, period))

    figure("clamp_settle_ns", max(settle) * 1e9)
    figure("clamp_vtune_settle_cycles", math.ceil(max(vtune_settle) / period))
    figure("clamp_error_at_wait_mv", max(abs(error) for error in at_wait) * 1e3)
    figure("clamp_error_in_count_mv", max(abs(error) for error in in_count) * 1e3)
    figure("clamp_wait_needed_cycles", max(needed))

    power_up(session, progress)
    progress.write(f"cpu {total_seconds():.1f} s, ngspice included\n")
    progress.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"clamp settling bench failed: {error}", file=sys.stderr)
        sys.exit(1)
