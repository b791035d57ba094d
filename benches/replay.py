"""Acquisition replay on the limiter"""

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
# Rise of the sense voltage at the start of a pump pulse, an estimate of Rs against the capacitance on
# pump_out. It ranks the trains and sets the check that a replayed pulse reached pump_out.
SENSE_TAU_S = 0.25e-9
TIE_V = 0.5e-3
# The window's start takes the coupling's memory from the model as a current through Rs, so a few cycles
# before the nearest approach are enough for the sense voltage and the filter to follow the pulses
LEAD_CYCLES = 3
AFTER_CYCLES = 2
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


def cold_start(parameters, ratio, band, temperature, width_s, cycles=LOCK_CYCLES):
    """Feedback lags of the model from the closing of the loop, with the band search's preset on vctrl.

    The first pulse has the sign of the ring's frequency error at the preset and the given width.
    """
    period = 1 / parameters.reference_hz
    preset = parameters.preset_v
    ahead = parameters.tuning.frequency(band, preset, temperature) > ratio * parameters.reference_hz
    model = pll.Loop(parameters, ratio, band, vctrl=preset, temperature=temperature,
                     phase_error_s=-width_s if ahead else width_s)
    model.advance((cycles + 0.5) * period)
    if model.slips:
        raise BenchError(f"N = {ratio} at {temperature:g} C from {width_s * 1e9:.2f} ns: {model.slips} slips")
    return pfd_train(model.reference_edges, model.fb_edges, period)


# What the comparators see

def comparator_inputs(lags, up_a, down_a, rs_ohm, memory_s, period, sense_tau_s=SENSE_TAU_S, step_s=GRID_S,
                      history_a=0.0):
    """Sense voltage less the coupling's memory, on a grid, with the memory as a current through Rs.

    Each cycle holds one pulse: UP from the reference edge for a positive lag, DN up to it for a negative one.
    The sense voltage follows the pump current through Rs with sense_tau_s, and the memory follows the sense
    voltage with memory_s, from the steady state of history_a. Returns the grid times, the input and the
    memory current.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or not np.all(np.isfinite(lags)) or np.any(np.abs(lags) >= period):
        raise BenchError("the lags are not finite values within a period")
    for name, value in (("up_a", up_a), ("down_a", down_a), ("rs_ohm", rs_ohm), ("memory_s", memory_s),
                        ("sense_tau_s", sense_tau_s)):
        if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
            raise BenchError(f"{name} is {value!r}, not a positive number")
    per_cycle = int(round(period / step_s))
    times = np.arange((lags.size + 1) * per_cycle) * step_s
    current = np.zeros(times.size)
    for cycle, lag in enumerate(lags):
        edge = (cycle + 1) * per_cycle
        width = int(round(abs(lag) / step_s))
        if lag > 0:
            current[edge:edge + width] = up_a
        elif lag < 0:
            current[edge - width:edge] = -down_a

    # Exact first-order steps at the grid spacing
    def follow(values, tau, start):
        decay = math.exp(-step_s / tau)
        state, _ = lfilter([1 - decay], [1, -decay], values, zi=[decay * start])
        return state

    sense = follow(rs_ohm * current, sense_tau_s, rs_ohm * history_a)
    memory = follow(sense, memory_s, rs_ohm * history_a)
    return times, sense - memory, memory / rs_ohm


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


def score(lags, parameters):
    """Least model margin of a train, its comparator's sign, and the cycle in which each comparator comes
    nearest its trip level."""
    limiter = parameters.limiter
    if limiter is None:
        raise BenchError("the model has no limiter")
    period = 1 / parameters.reference_hz
    _, inputs, _ = comparator_inputs(lags, parameters.up_a, parameters.down_a, limiter.rs_ohm, limiter.memory_s,
                                     period)
    margins = cycle_margins(inputs, int(round(period / GRID_S)), limiter.trip_high_v, limiter.trip_low_v)
    nearest = {sign: min(int(np.argmin(values)), len(lags) - 1) for sign, values in margins.items()}
    sign = min(margins, key=lambda key: margins[key].min())
    return float(margins[sign].min()), sign, nearest


def worst_train(trains, tie_v=TIE_V):
    """Key of the train with the least model margin. Margins within tie_v of it count as equal, and the widest
    pulse and then the longest run of one sign decide among them; the first key wins a full tie."""
    if not trains:
        raise BenchError("no trains to choose from")
    for key, found in trains.items():
        for name in ("margin_v", "widest_s", "run_cycles"):
            value = found.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"the train {key} has {name} {value!r}")
    least = min(found["margin_v"] for found in trains.values())
    close = [key for key, found in trains.items() if found["margin_v"] <= least + tie_v]
    return max(close, key=lambda key: (trains[key]["widest_s"], trains[key]["run_cycles"]))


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


def windows(lags, cycles, lead=LEAD_CYCLES, after=AFTER_CYCLES, step_s=STEP_S):
    """A window around each given cycle, in order, with windows that meet or overlap joined."""
    groups = []
    for cycle in sorted(set(cycles)):
        if groups and cycle - lead <= groups[-1][-1] + after + 1:
            groups[-1].append(cycle)
        else:
            groups.append([cycle])
    return [window(lags, group, lead, after, step_s) for group in groups]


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

def trains(parameters, chosen):
    """Cold starts of every ratio, temperature and starting width, keyed by (ratio, temperature, width)."""
    found = {}
    for temperature, bands in sorted(chosen.items()):
        period = 1 / parameters[temperature].reference_hz
        for ratio in RATIOS:
            for index in range(START_WIDTHS):
                width = index * period / START_WIDTHS
                lags = cold_start(parameters[temperature], ratio, bands[ratio], temperature, width)
                margin, sign, nearest = score(lags, parameters[temperature])
                found[(ratio, temperature, width)] = dict(describe(lags), margin_v=margin, sign=sign,
                                                          nearest=nearest, lags=lags)
    return found


def describe(lags):
    """Cycles to lock, longest run of one sign and widest pulse of a train."""
    run, sign, start = longest_run(lags)
    lock = lock_cycle(lags)
    return {"lock_cycles": lock, "run_cycles": run, "run_sign": sign, "run_start": start,
            "widest_s": float(np.max(np.abs(lags))), "reversals": reversals(lags[:lock])}


def bench(corner, parameters, chosen):
    """Replay the worst cold-start train over the strike bench's seeds and return the figures."""
    try:
        return run(corner, parameters, chosen)
    except (strike.BenchError, mismatch.MismatchError, pll.ModelError, wave.WaveformError) as failure:
        raise BenchError(f"acquisition replay: {failure}") from None


