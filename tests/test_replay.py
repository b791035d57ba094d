import math

import numpy as np
import pytest

from benches import replay, spice, strike
from model import pll

PERIOD = 4e-9
RS = 5e3
IP = 10e-6
MEMORY = 50e-9


# Train from the model

def test_pfd_train_pairs_each_reference_edge_with_its_feedback_edge():
    reference = [4e-9, 8e-9, 12e-9, 16e-9]
    feedback = [4.5e-9, 8.2e-9, 11.7e-9, 15.0e-9]
    lags = replay.pfd_train(reference, feedback, PERIOD)
    assert lags == pytest.approx([0.5e-9, 0.2e-9, -0.3e-9, -1.0e-9], abs=1e-15)

    # One edge more on either side is the end of the run, not a slip
    assert replay.pfd_train(reference, feedback[:3], PERIOD).size == 3
    assert replay.pfd_train(reference[:3], feedback, PERIOD) == pytest.approx([0.5e-9, 0.2e-9, -0.3e-9], abs=1e-15)


@pytest.mark.parametrize("reference, feedback", [
    ([4e-9, 8e-9, 12e-9, 16e-9], [4.5e-9, 12.5e-9]),
    ([4e-9, 8e-9, 12e-9], [4.5e-9, 12.1e-9, 16.2e-9]),
    ([4e-9, 8e-9, math.nan], [4.5e-9, 8.5e-9, 12.5e-9]),
    ([4e-9, 3e-9, 12e-9], [4.5e-9, 8.5e-9, 12.5e-9]),
    ([4e-9], [4.5e-9]),
    ([], []),
])
def test_pfd_train_refuses_slips_and_garbled_edges(reference, feedback):
    with pytest.raises(replay.BenchError):
        replay.pfd_train(reference, feedback, PERIOD)


def test_lock_cycle():
    lags = np.concatenate((np.full(30, -1e-9), [10e-12, -30e-12], np.full(200, 5e-12)))
    assert replay.lock_cycle(lags) == 32
    assert replay.lock_cycle(np.full(200, 1e-12)) == 0
    with pytest.raises(replay.BenchError):
        replay.lock_cycle(np.concatenate((np.zeros(150), [50e-12], np.zeros(50))))
    with pytest.raises(replay.BenchError):
        replay.lock_cycle(np.zeros(50))
    with pytest.raises(replay.BenchError):
        replay.lock_cycle(np.concatenate((np.zeros(150), [math.nan])))


def test_longest_run_either_order():
    lags = np.array([1e-9, 2e-9, -1e-9, -1e-9, -1e-9, 0.0, 1e-9])
    assert replay.longest_run(lags) == (3, -1, 2)
    assert replay.longest_run(-lags[::-1]) == (3, 1, 2)

    # A lag within the floor ends a run
    assert replay.longest_run([1e-9, 0.5e-12, 1e-9, 1e-9]) == (2, 1, 2)
    with pytest.raises(replay.BenchError):
        replay.longest_run([])
    with pytest.raises(replay.BenchError):
        replay.longest_run([1e-9, math.inf])


def test_reversals():
    lags = [2e-9, 1e-9, 0.5e-12, -0.3e-12, -1e-9, -2e-9, 0.0, 1e-9]
    assert replay.reversals(lags) == [4, 7]
    assert replay.reversals([-value for value in lags]) == [4, 7]
    assert replay.reversals([1e-9, 2e-9]) == []
    with pytest.raises(replay.BenchError):
        replay.reversals([1e-9, math.nan])


def test_cold_start_opens_with_the_sign_of_the_frequency_error():
    parameters = pll.nominal_parameters()
    preset = parameters.preset_v
    for ratio, band in ((12, 3), (16, 8)):
        ahead = parameters.tuning.frequency(band, preset, 25.0) > ratio * parameters.reference_hz
        lags = replay.cold_start(parameters, ratio, band, 25.0, 2e-9, cycles=300)
        assert lags[0] == pytest.approx(-2e-9 if ahead else 2e-9, abs=20e-12)
        assert np.all(np.sign(lags[:50]) == np.sign(lags[0]))


