"""Closed-loop benches of Rowvane"""

import argparse
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import spice
import wave
from ring import DIVIDER_INPUT

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import analysis  # noqa: E402
import pll  # noqa: E402

TOP = ROOT / "cells" / "rowvane.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural.sp"
LIMITS = ROOT / "signoff" / "rowvane.limits.toml"
BLOCKS = ("refbuf", "pfd", "chargepump", "limiter", "filter", "ring", "ringbuf", "divider", "bias", "dcc")
FRONT_END = ("refbuf", "pfd", "chargepump", "limiter", "filter", "bias")
RING_PATH = ("ring", "ringbuf", "divider", "dcc", "bias")
TUNING_PATH = ("ring", "ringbuf", "dcc", "bias")
DIGITAL = ("refbuf", "pfd", "divider")

REFERENCE_HZ = 250e6
RATIO = 18
DIVIDER_SELECT = {12: (0, 0), 14: (1, 0), 16: (0, 1), 18: (1, 1)}
JUDGED_CYCLES = 20
TRANSISTOR_EDGES = 30
TRANSISTOR_KICK_S = 5e-12
INITIAL_ERROR_S = 600e-12
SETTLE_CYCLES = 188
RING_STEP = "4p"
# Step the settling run at up to 100 ps between edges, and let the guard nodes of behavioural.sp keep it short
# near them. A cap of 20 ps or more without the guards stopped the run on a time step too small at xrefbuf.ref_mid
# (tt, 33 ns), at the first feedback edge or as the limiter's count latch resolved in the first 100 ps, and a cap
# of 15 ps spread the feedback edges' delays past the 2 ps that divider_delay accepts (2.36 ps at tt).
SETTLE_STEP = "12.5p"
SETTLE_MAX_STEP = "100p"
SETTLE_CHARGE_TOLERANCE = "1e-16"
SOURCE_OHMS = 1000
SIGN_THRESHOLD_S = 1e-12
DELAY_SPREAD_S = 2e-12
TABLE_FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7)
BIAS_FILTERS = ("vbn", "vbp")
BIAS_RUN_S = 12e-9
# Shunt every ring deck's nodes with 10 pS. At 1 pS the operating point failed at ss and -40 C for some bands and
# control voltages, among them band 11 at 362.9 mV and most bands at 0.20 V.
RING_SHUNT = 1e11
FRONT_END_SWEEPS = ((5e-3, 1e12), (1e-3, 1e8), (0.5e-3, 1e8), (1e-3, 1e9))


class BenchError(RuntimeError):
    pass


# Edge arithmetic

def pair_edges(reference, feedback, period=1 / REFERENCE_HZ):
    """Feedback minus reference time for each reference edge that has a feedback edge within half a period."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise BenchError("no edges to pair")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
        elif errors:
            raise BenchError(f"reference edge at {edge * 1e9:.3f} ns has no feedback edge within half a period")
    return np.array(errors)


def residual(errors, judged=JUDGED_CYCLES):
    """Greatest phase error magnitude over the last `judged` cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < judged:
        raise BenchError(f"{errors.size} cycles paired, {judged} needed")
    return float(np.max(np.abs(errors[-judged:])))


def counts_between(feedback, ring):
    """Ring rising edges in each interval between consecutive feedback edges."""
    feedback = np.asarray(feedback, dtype=float)
    ring = np.asarray(ring, dtype=float)
    return np.array([np.count_nonzero((ring >= start) & (ring < end))
                     for start, end in zip(feedback[:-1], feedback[1:])])


def pulse_widths(t, v, level, rising_edges, window):
    """Width of the high pulse that starts within `window` after each given time (0 if none)."""
    rises = wave.crossings(t, v, level, rising=True)
    falls = wave.crossings(t, v, level, rising=False)
    widths = []
    for start in rising_edges:
        inside = rises[(rises >= start - window) & (rises <= start + window)]
        if inside.size == 0:
            widths.append(0.0)
            continue
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise BenchError(f"pulse from {inside[0] * 1e9:.3f} ns never falls")
        widths.append(after[0] - inside[0])
    return np.array(widths)


def wrong_signs(errors, up_widths, down_widths, threshold=SIGN_THRESHOLD_S):
    """Cycles whose UP-DN width difference opposes the phase error, and cycles checked.

    A positive error (feedback late) must give a longer UP pulse.
    """
    errors = np.asarray(errors, dtype=float)
    command = np.asarray(up_widths, dtype=float) - np.asarray(down_widths, dtype=float)
    if errors.shape != command.shape:
        raise BenchError("phase errors and pulse widths differ in length")
    checked = np.abs(errors) > threshold
    wrong = checked & (np.sign(command) != np.sign(errors))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(checked))


def mean_power(t, current, vdd, start, end):
    """Mean power drawn from a supply source between two times (ngspice current is negative when sourcing)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2 or end <= start:
        raise BenchError("power window holds no samples")
    energy = np.trapezoid(-current[inside] * vdd, t[inside])
    return float(energy / (t[inside][-1] - t[inside][0]))


def fit_tuning(voltages, frequencies, centre):
    """Cubic in GHz about `centre`, as (c0, c1, c2, c3)."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 4 or voltages.size != frequencies.size:
        raise BenchError("tuning curve needs four or more pairs of points")
    coefficients = np.polyfit(voltages - centre, frequencies / 1e9, 3)
    slope = np.polyval(np.polyder(coefficients), voltages - centre)
    if np.any(slope <= 0):
        raise BenchError("tuning curve does not rise with vctrl across the window")
    return tuple(float(value) for value in coefficients[::-1])