def run(corner, parameters, chosen):
    start = time.process_time()
    found = trains(parameters, chosen)
    key = worst_train(found)
    ratio, temperature, width = key
    train = found[key]
    lags = train["lags"]
    spice.progress(f"cold starts: {len(found)} trains, worst N = {ratio} at {temperature:g} C from "
                   f"{width * 1e9:.2f} ns: lock in {train['lock_cycles']} cycles, run of {train['run_cycles']} "
                   f"{SIGN_NAMES[train['run_sign']]} pulses, widest {train['widest_s'] * 1e9:.3f} ns, model margin "
                   f"{train['margin_v'] * 1e3:.1f} mV ({SIGN_NAMES[train['sign']]} comparator), nearest trips in "
                   f"cycles {train['nearest']}")
    spice.progress(f"worst train: run from cycle {train['run_start']}, reversals before lock at cycles "
                   f"{train['reversals']}, lags (ns) "
                   + " ".join(f"{index}:{lags[index] * 1e9:+.3f}"
                              for index in sorted(set(range(min(8, lags.size))) | set(train["nearest"].values())
                                                  | set(train["reversals"][:4]))))
    model_cpu = time.process_time() - start

    # Windows and the memory each starts from
    p = parameters[temperature]
    period = 1 / p.reference_hz
    _, _, history = comparator_inputs(lags, p.up_a, p.down_a, p.limiter.rs_ohm, p.limiter.memory_s, period)
    runs = []
    for first, end in windows(lags, train["nearest"].values()):
        delays, enable = replay_delays(lags, first, end)
        runs.append({"first": first, "end": end, "delays": delays,
                     "pump_on": strike.FIRST_EDGE + enable * strike.PERIOD + PUMP_AFTER_EDGE_S,
                     "preload": float(history[int(round(period / GRID_S)) * first]),
                     "train_end": strike.FIRST_EDGE + len(delays) * strike.PERIOD})
        spice.progress(f"replay of cycles {first} to {end - 1} in {len(delays)} deck cycles, pump on in cycle "
                       f"{enable}, memory {runs[-1]['preload'] * 1e6:+.3f} uA through Rs")

    # Start each window from the model's memory
    current = 0.5 * (p.up_a + p.down_a)
    for found in runs:
        found["extra"] = f"Ihistory vctrl pump_out PWL(0 {found['preload']:.4e} {strike.PRELOAD_END:.1e} 0)"

    # Transistor runs over the seeds
    folder = corner.folder / "replay"
    folder.mkdir(parents=True, exist_ok=True)
    values = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": corner.vdd, "SIGNOFF_CAP_SCALE": corner.cap_scale,
              "SIGNOFF_RES_SCALE": corner.res_scale, "SIGNOFF_HEADER": corner.header,
              "SIGNOFF_NETLIST": corner.netlist}
    with blocks.environment(values):
        deck = strike.Bench()
    nodeset = deck.operating_point("op_limiter", deck.deck, True)
    saved = [node for pair in COMPARATORS.values() for node in pair] + list(strike.TRIP_NODES.values())
    margins = {1: [], -1: []}
    diverts = 0
    for seed in strike.SEEDS:
        seeded, offsets = deck.seed_deck(seed, saved=saved)
        trips, peaks, seen = {}, {1: [], -1: []}, 0
        for index, found in enumerate(runs):
            _, table = deck.transient(f"replay{seed}_{index}", seeded, nodeset, stop=found["train_end"],
                                      fb_delays=found["delays"], extra=found["extra"], pump_on=found["pump_on"])
            t, end = table["time"], found["train_end"]
            seen += strike.count_pulses(t, table["v(xlim.divert)"], deck.level, strike.FIRST_EDGE, end)
            sense = table["v(pump_out)"] - table["v(xlim.lim)"]
            check_sense(sense, lags[found["first"]:found["end"]], current * p.limiter.rs_ohm)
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
                       f"{margins[1][-1] * 1e3:.1f} mV and {margins[-1][-1] * 1e3:.1f} mV")
    deck_margin = strike.trip_margin({"positive": margins[1], "negative": margins[-1]})

    # Count the replay's CPU in the bench's own, and its steps apart
    corner.tally.cpu_s += deck.tally.cpu_s
    return {
        "acquisition_replay_margin_mv": deck_margin * 1e3,
        "acquisition_replay_margin_min_mv": min(margins[1] + margins[-1]) * 1e3,
        "acquisition_replay_diverts": diverts,
        "acquisition_replay_seeds": len(strike.SEEDS),
        "acquisition_replay_cycles": sum(len(found["delays"]) for found in runs),
        "acquisition_replay_steps": deck.tally.steps,
        "acquisition_replay_cpu_s": deck.tally.cpu_s,
        "acquisition_train_ratio": ratio,
        "acquisition_train_temp_c": temperature,
        "acquisition_train_start_ns": width * 1e9,
        "acquisition_train_lock_cycles": train["lock_cycles"],
        "acquisition_train_run_cycles": train["run_cycles"],
        "acquisition_train_reversals": len(train["reversals"]),
        "acquisition_train_widest_ns": train["widest_s"] * 1e9,
        "acquisition_train_model_margin_mv": train["margin_v"] * 1e3,
        "acquisition_train_cpu_s": model_cpu,
    }


def check_sense(sense, lags, full_v):
    """Refuse a run whose sense voltage does not show the window's widest pulse with its sign."""
    sense, lags = np.asarray(sense, dtype=float), np.asarray(lags, dtype=float)
    if sense.size < 2 or not np.all(np.isfinite(sense)) or lags.size == 0:
        raise BenchError("the sense voltage of the replay is empty or not finite")
    widest = lags[np.argmax(np.abs(lags))]
    expected = 0.5 * full_v * (1 - math.exp(-abs(widest) / SENSE_TAU_S))
    reached = sense.max() if widest > 0 else -sense.min()
    if reached < expected:
        raise BenchError(f"the sense voltage reaches {reached * 1e3:.1f} mV against the "
                         f"{widest * 1e9:+.3f} ns pulse's {expected * 1e3:.1f} mV")
