import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import spice, strike

ROOT = Path(__file__).resolve().parent.parent
RISE, FALL = 5e-12, 200e-12


def points_arrays(points):
    t, i = zip(*points)
    return np.array(t), np.array(i)


def test_strike_peak_is_one_milliamp_or_twenty_ip():
    assert strike.strike_peak(10e-6) == pytest.approx(1e-3)
    assert strike.strike_peak(80e-6) == pytest.approx(1.6e-3)


def test_strike_amplitude_gives_the_requested_peak():
    amplitude = strike.strike_amplitude(1e-3)
    t = np.linspace(0, 1e-9, 200001)
    wave = amplitude * (np.exp(-t / FALL) - np.exp(-t / RISE))
    assert wave.max() == pytest.approx(1e-3, rel=1e-6)
    assert amplitude * (FALL - RISE) == pytest.approx(219.8e-15, rel=1e-3)


def test_strike_amplitude_rejects_swapped_time_constants():
    with pytest.raises(ValueError):
        strike.strike_amplitude(1e-3, rise=FALL, fall=RISE)


def test_strike_points_carry_peak_charge_and_sign():
    t, i = points_arrays(strike.strike_points(2e-9, 1e-3))
    assert np.all(np.diff(t) > 0)
    assert i.max() == pytest.approx(1e-3, rel=0.005)
    assert t[np.argmax(i)] - 2e-9 == pytest.approx(19e-12, abs=1.5e-12)
    assert np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 == pytest.approx(219.8e-15, rel=0.005)
    t, i = points_arrays(strike.strike_points(2e-9, -2e-3))
    assert i.min() == pytest.approx(-2e-3, rel=0.005)
    assert i.max() == 0


def test_pwl_clock_edges():
    text = strike.pwl([(1e-9, 3e-9)], 0.7, edge=20e-12)
    values = [float(word) for word in text.split()]
    assert values[:2] == [0.0, 0.0]
    assert values[2:4] == [pytest.approx(0.99e-9), 0.0]
    assert values[4:6] == [pytest.approx(1.01e-9), 0.7]
    assert values[-2:] == [pytest.approx(3.01e-9), 0.0]


def test_pwl_keeps_steps_short_after_rising_edges():
    values = [float(word) for word in strike.pwl([(1e-9, 3e-9)], 0.7, edge=20e-12).split()]
    times = np.array(values[0::2])
    after = times[(times > 1.01e-9) & (times < 2.99e-9)]
    assert after.size == 9
    assert np.allclose(np.diff(after), 10e-12)
    assert after[0] == pytest.approx(1.02e-9) and after[-1] == pytest.approx(1.10e-9)
    short = [float(word) for word in strike.pwl([(1e-9, 1.06e-9)], 0.7, edge=20e-12).split()]
    assert np.all(np.diff(short[0::2]) > 0)


def test_pwl_rejects_overlapping_pulses():
    with pytest.raises(strike.BenchError):
        strike.pwl([(1e-9, 3e-9), (2.9e-9, 4e-9)], 0.7)


def test_disturbance_against_a_run_on_another_grid():
    t_ref = np.linspace(0, 10e-9, 1001)
    v_ref = 0.35 + 0.01 * np.sin(t_ref / 1e-9)
    t = np.linspace(0, 10e-9, 737)
    bump = 0.02 * np.exp(-((t - 5e-9) / 0.2e-9) ** 2)
    v = 0.35 + 0.01 * np.sin(t / 1e-9) - bump
    assert strike.disturbance(t, v, t_ref, v_ref, 4e-9) == pytest.approx(0.02, rel=0.01)
    assert strike.disturbance(t, v, t_ref, v_ref, 7e-9) < 1e-3


def test_disturbance_needs_a_covering_reference():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(strike.BenchError):
        strike.disturbance(t, t * 0, t[:6], t[:6] * 0, 1e-9)


def test_integral_of_known_currents():
    t = np.linspace(0, 10e-9, 101)
    assert strike.integral(t, np.full_like(t, 1e-6), 2e-9, 7e-9) == pytest.approx(5e-15)
    assert strike.integral(t, np.full_like(t, -2e-6), 2.05e-9, 3.05e-9) == pytest.approx(-2e-15)
    ramp = 1e-6 * t / 10e-9
    assert strike.integral(t, ramp, 0, 10e-9) == pytest.approx(5e-15)


def test_integral_rejects_a_window_outside_the_run():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(strike.BenchError):
        strike.integral(t, t * 0, 2e-9, 11e-9)


def pulse_train(starts, width, stop=20e-9, high=0.7):
    t = np.linspace(0, stop, 20001)
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = high
    return t, v


def test_count_pulses_counts_separate_diverts():
    t, v = pulse_train([2e-9, 6e-9, 11e-9], 1e-9)
    assert strike.count_pulses(t, v, 0.35, 1e-9) == 3
    assert strike.count_pulses(t, v, 0.35, 1e-9, 7e-9) == 2
    assert strike.count_pulses(t, v, 0.35, 12e-9) == 0


def test_count_pulses_rejects_a_high_start():
    t, v = pulse_train([2e-9], 3e-9)
    with pytest.raises(strike.BenchError):
        strike.count_pulses(t, v, 0.35, 3e-9)