def test_cold_start_stops_once_lock_has_held():
    parameters = pll.nominal_parameters()
    lags = replay.cold_start(parameters, 12, 3, 25.0, 3e-9, cycles=2000)
    assert lags.size % replay.LOCK_HELD in (0, 1) and lags.size < 2000
    assert np.all(np.abs(lags[-replay.LOCK_HELD:]) <= replay.LOCK_TOLERANCE_S)
    assert np.any(np.abs(lags[-2 * replay.LOCK_HELD:-replay.LOCK_HELD]) > replay.LOCK_TOLERANCE_S)
    assert replay.lock_cycle(lags) > 0

    # A run too short to lock ends at its length, and lock_cycle refuses it
    short = replay.cold_start(parameters, 12, 3, 25.0, 3e-9, cycles=150)
    assert short.size in (150, 151)
    with pytest.raises(replay.BenchError):
        replay.lock_cycle(short)


def test_band_steps_from_the_counted_neighbour():
    measured = {(7, 0.35, 25.0): 3.80e9, (8, 0.35, 25.0): 4.00e9, (9, 0.35, 25.0): 4.24e9,
                (3, 0.35, 25.0): 3.00e9, (2, 0.35, 25.0): 2.85e9, (8, 0.30, 25.0): 3.0e9}
    steps = replay.band_steps(measured, 0.35, {25.0: {16: 8, 12: 3}})
    assert steps[25.0][16] == pytest.approx(0.06)
    assert steps[25.0][12] == pytest.approx(0.05)
    with pytest.raises(replay.BenchError):
        replay.band_steps(measured, 0.35, {25.0: {18: 12}})
    with pytest.raises(replay.BenchError):
        replay.band_steps({(8, 0.35, 25.0): 4.0e9, (8, 0.30, 25.0): 3.0e9}, 0.35, {25.0: {16: 8}})
    with pytest.raises(replay.BenchError):
        replay.band_steps({(8, 0.35, 25.0): 4.0e9, (9, 0.35, 25.0): math.nan}, 0.35, {25.0: {16: 8}})


@pytest.mark.parametrize("offset", [0.028, -0.028])
def test_offset_ring_puts_the_band_off_its_target_at_the_preset(offset):
    parameters = pll.nominal_parameters()
    moved = replay.offset_ring(parameters, 8, 25.0, 16 * 250e6, offset)
    assert moved.tuning.frequency(8, parameters.preset_v, 25.0) == pytest.approx(4e9 * (1 + offset), rel=1e-9)
    assert moved.tuning.frequency(7, 0.3, 25.0) == parameters.tuning.frequency(7, 0.3, 25.0)
    assert parameters.tuning.frequency(8, parameters.preset_v, 25.0) != pytest.approx(4e9 * (1 + offset))

    # The cold start opens with the sign of the offset's frequency error
    lags = replay.cold_start(moved, 16, 8, 25.0, 1e-9, cycles=100)
    assert lags[0] == pytest.approx(-1e-9 if offset > 0 else 1e-9, abs=20e-12)


# What the comparators see

def test_comparator_input_of_a_wide_up_pulse():
    lags = [3e-9, 0.0, 0.0]
    times, inputs, memory = replay.comparator_inputs(lags, IP, IP, RS, MEMORY, PERIOD, sense_tau_s=0.25e-9,
                                                     step_s=1e-12)
    full = RS * IP
    # The input peaks within the pulse, once the memory rises as fast as the sense voltage
    tau = 0.25e-9
    assert inputs.max() == pytest.approx(full * (1 - tau / MEMORY * (1 + math.log(MEMORY / tau))), rel=0.01)
    assert PERIOD + 0.5e-9 < times[np.argmax(inputs)] < PERIOD + 3e-9

    # After the pulse the input lies below zero by the memory
    after = inputs[np.searchsorted(times, 2.5 * PERIOD)]
    assert after == pytest.approx(-memory[np.searchsorted(times, 2.5 * PERIOD)] * RS, rel=1e-3)
    assert -after == pytest.approx(full * 3e-9 / MEMORY, rel=0.1)