def tuning_frequency(coefficients, voltage, centre):
    offset = voltage - centre
    return 1e9 * sum(value * offset ** power for power, value in enumerate(coefficients))


def solve_tuning(coefficients, target, centre, low, high):
    """Control voltage at which the fitted curve gives `target`, by bisection inside [low, high]."""
    if not tuning_frequency(coefficients, low, centre) <= target <= tuning_frequency(coefficients, high, centre):
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the band across the window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tuning_frequency(coefficients, middle, centre) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Model against the settling run

def divider_delay(t, phase, feedback, period=1 / REFERENCE_HZ, spread=DELAY_SPREAD_S):
    """Mean delay from each whole cycle of the behavioural divider's phase to the feedback edge that follows."""
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if t.ndim != 1 or t.size < 2 or phase.shape != t.shape or not np.all(np.isfinite(phase)):
        raise BenchError("the divider's phase is not a finite trace of two or more samples")
    if np.any(np.diff(phase) < 0):
        raise BenchError("the divider's phase runs backwards")
    wholes = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    if wholes.size == 0 or feedback.size == 0:
        raise BenchError("the divider completed no cycle with a feedback edge")

    # Pair each whole cycle with the next edge, which the last cycle may lack
    delays = []
    for crossing in np.interp(wholes, phase, t):
        after = feedback[feedback >= crossing]
        if after.size == 0:
            break
        delays.append(after[0] - crossing)
    delays = np.array(delays)
    if delays.size == 0 or delays.max() > 0.1 * period or delays.max() - delays.min() > spread:
        raise BenchError("the feedback edges do not follow the divider's cycles by one steady delay")
    return float(np.mean(delays))


def model_error(measured, modelled, step):
    """Greatest difference of two phase-error tracks, edge by edge, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != modelled.shape:
        raise BenchError(f"tracks of {measured.size} and {modelled.size} edges cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise BenchError("a phase error is not a number")
    if not math.isfinite(step) or step == 0:
        raise BenchError(f"a step of {step} s gives no scale")
    return float(100 * np.max(np.abs(modelled - measured)) / abs(step))


def fitted_tuning(coefficients, centre, vdd, band, temperature):
    """The behavioural oscillator's cubic as the model's tuning table of one band at one temperature.

    A not-a-knot spline through five points of a cubic is that cubic, so the model runs on the same curve.
    """
    voltages = [round(fraction * vdd, 6) for fraction in TABLE_FRACTIONS]
    frequencies = [tuning_frequency(coefficients, voltage, centre) for voltage in voltages]
    try:
        return pll.Tuning({str(band): {"voltages_v": voltages, "temperatures_c": [float(temperature)],
                                       "frequencies_hz": [frequencies]}})
    except pll.ModelError as failure:
        raise BenchError(f"tuning of band {band}: {failure}") from None


def model_track(parameters, band, vctrl, step, edges, temperature):
    """Phase error at each of the model's first reference edges, from a phase step at a preset vctrl."""
    period = 1 / parameters.reference_hz
    try:
        model = pll.Loop(parameters, RATIO, band, vctrl=vctrl, temperature=temperature, phase_error_s=step)
        model.advance((edges + 1) * period)
        errors = analysis.phase_errors(model.reference_edges[:edges], model.fb_edges, period)
    except pll.ModelError as failure:
        raise BenchError(f"model: {failure}") from None
    if errors.size != edges:
        raise BenchError(f"the model gave {errors.size} reference edges, not {edges}")
    return errors


def model_parameters(vdd, measured, preset, delay, tuning):
    """The model's parameters from the block measurements, with the pump's currents at the preset vctrl."""
    try:
        voltages, up, down = (np.asarray(values, dtype=float) for values in measured["pump"]["sweep"])
        if not voltages[0] <= preset <= voltages[-1]:
            raise BenchError(f"the pump sweep does not reach the preset vctrl {preset:.4f} V")
        limiter = pll.Limiter(**{name: measured["limiter"][name] for name in pll.LIMITER_FIELDS})
        return pll.Parameters(
            vdd=vdd, reference_hz=REFERENCE_HZ, up_a=float(np.interp(preset, voltages, up)),
            down_a=float(np.interp(preset, voltages, down)), reset_s=measured["pfd"]["reset_s"],
            divider_delay_s=delay, resistance_ohm=measured["filter_"]["resistance_ohm"],
            c1_f=measured["filter_"]["c1_f"], c2_f=measured["filter_"]["c2_f"], preset_v=preset,
            preset_resistance_ohm=measured["filter_"]["preset_resistance_ohm"], tuning=tuning, limiter=limiter)
    except (KeyError, ValueError, pll.ModelError) as failure:
        raise BenchError(f"model parameters: {failure}") from None


