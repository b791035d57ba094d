"""Ring gain at the mismatch seeds"""

import dataclasses
import math
import time
from pathlib import Path

from benches import blocks, core, mismatch, ring, spice
from model import analysis, pll

# Least distance between a seed's two ring points
SPAN_V = 20e-3
# Stop time of a seed run, sized for this share of the frequency it is expected to give
SLOWEST = ring.SEED_BRACKET[0]


class BenchError(core.BenchError):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{what} is {value!r}, not a finite number")
    return float(value)


# Cases and worst seeds

def extreme_cases(responses):
    """The (ratio, temperature) cases of least and greatest bandwidth and greatest peaking, each once, in that
    order. The first case wins a tie."""
    if not responses:
        raise BenchError("no loop responses to take the extreme cases from")
    values = {}
    for key, figures in responses.items():
        try:
            values[key] = (finite(figures["bandwidth_hz"], f"bandwidth at {key}"),
                           finite(figures["peaking_db"], f"peaking at {key}"))
        except (KeyError, TypeError):
            raise BenchError(f"the response at {key} lacks its bandwidth or peaking") from None
    found = [min(values, key=lambda key: values[key][0]), max(values, key=lambda key: values[key][0]),
             max(values, key=lambda key: values[key][1])]
    return list(dict.fromkeys(found))


def worst_seeds(gains):
    """Highest and lowest gain ratio over {(seed, case): ratio}, each with its key. The first key wins a tie."""
    if not gains:
        raise BenchError("no seed gain to take the worst of")
    values = {}
    for key, value in gains.items():
        value = finite(value, f"the gain ratio of {key}")
        if value <= 0:
            raise BenchError(f"the gain ratio of {key} is {value}, not positive")
        values[key] = value
    highest = max(values, key=values.get)
    lowest = min(values, key=values.get)
    return (values[highest], highest), (values[lowest], lowest)


def all_case_gains(ratios, cases):
    """Highest and lowest gain ratio over every measured case, as worst_seeds gives them, for each case alike."""
    overall = worst_seeds(ratios)
    return {case: overall for case in cases}


def case_gains(ratios, cases):
    """Highest and lowest gain ratio for each case, as worst_seeds gives them, over the case's own seeds where it
    was measured and over every measured case where it was not."""
    overall = worst_seeds(ratios)
    found = {}
    for case in cases:
        own = {key: value for key, value in ratios.items() if key[1] == case}
        found[case] = worst_seeds(own) if own else overall
    return found


def seed_responses(gains, respond):
    """Bandwidth and peaking of each case at its highest and at its lowest gain ratio, keyed by (ratio,
    temperature, "highest" or "lowest"), from {case: ((highest, key), (lowest, key))}.

    `respond(case, gain_ratio)` gives the bandwidth (Hz) and peaking (dB) of the model at that gain.
    """
    results = {}
    for case, ((highest, _), (lowest, _)) in gains.items():
        for name, gain_ratio in (("highest", highest), ("lowest", lowest)):
            try:
                bandwidth, peaking = respond(case, gain_ratio)
            except (TypeError, ValueError):
                raise BenchError(f"the model at {case} and gain x {gain_ratio} gave no bandwidth and peaking") \
                    from None
            results[case + (name,)] = {"bandwidth_hz": finite(bandwidth, f"the bandwidth at {case}, {name} gain"),
                                       "peaking_db": finite(peaking, f"the peaking at {case}, {name} gain")}
    return results


def rule_figures(results, worst, prefix):
    """Least and greatest bandwidth and greatest peaking of seed_responses' results, named from `prefix`."""
    bw_min, bw_min_at = worst(results, "bandwidth_hz", highest=False)
    bw_max, bw_max_at = worst(results, "bandwidth_hz")
    peaking, peaking_at = worst(results, "peaking_db")
    return {f"bw_{prefix}_min_mhz": bw_min / 1e6, f"bw_{prefix}_min_ratio": bw_min_at[0],
            f"bw_{prefix}_min_temp_c": bw_min_at[1],
            f"bw_{prefix}_max_mhz": bw_max / 1e6, f"bw_{prefix}_max_ratio": bw_max_at[0],
            f"bw_{prefix}_max_temp_c": bw_max_at[1],
            f"peaking_{prefix}_max_db": peaking, f"peaking_{prefix}_max_ratio": peaking_at[0],
            f"peaking_{prefix}_max_temp_c": peaking_at[1]}


