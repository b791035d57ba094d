import math
from pathlib import Path

import pytest

from benches import model_mode, ring, seed_gain, spice
from model import loopfilter, pll
from tests.fakes import RESPONSES, VDD, VOLTAGES, FakeCorner, FakeRing, geometric, linear_parameters, parameters

CASES = Path(__file__).resolve().parent / "cases"


# Extreme cases

@pytest.mark.parametrize("order", [1, -1])
def test_extreme_cases_in_both_orders(order):
    responses = dict(list(RESPONSES.items())[::order])
    assert seed_gain.extreme_cases(responses) == [(18, 125.0), (12, -40.0), (12, 125.0)]


def test_extreme_cases_name_a_case_once():
    responses = {(14, 25.0): {"bandwidth_hz": 3.5e6, "peaking_db": 0.9},
                 (16, 25.0): {"bandwidth_hz": 5.5e6, "peaking_db": 0.4}}
    assert seed_gain.extreme_cases(responses) == [(14, 25.0), (16, 25.0)]
    assert seed_gain.extreme_cases({(14, 25.0): responses[(14, 25.0)]}) == [(14, 25.0)]


@pytest.mark.parametrize("figures", [{"bandwidth_hz": float("nan"), "peaking_db": 0.5}, {"peaking_db": 0.5},
                                     {"bandwidth_hz": 4e6, "peaking_db": None}, None,
                                     {"bandwidth_hz": True, "peaking_db": 0.5}])
def test_extreme_cases_refuse_a_garbled_or_missing_response(figures):
    with pytest.raises(seed_gain.BenchError):
        seed_gain.extreme_cases({**RESPONSES, (16, 25.0): figures})
    with pytest.raises(seed_gain.BenchError):
        seed_gain.extreme_cases({})


# Worst seeds

GAINS = {(1, (18, 125.0)): 0.97, (2, (18, 125.0)): 1.04, (3, (12, -40.0)): 1.06, (4, (12, -40.0)): 0.95}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seeds_in_both_orders(order):
    gains = dict(list(GAINS.items())[::order])
    assert seed_gain.worst_seeds(gains) == ((1.06, (3, (12, -40.0))), (0.95, (4, (12, -40.0))))


def test_worst_seeds_keep_the_first_of_equal_gains():
    assert seed_gain.worst_seeds({(5, "a"): 1.0, (2, "b"): 1.0}) == ((1.0, (5, "a")), (1.0, (5, "a")))


@pytest.mark.parametrize("value", [float("nan"), math.inf, None, "1.0", True, 0.0, -1.02])
def test_worst_seeds_refuse_a_garbled_gain(value):
    with pytest.raises(seed_gain.BenchError):
        seed_gain.worst_seeds({**GAINS, (7, (16, 25.0)): value})
    with pytest.raises(seed_gain.BenchError):
        seed_gain.worst_seeds({})


@pytest.mark.parametrize("order", [1, -1])
def test_case_gains_take_a_measured_case_own_seeds_and_the_others_every_seed(order):
    gains = dict(list(GAINS.items())[::order])
    found = seed_gain.case_gains(gains, [(18, 125.0), (12, -40.0), (16, 25.0)])
    assert found[(18, 125.0)] == ((1.04, (2, (18, 125.0))), (0.97, (1, (18, 125.0))))
    assert found[(12, -40.0)] == ((1.06, (3, (12, -40.0))), (0.95, (4, (12, -40.0))))
    assert found[(16, 25.0)] == ((1.06, (3, (12, -40.0))), (0.95, (4, (12, -40.0))))


def test_case_gains_refuse_a_garbled_or_missing_gain():
    with pytest.raises(seed_gain.BenchError):
        seed_gain.case_gains({**GAINS, (5, (18, 125.0)): float("nan")}, [(12, -40.0)])
    with pytest.raises(seed_gain.BenchError):
        seed_gain.case_gains({}, [(12, -40.0)])


@pytest.mark.parametrize("order", [1, -1])
def test_all_case_gains_give_every_case_the_extremes_of_every_measured_case(order):
    gains = dict(list(GAINS.items())[::order])
    found = seed_gain.all_case_gains(gains, [(18, 125.0), (12, -40.0), (16, 25.0)])
    extremes = ((1.06, (3, (12, -40.0))), (0.95, (4, (12, -40.0))))
    assert found == {(18, 125.0): extremes, (12, -40.0): extremes, (16, 25.0): extremes}