def write_track(path, times, errors):
    """Phase errors at the settling run's reference edges, as a table that spice.read_table reads."""
    rows = [f"{moment:.9e} {error:.9e}" for moment, error in zip(times, errors)]
    Path(path).write_text("\n".join(["time model_error"] + rows) + "\n")


# Decks

def top_body(keep):
    """Lines of the rowvane subcircuit, flattened to top level, with only the instances of `keep`."""
    lines = TOP.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt rowvane"))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends") and i > start)
    except StopIteration:
        raise BenchError(f"{TOP} holds no rowvane subcircuit") from None
    start += 1
    while lines[start].startswith("+"):
        start += 1
    instances, loads, found = [], [], set()
    for line in lines[start:end]:
        words = line.split()
        if words and words[0][0] in "xX":
            block = [word for word in words[1:] if "=" not in word][-1]
            if block in keep:
                instances.append(line)
                found.add(block)
        elif words and words[0][0] in "cC":
            loads.append(line)
        elif words and not words[0].startswith("*"):
            raise BenchError(f"rowvane holds a line the benches do not place: {line}")
    missing = set(keep) - found
    if missing:
        raise BenchError(f"rowvane has no instance of {', '.join(sorted(missing))}")

    # Keep wire loads on nets that a kept block still drives, so no node floats
    nets = {word for line in instances for word in line.split()[1:] if "=" not in word}
    return instances + [line for line in loads if line.split()[1] in nets]


def cards(keyword, values, per_line=6):
    """Lines of a SPICE card such as .ic, a few values a line."""
    return [f"{keyword} " + " ".join(values[index:index + per_line]) for index in range(0, len(values), per_line)]


def held_levels(table, blocks, body, vdd, rails_only=()):
    """.ic lines from the last sample of each node inside the named blocks.

    Blocks in `rails_only` give only their nodes that sit within 15 % of a rail, which are their latches, so that
    their analog nodes start from the deck's own operating point.
    """
    prefixes = {f"{line.split()[0].lower()}.": line.split()[-1] for line in body
                if line.split() and line.split()[-1] in blocks and line[0] in "xX"}
    values = []
    for name, column in table.items():
        block = next((prefixes[prefix] for prefix in prefixes if name.lower().startswith(prefix)), None)
        if block is None or "#" in name:
            continue
        level = float(column[-1])
        if block in rails_only and 0.15 * vdd < level < 0.85 * vdd:
            continue
        values.append(f"v({name})={level:.4f}")
    if not values:
        raise BenchError("the digital run left no node of the named blocks")
    return cards(".ic", values)


def place(keep):
    """The kept blocks of rowvane with their wire loads and the loads of their outputs."""
    blocks = top_body(keep)
    return blocks + output_loads(blocks)


def output_loads(body):
    """Loads of the IP's outputs, on those that the kept blocks drive."""
    nets = {word for line in body for word in line.split()[1:]}
    loads = {"clk_spine": "50f", "fb_slow": "0.3f", "divert_count0": "0.3f", "divert_count1": "0.3f"}
    return [f"C{net} {net} vss {value}" for net, value in loads.items() if net in nets]


def logic_ties(band, ratio, cp_en=1, dcc_en=1, vc_preset=0, ring_en=1):
    """Static logic outputs, each through the source impedance of a driver."""
    select0, select1 = DIVIDER_SELECT[ratio]
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(div_sel0=select0, div_sel1=select1, cp_en=cp_en, dcc_en=dcc_en, vc_preset=vc_preset,
                  ring_en=ring_en)
    return [f"Rtie_{name} {name} {'vdd' if level else 'vss'} {SOURCE_OHMS}" for name, level in levels.items()]


def supplies(vdd):
    return [f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def reference_clock(first_edge, vdd, held=False):
    period = 1 / REFERENCE_HZ
    if held:
        return ["Vref ref_source 0 0", f"Rref ref_source ref_in {SOURCE_OHMS}"]
    return [f"Vref ref_source 0 PULSE(0 {vdd} {first_edge - 10e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
            f"Rref ref_source ref_in {SOURCE_OHMS}"]


def tuning_path():
    """Ring, buffer, corrector and bias, with the divider's clocked input devices in place of the divider.

    The ring's frequency does not depend on what lies past the buffer, and the divider would double the time of
    every tuning run and make its operating point hard to find.
    """
    return place(TUNING_PATH) + [DIVIDER_INPUT, "Xdivider_input ck_div fb vdd vss divider_input"]


def ring_start(vdd):
    """Phases held apart for the operating point, so the enabled ring starts at once.

    ring_en stays high from the start, because its bias low-pass takes microseconds to charge after an enable.
    """
    return [f".ic v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd}"]


def assemble(title, body, control, header, netlist, behavioural=False, options="", shunt=1e12):
    # Shunt every node with 1 TOhm so that nodes between off devices leave no singular matrix
    # Skip gmin stepping, which never converges with flip-flops in the deck, and go to source stepping
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".options rshunt={shunt:.0e} gminsteps=0 {options}".rstrip()]
    if behavioural:
        lines.append(f".include {BEHAVIOURAL}")
    return "\n".join(lines + body + [".control"] + control + ["rusage all", ".endc", ".end", ""])


# Runs

