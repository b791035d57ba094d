"""ngspice runs for the Rowvane benches"""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

SPICEINIT = """osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
"""

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE_MARKS = (
    "aborted",
    "timestep too small",
    "iteration limit reached",
    "error",
    "no such vector",
    "could not find",
    "unknown subckt",
    "unable to find definition",
)
MEASURE_FAILURE = re.compile(r"meas.*fail|fail.*meas", re.I)
# SPICE scale suffixes, as a value such as {1.2meg*res_scale} writes them
UNIT_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    log: str
    values: dict = field(default_factory=dict)
    steps: int = 0
    iterations: int = 0
    cpu_s: float = 0.0

    def value(self, name):
        if name not in self.values:
            raise SimulationError(f"{self.name}: no value '{name}' in the log")
        return self.values[name]


def _environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"${variable} is not set; run the bench through signoff")
    path = Path(value)
    if not path.exists():
        raise SimulationError(f"${variable} names {path}, which does not exist")
    return path


def header():
    return _environment_path("SIGNOFF_HEADER")


def netlist():
    return _environment_path("SIGNOFF_NETLIST")


def workdir():
    return _environment_path("SIGNOFF_DIR")


def environment_float(variable):
    value = os.environ.get(variable)
    if value is None:
        raise SimulationError(f"${variable} is not set; run the bench through signoff")
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"${variable} is '{value}', not a number") from None


def number(text, leading=False):
    """A SPICE number with an optional scale suffix, as ngspice reads it in a device card, or with leading set the
    number that starts an element's expression, such as {1.2meg*res_scale}. Anything else raises ValueError."""
    if leading:
        match = NUMBER.match(text, re.match(r"\{?\s*", text).end())
    else:
        match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not a finite number")
    return value


def parse_log(name, log):
    """Read values, step and iteration counts from an ngspice log; raise on any failure mark."""
    lowered = log.lower()
    for mark in FAILURE_MARKS:
        if mark in lowered:
            line = next(text for text in log.splitlines() if mark in text.lower())
            raise SimulationError(f"{name}: '{line.strip()}'")
    failed_measure = MEASURE_FAILURE.search(log)
    if failed_measure:
        raise SimulationError(f"{name}: '{failed_measure.group(0)}'")

    steps = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", log, re.M)
    iterations = re.findall(r"^Total iterations\s*=\s*(\d+)", log, re.M)
    if not steps or not iterations:
        raise SimulationError(f"{name}: no 'rusage all' report, so the run did not end")

    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return Run(name, log, values, int(steps[-1]), int(iterations[-1]))


def run(deck, folder, name):
    """Run one deck in batch mode and return its parsed log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists():
        raise SimulationError(f"BSIM-CMG model {OSDI} is missing")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            errors="replace",
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    result = parse_log(name, log)
    result.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    if not names or any(VALUE_LINE.match(f"x = {name}") for name in names):
        raise SimulationError(f"{path} has no names row; set wr_vecnames")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but rows of another width")
    return {name: data[:, column] for column, name in enumerate(names)}


class Tally:
    def __init__(self):
        self.steps = 0
        self.iterations = 0
        self.cpu_s = 0.0
        self.runs = 0

    def add(self, result):
        self.steps += result.steps
        self.iterations += result.iterations
        self.cpu_s += result.cpu_s
        self.runs += 1
        progress(f"{result.name}: {result.steps} steps, {result.iterations} iterations, {result.cpu_s:.1f} s")
        return result

    def run_deck(self, deck, folder, name):
        """Run a deck and add it, a failed run's CPU time included before its failure is raised."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return self.add(run(deck, folder, name))
        except SimulationError:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.add(Run(name, "", cpu_s=(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)))
            raise

    def print_totals(self):
        print(f"steps = {self.steps}")
        print(f"cpu_s = {self.cpu_s:.1f}")


def report(figures, tally, bench):
    """Print every figure and the tally and return 0, or return 1 before printing if a figure is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            progress(f"{bench} bench failed: {name} is not a number")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    tally.print_totals()
    return 0


def progress(message):
    print(message, file=sys.stderr, flush=True)