def test_comparator_input_of_a_short_dn_pulse_and_a_history():
    # A 0.25 ns pulse reaches 1 - 1/e of the full sense voltage
    _, inputs, _ = replay.comparator_inputs([-0.25e-9, 0.0], IP, 2 * IP, RS, MEMORY, PERIOD,
                                            sense_tau_s=0.25e-9, step_s=1e-12)
    assert inputs.min() == pytest.approx(-2 * RS * IP * (1 - math.exp(-1)), rel=0.02)
    assert inputs.max() == pytest.approx(2 * RS * IP * 0.25e-9 / MEMORY, rel=0.2)

    # A history of UP current starts the memory high, and the input low by as much
    _, inputs, memory = replay.comparator_inputs([0.0, 0.0], IP, IP, RS, MEMORY, PERIOD, history_a=4e-6,
                                                 step_s=1e-12)
    assert memory[0] == pytest.approx(4e-6, rel=1e-3)
    assert inputs[2000] == pytest.approx(-RS * 4e-6 * math.exp(-2e-9 / MEMORY), rel=0.01)
    assert memory[-1] == pytest.approx(4e-6 * math.exp(-3 * PERIOD / MEMORY), rel=0.02)


def test_comparator_input_dips_at_the_end_of_each_dn_pulse():
    lags = [-2e-9, 2e-9, -1e-9, 0.0]
    times, plain, _ = replay.comparator_inputs(lags, IP, IP, RS, MEMORY, PERIOD, step_s=1e-12)
    _, kicked, _ = replay.comparator_inputs(lags, IP, IP, RS, MEMORY, PERIOD, step_s=1e-12, kick_v=0.02,
                                            kick_s=50e-12)
    dip = kicked - plain
    assert dip.min() == pytest.approx(-0.02) and dip.max() == 0.0
    assert np.count_nonzero(dip) == 100
    per_cycle = 4000
    for edge in (per_cycle, 3 * per_cycle):
        assert dip[edge - 50:edge] == pytest.approx(np.full(50, -0.02))
    assert np.all(dip[2 * per_cycle - 100:2 * per_cycle + 2100] == 0.0)
    ends = np.concatenate([plain[edge - 50:edge] for edge in (per_cycle, 3 * per_cycle)])
    assert kicked.min() == pytest.approx(ends.min() - 0.02, abs=1e-9)
    assert kicked.max() == pytest.approx(plain.max(), abs=1e-9)
    for kick in (-0.01, math.nan, None):
        with pytest.raises(replay.BenchError):
            replay.comparator_inputs(lags, IP, IP, RS, MEMORY, PERIOD, kick_v=kick)


@pytest.mark.parametrize("lags, up", [([], IP), ([1e-9, math.nan], IP), ([5e-9], IP), ([1e-9], -IP),
                                      ([1e-9], math.inf)])
def test_comparator_inputs_refuse_garbled_trains(lags, up):
    with pytest.raises(replay.BenchError):
        replay.comparator_inputs(lags, up, IP, RS, MEMORY, PERIOD)


def test_cycle_margins():
    inputs = np.array([0.0, 0.02, -0.01, 0.0, 0.0, -0.09, 0.05, 0.0])
    margins = replay.cycle_margins(inputs, 2, 0.1, -0.11)
    assert margins[1] == pytest.approx([0.08, 0.1, 0.1, 0.05])
    assert margins[-1] == pytest.approx([0.11, 0.10, 0.02, 0.11])
    with pytest.raises(replay.BenchError):
        replay.cycle_margins(inputs, 3, 0.1, -0.11)
    with pytest.raises(replay.BenchError):
        replay.cycle_margins(inputs, 2, 0.1, 0.11)
    with pytest.raises(replay.BenchError):
        replay.cycle_margins(inputs[:2], 2, 0.1, -0.11)


