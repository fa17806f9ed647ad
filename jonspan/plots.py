"""Plots for the README: tuning curves and the lock transient from make's runs, the pump's transfer from the pump
bench at three corners, and phase noise from a sign-off run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jonspan.datasheet import DatasheetError, read_figures  # noqa: E402
from jonspan.design import LOCK_HZ  # noqa: E402
from jonspan.jitter import JitterError, integrated_jitter  # noqa: E402
from jonspan.spice import ROOT, read_table  # noqa: E402

OUT = ROOT / "doc" / "plots"

# The limits judge model.jitter_rms_ps at ss only, so the sign-off's model bench writes its spectrum there
JITTER_CORNER = "ss"
JITTER_FIGURE = "jitter_rms_ps"
SPECTRUM_COLUMNS = ("frequency_hz", "free_running", "ring", "resistors", "pump", "total")

# The table has six digits and the figure four, so a larger gap means they come from different runs
AGREEMENT = 1e-3


def tuning_curves(corner="tt", run=None, label=None):
    """The ring bench's curves at corner, from its own run under build/ or from a sign-off run's spec folder."""
    source = (Path(run) / "ring" if run else ROOT / "build" / "ring") / corner / "curves.csv"
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing; run make ring first, or name a sign-off run that holds it")
    with open(source) as handle:
        rows = [(int(row["band"]), float(row["vtune_v"]), float(row["frequency_hz"])) for row in csv.DictReader(handle)]
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for band in sorted({row[0] for row in rows}):
        points = sorted((v, f) for b, v, f in rows if b == band)
        axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], marker=".", label=f"{band}")
    axes.axhspan(2.5, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning curves, ring bench at {corner} (transistors)"
                   + (f"\nsign-off run {label}" if label else ""), fontsize=9)
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_curves.png")
    plt.close(figure)


def lock_transient(corner="tt", run=None, label=None):
    """The loop bench's settling run from fb 40 ps late, with the event model from the same start, from its own
    run under build/ or from a sign-off run's spec folder."""
    folder = (Path(run) / "loop" if run else ROOT / "build" / "loop") / corner
    run, errors = folder / "settling.txt", folder / "settling_phase_errors.csv"
    for source in (run, errors):
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing; run make loop CORNER={corner} first")
    with open(errors) as handle:
        rows = [(float(row["ref_edge_s"]), float(row["run_ps"]), float(row["model_ps"])) for row in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"{errors} holds no phase errors")
    edges, measured, predicted = (np.array(column) for column in zip(*rows))
    (time, _), _, (_, vtune), *_ = read_table(run)
    window = time >= edges[0]
    since = (time[window] - edges[0]) * 1e9
    step = max(1, since.size // 4000)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.8), dpi=100, sharex=True)
    top.plot((edges - edges[0]) * 1e9, measured, marker=".", linewidth=0.8, label="settling run")
    top.plot((edges - edges[0]) * 1e9, predicted, linestyle="--", linewidth=0.8, label="event model")
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7)
    top.set_title(f"Settling run at {corner} from a 40 ps phase error, N = 16 (loop bench: transistor\n"
                  "detector, pump, bias, clamp and filter, ring and dividers fitted to their transistor benches)"
                  + (f"\nsign-off run {label}" if label else ""), fontsize=7)
    bottom.plot(since[::step], vtune[window][::step] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")
    plt.close(figure)


def pump_transfer(corners=("tt", "ss", "ff"), run="pump bench at each corner"):
    """Slope of the charge a cycle over Icp, between +-x about the zero-charge offset, at the reset code and
    vmid, from the pump bench's transfer.csv at each corner."""
    from jonspan import design, pump

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in corners:
        source = ROOT / "build" / "pump" / corner / "transfer.csv"
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing; run make pump CORNER={corner} first")
        with open(source) as handle:
            rows = [row for row in csv.DictReader(handle)
                    if int(row["code"]) == design.RESET_TRIM and abs(float(row["vcp_v"]) - design.VMID) < 1e-6]
        if not rows:
            raise ValueError(f"{source} holds no transfer at code {design.RESET_TRIM} and {design.VMID} V")
        offsets = np.array([float(row["offset_s"]) for row in rows])
        charges = np.array([float(row["charge_c"]) for row in rows])
        icp = float(rows[0]["icp_a"])
        spans = sorted(offset for offset in offsets if offset > 0)
        ratios = [pump.transfer_slope(offsets, charges, span) / icp for span in spans]
        axes.plot(np.array(spans) * 1e12, ratios, marker="o", label=f"{corner} (Icp {icp * 1e6:.1f} uA)")
    axes.axhspan(0.95, 1.05, color="0.9", zorder=0)
    axes.set_xscale("log")
    axes.set_xticks([span * 1e12 for span in pump.TRANSFER_OFFSETS], [f"{span * 1e12:g}" for span in pump.TRANSFER_OFFSETS])
    axes.minorticks_off()
    axes.set_xlabel("x, offset from zero charge (ps)")
    axes.set_ylabel("(Q(+x) - Q(-x)) / 2x / Icp")
    axes.set_title(f"Detector and pump gain about lock, trim 3, vcp {design.VMID:.2f} V\n({run}, transistors)",
                   fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT / "pump_transfer.png")
    plt.close(figure)


def read_spectrum(source):
    """Frequencies and each column of the jitter estimate's spectrum table (rad^2/Hz, one-sided)."""
    source = Path(source)
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing; run the jitter or model bench first")
    with open(source, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in SPECTRUM_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{source} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{source} holds no spectrum")
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in SPECTRUM_COLUMNS}
    except (TypeError, ValueError):
        raise ValueError(f"{source} holds a value that is not a number") from None
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{source} holds a value that is not finite")
    return columns


def phase_noise(source, title, out=OUT):
    """Output phase noise by source and in total, from the jitter estimate's spectrum table."""
    return draw_phase_noise(read_spectrum(ROOT / source), title, out)


def draw_phase_noise(columns, title, out):
    frequency = columns["frequency_hz"]
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for name, label, style in (("free_running", "ring, free-running", ":"), ("ring", "ring in the loop", "-"),
                               ("resistors", "R2 and R3", "-"), ("pump", "pump", "-"), ("total", "total", "-")):
        # one-sided phase density to single-sideband L(f)
        axes.semilogx(frequency, 10 * np.log10(np.maximum(columns[name], 1e-30) / 2), style, label=label,
                      linewidth=1.6 if name == "total" else 1.0, color="k" if name == "total" else None)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8 if title.count("\n") > 1 else 9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # the title goes into the PNG's text as well, so that the file names its run on its own
    figure.savefig(out / "phase_noise.png", metadata={"Title": title})
    plt.close(figure)
    return out / "phase_noise.png"


def signoff_phase_noise(run, label=None, out=OUT, corner=JITTER_CORNER):
    """The phase noise plot from the model bench of a sign-off run (its spec folder), titled with the run and
    the jitter figure that the bench printed there. Returns the figure in ps."""
    folder = ROOT / run / "model" / corner
    table, log = folder / "phase_noise.csv", folder / "command.log"
    for source in (table, log):
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing: the phase noise plot needs the model bench's spectrum "
                                    f"and figures at {corner} from a sign-off run (SIGNOFF_RUN=folder, the run's "
                                    f"spec folder)")
    try:
        figures = read_figures(log)
    except DatasheetError as error:
        raise ValueError(str(error)) from None
    if JITTER_FIGURE not in figures:
        raise ValueError(f"{log} holds no {JITTER_FIGURE}: the model bench printed no jitter estimate at {corner}")
    printed = figures[JITTER_FIGURE]

    # the table's total over the band must give the printed figure back
    columns = read_spectrum(table)
    try:
        integrated = integrated_jitter(columns["frequency_hz"], columns["total"], LOCK_HZ) * 1e12
    except JitterError as error:
        raise ValueError(f"{table}: {error}") from None
    if not abs(integrated / printed - 1) <= AGREEMENT:
        raise ValueError(f"{table} integrates to {integrated:.4g} ps but {log} gives {JITTER_FIGURE} = "
                         f"{printed:g} ps: the two are not from the same run")

    label = label or str(run)
    title = (f"Output phase noise by source at {corner}, an estimate from the model bench\n"
             "(transistor .noise and ring ISF through the loop model)\n"
             f"sign-off run {label}\n"
             f"random jitter estimate {printed:g} ps rms, 10 kHz to 100 MHz at {LOCK_HZ / 1e9:.1f} GHz")
    draw_phase_noise(columns, title, out)
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jonspan.plots", description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner of the ring and loop benches' runs (default tt)")
    parser.add_argument("--signoff", metavar="RUN",
                        help="draw the phase noise at ss and the tuning curves and lock transient at --corner from "
                             "this sign-off run's spec folder")
    parser.add_argument("--label", help="how the phase noise plot names the run (default: the folder as given)")
    parser.add_argument("--run-label", help="how the transfer plot names its runs")
    parser.add_argument("--transfer", action="store_true",
                        help="draw only the pump's transfer, from the pump bench's runs at tt, ss and ff")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if args.signoff:
        label = args.label or args.signoff
        plots = [("phase noise", lambda: signoff_phase_noise(args.signoff, args.label)),
                 ("tuning curves", lambda: tuning_curves(args.corner, args.signoff, label)),
                 ("lock transient", lambda: lock_transient(args.corner, args.signoff, label))]
    elif args.transfer:
        plots = [("pump transfer", lambda: pump_transfer(run=args.run_label or "pump bench at each corner"))]
    else:
        plots = [("tuning curves", lambda: tuning_curves(args.corner)),
                 ("lock transient", lambda: lock_transient(args.corner))]

    # every plot is tried, so that one missing input does not hold back the others
    failed = False
    for name, draw in plots:
        try:
            draw()
        except (OSError, ValueError) as error:
            print(f"plots: no {name} plot: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
