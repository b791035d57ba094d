"""Logic bench"""

import contextlib
import math
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "rowvane_logic"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
RESET_TOP = "logic_reset"
RESET_VARIANTS = {"defined inputs": 0, "unknown inputs": 1}
RESET_LEAST_CHECKS = 100
CASES_MODULE = "benches.logic_cases"
PARAMETERS = ROOT / "tests" / "cases" / "logic_nominal.json"
REFERENCE_PERIOD_NS = 4.0
SEED = 7
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}
RESET_DONE = re.compile(r"^reset test done: (\d+) checks, (\d+) unknown outputs$", re.M)


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    passed: bool
    sim_ns: float
    real_s: float


@dataclass
class Results:
    cases: list = field(default_factory=list)

    @property
    def tests(self):
        return len(self.cases)

    @property
    def failures(self):
        return sum(not case.passed for case in self.cases)

    @property
    def sim_ns(self):
        return sum(case.sim_ns for case in self.cases)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    return files


@contextlib.contextmanager
def output_to_stderr():
    """Send what child processes print to stderr, so that only figures reach stdout."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


# Read cocotb's results

def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{what} is {value}")
    return value


def read_results(path):
    """Cases of a cocotb results file; a case with a failure, error or skip has not passed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file at {path}: the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as failure:
        raise BenchError(f"results file {path} is not XML: {failure}") from None
    suites = [root] if root.tag == "testsuite" else root.findall("testsuite")
    if root.tag not in ("testsuites", "testsuite") or not suites:
        raise BenchError(f"results file {path} holds no test suite")

    results = Results()
    for suite in suites:
        cases = suite.findall("testcase")
        stated = suite.get("tests")
        if stated is not None and int(_number(stated, "a suite's test count")) != len(cases):
            raise BenchError(f"suite '{suite.get('name')}' states {stated} tests and holds {len(cases)}")
        for element in cases:
            name = element.get("name")
            if not name:
                raise BenchError(f"a test case in {path} has no name")
            marks = [child.tag for child in element if child.tag in ("failure", "error", "skipped")]
            properties = {item.get("name"): item.get("value") for item in element.iter("property")}
            unit = properties.get("sim_time_unit", "ns")
            if unit not in TIME_UNITS_NS:
                raise BenchError(f"case {name}: unknown time unit '{unit}'")
            duration = _number(properties.get("sim_time_duration"), f"case {name}: simulated time")
            real = _number(element.get("time"), f"case {name}: run time")
            results.cases.append(Case(name, not marks, duration * TIME_UNITS_NS[unit], real))

        # Cross-check the suite's own tallies
        for tally, tags in (("failures", ("failure",)), ("errors", ("error",))):
            stated = suite.get(tally)
            counted = sum(any(child.tag in tags for child in element) for element in cases)
            if stated is not None and int(_number(stated, f"a suite's {tally}")) != counted:
                raise BenchError(f"suite '{suite.get('name')}' states {stated} {tally} and holds {counted}")
    if not results.cases:
        raise BenchError(f"results file {path} holds no test case")
    return results


# Read the reset test's closing line

def read_reset_log(log, returncode):
    """Unknown outputs from one reset test's output, checked against its exit code."""
    found = RESET_DONE.findall(log)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} closing lines, not 1")
    checks, unknowns = (int(value) for value in found[0])
    if checks < RESET_LEAST_CHECKS:
        raise BenchError(f"the reset test made {checks} checks, fewer than {RESET_LEAST_CHECKS}")
    if (unknowns > 0) != (returncode != 0):
        raise BenchError(f"the reset test found {unknowns} unknown outputs but exited with {returncode}")
    return unknowns


# Run the reset test in Icarus

def run_reset(folder):
    total = 0
    for name, unknown_inputs in RESET_VARIANTS.items():
        image = folder / f"reset_{unknown_inputs}.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), "-s", RESET_TOP,
             f"-P{RESET_TOP}.UNKNOWN_INPUTS={unknown_inputs}", *map(str, sources()), str(RESET_BENCH)],
            capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed on the reset test:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"reset_{unknown_inputs}.log").write_text(log)
        for line in log.splitlines():
            progress(f"reset, {name}: {line}")
        total += read_reset_log(log, run.returncode)
    return total


# Run the cocotb cases around the model

def run_cases(folder):
    from cocotb_tools.runner import get_runner

    results_file = folder / "results.xml"
    results_file.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        with output_to_stderr():
            runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                         timescale=("1ns", "1ps"), always=True, clean=True)
            runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                        test_dir=folder, results_xml=str(results_file), seed=SEED,
                        extra_env={"ROWVANE_LOGIC_PARAMETERS": str(PARAMETERS)})
    except SystemExit as stop:
        raise BenchError(f"the cocotb run stopped with {stop.code}") from None
    except RuntimeError as failure:
        raise BenchError(f"the cocotb build or run failed: {failure}") from None
    return read_results(results_file)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(name, bench, failure_class):
    """Run a bench in the folder that signoff names in $SIGNOFF_DIR and print its figures, or say why it failed.

    bench(folder) returns the figures, each formatted, and raises failure_class when the bench fails.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress(f"{name} bench failed: $SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        figures = bench(folder)
    except failure_class as failure:
        progress(f"{name} bench failed: {failure}")
        return 1
    progress(f"{name} bench took {time.monotonic() - start:.0f} s")

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def bench(folder):
    progress("reset test in Icarus")
    unknowns = run_reset(folder)
    progress(f"reset test: {unknowns} unknown outputs")
    progress("cocotb cases around the model")
    results = run_cases(folder)
    for case in results.cases:
        verdict = "passed" if case.passed else "FAILED"
        progress(f"{case.name}: {verdict}, {case.sim_ns / REFERENCE_PERIOD_NS:.0f} cycles, {case.real_s:.1f} s")
    return {"failures": results.failures, "tests": results.tests, "reset_unknowns": unknowns,
            "reference_cycles": f"{results.sim_ns / REFERENCE_PERIOD_NS:.0f}"}


def main():
    return run_bench("logic", bench, BenchError)


if __name__ == "__main__":
    sys.exit(main())