def test_all_case_gains_refuse_a_garbled_or_missing_gain():
    with pytest.raises(seed_gain.BenchError):
        seed_gain.all_case_gains({**GAINS, (5, (18, 125.0)): None}, [(12, -40.0)])
    with pytest.raises(seed_gain.BenchError):
        seed_gain.all_case_gains({}, [(12, -40.0)])


# Responses at the seeds' gains under either rule

def linear_respond(case, gain_ratio):
    """Bandwidth proportional to the gain and to N, and peaking that falls with the gain."""
    return 0.25e6 * case[0] * gain_ratio, 1.0 - 0.5 * gain_ratio


@pytest.mark.parametrize("order", [1, -1])
def test_seed_responses_run_each_case_at_its_two_gains(order):
    gains = dict(list({(18, 125.0): ((1.04, (2, (18, 125.0))), (0.97, (1, (18, 125.0)))),
                       (12, -40.0): ((1.06, (3, (12, -40.0))), (0.95, (4, (12, -40.0))))}.items())[::order])
    calls = []
    results = seed_gain.seed_responses(gains, lambda case, ratio: calls.append((case, ratio)) or
                                       linear_respond(case, ratio))
    assert sorted(calls) == [((12, -40.0), 0.95), ((12, -40.0), 1.06), ((18, 125.0), 0.97), ((18, 125.0), 1.04)]
    assert results[(18, 125.0, "highest")] == {"bandwidth_hz": pytest.approx(4.68e6), "peaking_db": pytest.approx(0.48)}
    assert results[(18, 125.0, "lowest")]["bandwidth_hz"] == pytest.approx(4.365e6)
    assert results[(12, -40.0, "highest")]["bandwidth_hz"] == pytest.approx(3.18e6)
    assert results[(12, -40.0, "lowest")] == {"bandwidth_hz": pytest.approx(2.85e6), "peaking_db": pytest.approx(0.525)}


@pytest.mark.parametrize("answer", [(float("nan"), 0.5), (4e6, None), (4e6,), None, (math.inf, 0.5), ("4e6", 0.5)])
def test_seed_responses_refuse_a_garbled_response(answer):
    gains = {(18, 125.0): ((1.04, (2, (18, 125.0))), (0.97, (1, (18, 125.0))))}
    with pytest.raises(seed_gain.BenchError):
        seed_gain.seed_responses(gains, lambda case, ratio: answer)


@pytest.mark.parametrize("order", [1, -1])
def test_all_case_rule_is_wider_than_the_per_case_rule(order):
    # The greatest bandwidth lies at N = 18 either way, but only the all-case rule gives it seed 3's +6 %
    gains = dict(list(GAINS.items())[::order])
    cases = [(18, 125.0), (12, -40.0)]
    every = seed_gain.rule_figures(seed_gain.seed_responses(seed_gain.all_case_gains(gains, cases), linear_respond),
                                   model_mode.worst, "seed")
    own = seed_gain.rule_figures(seed_gain.seed_responses(seed_gain.case_gains(gains, cases), linear_respond),
                                 model_mode.worst, "seed_case")
    assert every["bw_seed_max_mhz"] == pytest.approx(4.5 * 1.06)
    assert (every["bw_seed_max_ratio"], every["bw_seed_max_temp_c"]) == (18, 125.0)
    assert own["bw_seed_case_max_mhz"] == pytest.approx(4.5 * 1.04)
    assert every["bw_seed_min_mhz"] == own["bw_seed_case_min_mhz"] == pytest.approx(3.0 * 0.95)
    assert (own["bw_seed_case_min_ratio"], own["bw_seed_case_min_temp_c"]) == (12, -40.0)
    assert every["peaking_seed_max_db"] == pytest.approx(1.0 - 0.5 * 0.95)
    assert own["peaking_seed_case_max_db"] == pytest.approx(1.0 - 0.5 * 0.95)
    assert (own["peaking_seed_case_max_ratio"], own["peaking_seed_case_max_temp_c"]) == (12, -40.0)
    assert set(every) == {f"{name}_{field}" for name in ("bw_seed_min", "bw_seed_max", "peaking_seed_max")
                          for field in (("mhz" if name.startswith("bw") else "db"), "ratio", "temp_c")}


