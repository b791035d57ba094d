"""Logic layout flow"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.logic import progress, run_bench

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TIMING_SCRIPT = FLOW / "timing.tcl"
PLATFORM = "asap7"
DESIGN = "rowvane_logic"
CORNER_LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
CLOCK = "ref_clk"
STAGE_LOGS = ("1_2_yosys", "2_1_floorplan", "2_4_floorplan_pdn", "3_3_place_gp", "3_4_place_resized",
              "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_merge", "6_report")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
NOT_CELLS = ("Fill cell", "Tap cell")


class FlowError(RuntimeError):
    pass


@dataclass
class CornerTiming:
    unit_ns: float
    period_ns: float
    setup_slack_ns: float
    hold_slack_ns: float
    core_area_um2: float


def _only(pattern, text, what, flags=re.M):
    found = re.findall(pattern, text, flags)
    if len(found) != 1:
        raise FlowError(f"{what}: found {len(found)} lines, not 1")
    return found[0]


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path.read_text(errors="replace")


# Read detailed routing's log and DRC report

def read_route(log_text, drc_text):
    """Violations left by the last iteration of detailed routing, and antenna violations after it."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    if "Start detail routing" not in log_text:
        raise FlowError("the routing log has no detailed routing")
    drc = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != drc:
        raise FlowError(f"the routing log counts {drc} violations and its DRC report lists {listed}")
    antenna = 0
    for kind in ("net", "pin"):
        found = re.findall(rf"\[INFO ANT-000\d\] Found (\d+) {kind} violations\.", log_text)
        if not found:
            raise FlowError(f"the routing log gives no count of antenna {kind} violations")
        antenna += int(found[-1])
    return drc, antenna


# Read the timing report of one corner

