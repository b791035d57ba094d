"""Lock bench of the Rowvane loop"""

import math
import time
from pathlib import Path

import numpy as np

from benches import blocks, core, spice, strike, wave
from benches.core import BenchError, REFERENCE_HZ, RATIO
from model import analysis, pll

JUDGED_CYCLES = 20
TRANSISTOR_KICK_S = 5e-12
SIGN_THRESHOLD_S = 1e-12
DELAY_SPREAD_S = 2e-12
TABLE_FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7)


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
    frequencies = [core.tuning_frequency(coefficients, voltage, centre) for voltage in voltages]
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


# Bench

def front_end_blocks(loop):
    """Pump, PFD, limiter and filter of this corner, measured by the model's block benches."""
    bench = blocks.Blocks(loop.header, loop.netlist, loop.folder / "blocks", loop.vdd, loop.tally, loop.res_scale,
                          loop.cap_scale, loop.temperature)
    try:
        return bench.loop_blocks(divider=False)
    except (blocks.BenchError, BenchError, strike.BenchError) as failure:
        raise BenchError(f"block benches: {failure}") from None


def bench(loop):
    tally, vdd = loop.tally, loop.vdd
    target = RATIO * REFERENCE_HZ
    filter_node, hold_node = core.internal_nodes()

    # Preset band and vctrl as band search would leave them
    band, _ = loop.choose_band(target)
    loop.settle_bias(band, 0.5 * vdd)
    coefficients, preset, slope = loop.fit(band, target)
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.4f}")

    # Measure the front end for the model
    measured = front_end_blocks(loop)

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
    up = core.pulse_widths(t, table["v(up)"], vdd / 2, reference[:10], 0.5 / REFERENCE_HZ)
    down = core.pulse_widths(t, table["v(dn)"], vdd / 2, reference[:10], 0.5 / REFERENCE_HZ)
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


def slice_bench(corner_name, folder, band, length):
    """Time a slice of the whole transistor deck."""
    tally = spice.Tally()
    loop = core.corner_loop(corner_name, folder, tally)
    vdd = loop.vdd
    filter_node, hold_node = core.internal_nodes()
    middle = 0.5 * vdd
    state = {"vctrl": middle, "filter": middle, "hold": middle}
    result = loop.transistors(band, state, 1.0e-9, filter_node, hold_node,
                              edges=int(round(length * REFERENCE_HZ)), name="slice")
    print(f"slice_ns = {result['time'][-1] * 1e9:.1f}")
    print(f"iterations = {tally.iterations}")
    tally.print_totals()
