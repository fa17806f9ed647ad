"""The datasheet's supply ripple tables, from the model bench's supply.csv in a sign-off run and the supply bench's
check.csv.

python3 -m jonspan.supply_table RUN --check FOLDER, where RUN is a sign-off run's spec folder (model/tt, ss and ff
hold supply.csv) and FOLDER the supply bench's (build/supply/tt). The tables go between the marked lines of
doc/datasheet.rst.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

from jonspan.datasheet import DatasheetError, replace_between, rst_table
from jonspan.spice import ROOT

CORNERS = ("tt", "ss", "ff")
TONES = ((1e6, "1 MHz"), (10e6, "10 MHz"), (100e6, "100 MHz"), (1e9, "1 GHz"))
MILLIVOLT = 1e-3
SHEET = ROOT / "doc" / "datasheet.rst"
BEGIN, END = ".. begin supply table", ".. end supply table"
GENERATOR = "python3 -m jonspan.supply_table"

MODEL_COLUMNS = ("corner", "kind", "tone_hz", "amplitude_v", "dj_closed_pp_s")
WORST = "worst"
CHECK_COLUMNS = ("corner", "band", "vtune_v", "frequency_hz", "pushing_hz_per_v", "tone_hz", "amplitude_v",
                 "measured_pp_s", "model_open_pp_s", "ratio", "phase_deg")


class SupplyTableError(ValueError):
    pass


def _rows(path, columns):
    path = Path(path)
    if not path.exists():
        raise SupplyTableError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise SupplyTableError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise SupplyTableError(f"{path} holds no rows")
    return rows


def _number(row, name, path):
    try:
        value = float(row[name])
    except (TypeError, ValueError):
        raise SupplyTableError(f"{path}: {name} {row[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise SupplyTableError(f"{path}: {name} {row[name]!r} is not finite")
    return value


def _positive(row, name, path):
    value = _number(row, name, path)
    if not value > 0:
        raise SupplyTableError(f"{path}: {name} {row[name]!r} is not positive")
    return value


def read_model(path, corner):
    """{tone (Hz): closed-loop deterministic jitter peak to peak for 1 mV (s)} from one corner's supply.csv, with
    WORST: (tone, jitter) for the tone that moves the lanes most."""
    found = {}
    for row in _rows(path, MODEL_COLUMNS):
        if row["corner"] != corner:
            raise SupplyTableError(f"{path} holds a row of corner {row['corner']!r}, not {corner}")
        if row["kind"] not in ("tone", WORST):
            raise SupplyTableError(f"{path} holds a row of kind {row['kind']!r}")
        tone = _positive(row, "tone_hz", path)
        per_millivolt = _positive(row, "dj_closed_pp_s", path) / (_positive(row, "amplitude_v", path) / MILLIVOLT)
        key = WORST if row["kind"] == WORST else tone
        if key in found:
            raise SupplyTableError(f"{path} holds {'the worst tone' if key == WORST else f'{tone:g} Hz'} twice")
        found[key] = (tone, per_millivolt) if key == WORST else per_millivolt
    missing = [label for tone, label in TONES if tone not in found] + ([] if WORST in found else ["the worst tone"])
    if missing:
        raise SupplyTableError(f"{path} has no row at {', '.join(missing)}")
    worst = found[WORST][1]
    if any(found[tone] > worst * (1 + 1e-6) for tone, _ in TONES):
        raise SupplyTableError(f"{path}: a tone of the table gives more than the worst tone")
    return found


def read_run(run):
    """read_model at every corner of a sign-off run's spec folder; a missing corner fails."""
    return {corner: read_model(Path(run) / "model" / corner / "supply.csv", corner) for corner in CORNERS}


def read_check(folder):
    """The supply bench's rows, one an amplitude, with the figures per mV."""
    path = Path(folder) / "check.csv"
    checks = []
    for row in _rows(path, CHECK_COLUMNS):
        millivolts = _positive(row, "amplitude_v", path) / MILLIVOLT
        checks.append(dict(
            corner=row["corner"], band=int(_number(row, "band", path)), vtune=_number(row, "vtune_v", path),
            frequency=_positive(row, "frequency_hz", path), pushing=_number(row, "pushing_hz_per_v", path),
            tone=_positive(row, "tone_hz", path), millivolts=millivolts,
            measured=_positive(row, "measured_pp_s", path) / millivolts,
            model=_positive(row, "model_open_pp_s", path) / millivolts,
            ratio=_positive(row, "ratio", path), phase=_number(row, "phase_deg", path)))
        if not checks[-1]["corner"]:
            raise SupplyTableError(f"{path}: a row names no corner")
    return checks


def _digits(value):
    """Three significant digits, without a trailing point."""
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def _frequency(hertz):
    return f"{hertz / 1e9:.3g} GHz" if hertz >= 1e9 else f"{hertz / 1e6:.3g} MHz"


def model_rst(figures, label):
    rows = [[name] + [_digits(figures[corner][tone] * 1e12) for corner in CORNERS] for tone, name in TONES]
    rows.append(["Worst tone"] + [f"{_digits(figures[corner][WORST][1] * 1e12)} at {_frequency(figures[corner][WORST][0])}"
                                  for corner in CORNERS])
    title = (f"Deterministic jitter at the lanes in ps peak to peak for 1 mV of supply ripple, closed loop, at "
             f"4.0 GHz (from the {label}, model bench, model)")
    return rst_table(["Tone on vdd"] + list(CORNERS), rows, title)


def check_rst(checks, label):
    rows = [[entry["corner"], _frequency(entry["tone"]), f"{entry['millivolts']:g}", _digits(entry["measured"] * 1e12),
             _digits(entry["model"] * 1e12), f"{entry['ratio']:.3f}", f"{entry['phase']:+.1f}",
             f"{entry['pushing'] / 1e9:.2f}"] for entry in checks]
    header = ["Corner", "Tone", "Ripple (mV)", "Transistors (ps per mV)", "Model, open loop (ps per mV)",
              "Ratio", "Angle from the model (deg)", "Pushing (GHz/V)"]
    title = f"Open-loop check on transistors, deterministic jitter peak to peak (from the {label})"
    return rst_table(header, rows, title)


def tables(run, folder, label, check_label, command):
    text = f".. Generated by ``{command}``; do not edit by hand.\n\n"
    return text + model_rst(read_run(run), label) + "\n\n" + check_rst(read_check(folder), check_label) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="supply ripple tables for the datasheet")
    parser.add_argument("run", help="a sign-off run's spec folder, holding model/tt, ss and ff")
    parser.add_argument("--check", required=True, help="the supply bench's folder, holding check.csv")
    parser.add_argument("--label", help="how the tables name the sign-off run (default: the folder as given)")
    parser.add_argument("--check-label", help="how the tables name the supply bench's run (default: its folder)")
    parser.add_argument("--sheet", default=str(SHEET), help="the datasheet to write (default doc/datasheet.rst)")
    args = parser.parse_args(argv)
    label = args.label or f"sign-off run in {args.run}"
    check_label = args.check_label or f"supply bench (python3 -m benches.supply) in {args.check}"
    command = f"{GENERATOR} {args.run} --check {args.check}"
    try:
        body = tables(args.run, args.check, label, check_label, command)
        sheet = Path(args.sheet)
        sheet.write_text(replace_between(sheet.read_text(), BEGIN, END, body))
    except (SupplyTableError, DatasheetError, OSError) as error:
        print(f"supply table: {error}", file=sys.stderr)
        return 1
    print(body, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
