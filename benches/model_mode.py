"""Model bench of the Rowvane loop"""

import math
import time
from pathlib import Path

from benches import blocks, core, replay, seed_gain, spice, strike
from model import analysis, pll

RATIOS = (12, 14, 16, 18)
ENDS_C = (-40.0, 125.0)
FIRST_TRIAL = 8
PHASES = 8

# Run lengths of the fixed-point runs, which set their cost but not their result
FIRST_LOWEST_HZ = 2.0e9
ADJACENT_BANDS = 1.1
BELOW_MIDDLE = 0.8
ABOVE_MIDDLE = 0.95
OTHER_TEMPERATURE = 0.9

# Points either side of the lock voltage, which set Kvco there
BRACKET_V = 10e-3
SPACING_V = 5e-3


class BenchError(core.BenchError):
    pass


# Band search

def choose_band(frequency, target):
    """Band that band search closes on for a target, and the bands it counted in order.

    `frequency(band)` gives a band's frequency at mid-window. The search keeps each trial at or below the
    target, from band 8 down to bit 0, and then takes the nearer of the last band kept and the one above it.
    The one above is always the last trial that was not kept. Band 0 is counted only when no trial was kept.
    Frequencies stand in for the logic's window counts, so their 0.4 % quantisation is left out.
    """
    counted = {}

    def at(band):
        value = frequency(band)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"band {band} at mid-window reads {value!r}, not a frequency")
        counted[band] = float(value)
        return counted[band]

    kept = below = above = None
    trial = step = FIRST_TRIAL
    while True:
        value = at(trial)
        if value <= target:
            kept, below = trial, value
        else:
            above = value
        if step == 1:
            break
        step //= 2
        trial = (kept or 0) | step

    if kept is None:
        value = at(0)
        if value > target:
            return 0, list(counted)
        kept, below = 0, value
    if above is None:
        return kept, list(counted)
    return (kept + 1 if below + above < 2 * target else kept), list(counted)


# Worst cases

