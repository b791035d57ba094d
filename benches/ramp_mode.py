"""Ramp bench"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from benches import blocks, logic, ring, spice, wave
from model import pll

REFERENCE_HZ = 250e6
COLD_C, NOMINAL_C, HOT_C = -40.0, 25.0, 125.0
COLD_START_RATIOS = (12, 18)
RAMP_RATIOS = (18, 12)
RETURN_RATIOS = (14, 18)
DIRECTIONS = {"up": (COLD_C, HOT_C), "down": (HOT_C, COLD_C)}

# Band search as the sequencer runs it
SETTLE_CYCLES = 32
WINDOW_CYCLES = 4096
FB_SLOW_DIVIDE = 16
TARGET_COUNT = WINDOW_CYCLES // FB_SLOW_DIVIDE
REACH_COUNTS = 16
FIRST_TRIAL = 8
IDLE_BAND = 0
# The preset has settled vctrl to well under a thousandth of a count by the first window, so a window reads
# the floor or the ceiling of the ring's count at the preset. The slack covers that remainder and rounding of
# the tuning's evaluation, and the ratio_return case checks it.
COUNT_SLACK = 0.02

# Ring tables: search bands at two points about mid-window, chosen bands across the window
SEARCH_FRACTIONS = (0.5, 0.6)
CURVE_FRACTIONS = blocks.TABLE_FRACTIONS
SEARCH_TEMPERATURES = (COLD_C, HOT_C)
CURVE_TEMPERATURES = (COLD_C, NOMINAL_C, HOT_C)
FIRST_GUESS_HZ = (2.0e9, 6.0e9)
BAND_STEP = (1.0, 1.1)
TENTH_WINDOW_STEP = 1.25
TEMPERATURE_STEP = 1.1
GUESS_MARGIN = 1.05
COARSEST = 1.6

CASES_MODULE = "benches.ramp_cases"
PARAMETERS_FILE = "ramp_parameters.json"
RECORDS_FOLDER = "records"
SEED = 7
REFERENCE_PERIOD_NS = 1e9 / REFERENCE_HZ


class BenchError(RuntimeError):
    pass


class MissingBand(LookupError):
    def __init__(self, band):
        super().__init__(f"band {band} is not measured")
        self.band = band


# Band search prediction

def window_count(frequency, ratio, reference_hz=REFERENCE_HZ):
    """fb_slow rising edges in one window, as a real number, for a ring at `frequency`."""
    return WINDOW_CYCLES * frequency / (FB_SLOW_DIVIDE * ratio * reference_hz)


def readings(count, slack=COUNT_SLACK):
    """Whole counts a window can read for a ring of this real count."""
    if not math.isfinite(count) or count < 0:
        raise BenchError(f"window count {count} is not a positive number")
    return range(math.floor(count - slack), math.ceil(count + slack) + 1)


@dataclass(frozen=True, order=True)
class Outcome:
    chosen: int
    cal_fail: bool
    counted: tuple


def _choose(kept, below, above, counted):
    if below is None:
        return Outcome(0, above > TARGET_COUNT + REACH_COUNTS, counted)
    if above is None:
        return Outcome(kept, below < TARGET_COUNT - REACH_COUNTS, counted)
    if below + above < 2 * TARGET_COUNT:
        return Outcome(kept + 1, False, counted)
    return Outcome(kept, False, counted)


def search_outcomes(count_of):
    """Every way the band search can end, given each band's real window count.

    The trials follow the sequencer: a binary search from band 8 that keeps each band whose count is at most
    the target, band 0 in a fifth window when none was kept, then the nearer of the last band kept and the one
    above it by the sum of their counts. count_of raises MissingBand for a band it does not know.
    """
    outcomes = set()

    def walk(trial, step, kept, below, above, neighbour, counted):
        counted = counted + (trial,)
        for reading in readings(count_of(trial)):
            if reading <= TARGET_COUNT:
                now_kept, now_below, now_above = trial, reading, above
            else:
                now_kept, now_below, now_above = kept, below, reading
            if neighbour or (step == 1 and now_below is not None):
                outcomes.add(_choose(now_kept, now_below, now_above, counted))
            elif step == 1:
                walk(0, step, now_kept, now_below, now_above, True, counted)
            else:
                walk(now_kept | step >> 1, step >> 1, now_kept, now_below, now_above, False, counted)

    walk(FIRST_TRIAL, FIRST_TRIAL, 0, None, None, False, ())
    return sorted(outcomes)


def predicted_searches(tuning, searches, preset_v, reference_hz=REFERENCE_HZ):
    """Outcomes of each search (ratio, temperature) from the tuning at the preset, and the bands it lacks."""
    outcomes, missing = {}, set()
    known = set(tuning.bands()) if tuning is not None else set()
    for ratio, temperature in searches:
        def count_of(band, ratio=ratio, temperature=temperature):
            if band not in known:
                raise MissingBand(band)
            return window_count(tuning.frequency(band, preset_v, temperature), ratio, reference_hz)
        try:
            outcomes[(ratio, temperature)] = search_outcomes(count_of)
        except MissingBand as gap:
            missing.add(gap.band)
    return outcomes, missing


# Ring tables

def guess_bounds(points, band, fraction, temperature):
    """Slowest and fastest frequency to plan a ring run for, from the nearest point already measured."""
    options = []
    for (other_band, other_fraction, other_temperature), frequency in points.items():
        if other_fraction == fraction and other_temperature == temperature and other_band != band:
            steps = band - other_band
            low, high = BAND_STEP if steps > 0 else BAND_STEP[::-1]
            options.append((frequency * low ** steps, frequency * high ** steps))
        elif other_band == band and other_temperature == temperature and other_fraction != fraction:
            ratio = TENTH_WINDOW_STEP ** ((fraction - other_fraction) / 0.1)
            options.append((frequency * min(1.0, ratio), frequency * max(1.0, ratio)))
        elif other_band == band and other_fraction == fraction:
            options.append((frequency / TEMPERATURE_STEP, frequency * TEMPERATURE_STEP))
    if not options:
        return FIRST_GUESS_HZ
    slowest, fastest = min(options, key=lambda bounds: bounds[1] / bounds[0])
    return slowest / GUESS_MARGIN, fastest * GUESS_MARGIN


class BandTables:
    """Ring frequency of single bands at fixed vctrl and temperature, on the ring bench's deck.

    The operating point is found with the ring stopped, so the bias low-passes start where a stopped ring leaves
    them and not where the 16 us bias wait leaves a running one. At tt, band 8 at mid-window ran 0.09 % (125 C)
    to 0.25 % (-40 C) faster once they had settled, which is less than one count of a search window.
    """

    def __init__(self, header, netlist, folder, vdd, tally):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.vdd, self.tally = vdd, tally
        self.points = {}
        self.curves = set()

    def frequency(self, band, fraction, temperature):
        key = (band, fraction, temperature)
        if key not in self.points:
            self.points[key] = self.simulate(band, fraction, temperature)
        return self.points[key]

    def simulate(self, band, fraction, temperature):
        header = blocks.temperature_header(self.header, temperature, self.folder)
        folder = self.folder / f"ring_{temperature:g}C"
        name = f"band{band:02d}_{round(fraction * 100):02d}"
        slowest, fastest = guess_bounds(self.points, band, fraction, temperature)

        # Run again with wider bounds where the ring fell outside the first ones
        for _ in range(2):
            stop, step = ring.run_length(slowest, fastest)
            self.tally.add(spice.run(ring.deck(name, band, fraction, self.vdd, stop, step, header, self.netlist),
                                     folder, name))
            try:
                frequency = ring.frequency_from_table(spice.read_table(folder / f"{name}.txt"), self.vdd)
            except (ring.BenchError, wave.WaveformError) as failure:
                problem, frequency = str(failure), None
            else:
                if slowest <= frequency <= COARSEST * fastest:
                    spice.progress(f"band {band} at {fraction:g} vdd and {temperature:g} C: {frequency / 1e9:.4f} GHz")
                    return frequency
                problem = f"{frequency / 1e9:.4f} GHz lies outside {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz"
            slowest, fastest = ((frequency / 1.2, frequency * 1.2) if frequency
                                else (slowest / 1.5, fastest * 1.5))
        raise BenchError(f"{name} at {temperature:g} C: {problem}")

    def measure(self, band, fractions, temperatures):
        for temperature in temperatures:
            for fraction in fractions:
                self.frequency(band, fraction, temperature)

    def layout(self, band):
        if band in self.curves:
            return CURVE_FRACTIONS, CURVE_TEMPERATURES
        return SEARCH_FRACTIONS, SEARCH_TEMPERATURES

    def tables(self):
        """{(band, temperature): (voltages, frequencies)} of every band whose table is whole."""
        tables = {}
        for band in sorted({key[0] for key in self.points}):
            fractions, temperatures = self.layout(band)
            if not all((band, fraction, temperature) in self.points
                       for fraction in fractions for temperature in temperatures):
                continue
            voltages = [round(fraction * self.vdd, 6) for fraction in fractions]
            for temperature in temperatures:
                tables[(band, temperature)] = (voltages, [self.points[(band, fraction, temperature)]
                                                          for fraction in fractions])
        return tables

    def tuning(self):
        tables = self.tables()
        return pll.Tuning(blocks.merge_tuning(tables)) if tables else None

    def plan(self, searches):
        """Measure the bands every search counts at both temperature ends, and the curves of those they choose.

        A search at 25 C counts most bands on the straight line between their two ends, and a chosen band on
        its own 25 C curve, so the prediction is made again each time a table grows, until it asks for nothing
        new. Note that the ring is not linear in temperature: at tt the chosen bands ran 0.7 to 1.0 % above that
        line at 25 C.
        """
        preset = blocks.MIDDLE * self.vdd
        while True:
            tuning = self.tuning()
            outcomes, missing = predicted_searches(tuning, searches, preset)
            if tuning is None or IDLE_BAND not in tuning.bands():
                missing.add(IDLE_BAND)
            for band in sorted(missing):
                self.measure(band, SEARCH_FRACTIONS, SEARCH_TEMPERATURES)
            if missing:
                continue
            chosen = {outcome.chosen for found in outcomes.values() for outcome in found}
            new = sorted(chosen - self.curves)
            if not new:
                return outcomes
            for band in new:
                spice.progress(f"band {band} is chosen, so its curve is measured at every temperature")
                self.curves.add(band)
                self.measure(band, CURVE_FRACTIONS, CURVE_TEMPERATURES)


# Records of the cocotb cases

RECORD_FIELDS = {"case": str, "direction": str, "ratio": int, "band": int, "ramp_done": bool, "slips": int,
                 "counted_slips": int, "vctrl_low_v": float, "vctrl_high_v": float, "vctrl_first_v": float,
                 "vctrl_last_v": float, "window_low_v": float, "window_high_v": float}


def read_record(path):
    """One ramp case's record, with every field of its type."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError) as failure:
        raise BenchError(f"ramp record {path.name}: {failure}") from None
    if not isinstance(values, dict):
        raise BenchError(f"ramp record {path.name} is not a table")
    record = {}
    for name, kind in RECORD_FIELDS.items():
        value = values.get(name)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if value is None and kind is float and not values.get("ramp_done"):
            record[name] = None
            continue
        if type(value) is not kind or (kind is float and not math.isfinite(value)):
            raise BenchError(f"ramp record {path.name}: {name} is {value!r}, not a {kind.__name__}")
        record[name] = value
    if record["direction"] not in DIRECTIONS:
        raise BenchError(f"ramp record {path.name}: direction {record['direction']!r}")
    if record["slips"] < 0 or record["counted_slips"] < 0:
        raise BenchError(f"ramp record {path.name}: a slip count is negative")
    return record


