"""Margins with doubled wire loads"""

import pathlib
import re
import sys
import tomllib

BENCH_ORDER = ("ring", "strike", "acquisition", "model", "lock", "dcc")
CORNERS = ("tt", "ss", "ff")
SCALES = (1, 2)
VALUE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class RunError(Exception):
    pass


def configured_benches(config):
    """Benches of BENCH_ORDER that the configuration holds, in that order."""
    with open(config, "rb") as file:
        names = {bench["name"] for bench in tomllib.load(file).get("bench", [])}
    return [name for name in BENCH_ORDER if name in names]


def read_figures(text):
    """The name = value lines of a bench log, as floats."""
    figures = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if not NUMBER.fullmatch(value):
            raise RunError(f"garbled figure line: {line.strip()!r}")
        figures[name] = float(value)
    if not figures:
        raise RunError("no name = value line in the log")
    return figures


def summary_fault(text, bench):
    """Reason that signoff gave for a failed run in its printed summary, or ''."""
    lines = [line for line in text.splitlines() if line.startswith(bench + " ") and ": " in line]
    if not lines:
        return "signoff printed no summary of the run"
    for line in lines:
        summary = line.split(": ", 1)[1]
        words = re.sub(r" and \d+ more$", "", summary).split(", ")
        if not all(re.fullmatch(r"\w+=\S+", word) for word in words):
            return summary
    return ""


def run_folders(folder, bench):
    """Command logs of one sim run, by point (corner and conditions)."""
    logs = sorted((folder / "spec" / bench).glob("*/command.log"))
    return {log.parent.name: log for log in logs}


def load_run(folder):
    """Figures of one run folder BENCH-CORNER-wSCALE by point, or RunError with the reason."""
    folder = pathlib.Path(folder)
    bench = folder.name.split("-")[0]
    sim_log = folder.parent / f"{folder.name}.log"
    if not folder.is_dir() or not sim_log.is_file():
        raise RunError(f"no run folder {folder}")
    fault = summary_fault(sim_log.read_text(errors="replace"), bench)
    if fault:
        raise RunError(fault)
    logs = run_folders(folder, bench)
    if not logs:
        raise RunError(f"no command log under {folder}/spec/{bench}")
    points = {}
    for point, log in logs.items():
        try:
            points[point] = read_figures(log.read_text(errors="replace"))
        except RunError as error:
            raise RunError(f"{log}: {error}") from None
    return points


def main(arguments):
    if arguments[:1] == ["benches"]:
        print(" ".join(configured_benches(arguments[1])))
        return 0
    if arguments[:1] == ["check"]:
        try:
            points = load_run(arguments[1])
        except RunError as error:
            print(f"{arguments[1]}: failed: {error}")
            return 1
        print(f"{arguments[1]}: ok, {len(points)} runs")
        return 0
    print("usage: margins.py benches CONFIG | check FOLDER | report CONFIG FOLDER RST", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
