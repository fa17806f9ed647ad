"""ngspice runs at one corner, under signoff or from make."""

import math
import numbers
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "jonspan.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def corner_table():
    """The corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.params[key]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def standalone_header(corner):
    if corner.process not in MODEL_FILES:
        raise SimulationError(f"corner {corner.name} names process {corner.process!r}, "
                              "which has no model file")
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner.process]
    if not model.exists():
        raise SimulationError(f"model file {model} is missing")
    lines = [f"* {corner.name}", f".include {model}", ".option seed=1", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def cell_netlist(cells):
    text = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.exists():
            raise SimulationError(f"no netlist for cell {cell}: {path}")
        text.append(path.read_text())
    return "\n".join(text)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set, although SIGNOFF_HEADER is")
    return value


def crossing_overrides(text):
    """A point off the corners from text such as 'temp=-40,vdd=0.665,res_scale=0.8' (JONSPAN_AT)."""
    found = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        key, mark, value = item.partition("=")
        if not mark or not key.strip():
            raise SimulationError(f"JONSPAN_AT item {item!r} is not name=value")
        found[key.strip().lower()] = _number(value.strip(), f"JONSPAN_AT {key.strip()}")
    return found


class Session:
    """Where a bench runs: signoff's folder, header and netlist, or its own under build/."""

    def __init__(self, bench, cells, corner=None, overrides=None):
        self.bench = bench
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = Path(_environment("SIGNOFF_DIR"))
            self.header_text = Path(_environment("SIGNOFF_HEADER")).read_text()
            self.netlist = Path(_environment("SIGNOFF_NETLIST"))
            if not self.netlist.exists():
                raise SimulationError(f"SIGNOFF_NETLIST {self.netlist} is missing")
            self.env = dict(os.environ)
            self.corner = Corner(_environment("SIGNOFF_CORNER"), _environment("SIGNOFF_PROCESS"),
                                 _number(_environment("SIGNOFF_VDD"), "SIGNOFF_VDD"),
                                 _number(_environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP"),
                                 self._signoff_params())
            self.under_signoff = True
        else:
            name = corner or os.environ.get("JONSPAN_CORNER", "tt")
            table = corner_table()
            if name not in table:
                raise SimulationError(f"unknown corner {name}")
            entry = table[name]
            params = dict(entry["params"])
            overrides = dict(overrides or {})
            overrides.update(crossing_overrides(os.environ.get("JONSPAN_AT", "")))
            vdd = overrides.pop("vdd", entry["vdd"])
            temp = overrides.pop("temp", entry["temp"])
            params.update(overrides)
            self.corner = Corner(name, entry["process"], vdd, temp, params)
            moved = dict(overrides, **({"vdd": vdd} if vdd != entry["vdd"] else {}),
                         **({"temp": temp} if temp != entry["temp"] else {}))
            suffix = "".join(f"_{key}_{value}" for key, value in moved.items())
            self.folder = ROOT / "build" / bench / f"{name}{suffix}"
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header_text = standalone_header(self.corner)
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(cell_netlist(cells))
            init = self.folder / "spiceinit"
            init.mkdir(exist_ok=True)
            osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
            (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n")
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
            self.under_signoff = False
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}  # CPU seconds of each run by name

    @staticmethod
    def _signoff_params():
        params = {}
        for key, value in os.environ.items():
            if key.startswith("SIGNOFF_") and key[8:] not in (
                    "HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "HBT", "CAP", "RES"):
                try:
                    number = float(value)
                except ValueError:
                    continue
                if not math.isfinite(number):
                    raise SimulationError(f"{key} = {value} is not a finite number")
                params[key[8:].lower()] = number
        return params

    def deck(self, body, includes=(), netlist=None):
        """A whole deck: title, corner header, cells (the session's netlist unless another is given), extra
        includes, body."""
        lines = [f"* {self.bench} at {self.corner.name}", self.header_text, f".include {netlist or self.netlist}"]
        lines += [f".include {ROOT / path}" for path in includes]
        return "\n".join(lines) + "\n" + body + "\n.end\n"

    def run(self, name, body, includes=(), stop_time=None, nice=0, netlist=None):
        """Run one deck; raise SimulationError on any ngspice error or an early stop. A run with nice > 0 yields
        the CPU to the other runs on the machine, for runs that are not on a bench's longest chain. A netlist
        given here (a mismatch draw, say) stands in for the session's in this run only, so that runs side by
        side can use different ones."""
        if stop_time is not None and not (isinstance(stop_time, numbers.Real) and 0 < stop_time < math.inf):
            raise SimulationError(f"{name}: stop time {stop_time!r} is not a positive number of seconds")
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(self.deck(body, includes, netlist))
        # ngspice's two streams go to files of their own (one file would interleave them within a printed
        # line), and the run is reaped with its own resource usage, so that its CPU time is its own when a
        # bench runs several decks side by side. The log holds the output and then the messages.
        messages_path = self.folder / f"{name}.stderr"
        with open(log_path, "w") as output, open(messages_path, "w") as messages:
            command = (["nice", "-n", str(int(nice))] if nice else []) + ["ngspice", "-b", str(deck_path)]
            process = subprocess.Popen(command, cwd=self.folder, env=self.env,
                                       stdin=subprocess.DEVNULL, stdout=output, stderr=messages)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = returncode = os.waitstatus_to_exitcode(status)
        # a run repeated under its name (a probe at twice the length, say) adds its attempts' CPU
        self.cpu[name] = self.cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        log = log_path.read_text(errors="replace") + messages_path.read_text(errors="replace")
        log_path.write_text(log)
        messages_path.unlink()
        problems = log_errors(log)
        if returncode != 0 or problems:
            raise SimulationError(f"{name}: ngspice failed ({returncode}): {'; '.join(problems[:3])}; see {log_path}")
        if stop_time is not None:
            reached = reached_time(log)
            if reached is None or reached < 0.999 * stop_time:
                raise SimulationError(f"{name}: the run stopped at {reached} s before {stop_time} s; see {log_path}")
        return log

    def path(self, name):
        return self.folder / name


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.I | re.M)


def log_errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


_REACHED = re.compile(r"^\s*stop_reached\s*=\s*(\S+)", re.M)


def _number(text, what):
    try:
        number = float(text)
    except ValueError:
        raise SimulationError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise SimulationError(f"{what}: {text!r} is not a finite number")
    return number


def reached_time(log):
    """The time printed by the deck's own 'stop_reached' measure, the last sample of the run."""
    found = _REACHED.findall(log)
    return _number(found[-1], "stop_reached") if found else None


# A value line holds one token after the equals sign. Lines with more (a measure's targ and trig) are
# not values, but a single token that is not a finite number is a garbled value and fails.
_VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S*)[ \t]*$", re.M)