def test_score_finds_the_reversal_after_a_long_run():
    parameters = pll.nominal_parameters()
    # 40 cycles of 3.5 ns UP pulses and then DN pulses, as in the review: the DN comparator sees the memory
    # of the UP run, about 0.875 of Rs*Ip after 160 ns, on top of its own full pulse
    reversal = np.concatenate((np.full(40, 3.5e-9), np.full(5, -3.5e-9)))
    scores = replay.score(reversal, parameters)
    expected = 0.1 - 0.05 - 0.05 * 0.875 * (1 - math.exp(-160e-9 / 50e-9))
    assert scores[-1] == {"margin_v": pytest.approx(expected, abs=4e-3), "cycle": 40}

    # The UP comparator comes nearest at the first pulse, which peaks as the memory rises
    first = 0.1 - 0.05 * (1 - 0.25 / 50 * (1 + math.log(50 / 0.25)))
    assert scores[1] == {"margin_v": pytest.approx(first, abs=1e-3), "cycle": 0}

    # The mirrored train swaps the comparators. Its reversal leaves a cycle's gap, not half a ns.
    mirrored = replay.score(-reversal, parameters)
    assert mirrored[1] == {"margin_v": pytest.approx(expected, abs=6e-3), "cycle": 40}
    assert mirrored[-1] == {"margin_v": pytest.approx(first, abs=1e-3), "cycle": 0}

    # A kick at each DN pulse's end reaches the DN comparator alone. The memory falls through the pulse, so the
    # pulse's end lies 3.3 mV above its lowest point before the kick.
    limiter = parameters.limiter
    _, inputs, _ = replay.comparator_inputs(reversal, IP, IP, RS, MEMORY, PERIOD)
    end = inputs[41 * 800 - 10:41 * 800].min()
    assert end - inputs.min() == pytest.approx(3.3e-3, abs=0.2e-3)
    kicked = replay.score(reversal, parameters, kick_v=0.017)
    assert kicked[-1] == {"margin_v": pytest.approx(end - 0.017 - limiter.trip_low_v, abs=1e-6), "cycle": 40}
    assert kicked[1] == scores[1]


def test_score_names_the_cycle_of_each_comparator():
    parameters = pll.nominal_parameters()
    lags = np.zeros(20)
    lags[6], lags[13] = 3e-9, -3e-9
    scores = replay.score(lags, parameters)
    assert (scores[1]["cycle"], scores[-1]["cycle"]) == (6, 13)
    scores = replay.score(-lags, parameters)
    assert (scores[1]["cycle"], scores[-1]["cycle"]) == (13, 6)


def train(positive, negative, widest=1e-9, run=10):
    return {"scores": {1: {"margin_v": positive, "cycle": 0}, -1: {"margin_v": negative, "cycle": 5}},
            "widest_s": widest, "run_cycles": run}


def test_worst_trains_for_each_comparator_in_either_order():
    trains = {"a": train(0.050, 0.020), "b": train(0.030, 0.045), "c": train(0.040, 0.035), "d": train(0.060, 0.010)}
    assert replay.worst_trains(trains, 1) == ["b", "c", "a"]
    assert replay.worst_trains(trains, -1) == ["d", "a", "c"]
    backwards = dict(reversed(list(trains.items())))
    assert replay.worst_trains(backwards, 1) == ["b", "c", "a"]
    assert replay.worst_trains(backwards, -1) == ["d", "a", "c"]
    assert replay.worst_trains(trains, 1, count=1) == ["b"]
    assert replay.worst_trains({"a": train(0.05, 0.02)}, -1) == ["a"]


def test_worst_trains_break_ties_on_the_widest_pulse_then_the_run():
    close = {"a": train(0.0300, 0.05, widest=1e-9), "b": train(0.0302, 0.05, widest=3e-9),
             "c": train(0.0310, 0.05, widest=4e-9), "d": train(0.0400, 0.05, widest=3.9e-9)}
    assert replay.worst_trains(close, 1) == ["b", "a", "c"]
    assert replay.worst_trains(dict(reversed(list(close.items()))), 1) == ["b", "a", "c"]
    runs = {"a": train(0.03, 0.05, run=10), "b": train(0.03, 0.05, run=40), "c": train(0.03, 0.05, run=40)}
    assert replay.worst_trains(runs, 1, count=2) == ["b", "c"]
    assert replay.worst_trains(dict(reversed(list(runs.items()))), 1, count=2) == ["c", "b"]


@pytest.mark.parametrize("trains", [{}, {"a": train(math.nan, 0.03)}, {"a": train(0.03, math.inf)},
                                    {"a": {"scores": {1: {"margin_v": 0.03}}, "widest_s": 1e-9, "run_cycles": 3}},
                                    {"a": train(0.03, 0.04, widest=None)}, {"a": train(0.03, 0.04, run=True)},
                                    {"a": train(0.03, 0.04), "b": {"widest_s": 1e-9, "run_cycles": 3}}])
def test_worst_trains_refuse_garbled_trains(trains):
    with pytest.raises(replay.BenchError):
        replay.worst_trains(trains, 1)


def test_worst_trains_refuse_an_unknown_comparator_or_count():
    trains = {"a": train(0.05, 0.02)}
    for sign, count in ((0, 3), (2, 3), (1, 0), (1, 1.5)):
        with pytest.raises(replay.BenchError):
            replay.worst_trains(trains, sign, count=count)


