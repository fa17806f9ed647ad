"""Flow bench: pll_ctrl through the kit's stock OpenROAD flow (make flow), and the routed block's figures."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from jonspan.cputime import total_seconds
from jonspan.spice import ROOT

DESIGN = Path("reports") / "asap7" / "pll_ctrl" / "base"
ROUTE_LOG = Path("logs") / "asap7" / "pll_ctrl" / "base" / "5_2_route.log"
SECTIONS = ["setup slow", "hold slow", "setup fast", "hold fast", "cells", "derate", "power slow",
            "power fast"]


class FlowError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def work_dir():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def sections(text):
    """The flow report's sections by title; each must be present once."""
    found = {}
    title = None
    for line in text.splitlines():
        heading = re.match(r"^== (.+)$", line)
        if heading:
            title = heading.group(1).strip()
            if title in found:
                raise FlowError(f"the flow report holds section '{title}' twice")
            found[title] = []
        elif title is not None and line.strip():
            found[title].append(line.strip())
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"the flow report has no section {', '.join(missing)}")
    return found


def field(lines, key, title):
    for line in lines:
        words = line.split()
        if words and words[0] == key:
            try:
                return float(words[1])
            except (IndexError, ValueError) as error:
                raise FlowError(f"section '{title}' has an unreadable {key} line: {line}") from error
    raise FlowError(f"section '{title}' gives no {key}")


def derate_pct(lines):
    """Smallest derate that the routed timing applied, late on the worst setup path and early on the worst
    hold path: each path's delay with the derate against the same path without it."""
    shares = []
    for check, sign in (("setup", 1.0), ("hold", -1.0)):
        line = next((line for line in lines if line.split()[0] == check), None)
        match = line and re.match(r"^\w+ derated_ps (\S+) plain_ps (\S+)$", line)
        if not match:
            raise FlowError(f"section 'derate' has no readable {check} line")
        derated, plain = float(match.group(1)), float(match.group(2))
        if plain <= 0:
            raise FlowError(f"the {check} path's delay without derate is {plain} ps")
        shares.append(sign * (derated / plain - 1.0) * 100.0)
    return min(shares)


def read_report(text):
    """Figures from flow/report.tcl's output."""
    found = sections(text)
    values = {}
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            title = f"{check} {corner}"
            values[f"{check}_slack_{corner}_ps"] = field(found[title], "slack_ps", title)
    values["derate_pct"] = round(derate_pct(found["derate"]), 3)
    values["cell_count"] = int(field(found["cells"], "cell_count", "cells"))
    values["cell_area_um2"] = field(found["cells"], "cell_area_um2", "cells")
    values["die_area_um2"] = field(found["cells"], "die_area_um2", "cells")
    for corner in ("slow", "fast"):
        values[f"power_{corner}_uw"] = round(field(found[f"power {corner}"], "total_w", f"power {corner}") * 1e6, 2)
    return values


def route_violations(drc_report, route_log):
    """Violations left by detailed routing: the entries of its final DRC report, which must agree with the
    last count in its log."""
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the route log gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the route log's last count ({counts[-1]}) differs from the DRC report's {entries} entries")
    return entries


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"the flow left no {path}: {error}") from error


def run_flow(work):
    command = ["make", "--no-print-directory", "flow", f"FLOW_WORK={work}"]
    with open(work.parent / "flow_make.log", "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"make flow failed with status {status} (see {work.parent / 'flow_make.log'})")


def main():
    started = time.time()
    work = work_dir()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        values = read_report(read(work / "flow_report.txt"))
        violations = route_violations(read(work / DESIGN / "5_route_drc.rpt"), read(work / ROUTE_LOG))
    except FlowError as error:
        log(f"flow bench: {error}")
        return 1
    print(f"route_violations = {violations}")
    for name, value in values.items():
        print(f"{name} = {value}")
    log(f"flow bench: the stock OpenROAD flow on pll_ctrl, asap7, timed at its slow and fast corners, "
        f"{total_seconds():.1f} s CPU, {time.time() - started:.1f} s wall")
    print(f"cpu_s = {total_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