class Loop:
    def __init__(self, header, netlist, folder, vdd, tally, res_scale=1.0, cap_scale=1.0, temperature=25.0):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd, self.tally = vdd, tally
        self.res_scale, self.cap_scale = res_scale, cap_scale
        self.temperature = temperature
        self.levels = None
        self.front_end_levels = None
        self.bias = []

    def run(self, name, body, control, behavioural=False, options="", shunt=1e12):
        deck = assemble(name, body, control, self.header, self.netlist, behavioural, options, shunt)
        return self.tally.add(spice.run(deck, self.folder, name))

    def run_ring(self, name, body, control):
        """Run a deck of the running ring, its nodes shunted with RING_SHUNT."""
        return self.run(name, body, control, shunt=RING_SHUNT)

    def ring_deck(self, path, band, vctrl_source):
        """A ring path started at once, with its band, its bias low-passes and a source on vctrl."""
        return (path + supplies(self.vdd) + logic_ties(band, RATIO) + ring_start(self.vdd) + self.bias
                + [f"Vctrl vctrl 0 {vctrl_source}"])

    def ring_frequency(self, band, vctrl, name, cycles=12, whole=False):
        """Ring frequency at a fixed vctrl, with the divider's input stage or, if whole, the whole ring path."""
        stop = 0.6e-9 + (cycles + 2) / 3.0e9
        body = self.ring_deck(self.ring_path(band) if whole else tuning_path(), band, f"{vctrl:.6f}")
        control = [f"tran {RING_STEP} {stop:.4e}", f"wrdata {name}.txt v(ph1)"]
        self.run_ring(name, body, control)
        table = spice.read_table(self.folder / f"{name}.txt")
        t, v = table["time"], table["v(ph1)"]
        edges = wave.crossings(t, v, self.vdd / 2)
        edges = edges[edges > 0.6e-9]
        if edges.size < 8:
            raise BenchError(f"{name}: the ring gave {edges.size} edges")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def choose_band(self, target):
        """Binary search at mid-window, then the nearer neighbour, as the band search does."""
        middle = 0.5 * self.vdd
        measured = {}

        def at(band):
            if band not in measured:
                measured[band] = self.ring_frequency(band, middle, f"band{band:02d}_mid")
                spice.progress(f"band {band} at mid-window: {measured[band] / 1e9:.4f} GHz")
            return measured[band]

        low, high = 0, 15
        while low < high:
            band = (low + high) // 2
            if at(band) < target:
                low = band + 1
            else:
                high = band
        candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
        return min(candidates, key=lambda band: abs(at(band) - target)), measured

    def sweep(self, band, name="sweep", ramp=20e-9, start=0.5e-9):
        """Ring frequency against vctrl from one slow ramp across the window."""
        low, high = 0.3 * self.vdd, 0.7 * self.vdd
        body = self.ring_deck(tuning_path(), band,
                              f"PWL(0 {low:.6f} {start:.4e} {low:.6f} {start + ramp:.4e} {high:.6f})")
        control = [f"tran {RING_STEP} {start + ramp:.4e}", f"wrdata {name}.txt v(ph1) v(vctrl)"]
        self.run_ring(name, body, control)
        table = spice.read_table(self.folder / f"{name}.txt")
        t = table["time"]
        edges = wave.crossings(t, table["v(ph1)"], self.vdd / 2)
        edges = edges[edges > start]
        if edges.size < 20:
            raise BenchError(f"{name}: the ring gave {edges.size} edges on the ramp")
        middles = 0.5 * (edges[:-1] + edges[1:])
        return np.interp(middles, t, table["v(vctrl)"]), 1 / np.diff(edges)

    def settle_bias(self, band, vctrl, tolerance=50e-6, runs=5):
        """Start the ring's bias low-passes where the running ring leaves them.

        The operating point is found with the ring held still. Once it runs, the gate current of the fixed legs
        changes and the low-pass nodes drift with time constants of about 2.6 us each, which sped the ring up by
        about 60 ppm every 10 ns. Each short run moves the start level of every such node by its time constant
        times its drift, until the predicted move is below the tolerance. The tolerance sits above the estimate's
        own scatter, about 30 uV with both nodes on 2.6 us.
        """
        ring = instance_names()["ring"]
        nodes = [f"{ring}.{node}" for node in BIAS_FILTERS]
        cell = (ROOT / "cells" / "ring.sp").read_text()
        taus = [time_constant(cell, node, self.res_scale, self.cap_scale) for node in BIAS_FILTERS]
        starts = None
        for run in range(runs):
            body = self.ring_deck(tuning_path(), band, f"{vctrl:.6f}")
            control = [f"tran {RING_STEP} {BIAS_RUN_S:.4e}",
                       "wrdata bias.txt v(ph1) " + " ".join(f"v({node})" for node in nodes)]
            self.run_ring(f"bias{run}", body, control)
            table = spice.read_table(self.folder / "bias.txt")
            t = table["time"]
            edges = wave.crossings(t, table["v(ph1)"], self.vdd / 2, rising=True)
            edges = edges[edges > 2e-9]
            if starts is None:
                starts = [float(table[f"v({node})"][0]) for node in nodes]
            moves = [tau * cycle_slope(t, table[f"v({node})"], edges) for node, tau in zip(nodes, taus)]
            starts = [start + move for start, move in zip(starts, moves)]
            spice.progress("bias low-passes: " + ", ".join(
                f"{node} moves {move * 1e3:+.3f} mV to {start:.6f} V" for node, move, start in zip(nodes, moves, starts)))
            self.bias = [".ic " + " ".join(f"v({node})={start:.6f}" for node, start in zip(nodes, starts))]
            if max(abs(move) for move in moves) < tolerance:
                return
        raise BenchError(f"the ring's bias low-passes still drift after {runs} runs")

    def fit(self, band, target):
        """Tuning curve of the band, its control voltage for the target, and Kvco there."""
        centre = 0.5 * self.vdd
        voltages, frequencies = self.sweep(band)
        coefficients = fit_tuning(voltages, frequencies, centre)
        guess = solve_tuning(coefficients, target, centre, voltages[0], voltages[-1])
        measured = self.ring_frequency(band, guess, "fit_check", cycles=24, whole=True)
        slope = (tuning_frequency(coefficients, guess + 1e-3, centre)
                 - tuning_frequency(coefficients, guess - 1e-3, centre)) / 2e-3
        preset = guess - (measured - target) / slope
        offset = (measured - tuning_frequency(coefficients, guess, centre)) / 1e9
        spice.progress(f"band {band}: Kvco {slope / 1e9:.3f} GHz/V, preset vctrl {preset:.5f} V, "
                       f"fit off by {offset * 1e3:.2f} MHz at the check")
        return (coefficients[0] + offset,) + coefficients[1:], preset, slope

    def settle(self, band, coefficients, preset, filter_node, hold_node):
        """Transistor front end with the behavioural oscillator and divider, from a phase step."""
        first_feedback = 1.0e-9
        centre = 0.5 * self.vdd
        c0, c1, c2, c3 = coefficients
        body = (place(FRONT_END) + supplies(self.vdd) + logic_ties(0, RATIO)
                + reference_clock(first_feedback + INITIAL_ERROR_S, self.vdd)
                + [f"Xvco vctrl fb vdd vss vco_model n={RATIO} v0={centre} c0={c0:.9g} c1={c1:.9g} "
                   f"c2={c2:.9g} c3={c3:.9g}",
                   f"Xguard vss reference_guard first={first_feedback + INITIAL_ERROR_S:.6e} "
                   f"period={1 / REFERENCE_HZ:.6e}"]
                + [f".ic v(vctrl)={preset:.6f} v({filter_node})={preset:.6f} v({hold_node})={preset:.6f} "
                   f"v(xvco.phase)={-first_feedback * REFERENCE_HZ:.9f}"]
                + self.digital_state(band, ("refbuf", "pfd", "limiter"))
                + self.front_end_guess(("vctrl", "vhold", filter_node)))
        # Stop 2.4 ns after a reference edge, so that its feedback edge falls inside the run
        control = [f"tran {SETTLE_STEP} {SETTLE_CYCLES / REFERENCE_HZ:.4e} 0 {SETTLE_MAX_STEP}",
                   f"wrdata settle.txt v(ref_in) v(ref) v(fb) v(vctrl) v({filter_node}) v({hold_node}) "
                   "v(xvco.phase)"]
        # Tighten the charge tolerance to a fraction of a femtocoulomb and integrate with gear. At the default
        # 10 fC the step control ignores every node of the front end, and trapezoidal ringing in the PFD stopped
        # the run on a time step too small, after a few hundred nanoseconds at tt and at the first edge at ff.
        run = self.run("settle", body, control, behavioural=True,
                       options=f"chgtol={SETTLE_CHARGE_TOLERANCE} method=gear")
        return spice.read_table(self.folder / "settle.txt"), run

    def front_end_blocks(self):
        """Pump, PFD, limiter and filter of this corner, measured by the model's block benches."""
        import blocks
        import strike

        bench = blocks.Blocks(self.header, self.netlist, self.folder / "blocks", self.vdd, self.tally,
                              self.res_scale, self.cap_scale, self.temperature)
        try:
            return bench.loop_blocks(divider=False)
        except (blocks.BenchError, BenchError, strike.BenchError) as failure:
            raise BenchError(f"block benches: {failure}") from None

    def digital_state(self, band, blocks):
        """Initial levels for the latches of the named blocks, from short runs of the latching blocks.

        The flip-flops hold state, so the whole deck's operating point finds no solution, or a metastable one, unless
        their nodes are held. The digital run clocks nothing: ck_div stays high, as the ring's start clamp leaves it.
        The PFD gets its own feedback input there, pulsed together with the reference, so that it ends idle. The
        limiter's latches take their levels from the top of the front end's vdd sweep, where the divert latch is
        released.
        """
        if self.levels is None:
            pulse = f"PULSE(0 {self.vdd} 1.5n 20p 20p 0.5n 10n)"
            lines = [line.replace(" fb ", " fb_pulse ") if line.startswith("Xpfd ") else line
                     for line in place(DIGITAL)]
            body = (lines + supplies(self.vdd) + logic_ties(band, RATIO)
                    + [f"Vref ref_source 0 {pulse}", f"Rref ref_source ref_in {SOURCE_OHMS}",
                       f"Vfb fb_source 0 {pulse}", f"Rfb fb_source fb_pulse {SOURCE_OHMS}",
                       f"Vck ck_div 0 {self.vdd}"])
            self.run("digital", body, ["tran 2p 3n uic", "wrdata digital.txt all"])
            digital = spice.read_table(self.folder / "digital.txt")
            for output in ("up", "dn"):
                if digital[output][-1] > self.vdd / 2:
                    raise BenchError(f"the PFD's {output} output is still high after its reset pulse")

            front_end = self.front_end()
            self.levels = [(digital, top_body(DIGITAL)), (front_end, top_body(("limiter",)))]
        lines = []
        for table, body in self.levels:
            present = [block for block in blocks if any(line.split()[-1] == block for line in body)]
            if present:
                lines += held_levels(table, present, body, self.vdd, rails_only=("limiter",))
        return lines

    def front_end(self):
        """Node voltages of the pump, limiter, filter and bias at the top of a slow vdd sweep.

        The BSIM-CMG devices have no Newton limiting, and at ff the front end's operating point failed in both
        gmin and source stepping, while a sweep of vdd in small steps follows it up from zero. The PFD outputs
        are parked low for the sweep, and vctrl is pulled to mid-window through 1 MOhm, because the filter
        leaves it no DC path of its own.
        """
        if self.front_end_levels is None:
            body = (place(FRONT_END) + supplies(self.vdd) + logic_ties(0, RATIO)
                    + ["Vref ref_source 0 0", f"Rref ref_source ref_in {SOURCE_OHMS}", "Vfb fb 0 0",
                       "Rpark_up up vss 10k", "Rpark_dn dn vss 10k", "Emiddle middle 0 vdd 0 0.5",
                       "Rmiddle middle vctrl 1meg"])
            for step, shunt in FRONT_END_SWEEPS:
                name = f"sweep_{step * 1e3:g}mV_{shunt:.0e}"
                try:
                    self.run(name, body, [f"dc Vdd 0 {self.vdd} {step}", f"wrdata {name}.txt all"], shunt=shunt)
                except spice.SimulationError as failure:
                    spice.progress(f"{name}: {failure}")
                    continue
                table = spice.read_table(self.folder / f"{name}.txt")
                if abs(table["v-sweep"][-1] - self.vdd) < 1e-6:
                    self.front_end_levels = {key: np.array(values) for key, values in table.items()}
                    break
                spice.progress(f"{name}: the sweep stopped at {table['v-sweep'][-1]:.4f} V")
            else:
                raise BenchError("no vdd sweep reached the front end's operating point")
        return self.front_end_levels

    def front_end_guess(self, held):
        """Nodeset of the front end's own nodes from the vdd sweep, leaving out nodes given initial levels."""
        table = self.front_end()
        prefixes = tuple(f"{instance_names()[block]}." for block in ("chargepump", "limiter", "bias", "filter"))
        nets = ("pump_out", "ib_cp", "ib_lim", "ib_ring", "ib_dcc")
        values = [f"v({name})={float(column[-1]):.5f}" for name, column in table.items()
                  if (name.lower().startswith(prefixes) or name in nets) and "#" not in name and name not in held]
        return cards(".nodeset", values)

    def ring_path(self, band):
        """Ring, buffer, divider, corrector and bias, with the reference buffer and PFD that load fb, held idle."""
        return (place(RING_PATH + ("refbuf", "pfd")) + reference_clock(0, self.vdd, held=True)
                + self.digital_state(band, DIGITAL))

    def first_feedback(self, band, state):
        """Time of the first feedback edge of the transistor ring and divider from the preset state."""
        body = self.ring_deck(self.ring_path(band), band, f"{state['vctrl']:.6f}")
        control = [f"tran {RING_STEP} 8n", "wrdata prerun.txt v(fb)"]
        # Keep the whole loop's 1 pS shunts here, because this run times the first edge of that run
        self.run("prerun", body, control)
        table = spice.read_table(self.folder / "prerun.txt")
        edges = wave.crossings(table["time"], table["v(fb)"], self.vdd / 2)
        if edges.size == 0:
            raise BenchError("the divider gave no feedback edge within 8 ns")
        return float(edges[0])

    def transistors(self, band, state, first_reference, filter_node, hold_node, edges=TRANSISTOR_EDGES,
                    name="transistors"):
        stop = first_reference + (edges - 0.5) / REFERENCE_HZ
        body = (place(BLOCKS) + supplies(self.vdd) + logic_ties(band, RATIO) + ring_start(self.vdd) + self.bias
                + reference_clock(first_reference, self.vdd) + self.digital_state(band, DIGITAL + ("limiter",))
                + self.front_end_guess(("vctrl", "vhold", filter_node))
                + [f".ic v(vctrl)={state['vctrl']:.6f} v({filter_node})={state['filter']:.6f} "
                   f"v({hold_node})={state['hold']:.6f}"])
        control = [f"tran {RING_STEP} {stop:.4e}",
                   f"wrdata {name}.txt v(ref_in) v(ref) v(fb) v(ph1) v(vctrl) v(up) v(dn) i(Vdd)"]
        self.run(name, body, control)
        return spice.read_table(self.folder / f"{name}.txt")