# Window

def test_window_and_delays():
    lags = np.concatenate(([-3.75e-9, -3.7e-9], np.linspace(-3.5e-9, -0.5e-9, 30)))
    first, end = replay.window(lags, [0, 15], lead=12, after=4)
    assert (first, end) == (0, 20)
    first, end = replay.window(lags, [25, 18], lead=12, after=4)
    assert (first, end) == (6, 30)
    assert replay.window(lags, [31], lead=2, after=4) == (29, 32)

    # A wide DN pulse at the start is reached with the pump off, and a wide UP pulse at the end left
    delays, enable = replay.replay_delays(lags, 0, 3)
    assert delays[:2] == [0.0, pytest.approx(-replay.STEP_S)]
    assert enable == 1
    assert delays[2:] == pytest.approx(list(lags[:3]))
    delays, enable = replay.replay_delays(np.array([1e-9, 3e-9, 3.6e-9]), 0, 3)
    assert enable == 0
    assert delays == pytest.approx([0.0, 1e-9, 3e-9, 3.6e-9, 3.6e-9 - replay.STEP_S])


def test_window_refuses_what_the_deck_cannot_carry():
    lags = np.array([1e-9, 3.5e-9, 0.5e-9, -1e-9])
    with pytest.raises(replay.BenchError):
        replay.window(lags, [1], lead=1, after=1)
    with pytest.raises(replay.BenchError):
        replay.window(lags, [4])
    with pytest.raises(replay.BenchError):
        replay.window(lags, [])
    with pytest.raises(replay.BenchError):
        replay.replay_delays(lags, 3, 2)


def test_stimulus_of_a_window_and_its_memory():
    lags = np.concatenate((np.full(10, 3e-9), np.linspace(2.5e-9, -0.3e-9, 10)))
    history = np.arange(21 * 4) * 1e-9
    found = replay.stimulus(lags, history, 4, 12, lead=3, after=2)
    assert (found["first"], found["end"]) == (9, 15)
    assert found["preload"] == pytest.approx(36e-9)
    assert found["delays"][1:7] == pytest.approx(list(lags[9:15]))
    assert found["enable"] == 0


def test_same_stimulus_within_a_few_picoseconds_and_the_same_memory():
    one = {"delays": [0.0, 3.7e-9, 3.5e-9, 1.06e-9], "enable": 0, "preload": 0.0}
    assert replay.same_stimulus(one, dict(one, delays=[0.0, 3.701e-9, 3.499e-9, 1.06e-9]))
    assert replay.same_stimulus(dict(one, delays=[0.0, 3.701e-9, 3.499e-9, 1.06e-9]), one)
    assert not replay.same_stimulus(one, dict(one, delays=[0.0, 3.7e-9, 3.51e-9, 1.06e-9]))
    assert not replay.same_stimulus(one, dict(one, delays=one["delays"][:3]))
    assert not replay.same_stimulus(one, dict(one, enable=1))
    assert not replay.same_stimulus(one, dict(one, preload=0.1e-6))
    assert replay.same_stimulus(one, dict(one, preload=0.5e-9))


def dn_pulse_end(dip, level=-0.0545):
    t = np.arange(0, 5e-9, 1e-12)
    sense = np.where((t > 3e-9) & (t < 4e-9), level, 0.0)
    sense = np.where((t >= 4e-9) & (t < 4.05e-9), level - dip, sense)
    return t, sense


def test_edge_kick_below_the_plateau():
    t, sense = dn_pulse_end(0.0172)
    assert replay.edge_kick(t, sense, 4e-9) == pytest.approx(0.0172)
    assert replay.edge_kick(*dn_pulse_end(0.0), 4e-9) == 0.0
    assert replay.edge_kick(*dn_pulse_end(0.0086, level=-0.027), 4e-9) == pytest.approx(0.0086)


def test_edge_kick_refuses_a_missing_pulse_or_garbled_run():
    t, sense = dn_pulse_end(0.0172)
    with pytest.raises(replay.BenchError):
        replay.edge_kick(t, -sense, 4e-9)
    with pytest.raises(replay.BenchError):
        replay.edge_kick(t, sense, 4.9e-9)
    with pytest.raises(replay.BenchError):
        replay.edge_kick(t, sense[:-1], 4e-9)
    sense[4010] = np.nan
    with pytest.raises(replay.BenchError):
        replay.edge_kick(t, sense, 4e-9)