def gray_count(changes, stop=20e-9, high=0.7, start=(0, 0)):
    """Two bit waveforms from (time, bit) flips, starting at (bit1, bit0) = start."""
    t = np.linspace(0, stop, 20001)
    bits = [np.full_like(t, start[1] * high), np.full_like(t, start[0] * high)]
    for moment, bit in changes:
        after = t >= moment
        bits[bit][after] = high - bits[bit][after]
    return t, bits[0], bits[1]


def test_gray_steps_counts_forward_steps():
    t, bit0, bit1 = gray_count([(2e-9, 0), (5e-9, 1), (9e-9, 0), (13e-9, 1)])
    assert strike.gray_steps(t, bit0, bit1, 0.35, 1e-9) == [1, 1, 1, 1]
    assert strike.gray_steps(t, bit0, bit1, 0.35, 6e-9) == [1, 1]
    assert strike.gray_steps(t, bit0, bit1, 0.35, 14e-9) == []


def test_gray_steps_starts_from_the_level_at_start():
    # From 11 a flip of bit 0 steps forward to 10, a flip of bit 1 back to 01
    t, bit0, bit1 = gray_count([(3e-9, 0)], start=(1, 1))
    assert strike.gray_steps(t, bit0, bit1, 0.35, 1e-9) == [1]
    t, bit0, bit1 = gray_count([(3e-9, 1)], start=(1, 1))
    assert strike.gray_steps(t, bit0, bit1, 0.35, 1e-9) == [-1]


def test_gray_steps_finds_a_step_back_and_a_swapped_bit():
    # A flip that returns, as the single toggle did for two close diverts, is a step forward and one back
    t, bit0, bit1 = gray_count([(2e-9, 0), (5e-9, 0)])
    assert strike.gray_steps(t, bit0, bit1, 0.35, 1e-9) == [1, -1]
    # From 00 a flip of bit 1 first runs the count backwards
    t, bit0, bit1 = gray_count([(2e-9, 1), (5e-9, 0)])
    assert strike.gray_steps(t, bit0, bit1, 0.35, 1e-9) == [-1, -1]
    assert strike.gray_steps(t, bit1, bit0, 0.35, 1e-9) == [1, 1]


def test_gray_steps_rejects_garbled_input():
    t, bit0, bit1 = gray_count([(2e-9, 0)])
    with pytest.raises(strike.BenchError):
        strike.gray_steps(t, bit0[:-1], bit1, 0.35, 1e-9)
    with pytest.raises(strike.BenchError):
        strike.gray_steps(t, bit0, np.where(t > 3e-9, np.nan, bit1), 0.35, 1e-9)
    with pytest.raises(strike.BenchError):
        strike.gray_steps(t, bit0, bit1, 0.35, 25e-9)
    with pytest.raises(strike.BenchError):
        strike.gray_steps([], [], [], 0.35, 0.0)


def test_ratio_takes_the_worst_case_in_either_order():
    kept = {(1, 0): 5e-3, (-1, 0): 9e-3}
    removed = {(1, 0): 50e-3, (-1, 0): 180e-3}
    assert strike.ratio_pct(kept, removed) == pytest.approx(10.0)
    kept = {(1, 0): 9e-3, (-1, 0): 5e-3}
    removed = {(1, 0): 180e-3, (-1, 0): 50e-3}
    assert strike.ratio_pct(kept, removed) == pytest.approx(10.0)


def test_ratio_rejects_unmatched_or_empty_cases():
    with pytest.raises(strike.BenchError):
        strike.ratio_pct({(1, 0): 1e-3}, {(1, 1): 1e-1})
    with pytest.raises(strike.BenchError):
        strike.ratio_pct({(1, 0): 1e-3}, {(1, 0): 0.0})
    with pytest.raises(strike.BenchError):
        strike.ratio_pct({}, {})


def sense_and_divert(polarity):
    t = np.linspace(0, 6e-9, 60001)
    sense = polarity * 0.3 * np.clip((t - 1e-9) / 0.2e-9, 0, 1) * np.exp(-np.clip(t - 1.2e-9, 0, None) / 0.5e-9)
    divert = np.where((t > 1.1e-9) & (t < 4.2e-9), 0.7, 0.0)
    return t, sense, divert


@pytest.mark.parametrize("polarity", [1, -1])
def test_trip_delay_and_hold_of_a_known_divert(polarity):
    t, sense, divert = sense_and_divert(polarity)
    crossing = 1e-9 + 0.2e-9 / 3
    release = 1.2e-9 + 0.5e-9 * math.log(3)
    assert strike.trip_delay(t, sense, divert, 0.35) == pytest.approx(1.1e-9 - crossing, abs=2e-13)
    assert strike.hold_time(t, sense, divert, 0.35) == pytest.approx(4.2e-9 - release, abs=2e-13)


def test_trip_delay_needs_a_divert():
    t, sense, divert = sense_and_divert(1)
    with pytest.raises(strike.BenchError):
        strike.trip_delay(t, sense, divert * 0, 0.35)
    with pytest.raises(strike.BenchError):
        strike.trip_delay(t, sense * 0.1, divert, 0.35)