def worst(results, field, highest=True):
    """Largest (or least) value of a field over keyed results, and its key. The first key wins a tie."""
    if not results:
        raise BenchError(f"no results to take the worst {field} from")
    values = {}
    for key, figures in results.items():
        if field not in figures:
            raise BenchError(f"the result for {key} has no {field}")
        value = figures[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{field} for {key} is {value!r}, not a finite number")
        values[key] = float(value)
    choose = max if highest else min
    key = choose(values, key=values.get)
    return values[key], key


# Corner

def header_temperature(path):
    """Temperature set by the last .temp line of a header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as failure:
        raise BenchError(f"the header cannot be read: {failure}") from None
    cards = [line.split() for line in lines if line.split() and line.split()[0].lower() == ".temp"]
    if not cards:
        raise BenchError(f"{path} sets no temperature")
    try:
        if len(cards[-1]) != 2:
            raise ValueError
        value = float(cards[-1][1])
    except ValueError:
        raise BenchError(f"{path}: '{' '.join(cards[-1])}' is not a temperature") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: the temperature {value} is not finite")
    return value


def label(temperature):
    """Temperature as part of a figure's name, such as m40c for -40 C."""
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"


def strike_peak(pump):
    """Strike peak from the mean of the UP and DN currents."""
    try:
        ip = 0.5 * (float(pump["up_a"]) + float(pump["down_a"]))
    except (KeyError, TypeError, ValueError):
        raise BenchError("the pump measurement lacks its UP or DN current") from None
    if not math.isfinite(ip) or ip <= 0:
        raise BenchError(f"the pump current {ip!r} A is not a positive number")
    return strike.strike_peak(ip)


def lock_voltage(parameters, band, ratio, temperature, low, high):
    """vctrl at which a band runs at ratio times the reference, which must lie inside the measured table."""
    try:
        voltage = parameters.tuning.solve(band, ratio * parameters.reference_hz, temperature)
    except pll.ModelError as failure:
        raise BenchError(f"N = {ratio} at {temperature:g} C: {failure}") from None
    if not low <= voltage <= high:
        raise BenchError(f"N = {ratio} at {temperature:g} C locks band {band} at {voltage:.4f} V, outside the "
                         f"measured {low:.3f} to {high:.3f} V")
    return voltage


def estimate_lock(band, voltages, frequencies, target, temperature):
    """vctrl at which a few points of a band reach the target, which must lie between the first and last."""
    table = {"voltages_v": list(voltages), "temperatures_c": [temperature], "frequencies_hz": [list(frequencies)]}
    try:
        voltage = pll.Tuning({str(band): table}).solve(band, target, temperature)
    except pll.ModelError as failure:
        raise BenchError(f"band {band} at {temperature:g} C: {failure}") from None
    if not voltages[0] <= voltage <= voltages[-1]:
        raise BenchError(f"band {band} reaches {target / 1e9:.3f} GHz at {voltage:.4f} V, outside the window "
                         f"at {temperature:g} C")
    return voltage


def bracket(estimate, measured, low, high, offset=BRACKET_V, spacing=SPACING_V):
    """Voltages either side of a lock estimate, inside [low, high] and apart from the points already measured."""
    found = []
    for voltage in (estimate - offset, estimate + offset):
        voltage = round(voltage, 6)
        if low <= voltage <= high and min(abs(voltage - other) for other in measured) >= spacing:
            found.append(voltage)
    return found


# Model runs

def loop_response(parameters, ratio, band, temperature):
    """Closed-loop bandwidth (Hz) and peaking (dB) from a phase step in the model."""
    response = analysis.step_response(parameters, ratio, band, temperature=temperature)
    return analysis.bandwidth_and_peaking(response, parameters.reference_hz)


def strikes(parameters, ratio, band, temperature, peak):
    """Recovery from strikes of both polarities at every phase of the reference, keyed by (sign, phase)."""
    results = {}
    for sign in (1, -1):
        for phase in range(PHASES):
            results[(sign, phase)] = analysis.strike_recovery(parameters, ratio, band, sign * peak, phase / PHASES,
                                                              temperature=temperature)
    return results


# Bench

class Rings:
    """Ring frequencies by band, vctrl and temperature, each measured once and shared between searches."""

    def __init__(self, bench, vdd):
        self.bench = bench
        self.middle = round(blocks.MIDDLE * vdd, 6)
        self.measured = {}

    def __call__(self, band, vctrl, temperature):
        key = (band, round(vctrl, 6), temperature)
        if key not in self.measured:
            value = self.bench.ring_point(band, key[1], temperature, self.lowest(*key))
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise BenchError(f"band {band} at {key[1]:.4f} V and {temperature:g} C reads {value!r}, "
                                 "not a frequency")
            self.measured[key] = float(value)
            spice.progress(f"band {band} at {key[1]:.4f} V and {temperature:g} C: {value / 1e9:.4f} GHz")
        return self.measured[key]

    def table(self, band, temperature):
        """Every point measured on a band at a temperature, as rising voltages and their frequencies."""
        points = sorted((voltage, value) for (other, voltage, at), value in self.measured.items()
                        if other == band and at == temperature)
        return [voltage for voltage, _ in points], [value for _, value in points]

    def lowest(self, band, vctrl, temperature):
        """A frequency that the band should not undercut, from the bands already counted at mid-window."""
        counted = {other: value for (other, voltage, at), value in self.measured.items()
                   if voltage == self.middle and at == temperature}
        if band in counted:
            return counted[band] * (BELOW_MIDDLE if vctrl < self.middle else ABOVE_MIDDLE)
        if not counted:
            counted = {other: OTHER_TEMPERATURE * value for (other, voltage, _), value in self.measured.items()
                       if voltage == self.middle}
        if not counted:
            return FIRST_LOWEST_HZ
        return max(value / ADJACENT_BANDS ** max(other - band, 0) for other, value in counted.items())


def measure(corner, temperature, limiter=True):
    """Every block figure the model takes, at the corner's process, supply and passives, the limiter None where it
    is left out."""
    bench = blocks.Blocks(corner.header, corner.netlist, corner.folder, corner.vdd, corner.tally,
                          corner.res_scale, corner.cap_scale, temperature)
    return bench, bench.loop_blocks(limiter=limiter)


def search(rings, vdd, temperature):
    """Band chosen for each ratio at a temperature, and its table across the window and around the lock."""
    middle = blocks.MIDDLE * vdd
    frame = [round(fraction * vdd, 6) for fraction in (blocks.WINDOW[0], blocks.MIDDLE, blocks.WINDOW[1])]
    chosen = {}
    for ratio in RATIOS:
        target = ratio * core.REFERENCE_HZ
        band, counted = choose_band(lambda trial: rings(trial, middle, temperature), target)
        chosen[ratio] = band
        spice.progress(f"N = {ratio} at {temperature:g} C: band search counted {counted}, chose band {band}")

        # Find the lock roughly from the window ends and middle, then measure either side of it
        estimate = estimate_lock(band, frame, [rings(band, voltage, temperature) for voltage in frame], target,
                                 temperature)
        for voltage in bracket(estimate, rings.table(band, temperature)[0], frame[0], frame[-1]):
            rings(band, voltage, temperature)
    return chosen, {(band, temperature): rings.table(band, temperature) for band in sorted(set(chosen.values()))}


def bench(corner):
    try:
        return run(corner)
    except (blocks.BenchError, strike.BenchError, pll.ModelError) as failure:
        raise BenchError(str(failure)) from None


def seeds_bench(corner):
    try:
        return run_seeds(corner)
    except (blocks.BenchError, strike.BenchError, pll.ModelError) as failure:
        raise BenchError(str(failure)) from None


class Nominal:
    """Blocks, bands, parameters and phase-step responses of the nominal loop at one corner."""

    def __init__(self, corner):
        self.corner = corner
        vdd = corner.vdd
        self.temperature = header_temperature(corner.header)
        self.temperatures = sorted(set(ENDS_C) | {self.temperature})
        low, high = (fraction * vdd for fraction in blocks.WINDOW)

        # Measure the blocks
        self.bench, self.measured = measure(corner, self.temperature)
        self.peak = strike_peak(self.measured["pump"])
        filter_ = self.measured["filter_"]
        spice.progress(f"filter: R {filter_['resistance_ohm'] / 1e3:.3f} kOhm, "
                       f"C1 {filter_['c1_f'] * 1e12:.2f} pF, C2 {filter_['c2_f'] * 1e12:.3f} pF, "
                       f"strike peak {self.peak * 1e3:.3f} mA")

        # Search the bands and measure each chosen one across the window
        self.rings = Rings(self.bench, vdd)
        self.chosen, self.parameters = {}, {}
        for temperature_c in self.temperatures:
            self.chosen[temperature_c], tables = search(self.rings, vdd, temperature_c)
            self.parameters[temperature_c] = blocks.model_parameters(vdd, tables=tables, **self.measured)

        # Run the model
        start = time.process_time()
        self.responses = {}
        for temperature_c in self.temperatures:
            for ratio in RATIOS:
                band = self.chosen[temperature_c][ratio]
                voltage = lock_voltage(self.parameters[temperature_c], band, ratio, temperature_c, low, high)
                bandwidth, peaking = loop_response(self.parameters[temperature_c], ratio, band, temperature_c)
                self.responses[(ratio, temperature_c)] = {"bandwidth_hz": bandwidth, "peaking_db": peaking}
                spice.progress(f"model N = {ratio} at {temperature_c:g} C: band {band}, lock at {voltage:.4f} V, "
                               f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
        self.model_cpu = time.process_time() - start


def run(corner):
    nominal = Nominal(corner)
    temperature, chosen, parameters = nominal.temperature, nominal.chosen, nominal.parameters

    # Recover from strikes at the corner's own temperature
    model_start = time.process_time()
    recoveries = {}
    for ratio in RATIOS:
        band = chosen[temperature][ratio]
        found = strikes(parameters[temperature], ratio, band, temperature, nominal.peak)
        recoveries.update({(ratio,) + key: figures for key, figures in found.items()})
        spice.progress(f"strikes N = {ratio} at {temperature:g} C: "
                       f"slips {max(f['slips'] for f in found.values())}, "
                       f"pulse errors {max(f['pulse_errors'] for f in found.values())}, "
                       f"settle {max(f['settle_s'] for f in found.values()) * 1e9:.1f} ns, "
                       f"diverts {min(f['diverts'] for f in found.values())} to "
                       f"{max(f['diverts'] for f in found.values())}, "
                       f"peak {max(f['peak_v'] for f in found.values()) * 1e3:.2f} mV")
    model_cpu = nominal.model_cpu + time.process_time() - model_start

    # Take the worst cases
    responses = nominal.responses
    bw_min, bw_min_at = worst(responses, "bandwidth_hz", highest=False)
    bw_max, bw_max_at = worst(responses, "bandwidth_hz")
    peaking, peaking_at = worst(responses, "peaking_db")
    for name, value, (ratio, temperature_c) in (("least bandwidth", f"{bw_min / 1e6:.3f} MHz", bw_min_at),
                                                ("greatest bandwidth", f"{bw_max / 1e6:.3f} MHz", bw_max_at),
                                                ("greatest peaking", f"{peaking:.3f} dB", peaking_at)):
        spice.progress(f"{name}: {value} at N = {ratio} and {temperature_c:g} C")
    slips, _ = worst(recoveries, "slips")
    pulse_errors, _ = worst(recoveries, "pulse_errors")
    settle, settle_at = worst(recoveries, "settle_s")
    diverts, _ = worst(recoveries, "diverts", highest=False)
    excursion, _ = worst(recoveries, "peak_v")
    spice.progress(f"longest settling: {settle * 1e9:.2f} ns at N = {settle_at[0]}, "
                   f"{'positive' if settle_at[1] > 0 else 'negative'} strike at phase {settle_at[2]}/{PHASES}")

    print(f"bw_min_mhz = {bw_min / 1e6:.4f}")
    print(f"bw_min_ratio = {bw_min_at[0]}")
    print(f"bw_min_temp_c = {bw_min_at[1]:g}")
    print(f"bw_max_mhz = {bw_max / 1e6:.4f}")
    print(f"bw_max_ratio = {bw_max_at[0]}")
    print(f"bw_max_temp_c = {bw_max_at[1]:g}")
    print(f"peaking_max_db = {peaking:.4f}")
    print(f"peaking_max_ratio = {peaking_at[0]}")
    print(f"peaking_max_temp_c = {peaking_at[1]:g}")
    print(f"strike_slips = {slips:g}")
    print(f"strike_pulse_errors = {pulse_errors:g}")
    print(f"strike_settle_ns = {settle * 1e9:.3f}")
    print(f"strike_diverts_min = {diverts:g}")
    print(f"strike_vctrl_peak_mv = {excursion * 1e3:.3f}")
    print(f"strike_peak_ma = {nominal.peak * 1e3:.4f}")
    for temperature_c in nominal.temperatures:
        for ratio in RATIOS:
            print(f"band_n{ratio}_{label(temperature_c)} = {chosen[temperature_c][ratio]}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    corner.tally.print_totals()


def run_seeds(corner):
    """Loop figures at the mismatch seeds: the ring's gain at the lock and the limiter under the cold-start train."""
    nominal = Nominal(corner)
    seeded = seed_gain.run(corner, nominal.bench, nominal.rings, nominal.chosen, nominal.parameters,
                           nominal.responses, choose_band, worst)
    replayed = replay.bench(corner, nominal.parameters, nominal.chosen, nominal.rings.measured)
    for name, value in seeded.items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {nominal.model_cpu:.1f}")
    for name, value in replayed.items():
        print(f"{name} = {value:.6g}")
    corner.tally.print_totals()