# Transistor runs

def ramp_table():
    t = np.linspace(0, 4e-9, 4001)
    return {"time": t, "v(xlim.pos_pump)": 0.30 + 0.01e9 * t, "v(xlim.pos_lim)": np.full(t.size, 0.33),
            "v(xlim.neg_pump)": 0.40 - 0.02e9 * t, "v(xlim.neg_lim)": np.full(t.size, 0.36)}


def test_input_at_takes_each_comparator_with_its_sign():
    table = ramp_table()
    assert replay.input_at(table, 1, 2e-9) == pytest.approx(-0.01, abs=1e-6)
    assert replay.input_at(table, -1, 2e-9) == pytest.approx(-0.0, abs=1e-6)
    assert replay.input_at(table, -1, 3e-9) == pytest.approx(0.02, abs=1e-6)
    with pytest.raises(replay.BenchError):
        replay.input_at(table, 1, 5e-9)
    del table["v(xlim.neg_lim)"]
    with pytest.raises(replay.BenchError):
        replay.input_at(table, -1, 2e-9)


def test_seed_margins_take_the_greatest_peak_of_every_window():
    trips = {1: -0.01, -1: -0.012}
    margins = replay.seed_margins(trips, {1: [-0.04, -0.03], -1: [-0.09]})
    assert margins[1] == pytest.approx(0.02)
    assert margins[-1] == pytest.approx(0.078)
    assert replay.seed_margins(trips, {1: [-0.03, -0.04], -1: [-0.09]})[1] == pytest.approx(0.02)
    for peaks in ({1: [-0.04], -1: []}, {1: [-0.04]}, {1: [math.nan], -1: [-0.09]}):
        with pytest.raises(replay.BenchError):
            replay.seed_margins(trips, peaks)
    with pytest.raises(replay.BenchError):
        replay.seed_margins({1: -0.01}, {1: [-0.04], -1: [-0.09]})


def test_check_sense():
    sense = np.concatenate((np.zeros(10), np.full(10, -0.045), np.zeros(10)))
    replay.check_sense(sense, [-1e-9, -2e-9], 0.05)
    with pytest.raises(replay.BenchError):
        replay.check_sense(-sense, [-1e-9, -2e-9], 0.05)
    with pytest.raises(replay.BenchError):
        replay.check_sense(sense * 0.4, [-1e-9, -2e-9], 0.05)
    with pytest.raises(replay.BenchError):
        replay.check_sense(np.array([math.nan, 0.0]), [-1e-9], 0.05)


# Whole replay on a fake deck

class FakeDeck:
    """A deck whose comparator inputs follow the pulses of its feedback delays, each comparator with a seed's
    own trip point."""

    level = 0.35

    def __init__(self):
        self.tally = spice.Tally()
        self.deck = "nominal"
        self.runs = []

    def operating_point(self, name, deck, limiter):
        return {}

    def seed_deck(self, seed, saved):
        return f"seed{seed}", {"npos_pump": 1e-3}

    def transient(self, name, deck, nodeset, stop, fb_delays, extra="", pump_on=0.0):
        self.runs.append((name, deck, tuple(fb_delays), stop))
        t = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
        sense = np.zeros(t.size)
        for cycle, delay in enumerate(fb_delays):
            edge = strike.FIRST_EDGE + cycle * strike.PERIOD
            if edge < pump_on:
                continue
            if delay > 0:
                sense[(t >= edge) & (t < edge + delay)] = 0.05
            elif delay < 0:
                inside = (t >= edge + delay) & (t < edge)
                sense[inside] = -0.05 * (1 - np.exp(-(t[inside] - edge - delay) / 40e-12))
                sense[(t >= edge) & (t < edge + 50e-12)] = -0.07
        table = {"time": t, "v(pump_out)": sense, "v(xlim.lim)": np.zeros(t.size),
                 "v(xlim.divert)": np.zeros(t.size)}
        table.update({"v(xlim.pos_pump)": sense, "v(xlim.pos_lim)": np.full(t.size, 0.1),
                      "v(xlim.neg_pump)": sense, "v(xlim.neg_lim)": np.full(t.size, -0.11)})
        return None, table

    def ramp(self, name, deck, nodeset, polarity, current):
        seed = int(deck[4:])
        t = np.linspace(0, 4e-9, 401)
        trip = {1: 0.0 + 1e-3 * seed, -1: 0.0 - 2e-3 * (seed % 3)}[polarity]
        table = {"time": t, "v(xlim.pos_pump)": np.full(t.size, 0.1 + trip if polarity > 0 else 0.0),
                 "v(xlim.pos_lim)": np.full(t.size, 0.1), "v(xlim.neg_pump)": np.full(t.size, -0.11 - trip),
                 "v(xlim.neg_lim)": np.full(t.size, -0.11)}
        self.runs.append((name, deck, (), 4e-9))
        return table, 2e-9


