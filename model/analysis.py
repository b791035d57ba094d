"""Measurements on runs of the loop model"""

import copy
import math

import numpy as np

from model import loopfilter, pll
from model.pll import ModelError

STEP_S = 10e-12
SETTLE_CYCLES = 500
RESPONSE_CYCLES = 3000
SETTLED_STEP = 1e-3
LOWEST_HZ = 1e4
RESPONSE_POINTS = 1200
STRIKE_SETTLE_FRACTION = 0.01
LOCKED_SAMPLES = 25


# Edges

def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"no {name} edges")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} edges are not finite rising times")
    return values


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback minus reference time at each reference edge, from the nearest feedback edge.

    A reference edge with no feedback edge within half a period fails.
    """
    reference = _edges(reference_edges, "reference")
    feedback = _edges(feedback_edges, "feedback")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    errors = nearest - reference
    far = np.abs(errors) > period / 2
    if np.any(far):
        edge = reference[np.argmax(far)]
        raise ModelError(f"the reference edge at {edge:.6e} s has no feedback edge within half a period")
    return errors


def count_slips(reference_edges, feedback_edges):
    """Cycle slips: whole reference cycles gained or lost by the feedback clock.

    The feedback phase is counted in cycles and interpolated between its edges, then read at each reference
    edge. Its lead over the reference's count must move a whole cycle from where it last stood to count as a
    slip, so edges that coincide or dither about half a cycle count nothing.
    """
    reference = _edges(reference_edges, "reference")
    feedback = _edges(feedback_edges, "feedback")
    inside = reference[(reference >= feedback[0]) & (reference <= feedback[-1])]
    if inside.size < 2:
        raise ModelError("fewer than two reference edges lie among the feedback edges")
    lead = np.interp(inside, feedback, np.arange(feedback.size)) - np.arange(inside.size)
    level, slips = lead[0], 0
    for value in lead[1:]:
        while value >= level + 1:
            level += 1
            slips += 1
        while value <= level - 1:
            level -= 1
            slips += 1
    return slips


def pulse_errors(samples, frequency_hz, start_s):
    """Output pulses missing or extra against an ideal clock of the locked frequency.

    samples are (time, vctrl, ring cycles) at reference edges. The ideal clock takes the ring's mean phase
    before start_s, and the figure is the largest whole number of cycles by which the ring leads or lags it
    afterwards.
    """
    times, cycles = _sample_columns(samples, (0, 2))
    before = times < start_s
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 2:
        raise ModelError("pulse errors need samples before and after the start")
    lead = cycles - frequency_hz * times
    lead -= np.mean(lead[before])
    return int(np.max(np.abs(np.round(lead[~before]))))


def settle_time(times, values, locked, start_s, fraction=STRIKE_SETTLE_FRACTION):
    """Time from start_s until the values stay within `fraction` of `locked`; the last value must be inside."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ModelError("settling needs equal series of two or more samples")
    if not np.all(np.isfinite(values)) or not math.isfinite(locked) or locked == 0:
        raise ModelError("settling needs finite values and a locked value other than zero")
    tolerance = fraction * abs(locked)
    outside = np.abs(values - locked) > tolerance
    if outside[-1]:
        raise ModelError(f"the value ends {values[-1] - locked:+.4g} from its locked value, outside the tolerance")
    after = np.nonzero(outside & (times >= start_s))[0]
    if after.size == 0:
        return 0.0
    return float(times[after[-1] + 1] - start_s)


