"""Phases bench: eight-phase spacing at 4.0 GHz under threshold mismatch, and start-up from the latched state."""

import argparse
import sys

import numpy as np

from jonspan import lockpoint, mismatch, phases, readings, ring
from jonspan.design import LOCK_HZ, LOCK_N
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError, read_table
from jonspan.cputime import total_seconds

CELLS = ["ring_vco", "lane_buffer", "spacing_monitor"]
# The spacings are still settling by about 0.1 ps a cycle after the first cycle (the ring supply's
# decoupling), which is small against the figure, so one cycle of settling is kept to stay in budget.
SETTLE_CYCLES = 1.0
MEASURE_CYCLES = 2
STEP = 1e-12
# Mismatch seeds the split of a latched state far more than rounding does (0.1 to 0.2 ns at tt against
# 1.7 ns seed-free), so the start-up window opens at 1 ns instead of the ring bench's 5 ns. A later split
# counts as a failed start.
STARTUP_WINDOW = 1e-9
# Ring draws are taken from their own stream, so that the lane buffers see the same draws with and
# without ring mismatch.
RING_SEED_OFFSET = 1000
MONITOR_SEED_OFFSET = 2000
# A load on one lane output delays its edge, so the spacing before it grows and the one after shrinks. 4 fF
# moved them by 1.87 and -1.83 ps at ff, where the lane driver is strongest, 2.86 and -2.63 ps at tt and 4.52 and
# -3.67 ps at ss, so 6.5 fF is used, which gives about 3 ps at ff and more at tt and ss.
PLANTED_OUTPUT = (2, 3)
PLANTED_LOAD = 6.5e-15
STARTUP_MODES = ("rest", "latched0", "latched1")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def ring_cells(netlist):
    """The ring with one bank copy per node, and one lane buffer copy per phase, as separate texts.

    A subcircuit placed eight times would take one mismatch draw for all eight places, which hides
    exactly the node-to-node mismatch this bench is after, so each place gets its own copy.
    """
    ring_text = "\n".join(phases.subcircuit(netlist, "ring_vco") + [""] + phases.subcircuit(netlist, "ring_vco_bank"))
    return (phases.split_instances(ring_text, "ring_vco", "ring_vco_bank"),
            phases.copies(netlist, "lane_buffer", phases.PHASES))


def with_buffer_copies(body):
    names = [phases.copy_name("lane_buffer", phase) for phase in range(phases.PHASES)]
    return phases.point_instances(body, "lane_buffer", names)


def spacing_deck(band, vtune, stop, waves, monitor, extra=""):
    """monitor holds the deck lines of the monitor's reading paths and their gate nodes by (lane, pair)."""
    nodes = [f"v(ph{phase})" for phase in range(phases.PHASES)]
    lanes = [f"v(lane{lane}_ph{phase})" for lane in range(phases.LANES) for phase in range(phases.PHASES)]
    lines, gates = monitor
    pulses = [f"v({gates[key]})" for key in sorted(gates)]
    return "\n".join(["Vsupply vdd 0 {vdd}", f"Vtune vtune 0 {vtune:.5f}", ring.band_sources(band),
                      with_buffer_copies(ring.ring_with_buffers()), lines, extra, ring.running_state(),
                      ".options method=trap", ".control", f"tran {STEP:.3g} {stop:.4g}",
                      f"wrdata {waves} {' '.join(nodes + lanes + pulses)}",
                      "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"])