class Corner:
    def __init__(self, folder):
        self.folder, self.vdd, self.cap_scale, self.res_scale = folder, 0.7, 1.0, 1.0
        self.header = self.netlist = folder / "unused.sp"
        self.tally = spice.Tally()


def scored(lags, positive, negative, positive_cycle, negative_cycle, widest):
    return {"lags": np.asarray(lags), "lock_cycles": 10, "run_cycles": 3, "run_sign": 1, "run_start": 0,
            "widest_s": widest, "reversals": [],
            "scores": {1: {"margin_v": positive, "cycle": positive_cycle},
                       -1: {"margin_v": negative, "cycle": negative_cycle}}}


def test_replay_runs_each_window_once_and_gives_each_comparator_its_margin(tmp_path, monkeypatch):
    up = [3.7e-9, 3.5e-9, 3.2e-9] + [0.0] * 7
    same_up = [3.7e-9, 3.501e-9, 3.2e-9] + [0.0] * 7
    down = [-2.0e-9, -2.1e-9, -2.2e-9] + [0.0] * 7
    reversal = [1e-9] * 5 + [-0.3e-9] * 5
    trains = {(12, -40.0, 3.75e-9, 0.0): scored(up, 0.051, 0.09, 0, 9, 3.7e-9),
              (14, -40.0, 3.75e-9, 0.0): scored(same_up, 0.0512, 0.09, 0, 9, 3.7e-9),
              (16, 125.0, 2.0e-9, 0.026): scored(down, 0.08, 0.031, 9, 0, 2.2e-9),
              (18, 125.0, 1.0e-9, 0.0): scored(reversal, 0.07, 0.045, 0, 5, 1e-9),
              (18, -40.0, 0.0, 0.0): scored([0.0] * 10, 0.1, 0.1, 0, 0, 0.0)}
    parameters = {temperature: pll.nominal_parameters() for temperature in (-40.0, 125.0)}
    chosen = {-40.0: {12: 3}, 125.0: {12: 3}}
    measured = {(band, 0.35, temperature): 2.5e9 * 1.057 ** band for band in (3, 4) for temperature in chosen}
    deck = FakeDeck()
    monkeypatch.setattr(replay.strike, "Bench", lambda: deck)
    monkeypatch.setattr(replay, "measure_pulse", lambda bench, nodeset: (40e-12, 0.02))
    monkeypatch.setattr(replay, "trains", lambda parameters, chosen, steps, kick, rise: trains)
    figures = replay.run(Corner(tmp_path), parameters, chosen, measured)

    # The two UP trains share one window, so five windows and two ramps run at each seed
    assert figures["acquisition_replay_windows"] == 5
    assert figures["acquisition_train_pos1_window"] == figures["acquisition_train_pos2_window"]
    windows = {(run[1], run[2]) for run in deck.runs if run[0].startswith("replay1_") and "ramp" not in run[0]}
    assert len(windows) == 5 and len(deck.runs) == 10 * 7

    # Each comparator's margin is its trip point less its greatest input, 50 mV and 70 mV over the windows
    positive = [0.001 * seed + 0.05 for seed in range(1, 11)]
    negative = [-0.002 * (seed % 3) + 0.11 - 0.07 for seed in range(1, 11)]
    assert figures["acquisition_replay_margin_pos_mv"] == pytest.approx(
        1e3 * (np.mean(positive) - 3 * np.std(positive, ddof=1)), abs=1e-6)
    assert figures["acquisition_replay_margin_neg_mv"] == pytest.approx(
        1e3 * (np.mean(negative) - 3 * np.std(negative, ddof=1)), abs=1e-6)
    assert figures["acquisition_replay_margin_mv"] == min(figures["acquisition_replay_margin_pos_mv"],
                                                          figures["acquisition_replay_margin_neg_mv"])
    assert figures["acquisition_replay_margin_min_neg_mv"] == pytest.approx(1e3 * min(negative))

    # The trains chosen for each comparator, worst first
    assert [figures[f"acquisition_train_pos{rank}_ratio"] for rank in (1, 2, 3)] == [12, 14, 18]
    assert [figures[f"acquisition_train_neg{rank}_ratio"] for rank in (1, 2, 3)] == [16, 18, 12]
    assert figures["acquisition_train_neg1_ring_offset_pct"] == pytest.approx(2.6)
    assert figures["acquisition_train_neg1_model_margin_mv"] == pytest.approx(31.0)
    assert figures["acquisition_replay_kick_mv"] == pytest.approx(20.0)
    assert figures["acquisition_replay_rise_ps"] == pytest.approx(40.0)
    assert figures["acquisition_replay_diverts"] == 0