def ramp_records(folder, ratios):
    """The record of every ramp case, each direction at each ratio; a missing or unfinished one fails."""
    records = {}
    for direction in DIRECTIONS:
        for ratio in ratios:
            path = Path(folder) / f"ramp_{direction}_n{ratio}.json"
            if not path.is_file():
                raise BenchError(f"no record of the {direction} ramp at N = {ratio}: the case did not run")
            record = read_record(path)
            if (record["direction"], record["ratio"]) != (direction, ratio):
                raise BenchError(f"{path.name} records the {record['direction']} ramp at N = {record['ratio']}")
            if not record["ramp_done"]:
                raise BenchError(f"the {direction} ramp at N = {ratio} did not run to its end")
            records[(direction, ratio)] = record
    return records


def worst_slips(records, direction):
    """Greatest slip count of one direction over the ratios, by either of the model's counts."""
    counts = [max(record["slips"], record["counted_slips"])
              for (way, _), record in records.items() if way == direction]
    if not counts:
        raise BenchError(f"no {direction} ramp was recorded")
    return max(counts)


def vctrl_margin(records):
    """Least distance of vctrl from the window's ends over every ramp, in V (negative outside)."""
    if not records:
        raise BenchError("no ramp was recorded")
    return min(min(record["vctrl_low_v"] - record["window_low_v"], record["window_high_v"] - record["vctrl_high_v"])
               for record in records.values())


