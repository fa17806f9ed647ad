"""Pump current spread from iref to Icp under fixed-seed threshold mismatch, bias and pump together."""

import resource
import sys

import numpy as np

from jonspan import mismatch, pump
from jonspan.measure import MeasurementError
from jonspan.spice import ROOT, Session, SimulationError

CELLS = ["bias", "charge_pump"]
TRIM_CODE = 8
VCP = 0.25


def figure(name, value):
    print(f"{name} = {value:.6g}")


def currents(session):
    # pump_currents reads a one-point sweep as a vector, which ngspice makes a scalar, so we sweep three
    points = [round(VCP + step, 3) for step in (-0.01, 0.0, 0.01)]
    return pump.pump_currents(session, [TRIM_CODE], points)[(TRIM_CODE, VCP)]


def main():
    session = Session("pump_mismatch", CELLS)
    progress = open(session.path("figures.log"), "w")
    vth_sigma = session.corner["vth_sigma"]
    seeds = range(1, int(session.corner["mismatch_seeds"]) + 1)
    texts = {cell: (ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS}

    # seed-free reference
    up, dn = currents(session)
    nominal = 0.5 * (up + dn)
    progress.write(f"seed-free up {up * 1e6:.4f} uA dn {dn * 1e6:.4f} uA\n")

    # one netlist a seed, with mismatch in both blocks and then in each alone
    spread = {}
    for varied in (tuple(CELLS), ("bias",), ("charge_pump",)):
        deviations, mismatches = [], []
        for seed in seeds:
            text = [mismatch.apply(texts[cell], seed * 100 + index, vth_sigma) if cell in varied else texts[cell]
                    for index, cell in enumerate(CELLS)]
            session.netlist = session.path(f"cells_{'_'.join(varied)}_seed{seed:02d}.spice")
            session.netlist.write_text("\n".join(text))
            up, dn = currents(session)
            deviations.append(0.5 * (up + dn) / nominal - 1.0)
            mismatches.append(pump.mismatch(up, dn))
            progress.write(f"{'+'.join(varied)} seed {seed:2d} up {up * 1e6:.4f} uA dn {dn * 1e6:.4f} uA "
                           f"mean {deviations[-1] * 100:+.3f} % up-dn {mismatches[-1] * 100:.3f} %\n")
        spread[varied] = (np.array(deviations), np.array(mismatches))

    deviations, mismatches = spread[tuple(CELLS)]
    figure("icp_sigma_pct", np.std(deviations, ddof=1) * 100)
    figure("icp_worst_pct", np.max(np.abs(deviations)) * 100)
    figure("icp_mean_shift_pct", np.mean(deviations) * 100)
    figure("up_dn_mismatch_worst_pct", np.max(mismatches) * 100)
    figure("icp_sigma_bias_only_pct", np.std(spread[("bias",)][0], ddof=1) * 100)
    figure("icp_sigma_pump_only_pct", np.std(spread[("charge_pump",)][0], ddof=1) * 100)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    progress.write(f"cpu {sum(use.ru_utime + use.ru_stime for use in usage):.1f} s, ngspice included\n")
    progress.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, mismatch.MismatchError, ValueError) as error:
        print(f"pump mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
