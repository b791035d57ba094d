import json
from pathlib import Path

import pytest

from benches import blocks, ramp_mode
from benches.ramp_mode import MissingBand, Outcome
from model import pll

CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "ramp_record_up_n18.json"
VDD = 0.7
TARGET_HZ = 18 * 250e6


def counts_from(table):
    def count_of(band):
        if band not in table:
            raise MissingBand(band)
        return table[band]
    return count_of


def linear_counts(first, step=10.0):
    return counts_from({band: first + step * band for band in range(16)})


# Window counts

def test_window_count_is_256_on_target():
    assert ramp_mode.window_count(TARGET_HZ, 18) == pytest.approx(256.0)
    assert ramp_mode.window_count(3.0e9, 12) == pytest.approx(256.0)
    assert ramp_mode.window_count(4.0e9, 12) == pytest.approx(256.0 * 4 / 3)
    assert ramp_mode.window_count(3.0e9, 18) == pytest.approx(256.0 * 2 / 3)


def test_readings_are_the_floor_and_ceiling():
    assert list(ramp_mode.readings(255.5)) == [255, 256]
    assert list(ramp_mode.readings(200.3)) == [200, 201]
    assert list(ramp_mode.readings(256.0)) == [255, 256, 257]


@pytest.mark.parametrize("count", [float("nan"), -3.0, float("inf")])
def test_readings_refuse_a_count_that_is_not_a_number(count):
    with pytest.raises(ramp_mode.BenchError):
        ramp_mode.readings(count)


# Search path

def test_search_takes_the_band_above_when_it_is_nearer():
    # Band 2 counts 249.5 and band 3 counts 259.5: at most 510 < 512, so band 3
    assert ramp_mode.search_outcomes(linear_counts(229.5)) == [Outcome(3, False, (8, 4, 2, 3))]


def test_search_keeps_the_band_below_when_it_is_nearer():
    # Band 2 counts 252.5 and band 3 counts 262.5: at least 514, so band 2
    assert ramp_mode.search_outcomes(linear_counts(232.5)) == [Outcome(2, False, (8, 4, 2, 3))]


def test_search_from_the_fast_side():
    # Bands 11 and 12 count 247.5 and 257.5, then 250.5 and 262.5, on the path 8, 12, 10, 11
    assert ramp_mode.search_outcomes(linear_counts(137.5)) == [Outcome(12, False, (8, 12, 10, 11))]
    assert ramp_mode.search_outcomes(linear_counts(118.5, 12.0)) == [Outcome(11, False, (8, 12, 10, 11))]


def test_search_ends_on_band_15_and_cal_fail_for_a_slow_ring():
    assert ramp_mode.search_outcomes(linear_counts(200.0, 1.0)) == [Outcome(15, True, (8, 12, 14, 15))]
    assert ramp_mode.search_outcomes(linear_counts(226.0, 1.0)) == [Outcome(15, False, (8, 12, 14, 15))]


def test_search_counts_band_0_in_a_fifth_window_for_a_fast_ring():
    assert ramp_mode.search_outcomes(linear_counts(300.0, 1.0)) == [Outcome(0, True, (8, 4, 2, 1, 0))]
    assert ramp_mode.search_outcomes(linear_counts(270.0, 1.0)) == [Outcome(0, False, (8, 4, 2, 1, 0))]


def test_search_keeps_band_0_from_the_fifth_window():
    counts = {band: 300.0 for band in range(16)}
    counts.update({0: 250.5, 1: 258.5})
    assert ramp_mode.search_outcomes(counts_from(counts)) == [Outcome(1, False, (8, 4, 2, 1, 0))]
    counts.update({0: 250.5, 1: 263.5})
    assert ramp_mode.search_outcomes(counts_from(counts)) == [Outcome(0, False, (8, 4, 2, 1, 0))]


def test_search_follows_both_readings_of_a_count_on_the_target():
    # Band 8 may read 256 (kept) or 257, so both paths are possible. Both end on band 8, the second because
    # band 7 counts 246.5 against 257.
    counts = {band: 256.5 + 10 * (band - 8) for band in range(16)}
    outcomes = ramp_mode.search_outcomes(counts_from(counts))
    assert outcomes == [Outcome(8, False, (8, 4, 6, 7)), Outcome(8, False, (8, 12, 10, 9))]