def test_measure_pulse_on_a_fake_deck():
    rise, kick = replay.measure_pulse(FakeDeck(), {})
    assert rise == pytest.approx(40e-12, rel=0.02)
    assert kick == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_sense_rise_of_a_known_pulse(sign):
    t = np.arange(0, 5e-9, 1e-12)
    sense = sign * 0.05 * np.where(t > 3.2e-9, 1 - np.exp(-(t - 3.2e-9) / 40e-12), 0.0)
    assert replay.sense_rise(t, sense, 3.2e-9, 4.2e-9) == pytest.approx(40e-12, rel=0.01)
    slow = sign * 0.05 * np.where(t > 3.2e-9, 1 - np.exp(-(t - 3.2e-9) / 80e-12), 0.0)
    assert replay.sense_rise(t, slow, 3.2e-9, 4.2e-9) == pytest.approx(80e-12, rel=0.01)

    # A spike of the other sign just ahead of the rise leaves it as it is
    spiked = np.where((t > 3.185e-9) & (t < 3.2e-9), -sign * 0.014, sense)
    assert replay.sense_rise(t, spiked, 3.18e-9, 4.2e-9) == pytest.approx(40e-12, rel=0.01)


def test_sense_rise_refuses_a_missing_or_garbled_pulse():
    t = np.arange(0, 5e-9, 1e-12)
    sense = -0.05 * np.where(t > 3.2e-9, 1 - np.exp(-(t - 3.2e-9) / 40e-12), 0.0)
    for start, end in ((3.2e-9, 5.5e-9), (4.2e-9, 3.2e-9), (-1e-9, 4.2e-9)):
        with pytest.raises(replay.BenchError):
            replay.sense_rise(t, sense, start, end)
    with pytest.raises(replay.BenchError):
        replay.sense_rise(t, np.zeros(t.size), 3.2e-9, 4.2e-9)
    with pytest.raises(replay.BenchError):
        replay.sense_rise(t, sense, 3.3e-9, 4.2e-9)
    with pytest.raises(replay.BenchError):
        replay.sense_rise(t, sense[:-1], 3.2e-9, 4.2e-9)
    garbled = sense.copy()
    garbled[3500] = np.nan
    with pytest.raises(replay.BenchError):
        replay.sense_rise(t, garbled, 3.2e-9, 4.2e-9)


def test_window_stop_follows_the_last_pulse_of_the_window():
    delays = [0.0, 3.7e-9, 3.5e-9, 1.06e-9]
    assert replay.window_stop(delays, 2) == pytest.approx(strike.FIRST_EDGE + 8e-9 + 3.5e-9 + 0.5e-9)
    assert replay.window_stop([0.0, -2.44e-9, -3e-9, 0.0], 2, tail_s=0.3e-9) == pytest.approx(
        strike.FIRST_EDGE + 8e-9 + 0.3e-9)
    stop = replay.window_stop([0.0, -2.44e-9, 0.1686859e-9], 2)
    assert stop == pytest.approx(strike.FIRST_EDGE + 8e-9 + 0.1686859e-9 + 0.5e-9, abs=0.6e-12)
    assert float(f"{stop:.6e}") == stop
    for last, tail in ((4, 0.5e-9), (-1, 0.5e-9), (2, 0.0)):
        with pytest.raises(replay.BenchError):
            replay.window_stop(delays, last, tail_s=tail)