def element_value(text):
    """Leading value of an element's expression, e.g. {1.2meg*res_scale} gives 1.2e6."""
    match = re.match(r"\{?\s*([0-9.]+)(?:e([-+]?\d+))?(meg|[fpnumkg]?)", text.lower())
    if not match or match.group(1) == ".":
        raise BenchError(f"element value '{text}' is not read")
    mantissa, exponent, suffix = match.groups()
    return float(mantissa) * 10 ** int(exponent or 0) * spice.UNIT_SCALE[suffix]


def time_constant(cell_text, node, res_scale, cap_scale):
    """Capacitance on a node over the conductance of the resistors that touch it, with the corner's scales.

    Wire loads are taken at their nominal value, which is small beside a filter capacitor.
    """
    conductance = capacitance = 0.0
    for line in cell_text.splitlines():
        words = line.split()
        if len(words) < 4 or node not in words[1:3]:
            continue
        if words[0][0] in "rR":
            conductance += 1 / (element_value(words[3]) * (res_scale if "res_scale" in words[3] else 1.0))
        elif words[0][0] in "cC":
            capacitance += element_value(words[3]) * (cap_scale if "cap_scale" in words[3] else 1.0)
    if conductance == 0 or capacitance == 0:
        raise BenchError(f"node {node} has no resistor or no capacitor")
    return capacitance / conductance