def test_settle_time_of_a_known_decay():
    t = np.linspace(0, 10e-9, 10001)
    error = np.where(t < 2e-9, 0.0, 0.05 * np.exp(-(t - 2e-9) / 1e-9))
    assert strike.settle_time(t, error, 2e-9, 5e-3) == pytest.approx(1e-9 * math.log(10), rel=1e-3)
    assert strike.settle_time(t, -error, 2e-9, 5e-3) == pytest.approx(1e-9 * math.log(10), rel=1e-3)
    assert strike.settle_time(t, error, 2e-9, 0.1) == 0.0


def test_settle_time_needs_an_error_that_ends_inside():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(strike.BenchError):
        strike.settle_time(t, np.full_like(t, 0.01), 1e-9, 5e-3)
    with pytest.raises(strike.BenchError):
        strike.settle_time(t, t * 0, 11e-9, 5e-3)


def test_threshold_at_trip_reads_the_ramp():
    t = np.linspace(0, 4e-9, 4001)
    sense = 0.05e9 * t
    divert = np.where(t > 2.1e-9, 0.7, 0.0)
    assert strike.threshold_at_trip(t, sense, divert, 0.35) == pytest.approx(0.105, abs=1e-4)
    with pytest.raises(strike.BenchError):
        strike.threshold_at_trip(t, sense, divert * 0, 0.35)


def two_ramps(second_trip):
    """The old seed run: a positive ramp trips at 26.6 ns and holds divert to 30.3 ns, and a negative ramp trips at
    second_trip."""
    t = np.arange(20e-9, 34e-9, 1e-12)
    divert = np.where((t > 26.62e-9) & (t < 30.3e-9), 0.7, 0.0)
    divert = np.where((t > second_trip + 0.02e-9) & (t < second_trip + 2.5e-9), 0.7, divert)
    return {"time": t, "v(xlim.divert)": divert}


def test_check_divert_clear_refuses_a_reading_behind_a_divert():
    # Divert high at the second trip, and 0.3 ns after its release, as at seed 8 at ff
    for second in (30.0e-9, 30.6e-9, 31.29e-9):
        with pytest.raises(strike.BenchError, match="within 1 ns"):
            strike.check_divert_clear(two_ramps(second), [26.6e-9, second], 0.35)

    # The first reading alone, and a second one more than 1 ns after the release, are clean
    strike.check_divert_clear(two_ramps(31.5e-9), [26.6e-9], 0.35)
    strike.check_divert_clear(two_ramps(31.5e-9), [26.6e-9, 31.5e-9], 0.35)
    strike.check_divert_clear(two_ramps(31.5e-9), [31.5e-9, 26.6e-9], 0.35)

    # A half-risen divert stays below the level, a guard of 2 ns reaches the release
    table = two_ramps(31.5e-9)
    table["v(xlim.divert)"] = np.minimum(table["v(xlim.divert)"], 0.3)
    strike.check_divert_clear(table, [30.5e-9], 0.35)
    with pytest.raises(strike.BenchError):
        strike.check_divert_clear(two_ramps(31.5e-9), [31.5e-9], 0.35, guard=2e-9)


def test_check_divert_clear_refuses_missing_or_garbled_runs():
    clean = two_ramps(31.5e-9)
    for table in ({"time": clean["time"]}, {"v(xlim.divert)": clean["v(xlim.divert)"]},
                  {"time": clean["time"], "v(xlim.divert)": clean["v(xlim.divert)"][:-1]},
                  {"time": clean["time"][::-1], "v(xlim.divert)": clean["v(xlim.divert)"]},
                  {"time": clean["time"][:1], "v(xlim.divert)": clean["v(xlim.divert)"][:1]}):
        with pytest.raises(strike.BenchError):
            strike.check_divert_clear(table, [31.5e-9], 0.35)
    garbled = dict(clean, **{"v(xlim.divert)": clean["v(xlim.divert)"].copy()})
    garbled["v(xlim.divert)"][9000] = np.nan
    with pytest.raises(strike.BenchError):
        strike.check_divert_clear(garbled, [31.5e-9], 0.35)

    # Every reading needs its whole guard inside the run
    for moments in ([], [20.5e-9], [34.5e-9], [math.nan]):
        with pytest.raises(strike.BenchError):
            strike.check_divert_clear(clean, moments, 0.35)