def read_timing(text):
    """Units, clock period, worst setup and hold slack and core area from timing.tcl's report."""
    value, prefix = _only(r"^\s*time\s+([0-9.]*)\s*([fpnu]s)\s*$", text, "the time unit")
    unit_ns = (float(value) if value else 1.0) * TIME_UNITS_NS[prefix]

    period = float(_only(rf"^{CLOCK}\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+\s*$", text, f"the period of {CLOCK}"))
    setup = float(_only(r"^worst slack max (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text, "the worst setup slack"))
    hold = float(_only(r"^worst slack min (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text, "the worst hold slack"))

    setup_section = _only(r"^== check_setup\n(.*?)^== end check_setup$", text, "the check_setup section", re.M | re.S)
    if setup_section.strip():
        raise FlowError(f"check_setup found constraint holes:\n{setup_section.strip()}")

    area = float(_only(r"^core area ([0-9.]+) um2$", text, "the core area"))
    if period <= 0 or area <= 0:
        raise FlowError(f"period {period} and core area {area} must be positive")
    return CornerTiming(unit_ns, period * unit_ns, setup * unit_ns, hold * unit_ns, area)


# Read the derate from the constraints the flow wrote

def read_derate(sdc_text):
    """Smallest whole-design derate, in percent, over early and late, cells and nets, clock and data paths."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            # A derate on named objects does not cover the design
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable derate line: {line.strip()}") from None
        edges = [edge for edge in ("early", "late") if edge in options] or ["early", "late"]
        types = [kind for kind in DERATE_TYPES if kind in options] or list(DERATE_TYPES)
        paths = [path for path in DERATE_PATHS if path in options] or list(DERATE_PATHS)
        if "cell_check" in options and not {"cell_delay", "net_delay"} & options:
            continue
        for edge in edges:
            for kind in types:
                for path in paths:
                    factors[edge, kind, path] = factor

    least = None
    for edge in ("early", "late"):
        for kind in DERATE_TYPES:
            for path in DERATE_PATHS:
                factor = factors.get((edge, kind, path), 1.0)
                percent = 100 * ((1 - factor) if edge == "early" else (factor - 1))
                least = percent if least is None else min(least, percent)
    return least


# Read the cell report of the final stage

def read_cells(report_text):
    """Cells placed, fill and tap cells aside, and the utilisation the final report gives."""
    section = _only(r"^Cell type report:.*?\n(.*?)^\s*Total\s+(\d+)\s+[0-9.]+\s*$", report_text,
                    "the cell type report", re.M | re.S)
    rows = dict(re.findall(r"^\s*([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+[0-9.]+\s*$", section[0], re.M))
    total = int(section[1])
    if sum(int(count) for count in rows.values()) != total:
        raise FlowError("the cell type report's rows do not add up to its total")
    cells = total - sum(int(rows.get(name, 0)) for name in NOT_CELLS)
    area, utilisation = _only(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$", report_text,
                              "the design area")
    return cells, float(area), float(utilisation)


# Run the stock flow and time each corner

def flow_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("$FLOW_HOME does not hold OpenROAD-flow-scripts")
    return ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            "NUM_CORES=1"]


def libraries(work):
    """Each corner's Liberty files, as the platform lists them for the flow."""
    run = subprocess.run([*flow_command(work), *(f"print-{variable}" for variable in CORNER_LIBRARIES.values())],
                         capture_output=True, text=True)
    found = {}
    for corner, variable in CORNER_LIBRARIES.items():
        value = _only(rf"^{variable}: (.*)$", run.stdout, f"the flow's {variable}") if run.returncode == 0 else ""
        files = value.split()
        if not files or not all(Path(file).is_file() for file in files):
            raise FlowError(f"the flow gives no readable {variable} for the {corner} corner")
        found[corner] = files
    return found


def run_flow(work):
    log = work / "flow.log"
    progress(f"stock flow on {PLATFORM}, log in {log}")
    with open(log, "w") as stream:
        run = subprocess.run(flow_command(work), stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped with {run.returncode}:\n{tail}")
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    texts = {}
    for stage in STAGE_LOGS:
        texts[stage] = _read(logs / f"{stage}.log", f"log of stage {stage}")
        if "Elapsed time:" not in texts[stage]:
            raise FlowError(f"stage {stage} did not finish")
    return texts


def time_corner(work, corner, files):
    results = work / "results" / PLATFORM / DESIGN / "base"
    report = work / f"timing_{corner}.rpt"
    environment = dict(os.environ, ROWVANE_RESULTS=str(results), ROWVANE_LIBRARIES=" ".join(files))
    with open(report, "w") as stream:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(TIMING_SCRIPT)], cwd=work,
                             env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = report.read_text(errors="replace")
    if run.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with {run.returncode}:\n{text[-2000:]}")
    return read_timing(text)


def bench(work):
    corner_files = libraries(work)
    logs = run_flow(work)
    progress("flow finished, reading its reports")
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    drc, antenna = read_route(logs["5_2_route"], _read(reports / "5_route_drc.rpt", "routing DRC report"))
    cells, design_area, utilisation = read_cells(logs["6_report"])
    derate = read_derate(_read(results / "6_final.sdc", "final constraints"))
    timing = {}
    for corner, files in corner_files.items():
        progress(f"timing the routed logic at the {corner} corner")
        timing[corner] = time_corner(work, corner, files)

    periods = {round(corner.period_ns, 6) for corner in timing.values()}
    if len(periods) != 1:
        raise FlowError(f"the corners time different periods {sorted(periods)}")
    for corner, figures in timing.items():
        progress(f"{corner}: setup slack {figures.setup_slack_ns:.3f} ns, hold slack {figures.hold_slack_ns:.3f} ns")

    figures = {"route_violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna,
               "clock_period_ns": f"{timing['slow'].period_ns:.4f}", "derate_pct": f"{derate:.2f}"}
    for corner in CORNER_LIBRARIES:
        figures[f"setup_slack_{corner}_ns"] = f"{timing[corner].setup_slack_ns:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{timing[corner].hold_slack_ns:.4f}"
    figures.update(cells=cells, core_area_um2=f"{timing['slow'].core_area_um2:.2f}",
                   cell_area_um2=f"{design_area:.2f}", utilisation_pct=f"{utilisation:.1f}")
    return figures


def main():
    return run_bench("flow", bench, FlowError)


if __name__ == "__main__":
    sys.exit(main())
