import math

import pytest

from benches import core, model_mode, seed_gain
from model import analysis, loopfilter, pll
from tests.fakes import REFERENCE_HZ, RESPONSES, VDD, FakeCorner, FakeRing, geometric, linear_parameters


# Band search

@pytest.mark.parametrize("target, expected, counted", [
    (4.5e9, 11, [8, 12, 10, 11]),
    (3.0e9, 3, [8, 4, 2, 3]),
    (3.5e9, 6, [8, 4, 6, 7]),
    (4.0e9, 9, [8, 12, 10, 9]),
])
def test_band_search_on_rising_bands(target, expected, counted):
    band, trials = model_mode.choose_band(geometric, target)
    assert (band, trials) == (expected, counted)

    # The chosen band lies nearest the target of all bands
    assert band == min(range(16), key=lambda b: abs(geometric(b) - target))


@pytest.mark.parametrize("below, above, expected", [(3.95e9, 4.10e9, 9), (3.90e9, 4.05e9, 10),
                                                    (3.92e9, 4.08e9, 9)])
def test_band_search_takes_the_nearer_of_the_two_bands(below, above, expected):
    # Band 9 lies below 4 GHz and band 10 above it. The nearer one wins, and a tie keeps band 9
    frequencies = {8: 3.7e9, 9: below, 10: above, 12: 4.6e9}
    band, trials = model_mode.choose_band(frequencies.__getitem__, 4.0e9)
    assert band == expected
    assert trials == [8, 12, 10, 9]


def test_band_search_keeps_a_band_exactly_on_the_target():
    frequencies = {8: 3.7e9, 12: 4.6e9, 10: 4.0e9, 11: 4.2e9}
    assert model_mode.choose_band(frequencies.__getitem__, 4.0e9) == (10, [8, 12, 10, 11])


def test_band_search_end_bands():
    # Every band below the target: the search climbs to band 15 and has no band above to compare
    assert model_mode.choose_band(lambda band: 1e9 + band * 1e6, 5e9) == (15, [8, 12, 14, 15])

    # Every band above it: band 0 is counted last and taken
    assert model_mode.choose_band(lambda band: 5e9 + band * 1e6, 1e9) == (0, [8, 4, 2, 1, 0])


@pytest.mark.parametrize("band0, expected", [(2.98e9, 0), (2.90e9, 1)])
def test_band_search_below_band_1_compares_band_0_and_band_1(band0, expected):
    frequencies = {0: band0, 1: 3.05e9, 2: 3.2e9, 4: 3.5e9, 8: 4.2e9}
    assert model_mode.choose_band(frequencies.__getitem__, 3.0e9) == (expected, [8, 4, 2, 1, 0])


def test_band_search_counts_only_its_trials():
    # Bands 9 to 11 are never counted, so the lookup of any of them would fail
    frequencies = {8: 3.0e9, 12: 3.8e9, 14: 4.5e9, 13: 4.3e9}
    assert model_mode.choose_band(frequencies.__getitem__, 4.0e9) == (12, [8, 12, 14, 13])


@pytest.mark.parametrize("reading", [float("nan"), -4e9, 0.0, None, "4e9", True, math.inf])
def test_band_search_refuses_a_garbled_frequency(reading):
    with pytest.raises(model_mode.BenchError):
        model_mode.choose_band(lambda band: reading if band == 12 else geometric(band), 4.5e9)


def test_band_search_fails_on_a_missing_band():
    with pytest.raises(KeyError):
        model_mode.choose_band({8: 3.7e9, 12: 4.6e9}.__getitem__, 4.0e9)


# Worst cases

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_ratios_and_temperatures_in_both_orders(order):
    results = dict(list(RESPONSES.items())[::order])
    assert model_mode.worst(results, "bandwidth_hz") == (5.1e6, (12, -40.0))
    assert model_mode.worst(results, "bandwidth_hz", highest=False) == (3.9e6, (18, 125.0))
    assert model_mode.worst(results, "peaking_db") == (0.81, (12, 125.0))


def test_worst_keeps_the_first_of_equal_values():
    results = {(14, 125.0): {"slips": 0}, (12, -40.0): {"slips": 0}}
    assert model_mode.worst(results, "slips") == (0.0, (14, 125.0))


@pytest.mark.parametrize("value", [float("nan"), None, "3", True, math.inf])
def test_worst_refuses_a_garbled_value(value):
    results = {**RESPONSES, (16, 25.0): {"bandwidth_hz": value, "peaking_db": 0.5}}
    with pytest.raises(model_mode.BenchError):
        model_mode.worst(results, "bandwidth_hz")