def cycle_slope(t, v, edges):
    """Drift of a node in V/s, fitted to its means over whole ring cycles."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 6:
        raise BenchError(f"{edges.size} ring edges, 6 needed to average a bias node")
    middles, means = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise BenchError("a ring cycle holds fewer than two samples")
        middles.append(0.5 * (start + end))
        means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return float(np.polyfit(middles, means, 1)[0])


def instance_names():
    """Instance name of each block in rowvane, in lower case."""
    instance = {}
    for line in top_body(BLOCKS):
        words = line.split()
        if words and words[0][0] in "xX":
            instance[[word for word in words[1:] if "=" not in word][-1]] = words[0].lower()
    return instance


def internal_nodes():
    """The node of the filter's largest capacitor (C1) and the held node, as flattened names."""
    instance = instance_names()
    capacitors = []
    for line in (ROOT / "cells" / "filter.sp").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            node = words[2] if words[1] == "vss" else words[1]
            capacitors.append((element_value(words[3]), node))
    if not capacitors:
        raise BenchError("the filter holds no capacitor")
    node = max(capacitors)[1]
    if node == "vctrl":
        raise BenchError("the filter's largest capacitor sits on vctrl, not behind R")
    return f"{instance['filter']}.{node}", "vhold"


def signoff_loop(tally):
    """A Loop on the header, netlist, folder and corner that signoff hands the bench."""
    return Loop(spice.header(), spice.netlist(), spice.workdir(), spice.environment_float("SIGNOFF_VDD"), tally,
                res_scale=spice.environment_float("SIGNOFF_RES_SCALE"),
                cap_scale=spice.environment_float("SIGNOFF_CAP_SCALE"),
                temperature=spice.environment_float("SIGNOFF_TEMP"))