def test_search_names_the_first_band_it_lacks():
    with pytest.raises(MissingBand) as gap:
        ramp_mode.search_outcomes(counts_from({8: 300.0, 4: 250.0}))
    assert gap.value.band == 6


# Prediction from a tuning

def nominal_path(temperature):
    tuning = pll.nominal_parameters().tuning
    outcomes, missing = ramp_mode.predicted_searches(tuning, [(18, temperature), (12, temperature)], 0.35)
    assert not missing
    return outcomes


def test_prediction_from_the_nominal_tuning():
    # At 25 C bands 10 and 11 run at 4.336 and 4.564 GHz (246.7 and 259.6 at N = 18), and bands 2 and 3 at 2.880
    # and 3.031 GHz (245.8 and 258.7 at N = 12)
    outcomes = nominal_path(25.0)
    assert outcomes[(18, 25.0)] == [Outcome(11, False, (8, 12, 10, 11))]
    assert outcomes[(12, 25.0)] == [Outcome(3, False, (8, 4, 2, 3))]


def test_prediction_at_the_temperature_ends():
    # At 125 C band 11 counts 254.4 and is kept, band 12 counts 267.8 above it
    assert nominal_path(125.0)[(18, 125.0)] == [Outcome(11, False, (8, 12, 10, 11))]
    assert nominal_path(125.0)[(12, 125.0)] == [Outcome(3, False, (8, 4, 2, 3))]

    # At -40 C bands 10 and 11 count 249.9 and 263.0, whose readings may add up to 511 or 512
    assert [outcome.chosen for outcome in nominal_path(-40.0)[(18, -40.0)]] == [10, 11]


def test_prediction_lists_the_bands_a_tuning_lacks():
    tables = pll.nominal_parameters().tuning.to_dict()
    partial = pll.Tuning({band: tables[band] for band in ("0", "8", "12")})
    outcomes, missing = ramp_mode.predicted_searches(partial, [(18, 25.0), (12, 25.0)], 0.35)
    assert outcomes == {}
    assert missing == {10, 4}
    assert ramp_mode.predicted_searches(None, [(18, 25.0)], 0.35) == ({}, {8})


# Which bands are measured

class FakeTables(ramp_mode.BandTables):
    """Band tables from a formula in place of ngspice."""

    def __init__(self, frequency):
        super().__init__("header.spice", "cells.spice", "run", VDD, tally=None)
        self.formula = frequency
        self.runs = []

    def simulate(self, band, fraction, temperature):
        self.runs.append((band, fraction, temperature))
        return self.formula(band, fraction, temperature)


def counted_ring(first, drift_per_c=0.0):
    """Band b counts first + 10*b at N = 18 and mid-window at 25 C, tuning 0.85 of itself a volt."""
    def frequency(band, fraction, temperature):
        middle = TARGET_HZ * (first + 10 * band) / 256
        return middle * (1 + 0.85 * (fraction - 0.5) * VDD) * (1 + drift_per_c * (temperature - 25))
    return frequency


def points(bands, fractions, temperatures):
    return {(band, fraction, temperature) for band in bands for fraction in fractions for temperature in temperatures}


def test_plan_measures_the_path_and_the_chosen_curve():
    tables = FakeTables(counted_ring(229.5))
    outcomes = tables.plan([(18, -40.0), (18, 125.0), (18, 25.0)])
    assert set(outcomes) == {(18, -40.0), (18, 125.0), (18, 25.0)}
    assert all(found == [Outcome(3, False, (8, 4, 2, 3))] for found in outcomes.values())
    expected = points((0, 2, 4, 8), (0.5, 0.6), (-40.0, 125.0)) | points((3,), blocks.TABLE_FRACTIONS, (-40.0, 25.0, 125.0))
    assert set(tables.points) == expected
    assert len(tables.runs) == len(expected)
    assert tables.curves == {3}


def test_plan_measures_both_bands_when_the_choice_moves_with_temperature():
    # 1 % faster at -40 C and 1.5 % slower at 125 C than at 25 C: band 2 at -40 C, band 3 at 125 C
    tables = FakeTables(counted_ring(230.5, -1.5e-4))
    outcomes = tables.plan([(18, -40.0), (18, 125.0)])
    assert [outcome.chosen for outcome in outcomes[(18, -40.0)]] == [2]
    assert [outcome.chosen for outcome in outcomes[(18, 125.0)]] == [3]
    assert tables.curves == {2, 3}
    assert (2, 0.3, 25.0) in tables.points and (3, 0.7, 25.0) in tables.points
    assert (4, 0.3, -40.0) not in tables.points