def spacing_run(session, name, band, vtune, frequency, monitor, extra=""):
    """Spacing deviations (s) at the ring nodes (eight) and at every lane output (eight a lane), the
    duty cycles (%) of every lane output, the measured frequency (Hz) and the monitor's reading deviations
    (s, eight a lane) from its gate means over the measured cycles."""
    # half a cycle more for the lane buffers' delay after the last ph0 edge of the ring
    settle = SETTLE_CYCLES / frequency
    stop = settle + (MEASURE_CYCLES + 1.5) / frequency
    waves = f"{name}.txt"
    session.run(name, spacing_deck(band, vtune, stop, waves, monitor, extra), stop_time=stop)
    table = read_table(session.path(waves))
    read = sorted({lane for lane, _ in monitor[1]})
    expected = (1 + phases.LANES + len(read)) * phases.PHASES
    if len(table) != expected:
        raise SimulationError(f"{name}: {len(table)} waveforms, {expected} expected")
    time = table[0][0]
    late = time >= settle
    nodes = [value for _, value in table[:phases.PHASES]]
    lanes = [[value for _, value in table[phases.PHASES * (lane + 1):phases.PHASES * (lane + 2)]]
             for lane in range(phases.LANES)]
    first = phases.PHASES * (1 + phases.LANES)
    pulses = {lane: [value for _, value in table[first + phases.PHASES * index:first + phases.PHASES * (index + 1)]]
              for index, lane in enumerate(read)}

    # ring nodes cross at the middle of the ring's own swing, lanes at half the supply
    high = max(value[late].max() for value in nodes)
    low = min(value[late].min() for value in nodes)
    if high - low < 0.1:
        raise MeasurementError(f"{name}: the ring swings {high - low:.3f} V, no oscillation")
    level = 0.5 * session.corner.vdd
    node_edges = [crossings(time, value, 0.5 * (high + low), "rise") for value in nodes]
    lane_edges = [[crossings(time, value, level, "rise") for value in lane] for lane in lanes]
    duties = [ring.duty_cycle_pct(time, value, level, settle) for lane in lanes for value in lane]

    anchors = node_edges[0][node_edges[0] >= settle]
    measured = (anchors.size - 1) / (anchors[-1] - anchors[0]) if anchors.size > 1 else float("nan")
    reading = {}
    for lane, values in pulses.items():
        means, spacing, period = readings.pair_means(time, values, lane_edges[lane], settle, MEASURE_CYCLES)
        reading[lane] = (readings.reading_deviations(means, period, session.corner.vdd), spacing)
    return (phases.spacing_deviations(node_edges, settle, MEASURE_CYCLES),
            phases.lane_deviations(lane_edges, settle, MEASURE_CYCLES), duties, measured, reading)


def startup_deck(mode, band, vtune, step, stop, waves):
    """'rest': every node at 0 V and vdd switched on within 10 ps; 'latched0' or 'latched1': the ring's nodes
    in a latched state and every other node at 0 V, with vdd on."""
    if mode == "rest":
        supply, start = "Vsupply vdd 0 pwl(0 0 10p {vdd})", ""
    else:
        supply, start = "Vsupply vdd 0 {vdd}", ring.latched_state(int(mode[-1]))
    # A latched start from the operating point failed on its first time point at the buffers' mirror node
    # for three of the sign-off's 96 draws (tt seed 10 at both wire scales, ff seed 9 with doubled wire
    # loads), so every start runs from uic.
    return "\n".join([supply, f"Vtune vtune 0 {vtune:.5f}", ring.band_sources(band),
                      with_buffer_copies(ring.ring_with_buffers()), start,
                      ".options method=trap", ".control", f"tran {step:.4g} {stop:.4g} uic",
                      f"wrdata {waves} v(ph0) v(ph4)",
                      "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"])


def starts(session, name, mode, band, vtune, frequency):
    """True when the ring runs over about four cycles after STARTUP_WINDOW from rest or a latched state."""
    step, _, _ = ring.run_plan(0.8 / frequency, 1.2 / frequency)
    # every start here runs from uic, which leaves the header's bias RC at vdd and the ring on its tuned fingers
    stop = STARTUP_WINDOW + (ring.MEASURE_CYCLES + 1) * 1.2 * ring.COLD_SLOWDOWN / frequency
    waves = f"{name}.txt"
    session.run(name, startup_deck(mode, band, vtune, step, stop, waves), stop_time=stop)
    (time, phase0), _ = read_table(session.path(waves))
    try:
        ring.cycle_figures(time, phase0, STARTUP_WINDOW)
    except MeasurementError:
        return False
    return True


def errors_of(reading):
    """Read error (s) of each lane read: its readings less the lane's own spacing deviations over the same
    cycles."""
    lanes = sorted(reading)
    table = readings.read_errors([reading[lane][0] for lane in lanes], [reading[lane][1] for lane in lanes])
    return dict(zip(lanes, table))


def lane_text(deviations):
    lane, value = phases.worst_lane(deviations)
    return f"{value * 1e12:.3f} ps (lane {lane})"


def write_deviations(path, full, ring_only, buffer_only, monitor):
    """Spacing deviations by seed and output; the monitor rows hold each lane's readings less their mean."""
    with open(path, "w") as table:
        table.write("seed,mismatch,output," + ",".join(f"spacing{k}_s" for k in range(phases.PHASES)) + "\n")
        for name, deviations in (("all", full), ("ring", ring_only), ("buffers", buffer_only), ("monitor", monitor)):
            for seed, rows in deviations.items():
                if isinstance(rows, dict):
                    outputs, rows = [f"lane{lane}" for lane in sorted(rows)], [rows[lane] for lane in sorted(rows)]
                else:
                    rows = np.atleast_2d(rows)
                    outputs = ["ring"] if name == "ring" else [f"lane{lane}" for lane in range(len(rows))]
                for output, row in zip(outputs, rows):
                    table.write(f"{seed},{name},{output}," + ",".join(f"{value:.6e}" for value in row) + "\n")


