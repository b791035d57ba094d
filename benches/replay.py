"""Acquisition replay on the limiter"""

import dataclasses
import math
import time

import numpy as np
from scipy.signal import lfilter

from benches import blocks, core, mismatch, spice, strike, wave
from model import pll

RATIOS = (12, 14, 16, 18)
# Widths of the first pulse, evenly spaced over the reference period. The ring runs free through the search,
# so when the loop closes the PFD already gives pulses of the frequency error's sign, of any width.
START_WIDTHS = 16
LOCK_CYCLES = 2000
LOCK_TOLERANCE_S = 20e-12
LOCK_HELD = 100
PULSE_FLOOR_S = 1e-12
GRID_S = 5e-12
# Rise of the sense voltage at the start of a pump pulse, a first guess of Rs against the capacitance on
# pump_out. The bench measures it at the corner and ranks the trains with the measured rise.
SENSE_TAU_S = 0.25e-9
TIE_V = 0.5e-3
SHORTLIST = 3
# Band search leaves the ring at the preset within about half a band step of its target, so cold starts also run
# from both ends of that residue at the temperature ends
ENDS_C = (-40.0, 125.0)
RESIDUE_SIDES = (-1, 1)
# The sense voltage dips for about 50 ps at a reference edge that ends a DN pulse, as UP turns on and the PFD
# resets, which the model's step of pump current leaves out. The dip and the rise are measured at the corner
# on a 1 ns DN pulse of the nominal deck.
KICK_S = 50e-12
KICK_DELAYS = (0.0, -1e-9)
# Windows whose delays and memory agree this closely are one deck
MATCH_S = 2e-12
MATCH_A = 1e-9
# The window's start takes the coupling's memory from the model as a current through Rs, so a few cycles
# before the nearest approach are enough for the sense voltage and the filter to follow the pulses. The run
# ends TAIL_S after the nearest cycle's pulse. Two cycles more, run to the end of the feedback's return, moved
# the margins at ff by 0.15 mV. Two cycles before the nearest in place of three moved them at tt by 0.13 mV,
# while one cycle moved a seed at ff by up to 0.7 mV.
LEAD_CYCLES = 2
AFTER_CYCLES = 0
TAIL_S = 0.5e-9
# The pump is enabled this long after a reference edge, past the PFD's reset and before a DN pulse of the
# widest starting width, 0.25 ns after the edge, begins
PUMP_AFTER_EDGE_S = 0.15e-9
STEP_S = strike.PERIOD - strike.FEEDBACK_HIGH - 3 * strike.EDGE
COMPARATORS = {1: ("xlim.pos_pump", "xlim.pos_lim"), -1: ("xlim.neg_pump", "xlim.neg_lim")}
SIGN_NAMES = {1: "positive", -1: "negative"}


class BenchError(core.BenchError):
    pass


# Train from the model

def pfd_train(reference_edges, feedback_edges, period):
    """Feedback lag at each reference edge, from the feedback edge that meets it in the PFD.

    Without a cycle slip the k-th feedback edge meets the k-th reference edge. A lag of a whole period or
    more is a slip, which the one-edge-a-cycle replay cannot carry, so it fails.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    for name, edges in (("reference", reference), ("feedback", feedback)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"the {name} edges are not two or more finite rising times")
    if abs(reference.size - feedback.size) > 1:
        raise BenchError(f"{reference.size} reference edges against {feedback.size} feedback edges, a slip")
    count = min(reference.size, feedback.size)
    lags = feedback[:count] - reference[:count]
    if np.any(np.abs(lags) >= period):
        raise BenchError(f"a feedback lag of {lags[np.argmax(np.abs(lags))] * 1e9:.3f} ns reaches a period, a slip")
    return lags


def lock_cycle(lags, tolerance=LOCK_TOLERANCE_S, held=LOCK_HELD):
    """First cycle from which every lag stays within the tolerance; the last `held` cycles must be inside."""
    lags = np.abs(np.asarray(lags, dtype=float))
    if lags.ndim != 1 or lags.size < held or not np.all(np.isfinite(lags)):
        raise BenchError(f"a train of {lags.size} cycles is too short to show lock")
    outside = np.nonzero(lags > tolerance)[0]
    if outside.size and outside[-1] >= lags.size - held:
        raise BenchError(f"the loop has not locked in {lags.size} cycles")
    return int(outside[-1] + 1) if outside.size else 0


def longest_run(lags, floor=PULSE_FLOOR_S):
    """Longest run of pulses of one sign, as (cycles, sign, first cycle); lags within the floor end a run."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or not np.all(np.isfinite(lags)):
        raise BenchError("no finite lags to find a run in")
    signs = np.where(np.abs(lags) > floor, np.sign(lags), 0).astype(int)
    best = (0, 0, 0)
    start = 0
    for index in range(1, signs.size + 1):
        if index == signs.size or signs[index] != signs[start]:
            if signs[start] and index - start > best[0]:
                best = (index - start, int(signs[start]), start)
            start = index
    return best


