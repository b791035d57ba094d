import importlib.util
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from benches import core, lock_mode, plot_lock, spice
from model import pll

PERIOD = 4e-9


def test_pair_edges_signs_and_values():
    reference = np.arange(5) * PERIOD + 1e-9
    late = lock_mode.pair_edges(reference, reference + 30e-12)
    early = lock_mode.pair_edges(reference, reference - 30e-12)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_pair_edges_refuses_a_lost_edge():
    reference = np.arange(5) * PERIOD
    feedback = np.delete(reference + 10e-12, 2)
    with pytest.raises(core.BenchError):
        lock_mode.pair_edges(reference, feedback)


def test_pair_edges_refuses_empty():
    with pytest.raises(core.BenchError):
        lock_mode.pair_edges([], [1e-9])


def test_residual_takes_the_last_cycles_both_orders():
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(-12e-12, 3e-12, 20)])
    assert lock_mode.residual(errors) == pytest.approx(12e-12)
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(3e-12, -12e-12, 20)])
    assert lock_mode.residual(errors) == pytest.approx(12e-12)
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(-3e-12, 12e-12, 20)])
    assert lock_mode.residual(errors) == pytest.approx(12e-12)


def test_residual_needs_twenty_cycles():
    with pytest.raises(core.BenchError):
        lock_mode.residual(np.zeros(19))


def test_counts_between():
    ring = np.arange(0, 100) * (PERIOD / 18)
    feedback = np.array([0.0, PERIOD, 2 * PERIOD]) + 0.1e-12
    assert list(lock_mode.counts_between(feedback, ring)) == [18, 18]
    assert list(lock_mode.counts_between(feedback, ring[::2])) == [9, 9]


def square(edges_and_widths, stop=20e-9, step=1e-12, vdd=0.7):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start, width in edges_and_widths:
        v[(t >= start) & (t < start + width)] = vdd
    return t, v


def test_pulse_widths():
    t, v = square([(1e-9, 60e-12), (5e-9, 90e-12)])
    widths = core.pulse_widths(t, v, 0.35, [1e-9, 5e-9, 9e-9], 1e-9)
    assert widths[0] == pytest.approx(60e-12, abs=2e-12)
    assert widths[1] == pytest.approx(90e-12, abs=2e-12)
    assert widths[2] == 0.0


def test_wrong_signs():
    errors = np.array([20e-12, -20e-12, 0.2e-12, 20e-12])
    up = np.array([70e-12, 50e-12, 50e-12, 50e-12])
    down = np.array([50e-12, 70e-12, 50e-12, 70e-12])
    assert lock_mode.wrong_signs(errors, up, down) == (1, 3)
    assert lock_mode.wrong_signs(errors, down, up) == (2, 3)
    with pytest.raises(core.BenchError):
        lock_mode.wrong_signs(errors[:3], up, down)