def test_worst_refuses_a_missing_value_or_no_results():
    results = {**RESPONSES, (16, 25.0): {"peaking_db": 0.5}}
    with pytest.raises(model_mode.BenchError):
        model_mode.worst(results, "bandwidth_hz")
    with pytest.raises(model_mode.BenchError):
        model_mode.worst({}, "bandwidth_hz")


# Corner

def test_header_temperature_of_a_corner_and_of_a_temperature_header(tmp_path):
    header, _, _ = core.corner_files("ss", tmp_path)
    assert model_mode.header_temperature(header) == 125.0
    cold = tmp_path / "cold.spice"
    cold.write_text(f".include {header}\n.temp -40\n")
    assert model_mode.header_temperature(cold) == -40.0


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=0.7\n", ".temp hot\n", ".temp\n", ".temp 25 85\n",
                                  ".temp nan\n"])
def test_header_temperature_refuses_a_missing_or_garbled_line(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(model_mode.BenchError):
        model_mode.header_temperature(path)
    with pytest.raises(model_mode.BenchError):
        model_mode.header_temperature(tmp_path / "missing.spice")


def test_label_of_a_temperature():
    assert [model_mode.label(value) for value in (-40.0, 25.0, 125.0)] == ["m40c", "25c", "125c"]


def test_strike_peak_is_twenty_times_ip_and_never_below_1_ma():
    assert model_mode.strike_peak({"up_a": 10e-6, "down_a": 12e-6}) == pytest.approx(1e-3)
    assert model_mode.strike_peak({"up_a": 60e-6, "down_a": 80e-6}) == pytest.approx(1.4e-3)
    for pump in ({"up_a": 10e-6}, {"up_a": 10e-6, "down_a": float("nan")}, {"up_a": -10e-6, "down_a": 5e-6}):
        with pytest.raises(model_mode.BenchError):
            model_mode.strike_peak(pump)


# Model runs

def test_lock_voltage_of_a_linear_band():
    p = linear_parameters()
    assert model_mode.lock_voltage(p, 5, 16, 25.0, 0.21, 0.49) == pytest.approx(0.35, abs=1e-9)
    assert model_mode.lock_voltage(p, 5, 17, 25.0, 0.21, 0.49) == pytest.approx(0.35 + 0.25e9 / 3.4e9, abs=1e-9)

    # 4.5 GHz and 3.5 GHz lie within the model's reach but outside the table, and 3.0 GHz beyond the reach
    for ratio in (18, 14, 12):
        with pytest.raises(model_mode.BenchError):
            model_mode.lock_voltage(p, 5, ratio, 25.0, 0.21, 0.49)


def test_loop_response_with_the_limiter_follows_the_closed_form():
    # 3.4 GHz/V at N = 16 with the plan's filter and 10 uA gives 4.287 MHz
    expected, expected_peaking = loopfilter.bandwidth_and_peaking(9.5e3, 50e-12, 1.2e-12, 3.4e9 / 16, 10e-6)
    bandwidth, peaking = model_mode.loop_response(linear_parameters(), 16, 5, 25.0)
    assert bandwidth == pytest.approx(expected, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, rel=0.03)
    assert expected == pytest.approx(4.287e6, rel=1e-3)


def test_strikes_cover_both_signs_at_eight_phases(monkeypatch):
    calls = []

    def recovery(parameters, ratio, band, peak, phase, temperature):
        calls.append((ratio, band, peak, phase, temperature))
        return {"slips": 0}

    monkeypatch.setattr(analysis, "strike_recovery", recovery)
    results = model_mode.strikes(None, 14, 6, 125.0, 1.2e-3)
    assert sorted(results) == sorted((sign, phase) for sign in (1, -1) for phase in range(8))
    assert sorted(call[3] for call in calls if call[2] > 0) == [k / 8 for k in range(8)]
    assert sorted(call[2] for call in calls) == [-1.2e-3] * 8 + [1.2e-3] * 8
    assert {call[:2] + call[4:] for call in calls} == {(14, 6, 125.0)}


def test_strike_in_lock_diverts_once_and_leaves_its_charge():
    p = linear_parameters()
    results = model_mode.strikes(p, 16, 5, 25.0, 1e-3)
    assert all(figures["diverts"] == 1 and figures["slips"] == 0 for figures in results.values())
    # 3 fC on C2 moves vctrl by 2.5 mV at most
    assert all(1e-3 < figures["peak_v"] < 2.6e-3 for figures in results.values())


# The whole bench on a ring of known tuning

MEASURED = {"pump": {"up_a": 10e-6, "down_a": 10e-6}, "pfd": {"reset_s": 0.0},
            "divider": {"buffer_delay_s": 0.0, "divider_delay_s": 0.0},
            "filter_": {"resistance_ohm": 9.5e3, "c1_f": 50e-12, "c2_f": 1.2e-12, "preset_resistance_ohm": 25e3},
            "limiter": pll.nominal_parameters().limiter.to_dict()}


def test_search_shares_bands_and_measures_around_the_lock():
    ring = FakeRing()
    chosen, tables = model_mode.search(model_mode.Rings(ring, VDD), VDD, -40.0)
    assert len(ring.calls) == len({call[:3] for call in ring.calls})
    nearest = {ratio: min(range(16), key=lambda b: abs(ring.middle(b, -40.0) - ratio * REFERENCE_HZ))
               for ratio in model_mode.RATIOS}
    assert chosen == nearest
    assert sorted(tables) == sorted((band, -40.0) for band in nearest.values())
    for ratio, band in chosen.items():
        voltages, frequencies = tables[(band, -40.0)]
        lock = 0.35 + (ratio * REFERENCE_HZ / ring.middle(band, -40.0) - 1) / FakeRing.GAIN[-40.0]
        assert voltages[0] == 0.21 and voltages[-1] == 0.49 and 0.35 in voltages
        assert 4 <= len(voltages) <= 5
        assert max(v for v in voltages if v <= lock) > lock - 0.0151
        assert min(v for v in voltages if v >= lock) < lock + 0.0151
        assert frequencies == [ring.ring_point(band, v, -40.0, 0.0) for v in voltages]


@pytest.mark.parametrize("estimate, expected", [(0.38, [0.37, 0.39]), (0.356, [0.366]), (0.344, [0.334]),
                                                (0.215, [0.225]), (0.483, [0.473]), (0.35, [0.34, 0.36])])
def test_bracket_either_side_of_the_lock(estimate, expected):
    assert model_mode.bracket(estimate, [0.21, 0.35, 0.49], 0.21, 0.49) == pytest.approx(expected, abs=1e-9)


def test_lock_estimate_from_three_points():
    voltages = [0.21, 0.35, 0.49]
    assert model_mode.estimate_lock(5, voltages, [3.6e9, 4.0e9, 4.4e9], 4.2e9, 25.0) == pytest.approx(0.42)
    assert model_mode.estimate_lock(5, voltages, [3.6e9, 4.0e9, 4.4e9], 3.7e9, 25.0) == pytest.approx(0.245)
    for target in (4.5e9, 3.5e9):
        with pytest.raises(model_mode.BenchError):
            model_mode.estimate_lock(5, voltages, [3.6e9, 4.0e9, 4.4e9], target, 25.0)
    with pytest.raises(model_mode.BenchError):
        model_mode.estimate_lock(5, voltages, [4.4e9, 4.0e9, 3.6e9], 4.2e9, 25.0)
    with pytest.raises(model_mode.BenchError):
        model_mode.estimate_lock(5, voltages, [3.6e9, float("nan"), 4.4e9], 4.2e9, 25.0)


class Counted:
    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.lowest = []

    def ring_point(self, band, vctrl, temperature, lowest_hz):
        self.lowest.append(lowest_hz)
        return self.frequencies[(band, vctrl, temperature)]


def test_run_lengths_follow_the_bands_already_counted():
    ring = Counted({(8, 0.35, -40.0): 3.6e9, (4, 0.35, -40.0): 2.9e9, (6, 0.35, -40.0): 3.2e9,
                    (6, 0.21, -40.0): 2.8e9, (6, 0.49, -40.0): 3.6e9, (8, 0.35, 125.0): 3.5e9,
                    (12, 0.35, 125.0): 4.6e9})
    rings = model_mode.Rings(ring, VDD)
    for key in [(8, 0.35, -40.0), (4, 0.35, -40.0), (6, 0.35, -40.0), (6, 0.21, -40.0), (6, 0.49, -40.0),
                (8, 0.35, 125.0), (12, 0.35, 125.0)]:
        rings(*key)
    expected = [2.0e9, 3.6e9 / 1.1 ** 4, max(2.9e9, 3.6e9 / 1.1 ** 2), 0.8 * 3.2e9, 0.95 * 3.2e9,
                0.9 * 3.6e9, 3.5e9]
    assert ring.lowest == pytest.approx(expected, rel=1e-12)

    # Each point is run once
    assert rings(4, 0.35, -40.0) == 2.9e9 and len(ring.lowest) == 7


@pytest.mark.parametrize("reading", [float("nan"), -3e9, None, True])
def test_rings_refuse_a_garbled_frequency(reading):
    rings = model_mode.Rings(Counted({(8, 0.35, 25.0): reading}), VDD)
    with pytest.raises(model_mode.BenchError):
        rings(8, 0.35, 25.0)


# Seed 4 has the highest gain when cold and seed 9 the lowest when hot
SEED_GAINS = {seed: {-40.0: 1 + 0.01 * (seed - 5), 25.0: 1 + 0.01 * (seed - 5), 125.0: 1 + 0.01 * (seed - 5)}
              for seed in seed_gain.ring.SEEDS}
SEED_GAINS[4] = {-40.0: 1.08, 25.0: 1.03, 125.0: 1.03}
SEED_GAINS[9] = {-40.0: 0.97, 25.0: 0.97, 125.0: 0.93}

# Seed 4's highest gain moves to the hot case of least bandwidth, so the two rules part at the greatest bandwidth
HOT_SEED_GAINS = {**SEED_GAINS, 4: {-40.0: 1.03, 25.0: 1.03, 125.0: 1.08}}


@pytest.mark.parametrize("seed_gains, rules_part", [(SEED_GAINS, False), (HOT_SEED_GAINS, True)],
                         ids=["cold_highest", "hot_highest"])
def test_bench_figures_against_the_closed_form(tmp_path, monkeypatch, capsys, seed_gains, rules_part):
    ring = FakeRing()
    monkeypatch.setattr(model_mode, "measure", lambda corner, temperature: (ring, MEASURED))
    monkeypatch.setattr(seed_gain, "seeded_rings", lambda corner, bench, tally: {
        0: FakeRing(), **{seed: FakeRing(gains=gain) for seed, gain in seed_gains.items()}})
    replayed = []
    monkeypatch.setattr(model_mode.replay, "bench", lambda corner, parameters, chosen, measured: replayed.append(
        (sorted(parameters), chosen, measured)) or {"acquisition_replay_margin_mv": 31.5,
                                                    "acquisition_replay_diverts": 0})
    model_mode.bench(FakeCorner(tmp_path, 25))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    model_mode.seeds_bench(FakeCorner(tmp_path, 25))
    seeds = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # Each bench prints its own figures only
    assert "bw_seed_min_mhz" not in printed and "acquisition_replay_margin_mv" not in printed
    assert "strike_slips" not in seeds and "bw_min_mhz" not in seeds
    assert printed["steps"] == seeds["steps"] == "0"

    # The replay gets the model of every temperature and the bands chosen there, and its figures are printed
    assert replayed[0][0] == [-40.0, 25.0, 125.0]
    assert replayed[0][1][25.0][18] == int(printed["band_n18_25c"])
    assert replayed[0][2][(replayed[0][1][25.0][18], 0.35, 25.0)] == ring.middle(replayed[0][1][25.0][18], 25.0)
    assert (seeds["acquisition_replay_margin_mv"], seeds["acquisition_replay_diverts"]) == ("31.5", "0")

    # Work out each case from the closed form: Kvco is the gain per volt times the band's mid frequency
    expected, kvco_over_n = {}, {}
    for temperature in (-40.0, 25.0, 125.0):
        for ratio in model_mode.RATIOS:
            band = min(range(16), key=lambda b: abs(ring.middle(b, temperature) - ratio * REFERENCE_HZ))
            assert int(printed[f"band_n{ratio}_{model_mode.label(temperature)}"]) == band
            kvco = FakeRing.GAIN[temperature] * ring.middle(band, temperature)
            kvco_over_n[(ratio, temperature)] = kvco / ratio
            expected[(ratio, temperature)] = loopfilter.bandwidth_and_peaking(9.5e3, 50e-12, 1.2e-12, kvco / ratio,
                                                                              10e-6)
    low = min(expected, key=lambda key: expected[key][0])
    high = max(expected, key=lambda key: expected[key][0])
    assert float(printed["bw_min_mhz"]) == pytest.approx(expected[low][0] / 1e6, rel=0.02)
    assert (int(printed["bw_min_ratio"]), float(printed["bw_min_temp_c"])) == low
    assert float(printed["bw_max_mhz"]) == pytest.approx(expected[high][0] / 1e6, rel=0.02)
    assert (int(printed["bw_max_ratio"]), float(printed["bw_max_temp_c"])) == high
    assert float(printed["peaking_max_db"]) == pytest.approx(max(value[1] for value in expected.values()), rel=0.05)
    assert printed["strike_slips"] == "0" and printed["strike_pulse_errors"] == "0"
    assert float(printed["strike_settle_ns"]) < 400
    assert printed["strike_diverts_min"] == "1"

    # The limiter leaves 3 fC, which moves vctrl by 3 fC / C2
    assert float(printed["strike_vctrl_peak_mv"]) == pytest.approx(2.5, rel=0.02)
    assert printed["steps"] == "0"

    # A case that sets an extreme takes its own seeds' gains, and every other case the extremes of those
    measured = {low, high, max(expected, key=lambda key: expected[key][1])}
    temperatures = {temperature for _, temperature in measured}
    highest = max(gains[temperature] for gains in seed_gains.values() for temperature in temperatures)
    lowest = min(gains[temperature] for gains in seed_gains.values() for temperature in temperatures)
    assert float(seeds["seed_gain_max_pct"]) == pytest.approx(100 * (highest - 1), abs=1e-3)
    assert float(seeds["seed_gain_min_pct"]) == pytest.approx(100 * (lowest - 1), abs=1e-3)
    assert seeds["seed_gain_max_seed"] == ("4" if highest > 1.05 else "10")
    assert seeds["seed_gain_min_seed"] == ("9" if lowest < 0.96 else "1")
    assert (seeds["gain_seeds"], seeds["seed_band_changes"], seeds["seed_steps"]) == ("10", "0", "0")
    # The rows take every case at the extremes of all measured cases, and the case figures each case at its own
    for prefix, every_case in (("seed", True), ("seed_case", False)):
        seeded = {}
        for key, kvco in kvco_over_n.items():
            own = [gains[key[1]] for gains in seed_gains.values()]
            own_case = key in measured and not every_case
            for name, ratio in (("high", max(own) if own_case else highest),
                                ("low", min(own) if own_case else lowest)):
                seeded[(key, name)] = loopfilter.bandwidth_and_peaking(9.5e3, 50e-12, 1.2e-12, ratio * kvco, 10e-6)
        low = min(seeded, key=lambda key: seeded[key][0])
        high = max(seeded, key=lambda key: seeded[key][0])
        assert low[1] == "low" and high[1] == "high"
        assert float(seeds[f"bw_{prefix}_min_mhz"]) == pytest.approx(seeded[low][0] / 1e6, rel=0.02)
        assert (int(seeds[f"bw_{prefix}_min_ratio"]), float(seeds[f"bw_{prefix}_min_temp_c"])) == low[0]
        assert float(seeds[f"bw_{prefix}_max_mhz"]) == pytest.approx(seeded[high][0] / 1e6, rel=0.02)
        assert (int(seeds[f"bw_{prefix}_max_ratio"]), float(seeds[f"bw_{prefix}_max_temp_c"])) == high[0]
        assert float(seeds[f"peaking_{prefix}_max_db"]) == pytest.approx(max(value[1] for value in seeded.values()),
                                                                         rel=0.05)

    # Seed 4's 8 % when hot reaches the cold case of greatest bandwidth only under the all-case rule
    if rules_part:
        assert float(seeds["bw_seed_max_mhz"]) > 1.005 * float(seeds["bw_seed_case_max_mhz"])
    else:
        assert seeds["bw_seed_max_mhz"] == seeds["bw_seed_case_max_mhz"]
    assert seeds["bw_seed_min_mhz"] == seeds["bw_seed_case_min_mhz"]


@pytest.mark.parametrize("name", ["bench", "seeds_bench"])
def test_bench_fails_on_a_missing_or_garbled_measurement(tmp_path, monkeypatch, name):
    bench = getattr(model_mode, name)
    measured = {**MEASURED, "pump": {"up_a": 10e-6}}
    monkeypatch.setattr(model_mode, "measure", lambda corner, temperature: (FakeRing(), measured))
    with pytest.raises(core.BenchError):
        bench(FakeCorner(tmp_path, 25))

    ring = FakeRing()
    ring.ring_point = lambda band, vctrl, temperature, lowest_hz: float("nan")
    monkeypatch.setattr(model_mode, "measure", lambda corner, temperature: (ring, MEASURED))
    with pytest.raises(core.BenchError):
        bench(FakeCorner(tmp_path, 25))