# Cocotb run

def run_cases(folder, parameters_file, records_folder, temperature):
    from cocotb_tools.runner import get_runner

    results_file = folder / "results.xml"
    results_file.unlink(missing_ok=True)
    records_folder.mkdir(parents=True, exist_ok=True)
    for stale in records_folder.glob("*.json"):
        stale.unlink()
    environment = {"ROWVANE_RAMP_PARAMETERS": str(parameters_file), "ROWVANE_RAMP_RECORDS": str(records_folder),
                   "ROWVANE_RAMP_RATIOS": ",".join(str(ratio) for ratio in RAMP_RATIOS),
                   "ROWVANE_COLD_START_RATIOS": ",".join(str(ratio) for ratio in COLD_START_RATIOS),
                   "ROWVANE_RETURN_RATIOS": ",".join(str(ratio) for ratio in RETURN_RATIOS),
                   "ROWVANE_RAMP_TEMPERATURE": f"{temperature:g}"}
    runner = get_runner("icarus")
    try:
        with logic.output_to_stderr():
            runner.build(sources=logic.sources(), hdl_toplevel=logic.TOP, build_dir=folder / "sim_build",
                         timescale=("1ns", "1ps"), always=True, clean=True)
            runner.test(test_module=CASES_MODULE, hdl_toplevel=logic.TOP, build_dir=folder / "sim_build",
                        test_dir=folder, results_xml=str(results_file), seed=SEED, extra_env=environment)
    except SystemExit as stop:
        raise BenchError(f"the cocotb run stopped with {stop.code}") from None
    except RuntimeError as failure:
        raise BenchError(f"the cocotb build or run failed: {failure}") from None
    return logic.read_results(results_file)


