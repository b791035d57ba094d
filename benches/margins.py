"""Margins with doubled wire loads"""

import dataclasses
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib

BENCH_ORDER = ("strike", "acquisition", "ring", "model", "seeds", "lock", "dcc")
RUN_ORDER = ("ring", "strike", "acquisition", "model", "seeds", "lock", "dcc")
CORNERS = ("tt", "ss", "ff")
SCALES = (1, 2)
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) =(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
GUIDE = "Rowvane architecture"
DESIGN_PATHS = ("cells", "benches", "model", "rtl", "signoff/rowvane.toml", "signoff/rowvane.limits.toml",
                ":(exclude)benches/margins.py")

# Limiter and pump figures that no row holds, with the design's own targets where it states one
DESIGN_FIGURES = (
    ("strike.trip_delay_max_ps", None, 40.0, "ps", "Blocks", "slowest comparator trip after a strike"),
    ("strike.charge_fc", None, 10.0, "fC", "Budgets", "charge that a strike leaves on the filter"),
    ("strike.vhold_lift_max_mv", None, None, "mV", "", "greatest lift of vhold by the diverted charge"),
    ("strike.vhold_recovery_max_ns", None, None, "ns", "", "time from the strike until vhold stays within 5 mV of vctrl"),
    ("strike.vhold_residual_max_mv", None, None, "mV", "", "vhold less vctrl when lim returns to vctrl"),
    ("strike.threshold_pos_mv", None, None, "mV", "", "positive trip threshold across Rs, about +100 mV by design"),
    ("strike.threshold_neg_mv", None, None, "mV", "", "negative trip threshold across Rs, about -100 mV by design"),
    ("strike.hold_min_ns", None, None, "ns", "", "shortest divert hold after the last trip, 2 ns by design"),
    ("strike.hold_max_ns", None, None, "ns", "", "longest divert hold after the last trip"),
)

# Limiter figures lead the strike table in this order
STRIKE_ORDER = ("trip_delay_max_ps", "trip_margin_mv", "charge_fc", "vhold_lift_max_mv", "vhold_recovery_max_ns",
                "vhold_residual_max_mv", "ratio_pct", "threshold_pos_mv", "threshold_neg_mv", "hold_min_ns", "hold_max_ns")

TITLES = {
    "strike": "Strike bench (pump, limiter and filter)",
    "acquisition": "Acquisition bench (pump, limiter and filter)",
    "ring": "Ring bench",
    "model": "Model bench",
    "seeds": "Seeds bench (loop at the mismatch seeds)",
    "lock": "Lock bench",
    "dcc": "Corrector bench",
}


class RunError(Exception):
    pass


@dataclasses.dataclass
class Row:
    names: list
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    source: str = "specification"
    about: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def basis(self):
        """Schematic, model or both, from the row's description."""
        head = self.about.split(":", 1)[0] if ":" in self.about else ""
        return head if head in ("schematic", "model", "model against schematic") else "schematic"


@dataclasses.dataclass
class Run:
    name: str
    state: str
    points: dict = dataclasses.field(default_factory=dict)
    reason: str = ""
    commit: str = ""
    finished: str = ""

    @property
    def cpu_s(self):
        values = [figures["cpu_s"] for figures in self.points.values() if "cpu_s" in figures]
        return sum(values) if values else None


# Read the runs

def configured_benches(config):
    """Benches of RUN_ORDER that the configuration holds, in that order."""
    with open(config, "rb") as file:
        names = {bench["name"] for bench in tomllib.load(file).get("bench", [])}
    return [name for name in RUN_ORDER if name in names]


def read_figures(text):
    """The 'name = number' lines of a bench log. A one-word value that is no number is garbled and raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        words = match[2].split()
        # Progress lines such as "N = 12 at -40 C: ..." carry more than one word and are no figure
        if len(words) > 1:
            continue
        if not words or not NUMBER.fullmatch(words[0]):
            raise RunError(f"garbled figure line {line.strip()!r}")
        figures[match[1]] = float(words[0])
    if not figures:
        raise RunError("no 'name = number' line in the log")
    return figures


def summary_fault(text, bench):
    """Reason that signoff sim printed for a failed run, or '' where every run printed figures."""
    lines = [line for line in text.splitlines() if line.startswith(bench + " ") and ": " in line]
    if not lines:
        tail = [line for line in text.splitlines() if line.strip()][-1:]
        return "signoff sim printed no summary of the run" + (f" ({tail[0].strip()})" if tail else "")
    for line in lines:
        summary = line.split(": ", 1)[1].strip()
        words = re.sub(r" and \d+ more$", "", summary).split(", ")
        if not all(re.fullmatch(r"\w+=[-+.\deE]+", word) for word in words):
            return summary
    return ""


def load_run(folder):
    """Figures of one run folder BENCH-CORNER-wSCALE, by point. Raises RunError with the reason."""
    folder = pathlib.Path(folder)
    bench = folder.name.split("-")[0]
    sim_log = folder.parent / f"{folder.name}.log"
    if not folder.is_dir() or not sim_log.is_file():
        raise RunError(f"no run folder {folder}")
    fault = summary_fault(sim_log.read_text(errors="replace"), bench)
    if fault:
        raise RunError(fault)
    logs = sorted((folder / "spec" / bench).glob("*/command.log"))
    if not logs:
        raise RunError(f"no command log under {folder}/spec/{bench}")
    points = {}
    for log in logs:
        try:
            points[log.parent.name] = read_figures(log.read_text(errors="replace"))
        except RunError as error:
            raise RunError(f"{log.parent.name}: {error}") from None
    return points


def collect_run(base, bench, corner, scale):
    """One run's state: ok, failed, unfinished or not run."""
    name = f"{bench}-{corner}-w{scale}"
    folder, status = base / name, base / f"{name}.status"
    commit_file = base / f"{name}.commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else ""
    if not status.is_file():
        state = "unfinished" if folder.is_dir() else "not run"
        return Run(name, state, commit=commit)
    finished = datetime.datetime.fromtimestamp(status.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    try:
        points = load_run(folder)
    except RunError as error:
        reason = str(error).replace(f"{pathlib.Path.cwd()}/", "")
        return Run(name, "failed", reason=reason, commit=commit, finished=finished)
    return Run(name, "ok", points, commit=commit, finished=finished)


def design_commit(commit):
    """Last commit up to this one that changed what the benches run, or '' where git can't tell."""
    if not commit:
        return ""
    done = subprocess.run(["git", "log", "-1", "--format=%h", commit, "--", *DESIGN_PATHS],
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


# Read the rows

def load_rows(config):
    """Rows of the configuration and of the file it includes, with identical figure and limits merged."""
    path = pathlib.Path(config)
    with open(path, "rb") as file:
        project = tomllib.load(file)
    entries = [(entry, "project") for entry in project.get("spec", [])]
    if "include" in project:
        with open(path.parent.parent / project["include"], "rb") as file:
            entries = [(entry, "specification") for entry in tomllib.load(file).get("spec", [])] + entries
    rows = {}
    for entry, source in entries:
        # The doubled-wire rows are the wire_scale 2 column of the row they copy
        if "wire_scale" in entry.get("at", {}):
            continue
        key = (entry["figure"], entry.get("min"), entry.get("max"))
        if key in rows:
            rows[key].names.append(entry["name"])
            continue
        rows[key] = Row([entry["name"]], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        source, entry.get("about", ""), entry.get("stretch", False))
    for figure, low, high, unit, section, about in DESIGN_FIGURES:
        if not any(row.figure == figure for row in rows.values()):
            source = f"design, {section}" if section else "none"
            rows[(figure, low, high)] = Row([], figure, low, high, unit, source, "schematic: " + about)
    return list(rows.values())


# Margins

def margin(row, value):
    """Distance of a figure inside its limit, negative outside, or None without a limit."""
    if value is None or (row.low is None and row.high is None):
        return None
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def row_figure(row, run):
    """Worst figure of a row over the points of one run (the ring's two temperatures)."""
    values = [figures[row.quantity] for figures in run.points.values() if row.quantity in figures]
    if not values:
        return None
    if row.low is None and row.high is None:
        return values[0] if len(values) == 1 else max(values, key=abs)
    return min(values, key=lambda value: margin(row, value))


def loss_share(lost, before):
    """Margin lost as a share of the margin with wire loads as drawn."""
    if lost is None or before is None:
        return None
    if before == 0:
        return math.inf if lost > 0 else 0.0
    return lost / abs(before)


@dataclasses.dataclass
class Line:
    row: Row
    corner: str
    figures: tuple
    margins: tuple
    states: tuple

    @property
    def lost(self):
        if None in self.margins:
            return None
        return self.margins[0] - self.margins[1]

    @property
    def share(self):
        return loss_share(self.lost, self.margins[0])


def table_lines(rows, runs):
    """One line for each row and corner, with the figure and margin at each wire scale."""
    lines = []
    for row in rows:
        for corner in CORNERS:
            chosen = [runs.get((row.bench, corner, scale)) for scale in SCALES]
            states = tuple(run.state if run else "not run" for run in chosen)
            figures = tuple(row_figure(row, run) if run and run.state == "ok" else None for run in chosen)
            lines.append(Line(row, corner, figures, tuple(margin(row, value) for value in figures), states))
    return lines


def largest_losses(lines, count=1):
    """Lines that lost most of their margin, largest share first."""
    ranked = [line for line in lines if line.share is not None and line.lost > 0]
    ranked.sort(key=lambda line: (line.share, line.lost), reverse=True)
    return ranked[:count]


# Write the report

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {number(row.low)}")
    if row.high is not None:
        parts.append(f"at most {number(row.high)}")
    if not parts:
        return "none"
    tag = {"specification": "", "project": " (project)"}.get(row.source, " (design)")
    return " and ".join(parts) + tag


def cell(value, state):
    if state != "ok":
        return state
    return number(value) if value is not None else "no figure"


def rst_table(header, body):
    """A grid table in reStructuredText."""
    widths = [max(len(str(item)) for item in column) for column in zip(header, *body)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def text(items):
        return "| " + " | ".join(str(item).ljust(width) for item, width in zip(items, widths)) + " |"

    out = [rule, text(header), rule.replace("-", "=")]
    for items in body:
        out += [text(items), rule]
    return "\n".join(out)


def bench_table(lines):
    header = ["Row", "Corner", "Limit", "Unit", "Figure x1", "Figure x2", "Margin x1", "Margin x2", "Lost"]
    body = []
    for line in lines:
        row = line.row
        name = ", ".join(row.names) + " (stretch)" * row.stretch if row.names else row.quantity
        lost = number(line.lost) if line.lost is not None else ""
        if line.lost is None and None not in line.figures:
            lost = "change " + number(line.figures[1] - line.figures[0])
        body.append([name, line.corner, limit_text(row), row.unit,
                     cell(line.figures[0], line.states[0]), cell(line.figures[1], line.states[1]),
                     number(line.margins[0]), number(line.margins[1]), lost])
    return rst_table(header, body)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def basis_sentence(rows):
    words = {"schematic": "the schematic", "model": "the model, with its parameters from the bench's own block runs",
             "model against schematic": "a comparison of the model with the schematic"}
    kinds = [row.basis for row in rows]
    main = max(set(kinds), key=kinds.count)
    others = [(", ".join(row.names) or row.quantity, row.basis) for row in rows if row.basis != main]
    text = f"Figures in this table come from {words[main]}"
    if not others:
        return text + "."
    short = {"schematic": "from the schematic", "model": "from the model", "model against schematic": "the model against the schematic"}
    return text + ", except " + " and ".join(f"{name} ({short[row_basis]})" for name, row_basis in others) + "."


def render(rows, runs, benches, missing):
    """The whole report as reStructuredText."""
    out = [heading("Margins with doubled wire loads", "="),
           "No analog block of Rowvane is drawn on ASAP7, so layout parasitics stand as a wire-load capacitor on every "
           "net, written ``{value*wire_scale}`` in the cells and benches. Doubling every wire load (wire_scale 2) "
           "stands for the layout step. This report shows how each margin moves between wire_scale 1 and 2 at the "
           "tt, ss and ff corners.\n",
           "This file is generated by ``make margins`` (``benches/margins.py``) from the runs listed below. Each run "
           "is ``signoff sim`` of one bench at one corner with ``--at wire_scale=1`` or ``2``, in "
           "``build/margins/BENCH-CORNER-wSCALE``. It tabulates figures against limits for the reader and gates "
           "nothing.\n",
           "In the tables x1 and x2 stand for wire_scale 1 and 2. A margin is the distance of the figure inside its "
           "limit, in the row's unit, and is negative outside it. Lost is the margin at wire_scale 1 less that at "
           "wire_scale 2, so a positive number is margin given up to the doubled loads. A row that holds its figure at "
           "both temperature ends (the ring's) shows the worse one. Rows that hold the same figure to the same limit "
           "share a line, and the doubled-wire rows strike_ratio_wire2x and lock_wire2x are the x2 columns of "
           "strike_ratio and lock_tt. Rows that the specification holds at tt alone (power, lock_tt) are shown at "
           "every corner for comparison.\n",
           "Limits are the specification's, except those marked project, which are rows of the project's own "
           "configuration, and those marked design. The limiter's figures that no row holds are set against the "
           f"design targets in {GUIDE} where it states one: a trip delay below 40 ps (section Blocks) and under "
           "10 fC left on the filter by a strike (section Budgets). The other limiter figures show their change "
           "only.\n"]

    # List the runs
    out.append(heading("Runs", "-"))
    body = []
    for (bench, corner, scale), run in runs.items():
        state = run.state
        body.append([run.name, run.commit, design_commit(run.commit), run.finished,
                     number(run.cpu_s) if run.cpu_s is not None else "", state])
    out.append("Commit is the project's commit when the run started, and Design is the last commit before it that "
               "changed the cells, benches, model, logic or configuration.\n")
    out.append(rst_table(["Run", "Commit", "Design", "Finished (UTC)", "cpu_s", "State"], body) + "\n")
    failed = [run for run in runs.values() if run.state == "failed"]
    if failed:
        out.append("These runs failed and give no figure:\n")
        out.append("\n".join(f"- {run.name} failed: ``{run.reason}``" for run in failed) + "\n")
    for name in missing:
        out.append(f"The {name} bench is not in the configuration yet, so it has no runs here.\n")

    # Tabulate each bench
    every = []
    for bench in BENCH_ORDER:
        if bench not in benches:
            continue
        chosen = [row for row in rows if row.bench == bench]
        if bench == "strike":
            chosen.sort(key=lambda row: STRIKE_ORDER.index(row.quantity) if row.quantity in STRIKE_ORDER else len(STRIKE_ORDER))
        if not chosen:
            continue
        lines = table_lines(chosen, runs)
        every += lines
        out.append(heading(TITLES.get(bench, bench), "-"))
        out.append(basis_sentence(chosen) + "\n")
        out.append(bench_table(lines) + "\n")

    # Name the largest losses
    out.append(heading("Largest margins lost", "-"))
    top = largest_losses(every, 5)
    if not top:
        out.append("No margin was lost in the runs that finished.\n")
    else:
        first = top[0]
        out.append(f"The largest share of margin lost to doubled wire loads is in "
                   f"{', '.join(first.row.names) or first.row.quantity} ({first.row.figure}) at {first.corner}: "
                   f"{number(first.margins[0])} {first.row.unit} of margin at wire_scale 1 and "
                   f"{number(first.margins[1])} {first.row.unit} at wire_scale 2.\n")
        limiter = largest_losses([line for line in every if line.row.bench in ("strike", "acquisition")])
        if limiter and limiter[0] is not first:
            chosen = limiter[0]
            out.append(f"Among the pump and limiter figures the largest is in {', '.join(chosen.row.names) or chosen.row.quantity} "
                       f"at {chosen.corner}: {number(chosen.margins[0])} {chosen.row.unit} of margin at wire_scale 1 and "
                       f"{number(chosen.margins[1])} {chosen.row.unit} at wire_scale 2.\n")
        body = [[", ".join(line.row.names) or line.row.quantity, line.corner, line.row.unit, number(line.margins[0]),
                 number(line.margins[1]), number(line.lost),
                 "all" if math.isinf(line.share) else f"{100 * line.share:.1f} %"] for line in top]
        out.append(rst_table(["Row", "Corner", "Unit", "Margin x1", "Margin x2", "Lost", "Share"], body) + "\n")
    negative = [line for line in every if line.margins[1] is not None and line.margins[1] < 0 <= (line.margins[0] or 0)]
    for line in negative:
        out.append(f"{', '.join(line.row.names) or line.row.quantity} at {line.corner} meets its limit with wire loads "
                   f"as drawn and misses it with doubled loads.\n")
    pending = [run.name for run in runs.values() if run.state != "ok"]
    if pending:
        out.append("These runs gave no figures, so their lines are open: " + ", ".join(pending) + ".\n")
    return "\n".join(out)


def report(config, base, target):
    base = pathlib.Path(base)
    benches = configured_benches(config)
    missing = [name for name in RUN_ORDER if name not in benches]
    runs = {}
    for bench in benches:
        for corner in CORNERS:
            for scale in SCALES:
                run = collect_run(base, bench, corner, scale)
                runs[(bench, corner, scale)] = run
                print(f"{run.name}: {run.state}" + (f" ({run.reason})" if run.reason else ""))
    text = render(load_rows(config), runs, benches, missing)
    pathlib.Path(target).write_text(text)
    print(f"wrote {target}")


def main(arguments):
    if arguments[:1] == ["benches"] and len(arguments) == 2:
        print(" ".join(configured_benches(arguments[1])))
        return 0
    if arguments[:1] == ["check"] and len(arguments) == 2:
        try:
            points = load_run(arguments[1])
        except RunError as error:
            print(f"{arguments[1]}: failed: {error}")
            return 1
        print(f"{arguments[1]}: ok, {len(points)} points")
        return 0
    if arguments[:1] == ["report"] and len(arguments) == 4:
        report(*arguments[1:])
        return 0
    print("usage: margins.py benches CONFIG | check FOLDER | report CONFIG FOLDER RST", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