def reversals(lags, floor=PULSE_FLOOR_S):
    """Cycles at which a pulse above the floor has the other sign from the last such pulse."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or not np.all(np.isfinite(lags)):
        raise BenchError("the lags are not finite")
    cycles = np.nonzero(np.abs(lags) > floor)[0]
    signs = np.sign(lags[cycles])
    return [int(cycle) for cycle in cycles[1:][signs[1:] != signs[:-1]]]


def cold_start(parameters, ratio, band, temperature, width_s, cycles=LOCK_CYCLES, held=LOCK_HELD,
               tolerance=LOCK_TOLERANCE_S):
    """Feedback lags of the model from the closing of the loop, with the band search's preset on vctrl.

    The first pulse has the sign of the ring's frequency error at the preset and the given width. The model
    stops once `held` cycles in a row lie within the tolerance, or after `cycles`.
    """
    period = 1 / parameters.reference_hz
    preset = parameters.preset_v
    ahead = parameters.tuning.frequency(band, preset, temperature) > ratio * parameters.reference_hz
    model = pll.Loop(parameters, ratio, band, vctrl=preset, temperature=temperature,
                     phase_error_s=-width_s if ahead else width_s)
    for stop in list(range(held, cycles, held)) + [cycles]:
        model.advance((stop + 0.5) * period)
        if model.slips:
            raise BenchError(f"N = {ratio} at {temperature:g} C from {width_s * 1e9:.2f} ns: {model.slips} slips")
        lags = pfd_train(model.reference_edges, model.fb_edges, period)
        if lags.size >= held and np.all(np.abs(lags[-held:]) <= tolerance):
            break
    return lags


def band_steps(measured, middle, chosen):
    """Fraction by which each chosen band's neighbour differs from it at mid-window, keyed by temperature and
    ratio. `measured` maps (band, vctrl, temperature) to the frequencies that band search counted, which always
    hold the chosen band and one of its neighbours."""
    steps = {}
    for temperature, bands in chosen.items():
        steps[temperature] = {}
        for ratio, band in bands.items():
            own = measured.get((band, middle, temperature))
            neighbours = [measured.get((other, middle, temperature)) for other in (band + 1, band - 1)]
            neighbours = [value for value in neighbours if value is not None]
            if own is None or not neighbours:
                raise BenchError(f"N = {ratio} at {temperature:g} C: band {band} and a neighbour were not counted")
            for value in (own, neighbours[0]):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value <= 0:
                    raise BenchError(f"N = {ratio} at {temperature:g} C: a counted frequency is {value!r}")
            steps[temperature][ratio] = abs(neighbours[0] / own - 1)
    return steps


def offset_ring(parameters, band, temperature, target_hz, offset):
    """Parameters whose ring, in the given band, runs at target_hz * (1 + offset) at the preset."""
    at_preset = parameters.tuning.frequency(band, parameters.preset_v, temperature)
    tables = parameters.tuning.to_dict()
    scale = target_hz * (1 + offset) / at_preset
    tables[str(band)]["frequencies_hz"] = [[value * scale for value in row]
                                           for row in tables[str(band)]["frequencies_hz"]]
    return dataclasses.replace(parameters, tuning=pll.Tuning(tables))


# What the comparators see

def comparator_inputs(lags, up_a, down_a, rs_ohm, memory_s, period, sense_tau_s=SENSE_TAU_S, step_s=GRID_S,
                      history_a=0.0, kick_v=0.0, kick_s=KICK_S):
    """Sense voltage less the coupling's memory, on a grid, with the memory as a current through Rs.

    Each cycle holds one pulse: UP from the reference edge for a positive lag, DN up to it for a negative one.
    The sense voltage follows the pump current through Rs with sense_tau_s, and the memory follows the sense
    voltage with memory_s, from the steady state of history_a. The input dips by kick_v over the last kick_s of
    every DN pulse. Returns the grid times, the input and the memory current.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or not np.all(np.isfinite(lags)) or np.any(np.abs(lags) >= period):
        raise BenchError("the lags are not finite values within a period")
    for name, value in (("up_a", up_a), ("down_a", down_a), ("rs_ohm", rs_ohm), ("memory_s", memory_s),
                        ("sense_tau_s", sense_tau_s), ("kick_s", kick_s)):
        if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
            raise BenchError(f"{name} is {value!r}, not a positive number")
    per_cycle = int(round(period / step_s))
    times = np.arange((lags.size + 1) * per_cycle) * step_s
    if isinstance(kick_v, bool) or not isinstance(kick_v, (int, float)) or not math.isfinite(kick_v) or kick_v < 0:
        raise BenchError(f"kick_v is {kick_v!r}, not a number of zero or more")
    current = np.zeros(times.size)
    kick = np.zeros(times.size)
    kick_points = max(int(round(kick_s / step_s)), 1)
    for cycle, lag in enumerate(lags):
        edge = (cycle + 1) * per_cycle
        width = int(round(abs(lag) / step_s))
        if lag > 0:
            current[edge:edge + width] = up_a
        elif lag < 0 and width:
            current[edge - width:edge] = -down_a
            kick[edge - kick_points:edge] = -kick_v

    # Exact first-order steps at the grid spacing
    def follow(values, tau, start):
        decay = math.exp(-step_s / tau)
        state, _ = lfilter([1 - decay], [1, -decay], values, zi=[decay * start])
        return state

    sense = follow(rs_ohm * current, sense_tau_s, rs_ohm * history_a)
    memory = follow(sense, memory_s, rs_ohm * history_a)
    return times, sense - memory + kick, memory / rs_ohm