def ramp_bench(trip_levels, held=None):
    """A strike bench whose transients give a ramp that trips its comparator at the given sense voltage, each
    with divert high from the trip on, or from held (start, end) when given."""
    bench = strike.Bench.__new__(strike.Bench)
    bench.vdd, bench.level, bench.ip, bench.nodesets = 0.7, 0.35, 10e-6, {True: {}}
    bench.preload_gain = {"pos_pump": 0.01, "neg_pump": 0.01}
    bench.runs = []

    def transient(name, deck, nodeset, stop, extra):
        polarity = 1 if "Iramp_pos" in extra else -1
        assert f"Iramp_{strike.SIGN_NAMES[polarity]} 0 pump_out" in extra
        bench.runs.append((name, extra))
        t = np.arange(0, stop, 1e-12)
        ramp = np.clip((t - strike.RAMP_START) / strike.RAMP_LENGTH, 0, 1) * strike.RAMP_TOP * 50e-3
        trip = strike.RAMP_START + trip_levels[polarity] / (strike.RAMP_TOP * 50e-3) * strike.RAMP_LENGTH
        tripped = t > trip
        # The divert edge kicks the output back across after 30 ps
        tripped &= ~((t > trip + 30e-12) & (t < trip + 60e-12))
        divert = np.where(t > trip + 20e-12, 0.7, 0.0)
        if held:
            divert = np.where((t > held[0]) & (t < held[1]), 0.7, divert)
        table = {"time": t, "v(pump_out)": polarity * ramp, "v(xlim.lim)": np.zeros_like(t),
                 "v(xlim.divert)": divert}
        for sign, node in strike.TRIP_NODES.items():
            table[f"v({node})"] = np.where(tripped & (sign == polarity), 0.0, 0.7)
        return None, table

    bench.transient = transient
    return bench


def test_seed_trips_read_each_ramp_alone_in_either_order():
    levels = {1: 0.108, -1: 0.121}
    bench = ramp_bench(levels)
    trips = bench.seed_trips(8, None)
    assert trips == {1: pytest.approx(0.108, abs=2e-4), -1: pytest.approx(-0.121, abs=2e-4)}
    assert [name for name, _ in bench.runs] == ["seed8_ramp_pos", "seed8_ramp_neg"]
    assert all("Ipreload_pos_pump" in extra for _, extra in bench.runs)
    assert bench.seed_trips(8, None, order=(-1, 1)) == trips
    assert [name for name, _ in bench.runs[2:]] == ["seed8_ramp_neg", "seed8_ramp_pos"]

    # Unequal levels the other way round
    swapped = ramp_bench({1: 0.121, -1: 0.108}).seed_trips(3, None)
    assert swapped == {1: pytest.approx(0.121, abs=2e-4), -1: pytest.approx(-0.108, abs=2e-4)}


def test_ramp_fails_behind_a_held_divert_or_without_a_trip():
    # A divert held from the run's start to 0.4 ns before the trip
    trip = strike.RAMP_START + 0.108 / (strike.RAMP_TOP * 50e-3) * strike.RAMP_LENGTH
    with pytest.raises(strike.BenchError, match="within 1 ns"):
        ramp_bench({1: 0.108, -1: 0.121}, held=(0.0, trip - 0.4e-9)).ramp("r", None, {}, 1, 10e-6)
    table, moment = ramp_bench({1: 0.108, -1: 0.121}, held=(0.0, trip - 1.2e-9)).ramp("r", None, {}, 1, 10e-6)
    assert moment == pytest.approx(trip, abs=2e-12)
    with pytest.raises(strike.BenchError, match="did not trip"):
        ramp_bench({1: 0.108, -1: 0.5}).ramp("r", None, {}, -1, 10e-6)


def test_defined_cells_reads_subckt_names():
    text = "* x\n.subckt ChargePump a b\n.ends\n .SUBCKT limiter c\n.ends\n"
    assert strike.defined_cells(text) == {"chargepump", "limiter"}


FILTER = """* Loop filter
.subckt filter vctrl vc_preset vdd vss
Rzero vctrl zero {9.5k*res_scale}
C1 zero vss {50p*cap_scale}
C2 vctrl vss {1.2p*cap_scale}
.ends filter
.subckt limiter pump_out vctrl vhold divert_count0 divert_count1 ib_lim vdd vss
Rs pump_out lim {5k*res_scale}
Rpos_pump pos_pump level_low {500k*res_scale}
Rbig a b {1meg*res_scale}
.ends limiter
"""


def test_element_reads_nodes_and_values():
    assert strike.element(FILTER, "filter", "C1") == ("zero", "vss", pytest.approx(50e-12))
    assert strike.element(FILTER, "filter", "C2") == ("vctrl", "vss", pytest.approx(1.2e-12))
    assert strike.element(FILTER, "limiter", "Rs")[2] == pytest.approx(5e3)
    assert strike.element(FILTER, "limiter", "Rpos_pump")[:2] == ("pos_pump", "level_low")
    assert strike.element(FILTER, "limiter", "Rpos_pump")[2] == pytest.approx(500e3)
    assert strike.element(FILTER, "limiter", "Rbig")[2] == pytest.approx(1e6)


def test_element_keeps_to_its_own_subckt():
    with pytest.raises(strike.BenchError):
        strike.element(FILTER, "filter", "Rs")
    with pytest.raises(strike.BenchError):
        strike.element(FILTER, "pump", "C1")


def test_element_rejects_an_unscaled_value():
    with pytest.raises(strike.BenchError):
        strike.element(FILTER.replace("{50p*cap_scale}", "50p"), "filter", "C1")


def test_filter_charge_from_known_steps():
    assert strike.filter_charge(50e-12, 1.2e-12, 1e-3, 10e-3) == pytest.approx(62e-15)
    assert strike.filter_charge(50e-12, 1.2e-12, -1e-3, 0.0) == pytest.approx(-50e-15)
    assert strike.filter_charge(60e-12, 1.44e-12, 0.0, 10e-3) == pytest.approx(14.4e-15)