def test_rule_figures_refuse_empty_results():
    with pytest.raises(model_mode.BenchError):
        seed_gain.rule_figures({}, model_mode.worst, "seed")


# Gain from two points

@pytest.mark.parametrize("first, predicted, expected", [
    (0.35, 0.38, 0.41), (0.35, 0.32, 0.29),   # far: the mirror about the lock
    (0.35, 0.354, 0.37), (0.35, 0.346, 0.33),  # near: 20 mV from the first point, towards the lock
    (0.35, 0.35, 0.37), (0.35, 0.36, 0.37)])
def test_second_voltage_straddles_the_lock(first, predicted, expected):
    second = seed_gain.second_voltage(first, predicted)
    assert second == pytest.approx(expected, abs=1e-12)
    assert min(first, second) <= predicted <= max(first, second)
    assert abs(second - first) >= seed_gain.SPAN_V - 1e-12


def test_second_voltage_refuses_a_garbled_voltage():
    for first, predicted in ((float("nan"), 0.35), (0.35, None), (0.35, math.inf)):
        with pytest.raises(seed_gain.BenchError):
            seed_gain.second_voltage(first, predicted)


def test_secant_gain_and_lock_in_both_orders():
    points = [(0.34, 4.40e9), (0.36, 4.48e9)]
    for ordered in (points, points[::-1]):
        gain, lock = seed_gain.secant(ordered, 4.5e9)
        assert gain == pytest.approx(4.0e9)
        assert lock == pytest.approx(0.365)


@pytest.mark.parametrize("points", [[(0.34, 4.40e9)], [(0.34, 4.40e9), (0.34, 4.48e9)],
                                    [(0.34, 4.48e9), (0.36, 4.40e9)], [(0.34, 4.40e9), (0.36, float("nan"))],
                                    [(0.34, -4.40e9), (0.36, 4.48e9)], [(None, 4.40e9), (0.36, 4.48e9)]])
def test_secant_refuses_points_that_give_no_gain(points):
    with pytest.raises(seed_gain.BenchError):
        seed_gain.secant(points, 4.5e9)


class Line:
    """A ring of one band, linear in vctrl, that counts its runs."""

    def __init__(self, at_middle, gain, middle=0.35):
        self.at_middle, self.gain, self.middle = at_middle, gain, middle
        self.runs = []

    def __call__(self, vctrl):
        self.runs.append(vctrl)
        return self.at_middle + self.gain * (vctrl - self.middle)


def test_measure_gain_on_a_line():
    # 4.4 GHz at mid-window and 4 GHz/V lock 4.5 GHz at 0.375 V
    line = Line(4.4e9, 4.0e9)
    gain, lock = seed_gain.measure_gain(line, 0.35, 4.5e9, 4.4e9, 0.21, 0.49)
    assert gain == pytest.approx(4.0e9) and lock == pytest.approx(0.375)
    # The slope guess put the lock at 0.3727 V, so the second point is its mirror
    assert line.runs == pytest.approx([0.35, 0.395455], abs=1e-6)


def test_measure_gain_takes_a_first_point_already_run():
    line = Line(4.4e9, 4.0e9)
    gain, lock = seed_gain.measure_gain(line, 0.35, 4.5e9, 4.0e9, 0.21, 0.49, first_hz=4.4e9)
    assert (gain, lock) == (pytest.approx(4.0e9), pytest.approx(0.375))
    assert line.runs == pytest.approx([0.40])


def test_measure_gain_refuses_a_lock_outside_the_window_or_no_slope():
    with pytest.raises(seed_gain.BenchError):
        seed_gain.measure_gain(Line(4.0e9, 4.0e9), 0.35, 4.65e9, 4.0e9, 0.21, 0.49)
    for slope in (0.0, -4e9, float("nan")):
        with pytest.raises(seed_gain.BenchError):
            seed_gain.measure_gain(Line(4.4e9, 4.0e9), 0.35, 4.5e9, slope, 0.21, 0.49)
    with pytest.raises(seed_gain.BenchError):
        seed_gain.measure_gain(lambda vctrl: float("nan"), 0.35, 4.5e9, 4.0e9, 0.21, 0.49)


# Band search on a seed