def cycle_margins(inputs, per_cycle, trip_high_v, trip_low_v):
    """Least distance of the input to each trip level in each cycle of the grid, keyed by the comparator's
    sign. Cycle k runs up to the k-th reference edge, so it holds that edge's DN pulse and the UP pulse of the
    edge before."""
    if not trip_high_v > 0 > trip_low_v:
        raise BenchError("the trip levels must be positive and negative")
    inputs = np.asarray(inputs, dtype=float)
    if per_cycle < 1 or inputs.ndim != 1 or inputs.size < 2 * per_cycle or inputs.size % per_cycle:
        raise BenchError("the input is not a whole number of two or more cycles")
    rows = inputs.reshape(-1, per_cycle)
    return {1: trip_high_v - rows.max(axis=1), -1: rows.min(axis=1) - trip_low_v}


def score(lags, parameters, kick_v=0.0, sense_tau_s=SENSE_TAU_S):
    """Least model margin of a train for each comparator, and the cycle of the train where it comes nearest,
    keyed by the comparator's sign."""
    limiter = parameters.limiter
    if limiter is None:
        raise BenchError("the model has no limiter")
    period = 1 / parameters.reference_hz
    _, inputs, _ = comparator_inputs(lags, parameters.up_a, parameters.down_a, limiter.rs_ohm, limiter.memory_s,
                                     period, sense_tau_s=sense_tau_s, kick_v=kick_v)
    margins = cycle_margins(inputs, int(round(period / GRID_S)), limiter.trip_high_v, limiter.trip_low_v)

    # Row k holds the DN pulse of cycle k and the UP pulse of cycle k - 1
    rows = {sign: int(np.argmin(values)) for sign, values in margins.items()}
    cycles = {1: max(rows[1] - 1, 0), -1: min(rows[-1], len(lags) - 1)}
    return {sign: {"margin_v": float(margins[sign][rows[sign]]), "cycle": cycles[sign]} for sign in margins}