def corner_loop(corner_name, folder, tally):
    """A Loop on one locked corner's files, for runs outside signoff."""
    header, netlist, vdd = corner_files(corner_name, folder)
    corner = locked_corner(corner_name)
    params = corner.get("params", {})
    return Loop(header, netlist, folder, vdd, tally, params.get("res_scale", 1.0), params.get("cap_scale", 1.0),
                float(corner["temp"]))


def lock_bench(loop):
    tally, vdd = loop.tally, loop.vdd
    target = RATIO * REFERENCE_HZ
    filter_node, hold_node = internal_nodes()

    # Preset band and vctrl as band search would leave them
    band, _ = loop.choose_band(target)
    loop.settle_bias(band, 0.5 * vdd)
    coefficients, preset, slope = loop.fit(band, target)
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.4f}")

    # Measure the front end for the model
    measured = loop.front_end_blocks()

    # Settle from a phase step on the behavioural oscillator
    table, settle_run = loop.settle(band, coefficients, preset, filter_node, hold_node)
    t = table["time"]
    reference = wave.crossings(t, table["v(ref)"], vdd / 2)
    feedback = wave.crossings(t, table["v(fb)"], vdd / 2)
    errors = pair_edges(reference, feedback)
    buffer_delay = float(np.median(reference - wave.crossings(t, table["v(ref_in)"], vdd / 2)[:reference.size]))
    end_error = float(np.mean(errors[-5:]))
    state = {key: float(table[vector][-1]) for key, vector in
             (("vctrl", "v(vctrl)"), ("filter", f"v({filter_node})"), ("hold", f"v({hold_node})"))}
    print(f"step_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"settle_residual_ps = {residual(errors) * 1e12:.2f}")
    print(f"settle_cpu_s = {settle_run.cpu_s:.1f}")
    spice.progress(f"settled: vctrl {state['vctrl']:.5f} V, end error {end_error * 1e12:.2f} ps")

    # Run the model from the same start and compare it edge by edge
    delay = divider_delay(t, table["v(xvco.phase)"], feedback)
    tuning = fitted_tuning(coefficients, 0.5 * vdd, vdd, band, loop.temperature)
    parameters = model_parameters(vdd, measured, preset, delay, tuning)
    start = time.process_time()
    modelled = model_track(parameters, band, preset, float(errors[0]), errors.size, loop.temperature)
    model_cpu = time.process_time() - start
    write_track(loop.folder / "model.txt", reference[-errors.size:], modelled)
    spice.progress(f"model: UP {parameters.up_a * 1e6:.3f} uA, DN {parameters.down_a * 1e6:.3f} uA, reset "
                   f"{parameters.reset_s * 1e12:.2f} ps, divider delay {delay * 1e12:.2f} ps")
    print(f"model_error_pct = {model_error(errors, modelled, float(errors[0])):.2f}")
    print(f"model_cpu_s = {model_cpu:.3f}")

    # Continue on transistors alone from the settled state
    first_feedback = loop.first_feedback(band, state)
    # Start the transistor run 5 ps beyond the settled error, so that its first ten cycles have a correction
    # whose sign can be checked even where the settling run ends near zero
    first_reference = first_feedback - end_error - TRANSISTOR_KICK_S - buffer_delay
    before = tally.cpu_s
    table = loop.transistors(band, state, first_reference, filter_node, hold_node)
    transistor_cpu = tally.cpu_s - before
    t = table["time"]
    reference = wave.crossings(t, table["v(ref)"], vdd / 2)
    feedback = wave.crossings(t, table["v(fb)"], vdd / 2)
    errors = pair_edges(reference, feedback)
    ring = wave.crossings(t, table["v(ph1)"], vdd / 2)
    counts = counts_between(feedback[:11], ring)
    up = pulse_widths(t, table["v(up)"], vdd / 2, reference[:10], 0.5 / REFERENCE_HZ)
    down = pulse_widths(t, table["v(dn)"], vdd / 2, reference[:10], 0.5 / REFERENCE_HZ)
    wrong, checked = wrong_signs(errors[:10], up, down)
    window = (reference[-JUDGED_CYCLES - 1], reference[-1])

    print(f"residual_ps = {residual(errors) * 1e12:.2f}")
    print(f"transistor_cycles = {errors.size}")
    print(f"count_errors = {int(np.count_nonzero(counts != RATIO))}")
    print(f"wrong_sign_cycles = {wrong}")
    print(f"sign_checked_cycles = {checked}")
    print(f"power_mw = {mean_power(t, table['i(Vdd)'], vdd, *window) * 1e3:.3f}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    tally.print_totals()


# Runs outside sign-off

def locked_corner(corner_name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    matches = [corner for corner in corners if corner["name"] == corner_name]
    if not matches:
        raise BenchError(f"no corner named {corner_name}")
    return matches[0]


def corner_files(corner_name, folder):
    """Header and netlist for one locked corner, written as sign-off would, for make targets."""
    corner = locked_corner(corner_name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner_name}", f".include {model}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{block}.sp").read_text() for block in BLOCKS))
    return header, netlist, float(corner["vdd"])


def slice_bench(corner_name, folder, band, length):
    """Time a slice of the whole transistor deck."""
    tally = spice.Tally()
    loop = corner_loop(corner_name, folder, tally)
    vdd = loop.vdd
    filter_node, hold_node = internal_nodes()
    middle = 0.5 * vdd
    state = {"vctrl": middle, "filter": middle, "hold": middle}
    result = loop.transistors(band, state, 1.0e-9, filter_node, hold_node,
                              edges=int(round(length * REFERENCE_HZ)), name="slice")
    print(f"slice_ns = {result['time'][-1] * 1e9:.1f}")
    print(f"iterations = {tally.iterations}")
    tally.print_totals()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock", "model", "seeds", "ramp", "jitter", "slice"])
    parser.add_argument("--corner", help="locked corner to run outside signoff (the benches run under signoff without it)")
    parser.add_argument("--folder", help="run folder outside signoff (default build/MODE/CORNER)")
    parser.add_argument("--band", type=int, default=15, help="band of the slice")
    parser.add_argument("--length-ns", type=float, default=40.0, help="length of the slice")
    arguments = parser.parse_args()
    corner = arguments.corner or ("tt" if arguments.mode == "slice" else None)
    folder = Path(arguments.folder or f"build/{arguments.mode}/{corner}").resolve()
    try:
        if arguments.mode == "slice":
            slice_bench(corner, folder, arguments.band, arguments.length_ns * 1e-9)
            return 0
        tally = spice.Tally()
        loop = signoff_loop(tally) if corner is None else corner_loop(corner, folder, tally)
        if arguments.mode == "lock":
            lock_bench(loop)
        elif arguments.mode == "model":
            import model_mode
            model_mode.bench(loop)
        elif arguments.mode == "seeds":
            import model_mode
            model_mode.seeds_bench(loop)
        elif arguments.mode == "jitter":
            import jitter_mode
            jitter_mode.bench(loop)
        else:
            import ramp_mode
            ramp_mode.bench(loop)
    except (BenchError, spice.SimulationError, wave.WaveformError) as error:
        print(f"loop {arguments.mode}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Run main inside the module that the other benches import, so that there is one BenchError class and
    # one copy of the module's state, not a second under __main__
    import loop

    sys.exit(loop.main())
