import math

import numpy as np
import pytest

from benches import replay, strike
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
        assert lags.size == 300
        assert lags[0] == pytest.approx(-2e-9 if ahead else 2e-9, abs=20e-12)
        assert np.all(np.sign(lags[:50]) == np.sign(lags[0]))
    assert np.all(np.abs(replay.cold_start(parameters, 12, 3, 25.0, 0.0, cycles=1500)[-100:]) < 20e-12)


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
    margin, sign, nearest = replay.score(reversal, parameters)
    expected = 0.1 - 0.05 - 0.05 * 0.875 * (1 - math.exp(-160e-9 / 50e-9))
    assert sign == -1
    assert margin == pytest.approx(expected, abs=4e-3)
    assert nearest[-1] == 40

    # The mirrored train reaches the other comparator. Its reversal leaves a cycle's gap, not half a ns.
    margin_up, sign_up, _ = replay.score(-reversal, parameters)
    assert (margin_up, sign_up) == (pytest.approx(expected, abs=6e-3), 1)

    # A run of one sign alone leaves the full margin less the first pulse, which peaks as the memory rises
    single, _, _ = replay.score(np.full(45, 3.5e-9), parameters)
    assert single == pytest.approx(0.1 - 0.05 * (1 - 0.25 / 50 * (1 + math.log(50 / 0.25))), abs=1e-3)
    assert single > margin + 0.03


def train(margin, widest=1e-9, run=10):
    return {"margin_v": margin, "widest_s": widest, "run_cycles": run}


def test_worst_train_either_order():
    assert replay.worst_train({"a": train(0.05), "b": train(0.03)}) == "b"
    assert replay.worst_train({"b": train(0.03), "a": train(0.05)}) == "b"

    # Within the tie band the widest pulse and then the longest run decide
    close = {"a": train(0.0300, widest=1e-9), "b": train(0.0302, widest=3e-9), "c": train(0.0310, widest=4e-9)}
    assert replay.worst_train(close) == "b"
    runs = {"a": train(0.03, run=10), "b": train(0.03, run=40)}
    assert replay.worst_train(runs) == "b"
    assert replay.worst_train(dict(reversed(list(runs.items())))) == "b"


@pytest.mark.parametrize("trains", [{}, {"a": train(math.nan)}, {"a": {"margin_v": 0.03, "widest_s": 1e-9}},
                                    {"a": train(0.03, widest=None)}])
def test_worst_train_refuses_missing_figures(trains):
    with pytest.raises(replay.BenchError):
        replay.worst_train(trains)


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


def test_windows_join_when_they_meet():
    lags = np.linspace(3e-9, -0.5e-9, 60)
    assert replay.windows(lags, [1, 42], lead=3, after=2) == [(0, 4), (39, 45)]
    assert replay.windows(lags, [42, 1], lead=3, after=2) == [(0, 4), (39, 45)]
    assert replay.windows(lags, [1, 7], lead=3, after=2) == [(0, 10)]
    assert replay.windows(lags, [1, 8], lead=3, after=2) == [(0, 4), (5, 11)]
    assert replay.windows(lags, [5, 5], lead=3, after=2) == [(2, 8)]
    with pytest.raises(replay.BenchError):
        replay.windows(lags, [70])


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