def values(log):
    """Every 'name = number' line of a log, the last of each name."""
    found = {}
    for name, number in _VALUE.findall(log):
        found[name.lower()] = _number(number, f"value {name}")
    return found


def _table_fault(path, rows, columns):
    """The first row of a wrdata file that is not a whole row of finite numbers, as an error naming it."""
    for number, row in enumerate(rows, start=1):
        fields = row.split()
        if len(fields) != columns:
            return SimulationError(f"waveform file {path} line {number} has {len(fields)} values, not {columns}")
        for text in fields:
            try:
                value = float(text)
            except ValueError:
                return SimulationError(f"waveform file {path} line {number}: {text!r} is not a number")
            if not math.isfinite(value):
                return SimulationError(f"waveform file {path} line {number}: {text!r} is not a finite number")
    return SimulationError(f"waveform file {path} cannot be read as a table")


def read_table(path):
    """Columns of a wrdata file: time, value pairs, as a list of (time array, value array)."""
    import numpy as np

    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"waveform file {path} is missing or empty")
    text = path.read_text(errors="replace")

    # wrdata ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise SimulationError(f"waveform file {path} does not end with a whole row: the file is cut short")

    columns = len(text[:text.index("\n")].split())
    if columns == 0 or columns % 2:
        raise SimulationError(f"waveform file {path} line 1 has {columns} values, not time and value pairs")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (text.count("\n"), columns) or not np.all(np.isfinite(data)):
        raise _table_fault(path, text.splitlines(), columns)
    return [(data[:, 2 * k], data[:, 2 * k + 1]) for k in range(columns // 2)]


class Interactive:
    """One ngspice process in pipe mode, for a transient that stops, has sources altered and resumes.

    Every command is followed by an echo of a marker, and its output is read up to that line. A command whose
    output holds an ngspice error, or a process that ends before the marker, raises SimulationError.
    """

    MARKER = "jonspan_command_done"

    def __init__(self, session, name, body, includes=(), nice=0):
        self.session = session
        self.name = name
        self.log_path = session.folder / f"{name}.log"
        deck_path = session.folder / f"{name}.sp"
        deck_path.write_text(session.deck(body, includes))
        command = (["nice", "-n", str(int(nice))] if nice else []) + ["ngspice", "-p", str(deck_path)]
        self.process = subprocess.Popen(command, cwd=session.folder, env=session.env, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.transcript = []
        self.started = False

    def command(self, text):
        try:
            self.process.stdin.write(f"{text}\necho {self.MARKER}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            self.close(check=False)
            raise SimulationError(f"{self.name}: ngspice ended before '{text}'; see {self.log_path}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript += lines
                self.close(check=False)
                raise SimulationError(f"{self.name}: ngspice ended during '{text}'; see {self.log_path}")
            if line.strip() == self.MARKER:
                break
            lines.append(line)
        self.transcript += lines
        output = "".join(lines)
        problems = log_errors(output)
        if problems:
            self.close(check=False)
            raise SimulationError(f"{self.name}: '{text}' failed: {'; '.join(problems[:3])}; see {self.log_path}")
        return output

    def last_time(self):
        found = re.findall(r"^\s*stop_reached\s*=\s*(\S+)", self.command("let stop_reached = time[length(time)-1]\n"
                                                                          "print stop_reached"), re.M)
        if not found:
            raise SimulationError(f"{self.name}: no time reached is printed; see {self.log_path}")
        return _number(found[-1], "stop_reached")

    def advance(self, stop):
        """Run (the first time) or resume until the first time point past stop, and check that it got there."""
        self.command(f"stop when time > {stop:.9e}")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command("delete all")
        reached = self.last_time()
        if reached < stop:
            raise SimulationError(f"{self.name}: the run stopped at {reached} s before {stop} s; see {self.log_path}")
        return reached

    def close(self, check=True):
        """Quit ngspice, keep its transcript as the run's log and its CPU in the session's record."""
        if self.process.returncode is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.transcript.append(self.process.stdout.read())
            self.process.stdout.close()
            # reaped here rather than by Popen, so that the run's own CPU time is read
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.session.cpu[self.name] = self.session.cpu.get(self.name, 0.0) + usage.ru_utime + usage.ru_stime
            self.log_path.write_text("".join(self.transcript))
        if check and self.process.returncode != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {self.process.returncode}; see {self.log_path}")