# Gain from two points

def second_voltage(first, predicted, span=SPAN_V):
    """Second vctrl of a gain measurement, placed so that the two points straddle the predicted lock.

    The mirror of the first point about the lock is taken when it lies at least span away. Otherwise the second
    point lies span from the first, towards the lock.
    """
    first, predicted = finite(first, "the first vctrl"), finite(predicted, "the predicted lock")
    distance = predicted - first
    if abs(distance) >= span / 2:
        return predicted + distance
    return first + (span if distance >= 0 else -span)


def secant(points, target):
    """Gain (Hz/V) between two (vctrl, frequency) points and the vctrl at which their line meets the target."""
    if len(points) != 2:
        raise BenchError(f"a gain needs two ring points, not {len(points)}")
    (v1, f1), (v2, f2) = [(finite(v, "a vctrl"), finite(f, "a ring frequency")) for v, f in points]
    if f1 <= 0 or f2 <= 0:
        raise BenchError("a ring frequency is not positive")
    if abs(v2 - v1) < 1e-6:
        raise BenchError(f"the ring points at {v1:.4f} and {v2:.4f} V give no gain")
    gain = (f2 - f1) / (v2 - v1)
    if gain <= 0:
        raise BenchError(f"the ring slows from {v1:.4f} to {v2:.4f} V")
    return gain, v1 + (target - f1) / gain


def measure_gain(frequency, first, target, slope, low, high, first_hz=None, span=SPAN_V):
    """Gain at the lock of a ring and the lock itself, from a run at `first` and one placed from it.

    `frequency(vctrl)` runs the ring, unless the first point's frequency is given, and `slope` (Hz/V) predicts
    the lock from the first point. The lock must lie inside [low, high].
    """
    if finite(slope, "the predicted gain") <= 0:
        raise BenchError(f"a predicted gain of {slope} Hz/V places no second point")
    if first_hz is None:
        first_hz = frequency(first)
    predicted = first + (target - finite(first_hz, "a ring frequency")) / slope
    second = round(second_voltage(first, predicted, span), 6)
    gain, lock = secant([(first, first_hz), (second, frequency(second))], target)
    if not low <= lock <= high:
        raise BenchError(f"the ring reaches {target / 1e9:.4f} GHz at {lock:.4f} V, outside the window")
    return gain, lock


# Band search on a seed

def seed_band(search, middle, scale, target):
    """Band that band search chooses on a seed whose bands all run `scale` times their nominal frequency.

    `middle(band)` gives a band's nominal frequency at mid-window and `search` is the bench's band search.
    """
    scale = finite(scale, "the seed's frequency scale")
    if scale <= 0:
        raise BenchError(f"the seed's frequency scale {scale} is not positive")
    band, _ = search(lambda trial: scale * middle(trial), target)
    return band


# Model at a gain

def scaled_parameters(parameters, band, target, temperature, ratio):
    """Model parameters with a band's gain multiplied by `ratio` about the frequency `target`, so that the band
    locks at the same vctrl."""
    ratio = finite(ratio, "the gain ratio")
    if ratio <= 0:
        raise BenchError(f"a gain ratio of {ratio} is not positive")
    tables = parameters.tuning.to_dict()
    if str(band) not in tables:
        raise BenchError(f"band {band} is not in the model's tuning")
    table = tables[str(band)]
    table["frequencies_hz"] = [[target + ratio * (value - target) for value in row] for row in table["frequencies_hz"]]
    try:
        return dataclasses.replace(parameters, tuning=pll.Tuning(tables))
    except pll.ModelError as failure:
        raise BenchError(f"band {band} at {temperature:g} C scaled by {ratio:.4f}: {failure}") from None


def response_at(parameters, ratio, band, temperature, gain_ratio):
    """Bandwidth (Hz) and peaking (dB) of the model with the band's gain scaled by gain_ratio."""
    target = ratio * parameters.reference_hz
    scaled = scaled_parameters(parameters, band, target, temperature, gain_ratio)
    try:
        response = analysis.step_response(scaled, ratio, band, temperature=temperature)
        return analysis.bandwidth_and_peaking(response, scaled.reference_hz)
    except pll.ModelError as failure:
        raise BenchError(f"model N = {ratio} at {temperature:g} C, gain x {gain_ratio:.4f}: {failure}") from None