def worst_trains(trains, sign, count=SHORTLIST, tie_v=TIE_V):
    """Keys of the `count` trains with the least model margin of one comparator, worst first.

    Each pick takes the least margin among the trains left. Margins within tie_v of it count as equal, and the
    widest pulse and then the longest run of one sign decide among them; the first key wins a full tie.
    """
    if sign not in SIGN_NAMES or isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise BenchError(f"no choice of {count!r} trains for comparator {sign!r}")
    if not trains:
        raise BenchError("no trains to choose from")
    figures = {}
    for key, found in trains.items():
        scored = found.get("scores")
        values = [scored.get(other, {}).get("margin_v") if isinstance(scored, dict) else None for other in SIGN_NAMES]
        values += [found.get("widest_s"), found.get("run_cycles")]
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"the train {key} has a margin, widest pulse or run of {value!r}")
        figures[key] = (scored[sign]["margin_v"], found["widest_s"], found["run_cycles"])
    chosen = []
    while figures and len(chosen) < count:
        least = min(margin for margin, _, _ in figures.values())
        close = [key for key, (margin, _, _) in figures.items() if margin <= least + tie_v]
        chosen.append(max(close, key=lambda key: figures[key][1:]))
        del figures[chosen[-1]]
    return chosen


# Window replayed on transistors

def window(lags, cycles, lead=LEAD_CYCLES, after=AFTER_CYCLES, step_s=STEP_S):
    """First and end cycle of the replay, from `lead` cycles before the first of the given cycles to `after`
    cycles past the last. Inside the window the lag may fall by at most step_s a cycle, which the feedback's
    high time allows."""
    lags = np.asarray(lags, dtype=float)
    cycles = sorted(cycles)
    if lags.ndim != 1 or not cycles or not 0 <= cycles[0] <= cycles[-1] < lags.size or lead < 0 or after < 0:
        raise BenchError(f"the cycles {cycles} do not lie inside the train of {lags.size}")
    first, end = max(cycles[0] - lead, 0), min(cycles[-1] + after + 1, lags.size)
    if np.any(np.diff(lags[first:end]) < -step_s):
        raise BenchError("the lag falls faster than the feedback can follow")
    return first, end


def replay_delays(lags, first, end, step_s=STEP_S):
    """fb_delays of the deck and the cycle whose reference edge enables the pump.

    An aligned cycle resets the PFD. Where the window opens on a DN pulse wider than step_s, the feedback moves
    back to it as fast as its high time allows with the pump still off, as the PFD runs before the loop closes.
    After the window the feedback returns to the reference in the same way.
    """
    lags = np.asarray(lags, dtype=float)
    if not 0 <= first < end <= lags.size:
        raise BenchError(f"the window {first} to {end} lies outside the train of {lags.size}")
    delays = [0.0]
    while delays[-1] - lags[first] > step_s:
        delays.append(delays[-1] - step_s)
    enable = len(delays) - 1
    delays += [float(value) for value in lags[first:end]]
    while delays[-1] > step_s:
        delays.append(delays[-1] - step_s)
    return delays, enable


def seed_margins(trips, peaks):
    """Trip point less the greatest input over every window, for each comparator of one seed."""
    margins = {}
    for sign in COMPARATORS:
        values = peaks.get(sign, [])
        if sign not in trips or not values or not all(math.isfinite(value) for value in [trips[sign], *values]):
            raise BenchError(f"the {SIGN_NAMES[sign]} comparator lacks its trip point or a window's peak")
        margins[sign] = trips[sign] - max(values)
    return margins


def input_at(table, polarity, moment):
    """A comparator's input, pump-side gate less lim-side gate with the comparator's sign, at a moment of a run."""
    pump, lim = COMPARATORS[polarity]
    try:
        t, inputs = table["time"], polarity * (table[f"v({pump})"] - table[f"v({lim})"])
    except KeyError as missing:
        raise BenchError(f"the ramp run has no {missing}") from None
    if not (t[0] <= moment <= t[-1]):
        raise BenchError(f"the trip at {moment:.4g} s lies outside the ramp run")
    return float(np.interp(moment, t, inputs))