def test_seed_band_follows_the_scale_of_every_band():
    # 4.5 GHz lies 0.1 % below band 11 at mid-window, 5.4 % above band 10 and 5.3 % below band 12
    assert seed_gain.seed_band(model_mode.choose_band, geometric, 1.0, 4.5e9) == 11
    assert seed_gain.seed_band(model_mode.choose_band, geometric, 0.97, 4.5e9) == 12
    assert seed_gain.seed_band(model_mode.choose_band, geometric, 1.02, 4.5e9) == 11
    assert seed_gain.seed_band(model_mode.choose_band, geometric, 1.03, 4.5e9) == 10


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan"), None, True])
def test_seed_band_refuses_a_garbled_scale(scale):
    with pytest.raises(seed_gain.BenchError):
        seed_gain.seed_band(model_mode.choose_band, geometric, scale, 4.5e9)


# Model at a gain

@pytest.mark.parametrize("ratio", [2.0, 0.5, 1.07])
def test_scaled_parameters_scale_the_gain_about_the_lock(ratio):
    p = linear_parameters(other=6)
    # N = 16.4 locks band 5 at 0.35 + 0.1e9 / 3.4e9 V
    target = 4.1e9
    scaled = seed_gain.scaled_parameters(p, 5, target, 25.0, ratio)
    lock = p.tuning.solve(5, target, 25.0)
    assert scaled.tuning.solve(5, target, 25.0) == pytest.approx(lock, abs=1e-9)
    assert scaled.tuning.curve(5, 25.0).slope(lock) == pytest.approx(ratio * 3.4e9, rel=1e-6)
    assert scaled.tuning.to_dict()["6"] == p.tuning.to_dict()["6"]
    assert p.tuning.curve(5, 25.0).slope(lock) == pytest.approx(3.4e9, rel=1e-6)
    assert (scaled.up_a, scaled.c1_f, scaled.limiter) == (p.up_a, p.c1_f, p.limiter)


def test_scaled_parameters_refuse_a_missing_band_or_a_garbled_ratio():
    p = linear_parameters()
    with pytest.raises(seed_gain.BenchError):
        seed_gain.scaled_parameters(p, 7, 4.0e9, 25.0, 1.05)
    for ratio in (0.0, -1.0, float("nan"), None):
        with pytest.raises(seed_gain.BenchError):
            seed_gain.scaled_parameters(p, 5, 4.0e9, 25.0, ratio)


@pytest.mark.parametrize("gain_ratio", [1.25, 0.8])
def test_response_at_a_gain_follows_the_closed_form(gain_ratio):
    expected = loopfilter.bandwidth_and_peaking(9.5e3, 50e-12, 1.2e-12, gain_ratio * 3.4e9 / 16, 10e-6)
    bandwidth, peaking = seed_gain.response_at(linear_parameters(), 16, 5, 25.0, gain_ratio)
    assert bandwidth == pytest.approx(expected[0], rel=0.02)
    assert peaking == pytest.approx(expected[1], rel=0.03)


# Ring runs

class Run:
    def __init__(self, name, steps, cpu_s):
        self.name, self.steps, self.iterations, self.cpu_s = name, steps, 2 * steps, cpu_s


def test_tally_keeps_its_steps_and_adds_its_time_to_the_bench():
    bench = spice.Tally()
    bench.add(Run("nominal", 400, 1.0))
    tally = seed_gain.Tally(bench)
    tally.add(Run("seed", 300, 0.5))
    tally.add(Run("seed", 200, 0.25))
    assert (tally.steps, tally.cpu_s, tally.runs) == (500, 0.75, 2)
    assert (bench.steps, bench.cpu_s, bench.runs) == (400, 1.75, 1)


class Bench:
    temperature = 25.0
    ring_starts = {25.0: [".nodeset v(ph2)=0.3"]}


def test_seeded_rings_offset_the_ring_and_bias_of_each_seed(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "ring_seed_netlist.sp").read_text()
    netlist.write_text(text)
    rings = seed_gain.seeded_rings(FakeCorner(tmp_path, netlist=netlist), Bench(), spice.Tally())
    assert sorted(rings) == [0] + list(ring.SEEDS)
    assert rings[0].netlist == netlist
    for seed in ring.SEEDS:
        seeded = rings[seed].netlist.read_text()
        assert seeded == ring.seed_netlist(text, seed)[0]
        assert seeded.count("delvtrand=") == 3
        assert rings[seed].folder == tmp_path / "gain" / f"seed{seed:02d}"
        assert rings[seed].ring_starts == Bench.ring_starts and rings[seed].ring_starts is not Bench.ring_starts
    assert rings[3].netlist.read_text() != rings[4].netlist.read_text()