def test_mean_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert lock_mode.mean_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert lock_mode.mean_power(t, current, 0.7, 0, 4e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(core.BenchError):
        lock_mode.mean_power(t, current, 0.7, 20e-9, 30e-9)


def test_fit_and_solve_tuning():
    voltages = np.linspace(0.21, 0.49, 5)
    frequencies = 4.5e9 + 3.4e9 * (voltages - 0.35) + 2e9 * (voltages - 0.35) ** 2
    coefficients = core.fit_tuning(voltages, frequencies, 0.35)
    assert coefficients[0] == pytest.approx(4.5, abs=1e-6)
    assert coefficients[1] == pytest.approx(3.4, abs=1e-6)
    assert core.solve_tuning(coefficients, 4.5e9, 0.35, 0.21, 0.49) == pytest.approx(0.35, abs=1e-6)
    above = core.solve_tuning(coefficients, 4.6e9, 0.35, 0.21, 0.49)
    assert above > 0.35
    assert core.tuning_frequency(coefficients, above, 0.35) == pytest.approx(4.6e9, rel=1e-7)


def test_tuning_refuses_falling_curve_and_out_of_band():
    voltages = np.linspace(0.21, 0.49, 5)
    with pytest.raises(core.BenchError):
        core.fit_tuning(voltages, 4.5e9 - 3.4e9 * (voltages - 0.35), 0.35)
    coefficients = core.fit_tuning(voltages, 4.5e9 + 3.4e9 * (voltages - 0.35), 0.35)
    with pytest.raises(core.BenchError):
        core.solve_tuning(coefficients, 6e9, 0.35, 0.21, 0.49)


@pytest.mark.parametrize("text, value", [("{50p*cap_scale}", 50e-12), ("{1.2p*cap_scale}", 1.2e-12),
                                         ("{0.15f*wire_scale}", 0.15e-15), ("2e-12", 2e-12)])
def test_element_value(text, value):
    assert core.element_value(text) == pytest.approx(value)


def test_element_value_refuses_garbage():
    with pytest.raises(core.BenchError):
        core.element_value("{cap_scale*50p}")


def test_top_body_keeps_the_named_blocks():
    body = core.top_body(("ring", "ringbuf"))
    instances = [line.split()[0] for line in body if line[:1] and line[0] in "xX"]
    assert instances == ["Xring", "Xringbuf"]
    assert any(line.startswith("Cw_vctrl") for line in body)
    with pytest.raises(core.BenchError):
        core.top_body(("ring", "nokit_block"))


def test_held_levels_keeps_latches_of_rails_only_blocks():
    body = ["Xpfd ref fb up dn vdd vss pfd", "Xlimiter pump_out vctrl vhold divert_count0 divert_count1 ib_lim vdd vss limiter"]
    table = {"time": np.array([0.0, 1.0]),
             "xpfd.up_b": np.array([0.0, 0.69]),
             "xpfd.mid": np.array([0.0, 0.35]),
             "xlimiter.divert": np.array([0.7, 0.01]),
             "xlimiter.bias": np.array([0.0, 0.35]),
             "n.xpfd.nd1#t": np.array([0.0, 0.7]),
             "vctrl": np.array([0.0, 0.35])}
    lines = core.held_levels(table, ("pfd", "limiter"), body, 0.7, rails_only=("limiter",))
    words = " ".join(lines).split()
    assert "v(xpfd.up_b)=0.6900" in words
    assert "v(xpfd.mid)=0.3500" in words
    assert "v(xlimiter.divert)=0.0100" in words
    assert not any("xlimiter.bias" in word or "#" in word or "vctrl" in word for word in words)
    assert all(line.startswith(".ic ") for line in lines)


def test_held_levels_refuses_a_table_without_the_blocks():
    body = ["Xpfd ref fb up dn vdd vss pfd"]
    with pytest.raises(core.BenchError):
        core.held_levels({"time": np.zeros(2), "vctrl": np.zeros(2)}, ("pfd",), body, 0.7)


@pytest.mark.parametrize("text, value", [("{1.2meg*res_scale}", 1.2e6), ("{200k*res_scale}", 2e5),
                                         ("9.5k", 9.5e3), ("{2.2p*cap_scale}", 2.2e-12), ("1m", 1e-3)])
def test_element_value_units(text, value):
    assert core.element_value(text) == pytest.approx(value)


def test_time_constant_of_a_filter_node():
    cell = "\n".join(["Rfilter bias_in vbn {200k*res_scale}", "Cfilter vbn vss {0.8p*cap_scale}",
                      "Cw_vbn vbn vss {0.15f*wire_scale}", "Nleg out vbn vss vss nmos_lvt l=40n nfin=47",
                      "Rother a b 1meg"])
    assert core.time_constant(cell, "vbn", 1.0, 1.0) == pytest.approx(200e3 * 0.80015e-12)
    assert core.time_constant(cell, "vbn", 1.2, 0.8) == pytest.approx(1.2 * 200e3 * (0.8 * 0.8e-12 + 0.15e-15))


def test_time_constant_needs_both_parts():
    with pytest.raises(core.BenchError):
        core.time_constant("Cfilter vbn vss 1p", "vbn", 1.0, 1.0)


def test_cycle_slope_sign_and_size():
    t = np.linspace(0, 10e-9, 20001)
    edges = np.arange(1, 40) * 0.25e-9
    ripple = 1e-3 * np.sin(2 * np.pi * t / 0.25e-9)
    rising = 0.4 + 2e3 * t + ripple
    falling = 0.4 - 2e3 * t + ripple
    assert core.cycle_slope(t, rising, edges) == pytest.approx(2e3, rel=1e-3)
    assert core.cycle_slope(t, falling, edges) == pytest.approx(-2e3, rel=1e-3)


def test_cycle_slope_needs_cycles():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(core.BenchError):
        core.cycle_slope(t, t, [0.1e-9, 0.3e-9])


def test_loop_state_does_not_hide_its_runs(tmp_path):
    bench = core.Loop("header.spice", "cells.spice", tmp_path, 0.7, None)
    hidden = [name for name in vars(bench) if callable(getattr(core.Loop, name, None))]
    assert hidden == []


# Model against the settling run

def divided_phase(delay, stop=40e-9, step=10e-12, start=-0.25):
    """Phase of a divider at the reference rate, and feedback edges `delay` after each whole cycle."""
    t = np.arange(0, stop, step)
    phase = start + t / PERIOD
    wholes = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return t, phase, (wholes - start) * PERIOD + delay


@pytest.mark.parametrize("delay", [12e-12, 24e-12])
def test_divider_delay_from_the_phase(delay):
    t, phase, feedback = divided_phase(delay)
    assert lock_mode.divider_delay(t, phase, feedback) == pytest.approx(delay, abs=1e-15)


def test_divider_delay_lets_the_last_edge_fall_after_the_run():
    t, phase, feedback = divided_phase(12e-12, stop=37.005e-9)
    assert lock_mode.divider_delay(t, phase, feedback[feedback < t[-1]]) == pytest.approx(12e-12, abs=1e-15)


def test_divider_delay_refuses_a_lost_edge_a_backward_phase_and_no_cycle():
    t, phase, feedback = divided_phase(12e-12)
    with pytest.raises(core.BenchError):
        lock_mode.divider_delay(t, phase, np.delete(feedback, 4))
    with pytest.raises(core.BenchError):
        lock_mode.divider_delay(t, phase[::-1], feedback)
    with pytest.raises(core.BenchError):
        lock_mode.divider_delay(t[:100], phase[:100] - 0.5, feedback)
    with pytest.raises(core.BenchError):
        lock_mode.divider_delay(t, phase[:-1], feedback)


def test_model_error_of_identical_tracks_is_zero():
    track = -593e-12 * np.exp(-np.arange(250) / 20)
    assert lock_mode.model_error(track, track.copy(), -593e-12) == 0.0


@pytest.mark.parametrize("step", [-593e-12, 593e-12])
def test_model_error_of_a_track_a_tenth_of_the_step_off(step):
    track = -593e-12 * np.exp(-np.arange(250) / 20)
    off = track.copy()
    off[40] += 0.1 * abs(step)
    assert lock_mode.model_error(track, off, step) == pytest.approx(10.0)
    assert lock_mode.model_error(off, track, step) == pytest.approx(10.0)


def test_model_error_takes_the_worst_whichever_track_is_ahead():
    track = np.zeros(100)
    ahead_then_behind = track.copy()
    ahead_then_behind[10] = 30e-12
    ahead_then_behind[60] = -60e-12
    behind_then_ahead = -ahead_then_behind
    for other in (ahead_then_behind, behind_then_ahead):
        assert lock_mode.model_error(track, other, 600e-12) == pytest.approx(10.0)
        assert lock_mode.model_error(other, track, 600e-12) == pytest.approx(10.0)
    assert lock_mode.model_error(ahead_then_behind, behind_then_ahead, 600e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("measured, modelled, step", [
    (np.zeros(250), np.zeros(249), 600e-12),
    (np.zeros(249), np.zeros(250), 600e-12),
    (np.zeros(250), np.zeros(250), 0.0),
    (np.zeros(0), np.zeros(0), 600e-12),
    (np.zeros(250), np.full(250, np.nan), 600e-12),
    (np.zeros(250), np.zeros(250), np.nan),
])
def test_model_error_refuses_unequal_tracks_and_a_zero_step(measured, modelled, step):
    with pytest.raises(core.BenchError):
        lock_mode.model_error(measured, modelled, step)


CUBIC = (4.5, 4.2, 1.5, -2.0)


def test_fitted_tuning_is_the_behavioural_cubic():
    tuning = lock_mode.fitted_tuning(CUBIC, 0.35, 0.7, 11, 125.0)
    for voltage in (0.21, 0.263, 0.35, 0.4117, 0.49):
        assert tuning.frequency(11, voltage, 125.0) == pytest.approx(core.tuning_frequency(CUBIC, voltage, 0.35),
                                                                     rel=1e-12)
    with pytest.raises(pll.ModelError):
        tuning.frequency(11, 0.35, 25.0)


def test_fitted_tuning_refuses_a_falling_curve():
    with pytest.raises(core.BenchError):
        lock_mode.fitted_tuning((4.5, -4.2, 0.0, 0.0), 0.35, 0.7, 11, 25.0)


def measured_front_end(up=10e-6, down=10e-6):
    voltages = np.linspace(0.21, 0.49, 9)
    return {"pump": {"sweep": (voltages, up * (1 + 0.1 * (voltages - 0.35)), down * (1 - 0.1 * (voltages - 0.35)))},
            "pfd": {"reset_s": 55e-12},
            "filter_": {"resistance_ohm": 9.5e3, "c1_f": 50e-12, "c2_f": 1.2e-12, "preset_resistance_ohm": 25e3},
            "limiter": {"rs_ohm": 5e3, "trip_high_v": 0.104, "trip_low_v": -0.109, "memory_s": 50e-9,
                        "hold_s": 2e-9, "strike_peak_a": 1e-3, "charge_positive_c": 3e-15,
                        "charge_negative_c": -3e-15}}


def test_model_parameters_take_the_pump_at_the_preset():
    tuning = lock_mode.fitted_tuning(CUBIC, 0.35, 0.7, 11, 25.0)
    parameters = lock_mode.model_parameters(0.7, measured_front_end(), 0.42, 14e-12, tuning)
    assert parameters.up_a == pytest.approx(10e-6 * 1.007)
    assert parameters.down_a == pytest.approx(10e-6 * 0.993)
    assert parameters.divider_delay_s == 14e-12
    assert parameters.reset_s == 55e-12
    assert parameters.preset_v == 0.42
    assert parameters.preset_resistance_ohm == 25e3
    assert parameters.limiter.trip_low_v == -0.109


def test_model_parameters_refuse_a_missing_or_garbled_measurement():
    tuning = lock_mode.fitted_tuning(CUBIC, 0.35, 0.7, 11, 25.0)
    missing = measured_front_end()
    del missing["pfd"]["reset_s"]
    garbled = measured_front_end()
    garbled["limiter"]["trip_low_v"] = 0.1
    no_preset = measured_front_end()
    del no_preset["filter_"]["preset_resistance_ohm"]
    for measured in (missing, garbled, no_preset):
        with pytest.raises(core.BenchError):
            lock_mode.model_parameters(0.7, measured, 0.35, 14e-12, tuning)
    with pytest.raises(core.BenchError):
        lock_mode.model_parameters(0.7, measured_front_end(), 0.6, 14e-12, tuning)


def test_model_track_starts_at_the_step_and_settles():
    tuning = lock_mode.fitted_tuning(CUBIC, 0.35, 0.7, 11, 25.0)
    preset = core.solve_tuning(CUBIC, 4.5e9, 0.35, 0.21, 0.49)
    parameters = lock_mode.model_parameters(0.7, measured_front_end(), preset, 14e-12, tuning)
    track = lock_mode.model_track(parameters, 11, preset, -593e-12, 250, 25.0)
    assert track.size == 250
    assert track[0] == pytest.approx(-593e-12, abs=1e-18)
    assert np.all(np.diff(track[:5]) > 0)
    assert abs(track[-1]) < 10e-12
    quiet = lock_mode.model_track(parameters, 11, preset, 0.0, 50, 25.0)
    assert np.max(np.abs(quiet)) < 1e-12


def test_model_track_refuses_a_band_outside_its_tuning():
    tuning = lock_mode.fitted_tuning(CUBIC, 0.35, 0.7, 11, 25.0)
    parameters = lock_mode.model_parameters(0.7, measured_front_end(), 0.35, 14e-12, tuning)
    with pytest.raises(core.BenchError):
        lock_mode.model_track(parameters, 12, 0.35, -593e-12, 250, 25.0)


def test_write_track_reads_back(tmp_path):
    times = np.arange(5) * PERIOD + 1.6e-9
    errors = np.array([-593e-12, -400e-12, -250e-12, -120e-12, -40e-12])
    lock_mode.write_track(tmp_path / "model.txt", times, errors)
    table = spice.read_table(tmp_path / "model.txt")
    assert np.allclose(table["time"], times, rtol=0, atol=1e-18)
    assert np.allclose(table["model_error"], errors, rtol=0, atol=1e-20)


# Lock plot

def write_columns(path, columns):
    names = list(columns)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join([" ".join(names)] + rows) + "\n")


def lock_run(folder, model_rows=None):
    edges = 1.6e-9 + np.arange(6) * PERIOD
    errors = [-300e-12, -150e-12, -60e-12, -20e-12, -5e-12, 0.0]
    t, ref = square([(edge, PERIOD / 2) for edge in edges], stop=26e-9)
    _, fb = square([(edge + error, PERIOD / 2) for edge, error in zip(edges, errors)], stop=26e-9)
    for name in ("settle", "transistors"):
        write_columns(folder / f"{name}.txt", {"time": t, "v(ref)": ref, "v(fb)": fb})
    times, measured = plot_lock.phase_track({"time": t, "v(ref)": ref, "v(fb)": fb}, 0.7)
    assert np.allclose(measured, errors, atol=1.5e-12)
    rows = times.size if model_rows is None else model_rows
    lock_mode.write_track(folder / "model.txt", times[:rows], measured[:rows] * 0.9)


def test_plot_lock_draws_the_model_over_the_settling_run(tmp_path, monkeypatch):
    lock_run(tmp_path)
    monkeypatch.setattr("sys.argv", ["plot_lock.py", str(tmp_path), str(tmp_path / "lock.png")])
    assert plot_lock.main() == 0
    assert (tmp_path / "lock.png").stat().st_size > 0


@pytest.mark.parametrize("damage", ["short model", "no model", "no transistors"])
def test_plot_lock_refuses_a_run_it_cannot_match(tmp_path, monkeypatch, damage):
    lock_run(tmp_path, model_rows=5 if damage == "short model" else None)
    if damage == "no model":
        (tmp_path / "model.txt").unlink()
    if damage == "no transistors":
        (tmp_path / "transistors.txt").unlink()
    monkeypatch.setattr("sys.argv", ["plot_lock.py", str(tmp_path), str(tmp_path / "lock.png")])
    assert plot_lock.main() == 1
    assert not (tmp_path / "lock.png").exists()


# Commands of the configuration

def test_every_bench_command_runs_a_module_of_the_benches():
    config = tomllib.loads((core.ROOT / "signoff" / "rowvane.toml").read_text())
    usage = subprocess.run([sys.executable, "-m", "benches.loop", "--help"], cwd=core.ROOT, capture_output=True,
                           text=True, check=True).stdout
    modes = re.search(r"\{([a-z,]+)\}", usage).group(1).split(",")
    for bench in config["bench"]:
        words = bench["command"].split()
        assert words[:2] == ["python3", "-m"] and words[2].startswith("benches."), bench["name"]
        assert importlib.util.find_spec(words[2]) is not None, bench["name"]
        if words[2] == "benches.loop":
            assert words[3] in modes, bench["name"]


# Step guards of the settling run

def element_nodes(path):
    """Nodes of each element line of a deck, by element name, with subcircuit prefixes."""
    nodes, subcircuit = {}, ""
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".model", ".ends")):
            continue
        if words[0] == ".subckt":
            subcircuit = words[1]
            continue
        count = 4 if words[0][0] in "nN" else 2
        nodes[f"{subcircuit}.{words[0]}"] = words[1:1 + count]
    return nodes


def test_step_guards_load_nothing():
    nodes = element_nodes(core.BEHAVIOURAL)
    guards = {(name.split(".")[0], node) for name, pins in nodes.items() for node in pins if node.startswith("guard")}
    assert len(guards) == 6
    for subcircuit, guard in guards:
        users = sorted(name.split(".")[1][0] for name, pins in nodes.items()
                       if name.startswith(f"{subcircuit}.") and guard in pins)
        assert users == ["B", "C"]
        assert all(pins == [guard, "vss"] for name, pins in nodes.items()
                   if name.startswith(f"{subcircuit}.") and guard in pins)