def test_end_step_against_a_run_on_another_grid():
    t_ref = np.linspace(0, 10e-9, 1001)
    t = np.linspace(0, 8e-9, 357)
    assert strike.end_step(t, 0.35 + 2e-3 + 0 * t, t_ref, 0.35 + 0 * t_ref) == pytest.approx(2e-3)
    assert strike.end_step(t, 0.1 * t / 8e-9, t_ref, 0.2 * t_ref / 10e-9) == pytest.approx(0.1 - 0.16)


def test_end_step_needs_a_covering_reference():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(strike.BenchError):
        strike.end_step(t, t * 0, t[:6], t[:6] * 0)


def test_worst_magnitude_in_either_order_and_sign():
    assert strike.worst_magnitude([3e-15, -5e-15, 4e-15]) == pytest.approx(5e-15)
    assert strike.worst_magnitude([4e-15, 5e-15, -3e-15]) == pytest.approx(5e-15)
    with pytest.raises(strike.BenchError):
        strike.worst_magnitude([])
    with pytest.raises(strike.BenchError):
        strike.worst_magnitude([1e-15, float("nan")])


def test_preload_shifts_each_comparator_against_its_own_sign():
    bench = strike.Bench.__new__(strike.Bench)
    bench.ip = 10e-6
    bench.preload_gain = {"pos_pump": 0.01, "neg_pump": 0.01}
    lines = bench.preload().splitlines()
    assert len(lines) == 2
    currents = {line.split()[2]: float(line.split("PWL(")[1].split()[1]) for line in lines}
    assert currents["xlim.pos_pump"] == pytest.approx(25e-9)
    assert currents["xlim.neg_pump"] == pytest.approx(-25e-9)
    assert all(line.endswith(f"{strike.PRELOAD_END:.1e} 0)") for line in lines)


CELLS = {"refbuf", "pfd", "chargepump", "limiter", "bias", "filter"}


def test_deck_feeds_fb_late_for_a_phase_error():
    text = strike.Deck("header.sp", "netlist.sp", CELLS, 0.7).build(10e-9, True, fb_delays=[1e-9])
    fb = [float(word) for word in text.split("Vfb fb_src 0 PWL(")[1].split(")")[0].split()]
    ref = [float(word) for word in text.split("Vref ref_src 0 PWL(")[1].split(")")[0].split()]
    assert fb[2] - ref[2] == pytest.approx(1e-9)


def test_deck_releases_preset_and_pump_after_the_first_edge():
    text = strike.Deck("header.sp", "netlist.sp", CELLS, 0.7).build(10e-9, True)
    drop = [float(word) for word in text.split("Vpreset vdd vc_preset PWL(")[1].split(")")[0].split()]
    enable = [float(word) for word in text.split("Vcpen cp_en 0 PWL(")[1].split(")")[0].split()]
    assert drop[1] == 0 and enable[1] == 0
    assert drop[-1] == pytest.approx(0.7) and enable[-1] == pytest.approx(0.7)
    assert strike.FIRST_EDGE < drop[-2] <= enable[-2] < strike.FIRST_EDGE + strike.PERIOD / 2


def test_deck_without_limiter_pumps_into_vctrl():
    deck = strike.Deck("header.sp", "netlist.sp", CELLS, 0.7)
    text = deck.build(10e-9, False, [(5e-9, 1e-3, 1)])
    assert "Xcp up dn cp_en vctrl vhold" in text
    assert "Xlim vctrl vctrl vhold" in text
    assert "Istrike0 0 vctrl PWL(" in text
    assert "Cw_pump_out" not in text


def test_deck_sets_the_charge_tolerance():
    text = strike.Deck("header.sp", "netlist.sp", CELLS, 0.7).build(10e-9, True)
    options = next(line for line in text.splitlines() if line.startswith(".options"))
    assert "method=trap" in options.split()
    assert "chgtol=1e-16" in options.split()