# Ring runs

class Tally(spice.Tally):
    """Steps of the seed runs apart from the bench's own, with their CPU time added to the bench's as well."""

    def __init__(self, bench_tally):
        super().__init__()
        self.bench_tally = bench_tally

    def add(self, result):
        super().add(result)
        self.bench_tally.cpu_s += result.cpu_s
        return result


def seeded_rings(corner, bench, tally):
    """Block benches of the nominal netlist (seed 0) and of each seed's, started from the bench's operating
    points, each in its own folder."""
    text = Path(corner.netlist).read_text()
    rings = {}
    for seed in (0,) + tuple(ring.SEEDS):
        folder = Path(corner.folder) / "gain" / f"seed{seed:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = Path(corner.netlist)
        if seed:
            try:
                seeded, devices = ring.seed_netlist(text, seed)
            except mismatch.MismatchError as failure:
                raise BenchError(f"seed {seed}: {failure}") from None
            netlist = folder / "netlist.sp"
            netlist.write_text(seeded)
            spice.progress(f"seed {seed}: {devices} devices offset")
        rings[seed] = blocks.Blocks(corner.header, netlist, folder, corner.vdd, tally, corner.res_scale,
                                    corner.cap_scale, bench.temperature)
        rings[seed].ring_starts = dict(bench.ring_starts)
    return rings


class Gains:
    """Gain of the chosen band at the lock, nominal and at every seed, for the cases that set the extremes."""

    def __init__(self, rings, nominal, search, vdd):
        self.rings, self.nominal, self.search = rings, nominal, search
        self.middle = round(blocks.MIDDLE * vdd, 6)
        self.window = tuple(round(fraction * vdd, 6) for fraction in blocks.WINDOW)
        self.extra = {}
        self.band_changes = 0

    def frequency(self, seed, band, temperature, expected):
        def run(vctrl):
            value = finite(self.rings[seed].ring_point(band, vctrl, temperature, SLOWEST * expected),
                           f"seed {seed}, band {band} at {vctrl:.4f} V")
            if value <= 0:
                raise BenchError(f"seed {seed}, band {band} at {vctrl:.4f} V reads {value}, not a frequency")
            spice.progress(f"seed {seed}, band {band} at {vctrl:.4f} V and {temperature:g} C: {value / 1e9:.4f} GHz")
            return value
        return run

    def nominal_point(self, band, vctrl, temperature, expected):
        """A nominal ring point, from the bench's runs where it made one."""
        key = (band, round(vctrl, 6), temperature)
        if key in self.nominal.measured:
            return self.nominal.measured[key]
        if key not in self.extra:
            self.extra[key] = self.frequency(0, band, temperature, 0.8 * expected)(key[1])
        return self.extra[key]

    def case(self, parameters, ratio, band, temperature):
        """Gain ratio of every seed against the nominal ring, and the seeds' bands and locks."""
        target = ratio * parameters.reference_hz
        low, high = self.window
        try:
            curve = parameters.tuning.curve(band, temperature)
            lock = round(parameters.tuning.solve(band, target, temperature), 6)
        except pll.ModelError as failure:
            raise BenchError(f"N = {ratio} at {temperature:g} C: {failure}") from None
        slope = curve.slope(lock)
        nominal, _ = measure_gain(self.frequency(0, band, temperature, target), lock, target, slope, low, high)
        spice.progress(f"N = {ratio} at {temperature:g} C, band {band}: nominal gain {nominal / 1e9:.4f} GHz/V "
                       f"against {slope / 1e9:.4f} in the model")

        found = {}
        for seed in ring.SEEDS:
            # Find the seed's band from its frequency at the nominal lock
            run = self.frequency(seed, band, temperature, target)
            first = run(lock)
            scale = first / curve(lock)
            chosen = seed_band(self.search, lambda trial: self.nominal_point(trial, self.middle, temperature,
                                                                             target), scale, target)

            # Measure the gain where the seed locks
            if chosen == band:
                gain, seed_lock = measure_gain(run, lock, target, scale * slope, low, high, first_hz=first)
            else:
                self.band_changes += 1
                gain, seed_lock = self.moved(seed, chosen, temperature, target, scale)
            found[seed] = {"ratio": gain / nominal, "band": chosen, "lock_v": seed_lock}
            spice.progress(f"seed {seed}: {100 * (scale - 1):+.2f} % at the nominal lock, band {chosen}, lock at "
                           f"{seed_lock:.4f} V, gain {gain / 1e9:.4f} GHz/V ({100 * (gain / nominal - 1):+.2f} %)")
        return found

    def moved(self, seed, band, temperature, target, scale):
        """Gain and lock of a seed on a band other than the nominal one, placed from the band's nominal
        frequencies across the window."""
        low, high = self.window
        voltages = [low, self.middle, high]
        nominal = [self.nominal_point(band, vctrl, temperature, target) for vctrl in voltages]
        table = {"voltages_v": voltages, "temperatures_c": [temperature], "frequencies_hz": [nominal]}
        try:
            tuning = pll.Tuning({str(band): table})
            first = round(tuning.solve(band, target / scale, temperature), 6)
        except pll.ModelError as failure:
            raise BenchError(f"seed {seed} on band {band} at {temperature:g} C: {failure}") from None
        slope = scale * tuning.curve(band, temperature).slope(first)
        return measure_gain(self.frequency(seed, band, temperature, target), first, target, slope, low, high)