# Bench

def stimulus(lags, history, per_cycle, cycle, lead=LEAD_CYCLES, after=AFTER_CYCLES):
    """The deck's feedback delays, pump enable and memory for a window around one cycle of a train."""
    first, end = window(lags, [cycle], lead, after)
    delays, enable = replay_delays(lags, first, end)
    return {"first": first, "end": end, "delays": delays, "enable": enable,
            "preload": float(history[per_cycle * first])}


def window_stop(delays, last, tail_s=TAIL_S):
    """End of a window's run, tail_s after the pulse of deck cycle `last` ends. The cycles after it only bring
    the feedback back to the reference, so that the deck's clock stays valid."""
    if not 0 <= last < len(delays) or tail_s <= 0:
        raise BenchError(f"deck cycle {last} is not one of {len(delays)}, or the tail {tail_s!r} is not positive")

    # Round to a whole ps, which the deck's stop time writes exactly, so that the run reaches the stop
    return round(strike.FIRST_EDGE + last * strike.PERIOD + max(delays[last], 0.0) + tail_s, 12)


def same_stimulus(one, other, delay_s=MATCH_S, preload_a=MATCH_A):
    """Whether two windows drive the deck alike: the same enable and number of cycles, every feedback delay
    within delay_s and the memory within preload_a."""
    if one["enable"] != other["enable"] or len(one["delays"]) != len(other["delays"]):
        return False
    apart = np.abs(np.subtract(one["delays"], other["delays"]))
    return bool(np.all(apart <= delay_s) and abs(one["preload"] - other["preload"]) <= preload_a)


def edge_kick(t, sense, edge, before_s=20e-12, after_s=0.2e-9):
    """How far the sense voltage dips, after a reference edge that ends a DN pulse, below its level just
    before the edge."""
    t, sense = np.asarray(t, dtype=float), np.asarray(sense, dtype=float)
    if t.ndim != 1 or t.size < 2 or sense.shape != t.shape or not np.all(np.isfinite(sense)):
        raise BenchError("the sense voltage around the DN pulse's end is empty or not finite")
    if not t[0] <= edge - before_s < edge + after_s <= t[-1]:
        raise BenchError(f"the edge at {edge:.4g} s is not inside the run")
    level = float(np.interp(edge - before_s, t, sense))
    if level >= 0:
        raise BenchError(f"the sense voltage before the edge is {level * 1e3:+.1f} mV, not a DN pulse")
    inside = (t >= edge - before_s) & (t <= edge + after_s)
    return max(level - float(sense[inside].min()), 0.0)


def sense_rise(t, sense, start, end):
    """Time constant of a first-order rise of the sense voltage to the level it holds just before `end`, from
    the last time it lies within a tenth of that level to the first time it passes 1 - 1/e of it."""
    t, sense = np.asarray(t, dtype=float), np.asarray(sense, dtype=float)
    if t.ndim != 1 or t.size < 2 or sense.shape != t.shape or not np.all(np.isfinite(sense)):
        raise BenchError("the sense voltage of the pulse is empty or not finite")
    if not t[0] <= start < end - 20e-12 <= t[-1]:
        raise BenchError(f"the pulse from {start:.4g} to {end:.4g} s is not inside the run")
    level = float(np.interp(end - 20e-12, t, sense))
    if level == 0:
        raise BenchError("the sense voltage holds no level before the pulse's end")
    inside = (t >= start) & (t <= end)
    times, share = t[inside], sense[inside] / level
    passed = wave.crossings(times, share, 1 - math.exp(-1), rising=True)
    if passed.size == 0:
        raise BenchError("the sense voltage never reaches 1 - 1/e of its level")
    low = wave.crossings(times[times < passed[0]], share[times < passed[0]], 0.1, rising=True)
    if low.size == 0:
        raise BenchError("the sense voltage starts above a tenth of its level")
    return float((passed[0] - low[-1]) / math.log(0.9 * math.e))