def test_seeded_rings_fail_without_a_bias_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "ring_seed_netlist.sp").read_text()
    netlist.write_text(text[:text.index(".subckt bias")])
    with pytest.raises(seed_gain.BenchError):
        seed_gain.seeded_rings(FakeCorner(tmp_path, netlist=netlist), Bench(), spice.Tally())


# Gains on rings of known tuning

def seeded(scale=1.0, gain=1.0):
    """Band b at geometric(b) at mid-window with a relative gain of 0.8 per volt at 25 C, every band run `scale`
    times faster and with its gain per volt times `gain`."""
    return FakeRing(scale, gain, drift=0.0)


def band_parameters(band):
    nominal = seeded()
    table = {"voltages_v": VOLTAGES, "temperatures_c": [25.0],
             "frequencies_hz": [[nominal.ring_point(band, voltage, 25.0, 0.0) for voltage in VOLTAGES]]}
    return parameters(pll.Tuning({str(band): table}))


def seeded_gains(scales):
    rings = {0: seeded(), **{seed: seeded(*scales.get(seed, (1.0, 1.0))) for seed in ring.SEEDS}}
    nominal = model_mode.Rings(seeded(), VDD)
    for band in range(16):
        nominal(band, 0.35, 25.0)
    return seed_gain.Gains(rings, nominal, model_mode.choose_band, VDD), rings


def test_gains_of_seeds_on_the_nominal_band():
    # 4.0 GHz (N = 16) lies 1.2 % below band 9 and 4.3 % above band 8 at mid-window
    gains, rings = seeded_gains({3: (1.01, 1.05), 7: (0.99, 0.9)})
    found = gains.case(band_parameters(9), 16, 9, 25.0)
    assert sorted(found) == list(ring.SEEDS)
    assert found[3]["ratio"] == pytest.approx(1.01 * 1.05, rel=1e-6)
    assert found[7]["ratio"] == pytest.approx(0.99 * 0.9, rel=1e-6)
    assert found[1]["ratio"] == pytest.approx(1.0, rel=1e-6)
    assert all(figures["band"] == 9 for figures in found.values())
    lock = 0.35 + (4.0e9 / (1.01 * geometric(9)) - 1) / (1.05 * 0.8)
    assert found[3]["lock_v"] == pytest.approx(lock, abs=1e-7)
    assert gains.band_changes == 0

    # Two runs a seed, the first at the nominal lock, and no run of the nominal bands at mid-window
    assert all(len(rings[seed].calls) == 2 for seed in range(11))
    assert rings[3].calls[0][1] == pytest.approx(0.35 + (4.0e9 / geometric(9) - 1) / 0.8, abs=1e-6)
    assert rings[3].calls[0][3] == pytest.approx(0.85 * 4.0e9)


def test_gains_of_a_seed_that_moves_band():
    # 2 % faster puts 4.0 GHz 3.2 % below band 9 and 2.2 % above band 8, so band search takes band 8
    gains, rings = seeded_gains({5: (1.02, 1.0)})
    found = gains.case(band_parameters(9), 16, 9, 25.0)
    assert found[5]["band"] == 8 and gains.band_changes == 1
    assert found[5]["ratio"] == pytest.approx(1.02 / 1.055, rel=1e-6)
    lock = 0.35 + (4.0e9 / (1.02 * geometric(8)) - 1) / 0.8
    assert found[5]["lock_v"] == pytest.approx(lock, abs=1e-7)
    assert all(figures["band"] == 9 for seed, figures in found.items() if seed != 5)

    # The moved seed runs once on band 9 and twice on band 8, and band 8 is run nominal at both window ends
    assert [call[0] for call in rings[5].calls] == [9, 8, 8]
    assert sorted(call[1] for call in rings[0].calls if call[0] == 8) == [0.21, 0.49]


def test_gains_fail_on_a_garbled_seed_run():
    for reading in (float("nan"), -4.0e9, None):
        gains, rings = seeded_gains({})
        rings[4].ring_point = lambda band, vctrl, temperature, lowest_hz: reading
        with pytest.raises(seed_gain.BenchError):
            gains.case(band_parameters(9), 16, 9, 25.0)
