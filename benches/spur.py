"""Reference spur bench: detector, pump, clamp and loop filter at the zero-charge phase offset."""

import math
import sys

import numpy as np

from jonspan import pump, ring, spur
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError, read_table
from jonspan.cputime import total_seconds

CELLS = ["pfd", "charge_pump", "bias", "tune_clamp", "loop_filter", "ring_vco", "lane_buffer"]
LOCK_HZ = 4.0e9
BAND_TRIES = 4
VTUNE = 0.25
TRIM_CODE = 8
START = 2e-9
SEARCH_OFFSETS = (0.0, 10e-12)
SEARCH_CYCLES = 6
SEARCH_SKIP = 2
SETTLE_CYCLES = 8
DFT_CYCLES = 8
MAX_STEP = 2e-12


def figure(name, value):
    print(f"{name} = {value:.6g}")


def lock_band(session, progress):
    """Band, KVCO (Hz/V) and vtune where the ring crosses 4.0 GHz, found from the band estimate by jumps."""
    band = ring.START_BAND
    tried = set()
    for _ in range(BAND_TRIES):
        tried.add(band)
        frequencies = ring.ring_frequency(session, band)
        progress.write(f"band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in frequencies) + " GHz\n")
        if min(frequencies) <= LOCK_HZ <= max(frequencies):
            slope, vtune = ring.kvco_at(ring.VTUNE_POINTS, frequencies, LOCK_HZ)
            return band, slope, vtune
        centre = math.sqrt(min(frequencies) * max(frequencies))
        jump = max(1, round(abs(math.log(LOCK_HZ / centre)) / math.log(ring.BAND_RATIO)))
        band = min(15, max(0, band - jump if centre < LOCK_HZ else band + jump))
        if band in tried:
            break
    raise ring.RingError(f"no band of {sorted(tried)} reaches {LOCK_HZ / 1e9:g} GHz")


def ring_figures(session, progress):
    """The ring's KVCO and vtune pin capacitance at the 4.0 GHz lock point. Without them the spur
    cannot be given, so the bench fails."""
    try:
        band, slope, vtune = lock_band(session, progress)
        farads = ring.header_gate_capacitance(session, band, vtune)
    except (MeasurementError, ValueError) as error:
        raise SimulationError(f"spur: no KVCO from the ring at 4.0 GHz ({error})") from error
    progress.write(f"4.0 GHz in band {band} at vtune {vtune:.4f} V, KVCO {slope / 1e9:.3f} GHz/V, "
                   f"{farads * 1e15:.3f} fF into vtune\n")
    return slope, farads


def deck(session, offset, cycles, header_farads):
    """PFD, pump, bias, clamp (code 00) and filter, fb rising offset seconds after ref.

    A 0 V source between the pump and the filter reads the charge that the filter receives.
    """
    vdd = session.corner.vdd
    period = 1.0 / session.corner["fref"]
    ref_rises = [START + index * period for index in range(cycles)]
    fb_rises = [rise + offset for rise in ref_rises]
    stop = START + cycles * period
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
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(pump.trim_levels(TRIM_CODE, vdd))],
        "Xclamp 0 0 vlo vmid vhi vcp vdd 0 tune_clamp",
        "Vsense vcp filter_in 0",
        "Xfilter filter_in vtune 0 loop_filter",
        f"Cheader vtune 0 {header_farads:g}",
        f".ic v(vcp)={VTUNE} v(filter_in)={VTUNE} v(xfilter.mid)={VTUNE} v(vtune)={VTUNE}",
        "",
        ".control",
        "option method=trap",
        f"tran 1p {stop:g} 0 {MAX_STEP:g}",
        "wrdata spur_waves.txt v(vtune) i(vsense) v(vcp) v(xfilter.mid)",
        "let stop_reached = time[length(time)-1]",
        "print stop_reached",
        ".endc",
    ]
    return "\n".join(body), stop, period


def run(session, name, offset, cycles, header_farads):
    body, stop, period = deck(session, offset, cycles, header_farads)
    session.run(name, body, includes=(pump.CLOCK_DRIVER,), stop_time=stop)
    table = read_table(session.path("spur_waves.txt"))
    names = ["vtune", "current", "vcp", "mid"]
    return {key: table[index] for index, key in enumerate(names)}, period


def main():
    session = Session("spur", CELLS)
    progress = open(session.path("figures.log"), "w")
    fref = session.corner["fref"]

    # ring at the lock point
    kvco, header_farads = ring_figures(session, progress)

    # zero-charge offset
    charges = []
    for index, offset in enumerate(SEARCH_OFFSETS):
        waves, period = run(session, f"search{index}", offset, SEARCH_CYCLES, header_farads)
        start = START + SEARCH_SKIP * period
        charge = spur.charge_per_cycle(*waves["current"], fref, start, SEARCH_CYCLES - SEARCH_SKIP - 1)
        charges.append(charge)
        progress.write(f"offset {offset * 1e12:+.1f} ps: {charge * 1e18:+.2f} aC a cycle into the filter\n")
    offset = spur.zero_charge_offset(SEARCH_OFFSETS, charges)
    progress.write(f"zero-charge offset {offset * 1e12:+.3f} ps\n")

    # ripple at that offset
    cycles = SETTLE_CYCLES + DFT_CYCLES + 1
    waves, period = run(session, "steady", offset, cycles, header_farads)
    start = START + SETTLE_CYCLES * period
    amplitude = spur.tone_amplitude(*waves["vtune"], fref, start, DFT_CYCLES)
    early = spur.tone_amplitude(*waves["vtune"], fref, start - DFT_CYCLES * period / 2, DFT_CYCLES)
    residual = spur.charge_per_cycle(*waves["current"], fref, start, DFT_CYCLES)
    time_axis, vtune = waves["vtune"]
    window = (time_axis >= start) & (time_axis <= start + DFT_CYCLES * period)
    progress.write(f"250 MHz amplitude {amplitude * 1e6:.3f} uV, half a window earlier {early * 1e6:.3f} uV\n")
    progress.write(f"residual charge {residual * 1e18:+.3f} aC a cycle, vtune {np.mean(vtune[window]):.5f} V mean, "
                   f"{np.ptp(vtune[window]) * 1e6:.2f} uV peak to peak\n")

    figure("reference_spur_dbc", spur.spur_dbc(kvco, amplitude, fref))
    figure("vtune_ripple_uv", amplitude * 1e6)
    figure("spur_offset_ps", offset * 1e12)
    figure("spur_kvco_ghz_per_v", kvco / 1e9)
    figure("spur_vtune_load_ff", header_farads * 1e15)

    progress.write(f"cpu {total_seconds():.1f} s, ngspice included\n")
    print(f"spur bench CPU time {total_seconds():.0f} s", file=sys.stderr)
    progress.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