# Bench

def measure_blocks(loop, folder):
    """Model parameters of the corner: pump, PFD, divider, limiter and filter, then the ring tables."""
    parts = blocks.Blocks(loop.header, loop.netlist, folder / "blocks", loop.vdd, loop.tally, loop.res_scale,
                          loop.cap_scale)
    measured = parts.loop_blocks()
    filter_ = measured["filter_"]
    preset_tau = filter_["preset_resistance_ohm"] * (filter_["c1_f"] + filter_["c2_f"])
    spice.progress(f"filter: R {filter_['resistance_ohm'] / 1e3:.3f} kOhm, C1 {filter_['c1_f'] * 1e12:.2f} pF, "
                   f"C2 {filter_['c2_f'] * 1e12:.3f} pF, preset through {filter_['preset_resistance_ohm'] / 1e3:.1f} "
                   f"kOhm in {preset_tau * 1e6:.2f} us")

    bands = BandTables(loop.header, loop.netlist, folder, loop.vdd, loop.tally)
    searches = [(ratio, temperature) for temperature in (COLD_C, HOT_C) for ratio in RAMP_RATIOS]
    searches += [(ratio, NOMINAL_C) for ratio in COLD_START_RATIOS]
    searches += [(ratio, loop.temperature) for ratio in RETURN_RATIOS if (ratio, loop.temperature) not in searches]
    outcomes = bands.plan(searches)
    for (ratio, temperature), found in sorted(outcomes.items(), key=lambda item: (item[0][1], item[0][0])):
        paths = "; ".join(f"bands {', '.join(map(str, outcome.counted))} to {outcome.chosen}"
                          + (" with cal_fail" if outcome.cal_fail else "") for outcome in found)
        spice.progress(f"search at N = {ratio}, {temperature:g} C: {paths}")
    return blocks.model_parameters(loop.vdd, tables=bands.tables(), **measured)


def run(loop):
    folder = Path(loop.folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = measure_blocks(loop, folder)
    parameters_file = folder / PARAMETERS_FILE
    parameters.save(parameters_file)
    spice.progress(f"parameters in {parameters_file}, {loop.tally.runs} ngspice runs, {loop.tally.steps} steps, "
                   f"{loop.tally.cpu_s:.0f} s")

    # Close the logic around the model
    records_folder = folder / RECORDS_FOLDER
    spice.progress("cocotb cases around the model")
    results = run_cases(folder, parameters_file, records_folder, loop.temperature)
    for case in results.cases:
        verdict = "passed" if case.passed else "FAILED"
        spice.progress(f"{case.name}: {verdict}, {case.sim_ns / REFERENCE_PERIOD_NS:.0f} cycles, {case.real_s:.1f} s")
    figures = {"logic_failures": results.failures, "logic_tests": results.tests,
               "reference_cycles": round(results.sim_ns / REFERENCE_PERIOD_NS)}

    # Take the ramps' slips and vctrl travel from the cases' records
    try:
        records = ramp_records(records_folder, RAMP_RATIOS)
    except BenchError:
        print_figures(figures, loop.tally)
        raise
    for (direction, ratio), record in records.items():
        spice.progress(f"{direction} ramp at N = {ratio}: band {record['band']}, vctrl {record['vctrl_first_v']:.4f} "
                       f"to {record['vctrl_last_v']:.4f} V, {record['vctrl_low_v']:.4f} to {record['vctrl_high_v']:.4f} V "
                       f"over the window {record['window_low_v']:.4f} to {record['window_high_v']:.4f} V, "
                       f"{record['slips']} and {record['counted_slips']} slips")
    figures = {"up_slips": worst_slips(records, "up"), "down_slips": worst_slips(records, "down"), **figures,
               "vctrl_margin_mv": round(1e3 * vctrl_margin(records), 2)}
    print_figures(figures, loop.tally)


def print_figures(figures, tally):
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"steps = {tally.steps}")
    print(f"cpu_s = {logic.cpu_seconds():.1f}")


def bench(loop):
    try:
        run(loop)
    except (BenchError, blocks.BenchError, ring.BenchError, logic.BenchError, pll.ModelError) as failure:
        raise SystemExit(f"loop ramp: {failure}") from None