def _sample_columns(samples, columns):
    table = np.asarray(samples, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 3:
        raise ModelError("samples are not rows of (time, vctrl, ring cycles)")
    if not np.all(np.isfinite(table)):
        raise ModelError("samples hold a value that is not finite")
    return tuple(table[:, column] for column in columns)


# Closed-loop response

def step_response(parameters, ratio, band, vctrl=None, temperature=25.0, step_s=STEP_S,
                  settle_cycles=SETTLE_CYCLES, cycles=RESPONSE_CYCLES):
    """Feedback edge shifts after a reference phase step, as a share of the step, one per reference cycle.

    The loop first settles for settle_cycles. It is then copied, the reference of one copy steps by step_s,
    and the response is the difference of the two copies' feedback edges, so that what is left of the
    settling cancels.
    """
    if step_s == 0 or cycles < 10:
        raise ModelError("a step response needs a step other than zero and ten or more cycles")
    period = 1 / parameters.reference_hz
    loop = pll.Loop(parameters, ratio, band, vctrl=vctrl, temperature=temperature)
    loop.advance((settle_cycles + 0.5) * period)
    stepped = copy.deepcopy(loop)
    stepped.reference_offset_s = step_s
    first = len(loop.fb_edges)
    end = (settle_cycles + cycles + 1) * period
    loop.advance(end)
    stepped.advance(end)
    count = min(len(loop.fb_edges), len(stepped.fb_edges)) - first
    if count < cycles or loop.slips or stepped.slips:
        raise ModelError("the loop lost lock during the phase step")
    shift = np.array(stepped.fb_edges[first:first + cycles]) - np.array(loop.fb_edges[first:first + cycles])
    return shift / step_s


def transfer(response, reference_hz, frequency):
    """Reference-to-feedback phase transfer at the given frequencies, from a step response per cycle."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 10 or not np.all(np.isfinite(response)):
        raise ModelError("the step response is not a finite series of ten or more cycles")
    if abs(response[-1] - 1) > SETTLED_STEP:
        raise ModelError(f"the step response ends at {response[-1]:.5f}, not settled to 1")
    impulse = np.diff(np.concatenate(([0.0], response)))
    cycles = np.arange(impulse.size)
    frequency = np.asarray(frequency, dtype=float)
    return np.exp(-2j * np.pi * np.outer(frequency, cycles) / reference_hz) @ impulse


def bandwidth_and_peaking(response, reference_hz, points=RESPONSE_POINTS):
    """-3 dB bandwidth (Hz) and peaking (dB) of the phase transfer up to half the reference frequency."""
    frequency = np.logspace(math.log10(LOWEST_HZ), math.log10(reference_hz / 2), points)
    magnitude_db = 20 * np.log10(np.abs(transfer(response, reference_hz, frequency)))
    try:
        return loopfilter.bandwidth_from_magnitude(frequency, magnitude_db)
    except ValueError as failure:
        raise ModelError(str(failure)) from None


def overshoot(response):
    """Peak of a step response above its final value, as a share of the step."""
    response = np.asarray(response, dtype=float)
    if response.size < 2 or not np.all(np.isfinite(response)):
        raise ModelError("the step response is empty or not finite")
    return float(response.max() - 1.0)


# Strike recovery

def strike_recovery(parameters, ratio, band, peak_a, phase, temperature=25.0, settle_cycles=SETTLE_CYCLES,
                    after_s=1e-6):
    """Cycle slips, output pulse errors and vctrl settling (s) after a strike in lock.

    The strike arrives `phase` of a reference period after a reference edge, once the loop has settled.
    """
    if not 0 <= phase < 1:
        raise ModelError(f"strike phase {phase} is not a share of a period")
    period = 1 / parameters.reference_hz
    loop = pll.Loop(parameters, ratio, band, temperature=temperature)
    loop.keep_samples = True
    strike_time = (settle_cycles + 1 + phase) * period
    loop.strike(strike_time, peak_a)
    loop.advance(strike_time - 0.25 * period)
    first_reference, first_feedback = len(loop.reference_edges), len(loop.fb_edges)
    loop.advance(strike_time + after_s)

    times, vctrl = _sample_columns(loop.samples, (0, 1))
    locked = float(np.mean(vctrl[times < strike_time][-LOCKED_SAMPLES:]))
    return {
        "slips": count_slips(loop.reference_edges[first_reference:], loop.fb_edges[first_feedback:]),
        "pulse_errors": pulse_errors(loop.samples, ratio * parameters.reference_hz, strike_time),
        "settle_s": settle_time(times, vctrl, locked, strike_time),
        "diverts": loop.diverts,
        "peak_v": float(np.max(np.abs(vctrl[times >= strike_time] - locked))),
    }
