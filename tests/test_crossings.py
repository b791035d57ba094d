import numpy as np
import pytest

from benches import core, crossings, wave

VDD = 0.7


def trapezoid(rise, fall, high=1e-9, period=4e-9, cycles=3, step=0.1e-12):
    """A clock from 0 to VDD with straight edges of the given 0 % to 100 % times."""
    t = np.arange(0, cycles * period, step)
    phase = (t % period) - 0.5e-9
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / fall, 0, 1), v)
    return t, VDD * v


# Edge times

def test_rising_and_falling_edges_are_told_apart():
    t, v = trapezoid(16e-12, 24e-12)
    rise = crossings.transition_times(t, v, VDD, rising=True)
    fall = crossings.transition_times(t, v, VDD, rising=False)
    assert rise.size == 3 and fall.size == 3
    assert rise == pytest.approx(0.8 * 16e-12, abs=0.05e-12)
    assert fall == pytest.approx(0.8 * 24e-12, abs=0.05e-12)


def test_an_edge_that_turns_back_fails():
    t, v = trapezoid(16e-12, 24e-12, cycles=1)
    dip = (t > 0.5e-9 + 8e-12) & (t < 0.5e-9 + 9e-12)
    v = np.where(dip, 0.05 * VDD, v)
    with pytest.raises(crossings.BenchError):
        crossings.transition_times(t, v, VDD, rising=True)


def test_a_flat_waveform_has_no_edge():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(crossings.BenchError):
        crossings.transition_times(t, np.full_like(t, 0.3), VDD)


def test_a_garbled_waveform_fails():
    t, v = trapezoid(16e-12, 24e-12, cycles=1)
    v[10] = np.nan
    with pytest.raises(wave.WaveformError):
        crossings.transition_times(t, v, VDD)


# Divider toggle

def test_exact_spacing_has_no_error():
    period = 1 / 5.4e9
    edges = 1e-9 + 18 * period * np.arange(4)
    assert crossings.toggle_error(edges, period, 18) == pytest.approx(0, abs=1e-12)


def test_a_lost_clock_cycle_is_seen():
    period = 1 / 5.4e9
    edges = np.array([0, 18, 35, 53]) * period
    assert crossings.toggle_error(edges, period, 18) == pytest.approx(1 / 18)
    # A divide by 9 in place of 18 is off by half
    assert crossings.toggle_error(np.arange(4) * 9 * period, period, 18) == pytest.approx(0.5)


def test_one_feedback_edge_is_too_few():
    with pytest.raises(crossings.BenchError):
        crossings.toggle_error([1e-9], 1 / 5.4e9, 18)


# Trip levels

@pytest.mark.parametrize("high, low", [(0.120, -0.090), (0.090, -0.120)])
def test_the_nearer_trip_level_sets_the_room(high, low):
    assert crossings.trip_room(high, low, 10e-6, 5e3) == pytest.approx(0.040)


def test_room_follows_the_pump_current():
    assert crossings.trip_room(0.110, -0.114, 20e-6, 5e3) == pytest.approx(0.010)


def test_swapped_trip_levels_fail():
    with pytest.raises(crossings.BenchError):
        crossings.trip_room(-0.110, 0.114, 10e-6, 5e3)


# Bias

@pytest.mark.parametrize("vdd, res_scale, expected", [(0.665, 1.2, 7.9167e-6), (0.735, 0.8, 13.125e-6), (0.7, 1.0, 10e-6)])
def test_bias_current_follows_supply_and_resistors(vdd, res_scale, expected):
    assert crossings.bias_expected(vdd, res_scale) == pytest.approx(expected, rel=1e-4)


def test_start_time_is_that_of_the_latest_output():
    t = np.arange(0, 10.0)
    early = np.where(t < 2, 1.0, 10.0)
    late = np.where(t < 6, 1.0, 10.0)
    finals = {"a": 10.0, "b": 10.0}
    assert crossings.start_time(t, {"a": early, "b": late}, finals) == 6.0
    assert crossings.start_time(t, {"a": late, "b": early}, finals) == 6.0


def test_an_output_that_never_settles_fails():
    t = np.arange(0, 10.0)
    with pytest.raises(crossings.BenchError):
        crossings.start_time(t, {"a": np.where(t < 9, 10.0, 5.0)}, {"a": 10.0})


def test_relative_refuses_a_zero_reference():
    assert crossings.relative(11.0, 10.0) == pytest.approx(0.1)
    with pytest.raises(crossings.BenchError):
        crossings.relative(1.0, 0.0)


# Crossings and findings

def test_crossing_header_sets_every_condition(tmp_path):
    header, netlist = crossings.corner_files("ff_hot_low", crossings.CROSSINGS["ff_hot_low"], tmp_path)
    lines = header.read_text().splitlines()
    assert "7nm_FF.pm" in lines[1]
    assert ".temp 125" in lines and ".param vdd=0.665" in lines
    assert ".param res_scale=0.8" in lines and ".param cap_scale=0.8" in lines
    assert ".subckt limiter" in netlist.read_text()


def test_crossings_lie_inside_the_ranges_and_off_the_locked_corners():
    locked = [crossings.conditions_of(name) for name in ("tt", "ss", "ff")]
    for conditions in crossings.CROSSINGS.values():
        assert 0.665 <= conditions["vdd"] <= 0.735 and -40 <= conditions["temp"] <= 125
        assert 0.8 <= conditions["res_scale"] <= 1.2 and 0.8 <= conditions["cap_scale"] <= 1.2
        assert conditions not in locked


def test_a_corner_that_is_not_locked_fails():
    with pytest.raises(core.BenchError):
        crossings.conditions_of("nokit")


def test_failures_and_misses_count_as_unmet():
    found = crossings.Findings("ss_cold")
    found.add("pfd", "reset pulse", "60 ps", "40 to 80 ps", True)
    found.note("filter", "R", "9.5 kOhm")
    assert found.unmet == []
    found.add("refbuf", "edges", "21 ps", "below 20 ps", False)
    found.failed("bias", "timestep too small")
    assert [row[0] for row in found.unmet] == ["refbuf", "bias"]
    assert "NOT MET" in found.table() and "FAILED" in found.table()