def run(corner, bench, rings, chosen, parameters, responses, search, worst):
    """Seed figures of the model bench, from the nominal bench's rings, bands, parameters and responses."""
    tally = Tally(corner.tally)
    gains = Gains(seeded_rings(corner, bench, tally), rings, search, corner.vdd)

    # Measure the seeds where the nominal loop sets its extremes
    ratios = {}
    for ratio, temperature in extreme_cases(responses):
        band = chosen[temperature][ratio]
        found = gains.case(parameters[temperature], ratio, band, temperature)
        ratios.update({(seed, (ratio, temperature)): figures["ratio"] for seed, figures in found.items()})
    (highest, highest_at), (lowest, lowest_at) = worst_seeds(ratios)
    spice.progress(f"highest gain {100 * (highest - 1):+.2f} % at seed {highest_at[0]}, N = {highest_at[1][0]} and "
                   f"{highest_at[1][1]:g} C; lowest {100 * (lowest - 1):+.2f} % at seed {lowest_at[0]}, "
                   f"N = {lowest_at[1][0]} and {lowest_at[1][1]:g} C")

    # Run the model once for each case and gain that either rule asks for
    start = time.process_time()
    found = {}

    def respond(case, gain_ratio):
        if (case, gain_ratio) not in found:
            ratio, temperature = case
            found[(case, gain_ratio)] = response_at(parameters[temperature], ratio, chosen[temperature][ratio],
                                                    temperature, gain_ratio)
            bandwidth, peaking = found[(case, gain_ratio)]
            spice.progress(f"model N = {ratio} at {temperature:g} C, seed gain {100 * (gain_ratio - 1):+.2f} %: "
                           f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
        return found[(case, gain_ratio)]

    # Gate every case at the extremes of all measured cases, and print each case at its own beside it
    every = rule_figures(seed_responses(all_case_gains(ratios, responses), respond), worst, "seed")
    own = rule_figures(seed_responses(case_gains(ratios, responses), respond), worst, "seed_case")
    model_cpu = time.process_time() - start
    spice.progress(f"{len(found)} model runs: bandwidth {every['bw_seed_min_mhz']:.3f} to "
                   f"{every['bw_seed_max_mhz']:.3f} MHz over every measured case's seeds, "
                   f"{own['bw_seed_case_min_mhz']:.3f} to {own['bw_seed_case_max_mhz']:.3f} MHz over each case's own")

    return {**every, **own,
            "seed_gain_max_pct": 100 * (highest - 1), "seed_gain_max_seed": highest_at[0],
            "seed_gain_min_pct": 100 * (lowest - 1), "seed_gain_min_seed": lowest_at[0],
            "gain_seeds": len(ring.SEEDS), "seed_band_changes": gains.band_changes,
            "seed_model_cpu_s": model_cpu, "seed_steps": tally.steps, "seed_cpu_s": tally.cpu_s}