def measure_pulse(deck, nodeset):
    """Rise of the sense voltage and its dip at the end of a 1 ns DN pulse on the nominal deck."""
    edge = strike.FIRST_EDGE + (len(KICK_DELAYS) - 1) * strike.PERIOD
    _, table = deck.transient("kick", deck.deck, nodeset, stop=edge + 0.5e-9, fb_delays=KICK_DELAYS)
    t, sense = table["time"], table["v(pump_out)"] - table["v(xlim.lim)"]
    return sense_rise(t, sense, edge + KICK_DELAYS[-1], edge), edge_kick(t, sense, edge)


def trains(parameters, chosen, steps, kick_v, sense_tau_s, ends=ENDS_C):
    """Cold starts of every ratio, temperature and starting width, keyed by (ratio, temperature, width, ring
    offset). The offset is zero for the ring as measured, and half a band step either way at the temperature
    ends."""
    found = {}
    for temperature, bands in sorted(chosen.items()):
        base = parameters[temperature]
        period = 1 / base.reference_hz
        for ratio in RATIOS:
            offsets = [0.0] + ([side * steps[temperature][ratio] / 2 for side in RESIDUE_SIDES]
                               if temperature in ends else [])
            for offset in offsets:
                p = base if offset == 0 else offset_ring(base, bands[ratio], temperature, ratio * base.reference_hz,
                                                         offset)
                for index in range(START_WIDTHS):
                    width = index * period / START_WIDTHS
                    lags = cold_start(p, ratio, bands[ratio], temperature, width)
                    found[(ratio, temperature, width, offset)] = dict(describe(lags),
                                                                      scores=score(lags, p, kick_v, sense_tau_s),
                                                                      lags=lags)
    return found


def describe(lags):
    """Cycles to lock, longest run of one sign and widest pulse of a train."""
    run, sign, start = longest_run(lags)
    lock = lock_cycle(lags)
    return {"lock_cycles": lock, "run_cycles": run, "run_sign": sign, "run_start": start,
            "widest_s": float(np.max(np.abs(lags))), "reversals": reversals(lags[:lock])}


def train_name(key):
    ratio, temperature, width, offset = key
    ring = f"ring {offset * 100:+.2f} % at the preset" if offset else "ring as measured"
    return f"N = {ratio} at {temperature:g} C from {width * 1e9:.2f} ns, {ring}"


def bench(corner, parameters, chosen, measured):
    """Replay the worst cold-start trains of each comparator over the strike bench's seeds and return the
    figures. `measured` holds the mid-window frequencies that band search counted."""
    try:
        return run(corner, parameters, chosen, measured)
    except (strike.BenchError, mismatch.MismatchError, pll.ModelError, wave.WaveformError) as failure:
        raise BenchError(f"acquisition replay: {failure}") from None