def test_plan_tables_hold_the_measured_points():
    tables = FakeTables(counted_ring(229.5))
    tables.plan([(18, 25.0)])
    merged = blocks.merge_tuning(tables.tables())
    assert merged["3"]["voltages_v"] == [0.21, 0.28, 0.35, 0.42, 0.49]
    assert merged["3"]["temperatures_c"] == [-40.0, 25.0, 125.0]
    assert merged["8"]["voltages_v"] == [0.35, 0.42]
    assert merged["8"]["temperatures_c"] == [-40.0, 125.0]
    tuning = tables.tuning()
    assert ramp_mode.window_count(tuning.frequency(8, 0.35, -40.0), 18) == pytest.approx(309.5)
    assert ramp_mode.window_count(tuning.frequency(3, 0.42, 25.0), 18) == pytest.approx(259.5 * (1 + 0.85 * 0.07))


# Run lengths

def test_guess_from_a_band_below_is_faster_and_from_a_band_above_slower():
    measured = {(8, 0.5, -40.0): 3.6e9}
    slowest, fastest = ramp_mode.guess_bounds(measured, 12, 0.5, -40.0)
    assert slowest == pytest.approx(3.6e9 / 1.05)
    assert fastest == pytest.approx(3.6e9 * 1.1 ** 4 * 1.05)
    slowest, fastest = ramp_mode.guess_bounds(measured, 6, 0.5, -40.0)
    assert slowest == pytest.approx(3.6e9 / 1.1 ** 2 / 1.05)
    assert fastest == pytest.approx(3.6e9 * 1.05)


def test_guess_from_another_voltage_or_temperature():
    measured = {(8, 0.5, -40.0): 3.6e9}
    assert ramp_mode.guess_bounds(measured, 8, 0.6, -40.0) == (pytest.approx(3.6e9 / 1.05),
                                                               pytest.approx(3.6e9 * 1.25 * 1.05))
    assert ramp_mode.guess_bounds(measured, 8, 0.3, -40.0) == (pytest.approx(3.6e9 / 1.25 ** 2 / 1.05),
                                                               pytest.approx(3.6e9 * 1.05))
    assert ramp_mode.guess_bounds(measured, 8, 0.5, 125.0) == (pytest.approx(3.6e9 / 1.1 / 1.05),
                                                               pytest.approx(3.6e9 * 1.1 * 1.05))
    assert ramp_mode.guess_bounds({}, 8, 0.5, 125.0) == ramp_mode.FIRST_GUESS_HZ


# Parameter file

def saved_parameters(tmp_path):
    tables = FakeTables(counted_ring(229.5))
    tables.plan([(18, 25.0)])
    pump = {"up_a": 9.9e-6, "down_a": 9.8e-6}
    pfd = {"reset_s": 56e-12}
    divider = {"buffer_delay_s": 14e-12, "divider_delay_s": 16e-12}
    filter_ = {"resistance_ohm": 9.5e3, "c1_f": 50e-12, "c2_f": 1.2e-12, "preset_resistance_ohm": 25e3}
    limiter = {"rs_ohm": 5e3, "trip_high_v": 0.104, "trip_low_v": -0.109, "memory_s": 50e-9, "hold_s": 2.3e-9,
               "strike_peak_a": 1e-3, "charge_positive_c": 3e-15, "charge_negative_c": -2e-15}
    parameters = blocks.model_parameters(VDD, pump, pfd, divider, filter_, limiter, tables.tables())
    path = tmp_path / ramp_mode.PARAMETERS_FILE
    parameters.save(path)
    return path


def test_parameter_file_reads_back(tmp_path):
    loaded = pll.Parameters.load(saved_parameters(tmp_path))
    assert loaded.divider_delay_s == pytest.approx(30e-12)
    assert loaded.tuning.bands() == [0, 2, 3, 4, 8]
    outcomes, missing = ramp_mode.predicted_searches(loaded.tuning, [(18, 25.0)], loaded.preset_v)
    assert not missing and outcomes[(18, 25.0)] == [Outcome(3, False, (8, 4, 2, 3))]


