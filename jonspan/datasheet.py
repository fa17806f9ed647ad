"""Margins table for the README and characteristics tables for the datasheet, from one signoff run.

python3 -m jonspan.datasheet RUN, where RUN is a sign-off run's spec folder (build/signoff/jonspan/spec):
its values.csv and each bench's command.log by corner. The tables are written between the marked lines of
README.md and doc/datasheet.rst.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from jonspan.design import RESET_TRIM
from jonspan.spice import ROOT

LIMITS = ROOT / "signoff" / "jonspan.limits.toml"
CONFIGURATION = ROOT / "signoff" / "jonspan.toml"
CORNERS = ("tt", "ss", "ff")
WIRE2 = "_wire_scale_2"
GENERATOR = "python3 -m jonspan.datasheet"

# Bench and source of each figure's bench, as the tables name them
SOURCES = {
    "ring": "ring bench, transistors",
    "phases": "phases bench, transistors",
    "divider": "divider bench, transistors",
    "spur": "spur bench, transistors",
    "model": "model bench, model",
    "loop": "loop bench, transistor run (the whole IP)",
    "logic": "logic bench, RTL",
    "flow": "flow bench, routed pll_ctrl with extracted wires",
    "monitor": "monitor bench, transistors",
}
FIGURE_SOURCES = {
    "model.jitter_rms_ps": "model bench, estimate from .noise and the ring's ISF",
    "loop.model_error_pct": "loop bench, settling run against the model",
    "loop.static_phase_error_ps": "loop bench, settling run",
    "loop.locked": "loop bench, settling run and transistor run",
    "model.kpd_over_icp": "model bench, detector and pump runs on transistors",
    "phases.monitor_error_ps": "phases bench, the monitor's pair paths in the seed decks (transistors)",
    "phases.monitor_planted_plus_ps": "phases bench, the monitor's pair paths with a planted load (transistors)",
    "phases.monitor_planted_minus_ps": "phases bench, the monitor's pair paths with a planted load (transistors)",
    "model.supply_dj_worst_ps": "model bench, model fed by a stepped transistor deck of the supply's paths",
    "model.supply_step_ps": "model bench, model fed by a stepped transistor deck of the supply's paths",
}

# The results table keeps the specification's order of benches, while the limits file lists the longest first
SPECIFICATION_ORDER = ("ring", "spur", "phases", "monitor", "divider", "model", "loop", "logic", "flow")

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class DatasheetError(Exception):
    pass


# Inputs

def read_values(path):
    """Rows of values.csv as (row, where, value or None, unit); an empty value is a row not measured."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise DatasheetError(f"{path} does not start with row,where,value,unit")
        rows = []
        for number, line in enumerate(reader, start=2):
            if len(line) < 4 or not line[0] or not line[1]:
                raise DatasheetError(f"{path}:{number}: garbled line {line}")
            rows.append((line[0], line[1], _number(line[2], f"{path}:{number}") if line[2] else None, line[3]))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_figures(path):
    """The 'name = value' lines that a bench prints, as floats."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = _number(match.group(2), f"{path}: {match.group(1)}")
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["spec"]


def read_own_rows(path=CONFIGURATION):
    """The project's own rows, which the sign-off's configuration holds beside the included limits."""
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


# Margins

def margin_pct(value, low=None, high=None):
    """Distance from value to the nearer limit, in percent of that limit's magnitude, or of the half width
    for a window. Negative when the limit is missed; None where a limit is zero."""
    if low is None and high is None:
        raise DatasheetError("a margin needs a limit")
    if low is not None and high is not None:
        half = (high - low) / 2
        if not half > 0:
            raise DatasheetError("an empty window")
        return 100 * min(value - low, high - value) / half
    limit = high if high is not None else low
    if limit == 0:
        return None
    distance = high - value if high is not None else value - low
    return 100 * distance / abs(limit)


def worst(entries, low=None, high=None):
    """The (where, value) of entries with the least margin, or with the largest value against a zero upper
    limit and the smallest against a zero lower one."""
    entries = [(where, value) for where, value in entries if value is not None]
    if not entries:
        return None

    def key(entry):
        margin = margin_pct(entry[1], low, high)
        if margin is not None:
            return margin
        return -entry[1] if high is not None else entry[1]

    return min(entries, key=key)


def is_flag(spec):
    """A pass or fail row: at least 1 with no unit."""
    return spec.get("min") == 1 and "max" not in spec and not spec.get("unit")


def _unit(unit):
    return "" if not unit else unit if unit == "%" else f" {unit}"


def limit_text(spec):
    unit = _unit(spec.get("unit"))
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def source(figure):
    return FIGURE_SOURCES.get(figure, SOURCES[figure.split(".")[0]])


def margins(limits, values):
    """Every binding row with its worst value over the corners at each wire scale and its margin."""
    by_row = {}
    for row, where, value, _ in values:
        by_row.setdefault(row, []).append((where, value))
    twins = {spec["name"][:-len("_wire2")] for spec in limits if spec["name"].endswith("_wire2")}
    table = []
    for spec in sorted(limits, key=lambda spec: specification_rank(spec["figure"])):
        if spec.get("stretch") or spec["name"].endswith("_wire2") or ("min" not in spec and "max" not in spec):
            continue
        low, high = spec.get("min"), spec.get("max")
        if spec["name"] not in by_row:
            raise DatasheetError(f"values.csv has no row {spec['name']}")
        first = worst(by_row[spec["name"]], low, high)
        second = None
        if spec["name"] in twins:
            twin = spec["name"] + "_wire2"
            if twin not in by_row:
                raise DatasheetError(f"values.csv has no row {twin}")
            second = worst(by_row[twin], low, high)
        present = [entry for entry in (first, second) if entry is not None]
        if not present:
            margin = None
        else:
            least = worst(present, low, high)
            margin = None if is_flag(spec) else margin_pct(least[1], low, high)
        table.append(dict(name=spec["name"], about=spec.get("about", spec["name"]), limit=limit_text(spec),
                          limit_value=high if high is not None else low,
                          unit=spec.get("unit", ""), wire1=first, wire2=second, twin=spec["name"] in twins,
                          margin=margin, flag=is_flag(spec), source=source(spec["figure"])))
    return table


def specification_rank(figure):
    bench = figure.split(".")[0]
    if bench not in SPECIFICATION_ORDER:
        raise DatasheetError(f"figure {figure} comes from a bench that the results table does not place")
    return SPECIFICATION_ORDER.index(bench)


def _value_text(entry, unit):
    if entry is None:
        return "not measured"
    where, value = entry
    return f"{value:.4g}{_unit(unit)} ({where.split(' ')[0]})"


def margins_markdown(table, run):
    lines = [f"<!-- Generated by `{GENERATOR}` from the {run}; do not edit by hand. -->", "",
             "| Row | Limit | Worst, wire scale 1 | Worst, wire scale 2 | Margin | Run, source |",
             "|---|---|---|---|---|---|"]
    for entry in table:
        if entry["flag"]:
            margin = "pass or fail" if entry["wire1"] else "not measured"
        elif entry["margin"] is None:
            margin = "zero limit" if entry["wire1"] else "not measured"
        else:
            margin = f"{entry['margin']:.0f}%" if abs(entry["margin"]) >= 10 else f"{entry['margin']:.1f}%"
            if entry["unit"] in ("dB", "dBc"):
                margin += f" ({entry['margin'] * abs(entry['limit_value']) / 100:.1f} dB)"
        wire2 = _value_text(entry["wire2"], entry["unit"]) if entry["twin"] else "no wire loads"
        lines.append(f"| {entry['about']} | {entry['limit']} | {_value_text(entry['wire1'], entry['unit'])} | "
                     f"{wire2} | {margin} | {entry['source']} |")
    return "\n".join(lines)


def narrow(table, least=10.0):
    """Names of the rows with a margin under least percent, smallest first."""
    rows = [entry for entry in table if entry["margin"] is not None and entry["margin"] < least]
    return [entry["name"] for entry in sorted(rows, key=lambda entry: entry["margin"])]


# Characteristics

# Calibration holds band and trim while the ring's gain moves with temperature, so the loop's figures stand
# only at the temperature where it ran
SAME_TEMPERATURE = "after trim at the same temperature, every band and N"

# name, conditions, bench, figure, unit, scale, digits, source
CHARACTERISTICS = [
    ("Lowest frequency, band 15", "vtune 0.38 V (vhi)", "ring", "fmin_ghz", "GHz", 1, 3, None),
    ("Highest frequency, band 0", "vtune 0.22 V (vlo)", "ring", "fmax_ghz", "GHz", 1, 3, None),
    ("Band overlap, smallest", "adjacent bands", "ring", "overlap_min_pct", "%", 1, 3, None),
    ("Fine range, smallest", "one band, vtune 0.22 to 0.38 V", "ring", "fine_range_min_pct", "%", 1, 3, None),
    ("KVCO at the 4.0 GHz lock point", "lock band", "ring", "lock_kvco_ghz_per_v", "GHz/V", 1, 3, None),
    ("Duty cycle of the ring, least", "every band", "ring", "duty_min_pct", "%", 1, 3, None),
    ("Duty cycle of the ring, most", "every band", "ring", "duty_max_pct", "%", 1, 3, None),
    ("Lane duty cycle, least", "4.0 GHz, 3 fF lane load", "phases", "lane_duty_min_pct", "%", 1, 3, None),
    ("Lane duty cycle, most", "4.0 GHz, 3 fF lane load", "phases", "lane_duty_max_pct", "%", 1, 3, None),
    ("Supply pushing", "4.0 GHz lock point", "ring", "supply_pushing_ghz_per_v", "GHz/V", 1, 3, None),
    ("Phase spacing error, worst seed", "4.0 GHz, 16 mismatch seeds", "phases", "spacing_error_ps", "ps", 1, 3, None),
    ("Loop bandwidth, smallest", SAME_TEMPERATURE, "model", "bandwidth_min_mhz", "MHz", 1, 3, None),
    ("Loop bandwidth, largest", SAME_TEMPERATURE, "model", "bandwidth_max_mhz", "MHz", 1, 3, None),
    ("Phase margin, smallest", SAME_TEMPERATURE, "model", "phase_margin_min_deg", "deg", 1, 3, None),
    ("Icp·KVCO/N after trim, largest deviation", "every band and N", "model", "loop_gain_error_pct", "%", 1, 3, None),
    ("Static phase error", "4.0 GHz, trim at reset", "loop", "static_phase_error_ps", "ps", 1, 3,
     FIGURE_SOURCES["loop.static_phase_error_ps"]),
    ("Reference spur", "250 MHz offset, 4.0 GHz", "spur", "reference_spur_dbc", "dBc", 1, 3, None),
    ("Random jitter, 10 kHz to 100 MHz", "4.0 GHz", "model", "jitter_rms_ps", "ps", 1, 3,
     FIGURE_SOURCES["model.jitter_rms_ps"]),
    (f"Pump current at the reset trim code {RESET_TRIM}", "vcp at the lock point", "model",
     f"icp_code{RESET_TRIM}_ua", "µA", 1, 3, None),
    ("Lock time from reset", "N = 16, calibration included", "model", "lock_time_n16_us", "µs", 1, 3, None),
    ("Loop filter capacitance as area", "at 10 fF/µm²", "model", "filter_area_um2", "µm²", 1, 4, None),
]

# name, bench, figure, scale to mW
POWER = [
    ("Ring at 4.0 GHz", "ring", "ring_power_mw", 1.0),
    ("Prescaler, feedback counter and div8 at 4.2 GHz, largest over N", "divider", "divider_power_uw", 1e-3),
    ("Whole IP in lock, lanes loaded", "loop", "power_mw", 1.0),
]


def corner_figures(run, bench, wire2=False):
    """Figures of a bench at tt, ss and ff, one wire scale; a corner that the bench did not run is missing."""
    run = Path(run)
    found = {}
    for corner in CORNERS:
        log = run / bench / (corner + (WIRE2 if wire2 else "")) / "command.log"
        if log.exists():
            found[corner] = read_figures(log)
    if not found:
        raise DatasheetError(f"{run / bench} holds no command.log at any corner")
    return found


def spread(figures, name, scale=1.0):
    """Least, typical (tt) and greatest of a figure over the corners that printed it."""
    values = {corner: entry[name] * scale for corner, entry in figures.items() if name in entry}
    if not values:
        raise DatasheetError(f"no corner printed {name}")
    return min(values.values()), values.get("tt"), max(values.values())


def _cell(value, digits):
    return "" if value is None else f"{value:.{digits}g}"


def rst_table(header, rows, title="", widths=None):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def characteristics_rst(run, label):
    cache = {}

    def figures(bench, wire2):
        if (bench, wire2) not in cache:
            cache[bench, wire2] = corner_figures(run, bench, wire2)
        return cache[bench, wire2]

    rows = []
    for name, conditions, bench, figure, unit, scale, digits, where in CHARACTERISTICS:
        one = spread(figures(bench, False), figure, scale)
        two = spread(figures(bench, True), figure, scale)
        rows.append([name, conditions, *(_cell(v, digits) for v in one), *(_cell(v, digits) for v in two), unit,
                     where or SOURCES[bench]])
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Min, wire x2", "Typ, wire x2", "Max, wire x2",
              "Unit", "Run, source"]
    return generated(label) + rst_table(header, rows, f"From the {label}")


def power_rst(run, label):
    rows = []
    values = {}
    for name, bench, figure, scale in POWER:
        typical = [spread(corner_figures(run, bench, wire2), figure, scale)[1] for wire2 in (False, True)]
        values[figure] = typical
        rows.append([name, *(_cell(value, 3) for value in typical), "mW", SOURCES[bench]])
    rest = [values["power_mw"][k] - values["ring_power_mw"][k] - values["divider_power_uw"][k] for k in (0, 1)]
    rows.insert(2, ["Lane buffers, pump, bias, clamp and PFD, by difference", *(_cell(v, 3) for v in rest), "mW",
                    "difference of the rows above and below"])
    # The logic has no wire-scale twin, and the flow times no tt corner: its larger corner stands in both columns
    logic = logic_power_mw(run)
    rows.append([LOGIC_POWER, _cell(logic, 3), _cell(logic, 3), "mW", SOURCES["flow"] + ", the larger of its corners"])
    rows.append(["Whole IP with pll_ctrl", *(_cell(value + logic, 3) for value in values["power_mw"]), "mW",
                 "sum of the two rows above"])
    header = ["Block", "tt", "tt, wire x2", "Unit", "Run, source"]
    return generated(label) + rst_table(header, rows, f"From the {label}")


LOGIC_POWER = "pll_ctrl at the activity of one calibration"


def flow_figures(run):
    found = corner_figures(run, "flow")
    if "tt" not in found:
        raise DatasheetError(f"{Path(run) / 'flow'} holds no run")
    return found["tt"]


def logic_power_mw(run):
    figures = flow_figures(run)
    try:
        return max(figures["power_slow_uw"], figures["power_fast_uw"]) * 1e-3
    except KeyError as error:
        raise DatasheetError(f"the flow bench printed no {error.args[0]}") from error


def logic_rst(run, label):
    figures = flow_figures(run)
    rows = []
    for name, figure, digits, unit in LOGIC:
        if figure not in figures:
            raise DatasheetError(f"the flow bench printed no {figure}")
        rows.append([name, _cell(figures[figure], digits), unit])
    return generated(label) + rst_table(["Parameter", "Value", "Unit"], rows, f"From the {label}, flow bench")


# name, figure, digits, unit
LOGIC = [
    ("Standard cells, without fill and taps", "cell_count", 5, ""),
    ("Standard-cell area", "cell_area_um2", 4, "µm²"),
    ("Die area", "die_area_um2", 4, "µm²"),
    ("Power at the SS Liberty corner, 4.0 GHz, one calibration's activity", "power_slow_uw", 3, "µW"),
    ("Power at the FF Liberty corner, 4.0 GHz, one calibration's activity", "power_fast_uw", 3, "µW"),
]


# Writing

def generated(label):
    return f".. Generated by ``{GENERATOR}`` from the {label}; do not edit by hand.\n\n"


def replace_between(text, begin, end, body):
    """text with the lines between the marker lines begin and end replaced by body."""
    first = text.find(begin)
    last = text.find(end)
    if first < 0 or last < 0 or last < first:
        raise DatasheetError(f"the markers {begin!r} and {end!r} are missing or out of order")
    start = first + len(begin)
    return text[:start] + "\n" + body.rstrip("\n") + "\n" + text[last:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("run", help="a sign-off run's spec folder, holding values.csv")
    parser.add_argument("--label", help="how the tables name the run (default: the folder as given)")
    args = parser.parse_args(argv)
    label = args.label or args.run
    try:
        table = margins(read_limits(), read_values(Path(args.run) / "values.csv"))
        readme = ROOT / "README.md"
        own = margins(read_own_rows(), read_values(Path(args.run) / "values.csv"))
        text = replace_between(readme.read_text(), "<!-- margins -->", "<!-- end margins -->",
                               margins_markdown(table, label))
        readme.write_text(replace_between(text, "<!-- own rows -->", "<!-- end own rows -->",
                                          margins_markdown(own, label)))
        sheet = ROOT / "doc" / "datasheet.rst"
        text = sheet.read_text()
        text = replace_between(text, ".. begin characteristics table", ".. end characteristics table", characteristics_rst(args.run, label))
        text = replace_between(text, ".. begin power table", ".. end power table", power_rst(args.run, label))
        text = replace_between(text, ".. begin logic table", ".. end logic table", logic_rst(args.run, label))
        sheet.write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in narrow(table):
        print(f"under 10% margin: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