def run(corner, parameters, chosen, measured):
    # Nominal deck and the dip at a DN pulse's end
    folder = corner.folder / "replay"
    folder.mkdir(parents=True, exist_ok=True)
    values = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": corner.vdd, "SIGNOFF_CAP_SCALE": corner.cap_scale,
              "SIGNOFF_RES_SCALE": corner.res_scale, "SIGNOFF_HEADER": corner.header,
              "SIGNOFF_NETLIST": corner.netlist}
    with blocks.environment(values):
        deck = strike.Bench()
    nodeset = deck.operating_point("op_limiter", deck.deck, True)
    rise, kick = measure_pulse(deck, nodeset)
    spice.progress(f"a 1 ns DN pulse: the sense voltage rises in {rise * 1e12:.1f} ps and dips {kick * 1e3:.1f} mV "
                   "below its plateau at the pulse's end")

    # Score every cold start for each comparator
    start = time.process_time()
    steps = band_steps(measured, round(blocks.MIDDLE * corner.vdd, 6), chosen)
    found = trains(parameters, chosen, steps, kick, rise)
    chosen_keys = {sign: worst_trains(found, sign) for sign in SIGN_NAMES}
    model_cpu = time.process_time() - start
    spice.progress(f"cold starts: {len(found)} trains, band steps "
                   + ", ".join(f"{step * 100:.2f} %" for bands in steps.values() for step in bands.values()))
    for sign, keys in chosen_keys.items():
        for rank, key in enumerate(keys, 1):
            train, lags = found[key], found[key]["lags"]
            cycle = train["scores"][sign]["cycle"]
            spice.progress(f"{SIGN_NAMES[sign]} comparator, train {rank}: {train_name(key)}: model margin "
                           f"{train['scores'][sign]['margin_v'] * 1e3:.1f} mV in cycle {cycle}, lock in "
                           f"{train['lock_cycles']} cycles, run of {train['run_cycles']} "
                           f"{SIGN_NAMES[train['run_sign']]} pulses, reversals {train['reversals'][:4]}, lags (ns) "
                           + " ".join(f"{index}:{lags[index] * 1e9:+.3f}"
                                      for index in range(max(cycle - 3, 0), min(cycle + 3, lags.size))))

    # Windows, each run once however many trains share it
    runs, uses = [], []
    for sign, keys in chosen_keys.items():
        for key in keys:
            ratio, temperature, _, _ = key
            p = parameters[temperature]
            period = 1 / p.reference_hz
            lags = found[key]["lags"]
            _, _, history = comparator_inputs(lags, p.up_a, p.down_a, p.limiter.rs_ohm, p.limiter.memory_s, period,
                                              sense_tau_s=rise)
            window_stimulus = stimulus(lags, history, int(round(period / GRID_S)), found[key]["scores"][sign]["cycle"])
            window_stimulus["lags"] = lags[window_stimulus["first"]:window_stimulus["end"]]
            index = next((index for index, other in enumerate(runs) if same_stimulus(window_stimulus, other)), None)
            if index is None:
                runs.append(window_stimulus)
                index = len(runs) - 1
            uses.append((sign, key, index))
            spice.progress(f"{SIGN_NAMES[sign]} comparator, {train_name(key)}: cycles {window_stimulus['first']} to "
                           f"{window_stimulus['end'] - 1} in window {index}")
    for index, found_run in enumerate(runs):
        found_run["pump_on"] = strike.FIRST_EDGE + found_run["enable"] * strike.PERIOD + PUMP_AFTER_EDGE_S
        found_run["stop"] = window_stop(found_run["delays"],
                                        found_run["enable"] + found_run["end"] - found_run["first"])
        found_run["extra"] = (f"Ihistory vctrl pump_out PWL(0 {found_run['preload']:.4e} "
                              f"{strike.PRELOAD_END:.1e} 0)")
        spice.progress(f"window {index}: {found_run['stop'] * 1e9:.2f} ns of {len(found_run['delays'])} deck "
                       f"cycles, pump on in cycle {found_run['enable']}, memory {found_run['preload'] * 1e6:+.3f} uA "
                       "through Rs")

    # Transistor runs over the seeds, with the pump current that every temperature's blocks share
    p = next(iter(parameters.values()))
    current = 0.5 * (p.up_a + p.down_a)
    saved = [node for pair in COMPARATORS.values() for node in pair] + list(strike.TRIP_NODES.values())
    margins = {1: [], -1: []}
    diverts = 0
    for seed in strike.SEEDS:
        seeded, offsets = deck.seed_deck(seed, saved=saved)
        trips, peaks, seen = {}, {1: [], -1: []}, 0
        for index, found_run in enumerate(runs):
            _, table = deck.transient(f"replay{seed}_{index}", seeded, nodeset, stop=found_run["stop"],
                                      fb_delays=found_run["delays"], extra=found_run["extra"],
                                      pump_on=found_run["pump_on"])
            t, end = table["time"], found_run["stop"]
            seen += strike.count_pulses(t, table["v(xlim.divert)"], deck.level, strike.FIRST_EDGE, end)
            sense = table["v(pump_out)"] - table["v(xlim.lim)"]
            check_sense(sense, found_run["lags"], current * p.limiter.rs_ohm, rise)
            for polarity, (pump, lim) in COMPARATORS.items():
                inputs = polarity * (table[f"v({pump})"] - table[f"v({lim})"])
                peaks[polarity].append(strike.pulse_peak(t, inputs, strike.FIRST_EDGE, end, 1))

        # Read each trip point at the inputs on a ramp of its own
        for polarity in strike.RAMP_ORDER:
            table, moment = deck.ramp(f"replay{seed}_ramp_{strike.SIGN_NAMES[polarity]}", seeded, nodeset, polarity,
                                      current)
            trips[polarity] = input_at(table, polarity, moment)
        for polarity, margin in seed_margins(trips, peaks).items():
            margins[polarity].append(margin)
        diverts += seen
        spice.progress(f"replay seed {seed}: {len(offsets)} devices offset, {seen} diverts, margins "
                       f"{margins[1][-1] * 1e3:.1f} mV and {margins[-1][-1] * 1e3:.1f} mV, window peaks (mV) "
                       + " ".join(f"{value * 1e3:+.1f}/{other * 1e3:+.1f}"
                                  for value, other in zip(peaks[1], peaks[-1])))
    figures = {name: strike.trip_margin({SIGN_NAMES[sign]: margins[sign]}) * 1e3
               for sign, name in ((1, "acquisition_replay_margin_pos_mv"), (-1, "acquisition_replay_margin_neg_mv"))}

    # Count the replay's CPU in the bench's own, and its steps apart
    corner.tally.cpu_s += deck.tally.cpu_s
    figures.update({
        "acquisition_replay_margin_mv": min(figures.values()),
        "acquisition_replay_margin_min_mv": min(margins[1] + margins[-1]) * 1e3,
        "acquisition_replay_margin_min_pos_mv": min(margins[1]) * 1e3,
        "acquisition_replay_margin_min_neg_mv": min(margins[-1]) * 1e3,
        "acquisition_replay_diverts": diverts,
        "acquisition_replay_seeds": len(strike.SEEDS),
        "acquisition_replay_windows": len(runs),
        "acquisition_replay_ns": sum(found_run["stop"] for found_run in runs) * 1e9,
        "acquisition_replay_kick_mv": kick * 1e3,
        "acquisition_replay_rise_ps": rise * 1e12,
        "acquisition_replay_steps": deck.tally.steps,
        "acquisition_replay_cpu_s": deck.tally.cpu_s,
        "acquisition_trains": len(found),
        "acquisition_train_cpu_s": model_cpu,
    })
    for sign, keys in chosen_keys.items():
        for rank, key in enumerate(keys, 1):
            ratio, temperature, width, offset = key
            prefix = f"acquisition_train_{SIGN_NAMES[sign][:3]}{rank}"
            figures.update({f"{prefix}_ratio": ratio, f"{prefix}_temp_c": temperature,
                            f"{prefix}_start_ns": width * 1e9, f"{prefix}_ring_offset_pct": offset * 100,
                            f"{prefix}_cycle": found[key]["scores"][sign]["cycle"],
                            f"{prefix}_model_margin_mv": found[key]["scores"][sign]["margin_v"] * 1e3,
                            f"{prefix}_window": next(index for other_sign, other_key, index in uses
                                                     if (other_sign, other_key) == (sign, key))})
    return figures


def check_sense(sense, lags, full_v, sense_tau_s=SENSE_TAU_S):
    """Refuse a run whose sense voltage does not show the window's widest pulse with its sign."""
    sense, lags = np.asarray(sense, dtype=float), np.asarray(lags, dtype=float)
    if sense.size < 2 or not np.all(np.isfinite(sense)) or lags.size == 0:
        raise BenchError("the sense voltage of the replay is empty or not finite")
    widest = lags[np.argmax(np.abs(lags))]
    expected = 0.5 * full_v * (1 - math.exp(-abs(widest) / sense_tau_s))
    reached = sense.max() if widest > 0 else -sense.min()
    if reached < expected:
        raise BenchError(f"the sense voltage reaches {reached * 1e3:.1f} mV against the "
                         f"{widest * 1e9:+.3f} ns pulse's {expected * 1e3:.1f} mV")