def test_garbled_parameter_file_fails(tmp_path):
    path = saved_parameters(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(pll.ModelError):
        pll.Parameters.load(path)
    values = json.loads(text)
    values["tuning"]["3"]["frequencies_hz"][1] = values["tuning"]["3"]["frequencies_hz"][1][:4]
    path.write_text(json.dumps(values))
    with pytest.raises(pll.ModelError):
        pll.Parameters.load(path)


# Records of the ramp cases

def records_folder(tmp_path, slips):
    """A record for each ramp, from the case file, with slips by (direction, ratio) as (pfd, whole cycles)."""
    base = json.loads(RECORD.read_text())
    for (direction, ratio), (pfd, whole) in slips.items():
        record = dict(base, case=f"ramp_{direction}_n{ratio}", direction=direction, ratio=ratio, slips=pfd,
                      counted_slips=whole)
        (tmp_path / f"{record['case']}.json").write_text(json.dumps(record))
    return tmp_path


def test_record_reads_with_its_types():
    record = ramp_mode.read_record(RECORD)
    assert record["band"] == 10 and record["ratio"] == 18 and record["slips"] == 0
    assert record["vctrl_low_v"] == pytest.approx(0.3431)
    assert record["window_high_v"] == pytest.approx(0.49)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_worst_slips_over_ratios_in_both_orders(tmp_path, order):
    slips = {("up", 18): (order[0], 0), ("up", 12): (order[1], 0), ("down", 18): (0, 0), ("down", 12): (0, 0)}
    records = ramp_mode.ramp_records(records_folder(tmp_path, slips), (18, 12))
    assert ramp_mode.worst_slips(records, "up") == 2
    assert ramp_mode.worst_slips(records, "down") == 0


def test_worst_slips_takes_the_larger_of_the_two_counts(tmp_path):
    slips = {("up", 18): (0, 0), ("down", 18): (1, 3)}
    records = ramp_mode.ramp_records(records_folder(tmp_path, slips), (18,))
    assert ramp_mode.worst_slips(records, "down") == 3
    assert ramp_mode.worst_slips(records, "up") == 0


def test_missing_record_fails(tmp_path):
    folder = records_folder(tmp_path, {("up", 18): (0, 0), ("down", 18): (0, 0)})
    with pytest.raises(ramp_mode.BenchError, match="up ramp at N = 12"):
        ramp_mode.ramp_records(folder, (18, 12))


def test_unfinished_ramp_fails(tmp_path):
    folder = records_folder(tmp_path, {("up", 18): (0, 0), ("down", 18): (0, 0)})
    path = folder / "ramp_down_n18.json"
    record = json.loads(path.read_text())
    record.update(ramp_done=False, vctrl_low_v=None, vctrl_high_v=None)
    path.write_text(json.dumps(record))
    with pytest.raises(ramp_mode.BenchError, match="did not run to its end"):
        ramp_mode.ramp_records(folder, (18,))


@pytest.mark.parametrize("change", [{"slips": "0"}, {"slips": -1}, {"band": 10.5}, {"vctrl_low_v": None},
                                    {"vctrl_high_v": float("nan")}, {"direction": "sideways"}, {"ramp_done": 1}])
def test_garbled_record_fails(tmp_path, change):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(dict(json.loads(RECORD.read_text()), **change)))
    with pytest.raises(ramp_mode.BenchError):
        ramp_mode.read_record(path)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(RECORD.read_text()[:80])
    with pytest.raises(ramp_mode.BenchError):
        ramp_mode.read_record(path)


@pytest.mark.parametrize("order", [0, 1])
def test_vctrl_margin_is_the_least_over_ramps_in_both_orders(order):
    near_top = {"vctrl_low_v": 0.40, "vctrl_high_v": 0.47, "window_low_v": 0.21, "window_high_v": 0.49}
    near_bottom = {"vctrl_low_v": 0.24, "vctrl_high_v": 0.30, "window_low_v": 0.21, "window_high_v": 0.49}
    records = [near_top, near_bottom][::1 if order else -1]
    assert ramp_mode.vctrl_margin(dict(enumerate(records))) == pytest.approx(0.02)
    outside = dict(near_bottom, vctrl_low_v=0.20)
    assert ramp_mode.vctrl_margin({0: near_top, 1: outside}) == pytest.approx(-0.01)