def cpu_shares(cpu):
    """CPU seconds of the runs by kind, from each run's own seconds by name."""
    shares = {"lock point": 0.0, "spacing": 0.0, "start-up": 0.0, "buffers alone": 0.0}
    for name, seconds in cpu.items():
        if name.startswith("startup_"):
            kind = "start-up"
        elif name.endswith("_buffers"):
            kind = "buffers alone"
        elif name in ("nominal", "planted") or name.startswith("seed"):
            kind = "spacing"
        else:
            kind = "lock point"
        shares[kind] += seconds
    return shares


def lock_point(session, progress):
    """Band and vtune of the seed-free ring at 4.0 GHz, from calibration on the design clamp since the bench
    holds no clamp. Every band that the search runs goes to progress."""
    curves = lockpoint.RingCurves(session)
    try:
        found = lockpoint.find(curves, LOCK_N, session.corner["fref"], lockpoint.design_clamp())
    except lockpoint.LockPointError as error:
        raise SimulationError(f"no 4.0 GHz point: {error}") from error
    finally:
        for band, values in sorted(curves.measured.items()):
            progress.write(f"band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in values) + " GHz\n")
    progress.write(f"4.0 GHz in band {found.band} at vtune {found.vlock:.4f} V (KVCO {found.kvco / 1e9:.3f} GHz/V)\n")
    return found.band, found.vlock


def main(split):
    session = Session("phases", CELLS)
    progress = open(session.path("figures.log"), "w")
    vth_sigma = session.corner["vth_sigma"]
    seeds = range(1, int(session.corner["mismatch_seeds"]) + 1)
    base = session.netlist.read_text()
    if not split:
        left_out = "buffer-alone seed runs left out, make phases-split runs them"
        progress.write(left_out + "\n")
        print(f"phases: {left_out}", file=sys.stderr)

    band, vtune = lock_point(session, progress)
    frequency = LOCK_HZ
    ring_text, buffer_text = ring_cells(base)

    def write_netlist(name, *texts):
        session.netlist = session.path(f"cells_{name}.spice")
        session.netlist.write_text("\n".join(texts))

    # seed-free, then with the planted load
    # Seed-free, the four lanes are one circuit, so lane 0 is read; with the load, its own lane.
    free_text, *seed_free = readings.reading_paths(base, lanes_read=[0])
    write_netlist("nominal", ring_text, buffer_text, free_text)
    node_deviations, lane_deviations, duties, measured, nominal_reading = spacing_run(
        session, "nominal", band, vtune, frequency, seed_free)
    nominal_errors = errors_of(nominal_reading)
    progress.write(f"seed-free: {measured / 1e9:.4f} GHz, ring {np.abs(node_deviations).max() * 1e12:.3f} ps, "
                   f"lanes {lane_text(lane_deviations)}, duty {min(duties):.1f} to {max(duties):.1f}%, "
                   f"monitor {max(np.abs(row).max() for row in nominal_errors.values()) * 1e12:.3f} ps\n")
    nominal = phases.worst_lane(lane_deviations)[1]

    lane, output = PLANTED_OUTPUT
    _, *planted_paths = readings.reading_paths(base, lanes_read=[lane])
    _, _, _, _, planted_reading = spacing_run(
        session, "planted", band, vtune, frequency, planted_paths,
        f"Cplanted lane{lane}_ph{output} 0 {PLANTED_LOAD:.4g}")
    planted_reading, planted_own = planted_reading[lane]
    before, after = (output - 1) % phases.PHASES, output
    for pair in (before, after):
        progress.write(f"planted lane {lane} pair {pair}: spacing {planted_own[pair] * 1e12:+.3f} ps, "
                       f"monitor {planted_reading[pair] * 1e12:+.3f} ps\n")

    # one netlist a seed with mismatch everywhere, and with it on the buffers alone when split
    full, ring_only, buffer_only, started, lane_duties, monitor, errors = {}, {}, {}, {}, [], {}, {}
    for seed in seeds:
        buffers = mismatch.apply(buffer_text, seed, vth_sigma)
        monitor_text, *paths = readings.reading_paths(base, MONITOR_SEED_OFFSET + seed, vth_sigma,
                                                      lanes_read=[(seed - 1) % phases.LANES])
        write_netlist(f"seed{seed:02d}", mismatch.apply(ring_text, RING_SEED_OFFSET + seed, vth_sigma), buffers,
                      monitor_text)
        ring_only[seed], full[seed], duties, measured, monitor[seed] = spacing_run(
            session, f"seed{seed:02d}", band, vtune, frequency, paths)
        errors[seed] = errors_of(monitor[seed])
        lane_duties += duties
        started[seed] = all(starts(session, f"startup_seed{seed:02d}_{mode}", mode, band, vtune, measured)
                            for mode in STARTUP_MODES)
        line = (f"seed {seed:2d}: {measured / 1e9:.4f} GHz, lanes {lane_text(full[seed])}, "
                f"ring {np.abs(ring_only[seed]).max() * 1e12:.3f} ps, "
                f"monitor lane {(seed - 1) % phases.LANES} {max(np.abs(row).max() for row in errors[seed].values()) * 1e12:.3f} ps, ")

        if split:
            write_netlist(f"seed{seed:02d}_buffers", ring_text, buffers, free_text)
            _, buffer_only[seed], _, _, _ = spacing_run(session, f"seed{seed:02d}_buffers", band, vtune, frequency,
                                                        seed_free)
            line += f"buffers alone {lane_text(buffer_only[seed])}, "
        progress.write(line + f"duty {min(duties):.1f} to {max(duties):.1f}%, "
                       f"{'starts' if started[seed] else 'does not start'}\n")
        progress.flush()

    write_deviations(session.path("deviations.csv"), full, ring_only, buffer_only,
                     {seed: {lane: values[0] for lane, values in table.items()} for seed, table in monitor.items()})

    groups = [("", full), ("_ring", ring_only)] + ([("_buffer", buffer_only)] if split else [])
    for key, deviations in groups:
        seed, value = phases.worst({seed: phases.worst_lane(rows)[1] for seed, rows in deviations.items()})
        where = f", lane {phases.worst_lane(deviations[seed])[0]}" if key != "_ring" else ""
        progress.write(f"worst{key or ' lanes'}: seed {seed}{where}, {value * 1e12:.3f} ps\n")
        figure(f"spacing_error{key}_ps", value * 1e12)
        figure(f"spacing_sigma{key}_ps", phases.spacing_sigma(list(deviations.values())) * 1e12)
        figure(f"spacing_rms{key}_ps", phases.spacing_rms(list(deviations.values())) * 1e12)
    figure("spacing_error_nominal_ps", nominal * 1e12)

    seed, row, pair, value = readings.worst_error({seed: np.array(list(table.values())) for seed, table in errors.items()})
    lane = sorted(errors[seed])[row]
    progress.write(f"worst monitor: seed {seed}, lane {lane}, pair {pair}, {value * 1e12:+.3f} ps "
                   f"(reading {monitor[seed][lane][0][pair] * 1e12:+.3f} ps, "
                   f"spacing {monitor[seed][lane][1][pair] * 1e12:+.3f} ps)\n")
    figure("monitor_error_ps", abs(value) * 1e12)
    figure("monitor_error_nominal_ps", max(np.abs(row).max() for row in nominal_errors.values()) * 1e12)
    figure("monitor_error_rms_ps", np.sqrt(np.mean([row ** 2 for table in errors.values() for row in table.values()])) * 1e12)
    lane, output = PLANTED_OUTPUT
    figure("planted_plus_ps", planted_own[(output - 1) % phases.PHASES] * 1e12)
    figure("planted_minus_ps", planted_own[output] * 1e12)
    figure("monitor_planted_plus_ps", planted_reading[(output - 1) % phases.PHASES] * 1e12)
    figure("monitor_planted_minus_ps", planted_reading[output] * 1e12)
    figure("lane_duty_min_pct", min(lane_duties))
    figure("lane_duty_max_pct", max(lane_duties))
    figure("startup_mismatch_ok", int(all(started.values())))

    cpu = total_seconds()
    shares = ", ".join(f"{kind} {seconds:.1f} s" for kind, seconds in cpu_shares(session.cpu).items())
    progress.write(f"cpu {cpu:.1f} s, ngspice included; ngspice by run: {shares}\n")
    progress.close()
    print(f"phases bench CPU time {cpu:.0f} s", file=sys.stderr)
    figure("cpu_s", round(cpu))
    if not all(started.values()):
        sys.exit(1)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="eight-phase spacing under mismatch at one corner")
    parser.add_argument("--split", action="store_true",
                        help="also run each seed with mismatch on the lane buffers alone")
    arguments = parser.parse_args()
    try:
        main(arguments.split)
    except (SimulationError, MeasurementError, mismatch.MismatchError, ValueError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