def test_short_strike_runs_in_ngspice(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    header = tmp_path / "header.sp"
    header.write_text(f".include {models}\n.temp 25\n.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("".join((ROOT / f"cells/{cell}.sp").read_text() for cell in sorted(CELLS)))
    (tmp_path / "run").mkdir()
    settings = (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path / "run"), ("VDD", 0.7),
                ("RES_SCALE", 1.0), ("CAP_SCALE", 1.0))
    for variable, value in settings:
        monkeypatch.setenv(f"SIGNOFF_{variable}", str(value))
    bench = strike.Bench()
    nodeset = bench.operating_point("op", bench.deck)
    _, table = bench.transient("short", bench.deck, nodeset, stop=1.6e-9, strikes=[(1.0e-9, 1e-3, 1)])
    assert bench.tally.steps > 50
    assert strike.count_pulses(table["time"], table["v(xlim.divert)"], 0.35, 0.9e-9) == 1
    assert abs(table["i(vibcp)"][0]) == pytest.approx(10e-6, rel=0.1)
    assert table["v(vctrl)"][0] == pytest.approx(0.35, abs=0.01)


def test_bench_refuses_a_netlist_without_the_pfd(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("".join((ROOT / f"cells/{cell}.sp").read_text() for cell in sorted(CELLS - {"pfd"})))
    settings = (("HEADER", netlist), ("NETLIST", netlist), ("DIR", tmp_path), ("VDD", 0.7), ("RES_SCALE", 1.0),
                ("CAP_SCALE", 1.0))
    for variable, value in settings:
        monkeypatch.setenv(f"SIGNOFF_{variable}", str(value))
    with pytest.raises(strike.BenchError):
        strike.Bench()


def test_bench_refuses_a_missing_cap_scale(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("".join((ROOT / f"cells/{cell}.sp").read_text() for cell in sorted(CELLS)))
    for variable, value in (("HEADER", netlist), ("NETLIST", netlist), ("DIR", tmp_path), ("VDD", 0.7)):
        monkeypatch.setenv(f"SIGNOFF_{variable}", str(value))
    monkeypatch.delenv("SIGNOFF_CAP_SCALE", raising=False)
    with pytest.raises(spice.SimulationError):
        strike.Bench()


def test_ramp_points_rise_to_the_top_and_fall():
    points = strike.ramp_points(2e-9, 3.2e-9, 40e-6)
    t, i = points_arrays(points)
    assert np.all(np.diff(t) > 0)
    assert np.interp(2e-9 + 1.6e-9, t, i) == pytest.approx(20e-6)
    assert i.max() == pytest.approx(40e-6)
    assert t[np.argmax(i)] == pytest.approx(5.2e-9)
    assert i[-1] == 0 and t[-1] == pytest.approx(5.2e-9 + strike.RAMP_FALL)


def test_ramp_points_reject_a_bad_ramp():
    for start, length in ((0.0, 1e-9), (1e-9, 0.0), (1e-9, -1e-9)):
        with pytest.raises(strike.BenchError):
            strike.ramp_points(start, length, 1e-6)


def sense_pulses():
    """A 50 mV UP pulse in the first cycle and a 60 mV DN pulse in the second, on a 1 ps grid."""
    t = np.arange(0, 8e-9, 1e-12)
    sense = np.where((t > 1e-9) & (t < 2e-9), 0.05, 0.0) - np.where((t > 5e-9) & (t < 6e-9), 0.06, 0.0)
    return t, sense


def test_pulse_peak_takes_the_sign_of_the_pulse():
    t, sense = sense_pulses()
    assert strike.pulse_peak(t, sense, 0, 4e-9, 1) == pytest.approx(0.05)
    assert strike.pulse_peak(t, sense, 4e-9, 7.999e-9, -1) == pytest.approx(0.06)
    assert strike.pulse_peak(t, sense, 0, 4e-9, -1) == pytest.approx(0.0)
    assert strike.pulse_peak(t, -sense, 4e-9, 7.999e-9, 1) == pytest.approx(0.06)


def test_pulse_peak_rejects_a_bad_window_or_sign():
    t, sense = sense_pulses()
    with pytest.raises(strike.BenchError):
        strike.pulse_peak(t, sense, 4e-9, 9e-9, 1)
    with pytest.raises(strike.BenchError):
        strike.pulse_peak(t, sense, 3e-9, 2e-9, 1)
    with pytest.raises(strike.BenchError):
        strike.pulse_peak(t, sense, 0, 4e-9, 0)
    garbled = sense.copy()
    garbled[1500] = np.nan
    with pytest.raises(strike.BenchError):
        strike.pulse_peak(t, garbled, 0, 4e-9, 1)


def test_trip_margin_is_mean_less_three_sigma_of_the_worse_comparator():
    wide = [0.040, 0.044, 0.036, 0.040]
    narrow = [0.050, 0.052, 0.048, 0.050]
    expected = 0.040 - 3 * np.std(wide, ddof=1)
    assert expected == pytest.approx(0.0302, abs=1e-4)
    assert strike.trip_margin({"positive": narrow, "negative": wide}) == pytest.approx(expected)
    assert strike.trip_margin({"positive": wide, "negative": narrow}) == pytest.approx(expected)
    assert strike.trip_margin({"positive": [2 * value for value in wide]}) == pytest.approx(2 * expected)


def test_trip_margin_picks_the_lower_figure_not_the_lower_mean():
    steady = [0.030, 0.030, 0.030]
    spread = [0.060, 0.040, 0.080]
    assert strike.trip_margin({"positive": steady, "negative": spread}) == pytest.approx(0.0)
    assert strike.trip_margin({"positive": spread, "negative": steady}) == pytest.approx(0.0)
    assert strike.trip_margin({"positive": [0.03, 0.031], "negative": [0.03, 0.031]}, sigmas=0) == pytest.approx(0.0305)


def test_trip_margin_rejects_missing_or_garbled_seeds():
    with pytest.raises(strike.BenchError):
        strike.trip_margin({})
    with pytest.raises(strike.BenchError):
        strike.trip_margin({"positive": [0.05], "negative": [0.05, 0.04]})
    with pytest.raises(strike.BenchError):
        strike.trip_margin({"positive": [0.05, float("nan")], "negative": [0.05, 0.04]})


def test_acquisition_delays_grow_reverse_and_grow_again():
    delays = strike.acquisition_delays((3.0e-9, 3.4e-9), 9, 4)
    assert delays[0] == 0
    assert delays[1:10] == pytest.approx(list(np.linspace(3.0e-9, 3.4e-9, 9)))
    reversal = delays[10:delays.index(next(d for d in delays if d < 0))]
    assert all(d > 0 for d in reversal) and len(reversal) == 1
    assert delays[-1] == pytest.approx(-3.4e-9)
    negative = [d for d in delays if d < 0]
    assert len(negative) == 1 + 4 and all(np.diff(negative) < 0)
    step = strike.PERIOD - strike.FEEDBACK_HIGH - 3 * strike.EDGE
    assert min(np.diff(delays[9:])) == pytest.approx(-step)


def test_acquisition_delays_make_a_valid_feedback_clock():
    delays = strike.acquisition_delays()
    rises = [strike.FIRST_EDGE + k * strike.PERIOD + d for k, d in enumerate(delays)]
    strike.pwl(strike.pulses(rises, strike.FEEDBACK_HIGH), 0.7)


def test_acquisition_delays_reject_widths_out_of_range():
    for widths in ((0.0, 3.4e-9), (3.4e-9, 3.0e-9), (3.0e-9, 4.0e-9)):
        with pytest.raises(strike.BenchError):
            strike.acquisition_delays(widths, 9, 4)
    with pytest.raises(strike.BenchError):
        strike.acquisition_delays((3.0e-9, 3.4e-9), 1, 4)


def test_train_stop_follows_the_edge_that_ends_the_last_pulse():
    delays = strike.acquisition_delays()
    assert len(delays) == 8
    assert strike.train_stop(delays) == pytest.approx(28.7e-9)
    assert strike.train_stop(delays, tail=1e-9) == pytest.approx(29.2e-9)
    assert strike.train_stop([0.0, 1e-9]) == pytest.approx(4.7e-9)
    last_edge = strike.FIRST_EDGE + (len(delays) - 1) * strike.PERIOD
    last_fb = last_edge + delays[-1]
    assert last_fb < last_edge < strike.train_stop(delays) < last_edge + strike.PERIOD / 2


def test_train_stop_rejects_a_short_train_or_no_tail():
    for delays, tail in (([0.0], 1e-9), ([], 1e-9), ([0.0, 1e-9], 0.0), ([0.0, 1e-9], -1e-9)):
        with pytest.raises(strike.BenchError):
            strike.train_stop(delays, tail=tail)


def test_main_refuses_an_unknown_mode(capsys):
    assert strike.main(["bogus"]) == 2
    assert "usage" in capsys.readouterr().err


def test_seeds_run_at_drawn_wire_loads_whatever_the_choice():
    assert strike.seeds_wanted(1.0, "skip") is True
    assert strike.seeds_wanted(1.0, "run") is True


def test_seeds_run_at_other_wire_loads_only_when_chosen():
    assert strike.seeds_wanted(2.0, "skip") is False
    assert strike.seeds_wanted(2.0, "run") is True
    assert strike.seeds_wanted(0.5, "skip") is False
    assert strike.seeds_wanted(1.001, "skip") is False


def test_seeds_wanted_refuses_a_garbled_choice_or_wire_scale():
    for choice in ("Run", "", "nominal", "yes", None):
        with pytest.raises(strike.BenchError):
            strike.seeds_wanted(1.0, choice)
    for wire_scale in (0.0, -2.0, math.nan, math.inf):
        with pytest.raises(strike.BenchError):
            strike.seeds_wanted(wire_scale, "run")


def test_main_needs_exactly_one_known_seed_choice(capsys):
    for argv in ([], ["--doubled-wire-seeds"], ["--doubled-wire-seeds", "bogus"], ["--doubled-wire-seeds", ""],
                 ["--doubled-wire-seeds", "skip", "run"], ["--doubled-wire-seeds=run"], ["run"],
                 ["acquisition", "--doubled-wire-seeds", "run"]):
        assert strike.main(argv) == 2
        assert "usage" in capsys.readouterr().err


def test_main_fails_without_a_wire_scale(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    assert strike.main(["--doubled-wire-seeds", "skip"]) == 1
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "two")
    assert strike.main(["--doubled-wire-seeds", "run"]) == 1
    assert "SIGNOFF_WIRE_SCALE" in capsys.readouterr().err


class StubBench:
    """Records which parts of the strike bench main asks for."""

    def __init__(self):
        self.calls = []
        self.tally = spice.Tally()
        self.retries = 0
        self.deck = type("Deck", (), {"header": "header.sp"})()
        self.netlist_text = ""
        self.vdd = 0.7
        self.folder = Path(".")
        self.nodesets = {True: {}}

    def nominal(self):
        self.calls.append("nominal")
        return {"ratio_pct": 1.3, "diverts_max": 1}

    def thresholds(self, nodeset):
        self.calls.append("thresholds")
        return {1: 0.108, -1: -0.117}

    def seeds(self):
        self.calls.append("seeds")
        return {"false_trips": 0, "trip_margin_mv": 22.0, "seed_diverts_max": 2}


def run_stub(monkeypatch, capsys, wire_scale, choice):
    benches = []

    def build():
        benches.append(StubBench())
        return benches[-1]

    def dc_check(*arguments):
        benches[-1].calls.append("offset check")
        return {"offset_ratio_measured": 1.12}

    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", wire_scale)
    monkeypatch.setattr(strike, "Bench", build)
    monkeypatch.setattr(strike.mismatch, "dc_check", dc_check)
    assert strike.main(["--doubled-wire-seeds", choice]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return benches[0].calls, printed, captured.err


def test_doubled_wires_run_the_nominal_strikes_alone(monkeypatch, capsys):
    calls, printed, progress = run_stub(monkeypatch, capsys, "2", "skip")
    assert calls == ["nominal"]
    assert printed == {"ratio_pct": "1.3", "nominal_diverts_max": "1", "retries": "0", "steps": "0", "cpu_s": "0.0"}
    assert "leaving out the offset check, the threshold ramps and the mismatch seeds" in progress


def test_doubled_wires_run_every_part_when_chosen(monkeypatch, capsys):
    calls, printed, progress = run_stub(monkeypatch, capsys, "2", "run")
    assert calls == ["offset check", "nominal", "thresholds", "seeds"]
    assert printed["diverts_max"] == "2"
    assert printed["trip_margin_mv"] == "22"
    assert printed["threshold_pos_mv"] == "108"
    assert printed["threshold_neg_mv"] == "-117"
    assert "nominal_diverts_max" not in printed
    assert "leaving out" not in progress


def test_drawn_wires_run_every_part_either_way(monkeypatch, capsys):
    for choice in ("skip", "run"):
        calls, printed, _ = run_stub(monkeypatch, capsys, "1.0", choice)
        assert calls == ["offset check", "nominal", "thresholds", "seeds"]
        assert list(printed) == ["ratio_pct", "diverts_max", "threshold_pos_mv", "threshold_neg_mv", "false_trips",
                                 "trip_margin_mv", "retries", "offset_ratio_measured", "steps", "cpu_s"]


def train(history, up, down):
    t = np.arange(0, 12e-9, 1e-12)
    return np.where(t < 10e-12, history, 0.0) + np.where((t > 2e-9) & (t < 5e-9), up, 0.0) \
        - np.where((t > 8e-9) & (t < 10e-9), down, 0.0)


def test_check_train_accepts_pulses_beyond_the_history_drop():
    strike.check_train(train(0.0375, 0.054, 0.054))
    strike.check_train(train(0.0375, 0.060, 0.020))


def test_check_train_refuses_missing_or_inverted_pulses():
    for sense in (train(0.0375, 0.030, 0.054), train(0.0375, 0.054, 0.010), train(0.0, 0.054, 0.054),
                  -train(0.0375, 0.054, 0.054), train(0.0375, 0.054, 0.054)[:1]):
        with pytest.raises(strike.BenchError):
            strike.check_train(sense)
    garbled = train(0.0375, 0.054, 0.054)
    garbled[3000] = np.inf
    with pytest.raises(strike.BenchError):
        strike.check_train(garbled)


def test_sweep_grid_ends_at_vdd():
    assert strike.sweep_grid(0.7, 1e-3) == pytest.approx(1e-3, rel=1e-12)
    assert strike.sweep_grid(0.735, 1e-3) == pytest.approx(1e-3, rel=1e-9)
    step = strike.sweep_grid(0.735, 2e-3)
    assert step == pytest.approx(0.735 / 368)
    assert step <= 2e-3
    assert 368 * step == pytest.approx(0.735)


def test_sweep_grid_refuses_a_bad_range():
    for vdd, step in ((0.7, 0.0), (0.0, 1e-3), (-0.7, 1e-3), (0.7, -1e-3)):
        with pytest.raises(strike.BenchError):
            strike.sweep_grid(vdd, step)


def test_configuration_skips_the_doubled_wire_seeds_outside_make_margins():
    import tomllib
    config = tomllib.loads((ROOT / "signoff/rowvane.toml").read_text())
    command = next(bench["command"] for bench in config["bench"] if bench["name"] == "strike")
    assert command.split() == ["python3", "-m", "benches.strike", "--doubled-wire-seeds", "$doubled_wire_seeds"]
    assert config["vars"]["doubled_wire_seeds"] == "skip"
    recipe = (ROOT / "Makefile").read_text().partition("build/margins/%/done:")[2].partition("\n\n")[0]
    assert "-D doubled_wire_seeds=run" in recipe


def test_thresholds_return_volts_by_polarity_for_the_block_bench():
    bench = strike.Bench.__new__(strike.Bench)
    bench.vdd, bench.deck = 0.7, None
    trips = {"threshold_pos": (1, 2.16e-9), "threshold_neg": (-1, 2.34e-9)}

    def transient(name, deck, nodeset, stop, extra):
        polarity, trip = trips[name]
        t = np.linspace(0, 4e-9, 4001)
        return None, {"time": t, "v(pump_out)": polarity * 0.05e9 * t, "v(xlim.lim)": np.zeros_like(t),
                      "v(xlim.divert)": np.where(t > trip, 0.7, 0.0)}

    bench.transient = transient
    found = bench.thresholds({})
    assert set(found) == {1, -1}
    assert found[1] == pytest.approx(0.108, abs=1e-4)
    assert found[-1] == pytest.approx(-0.117, abs=1e-4)
