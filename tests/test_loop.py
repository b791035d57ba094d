import numpy as np
import pytest

import loop

PERIOD = 4e-9


def test_pair_edges_signs_and_values():
    reference = np.arange(5) * PERIOD + 1e-9
    late = loop.pair_edges(reference, reference + 30e-12)
    early = loop.pair_edges(reference, reference - 30e-12)
    assert np.allclose(late, 30e-12)
    assert np.allclose(early, -30e-12)


def test_pair_edges_refuses_a_lost_edge():
    reference = np.arange(5) * PERIOD
    feedback = np.delete(reference + 10e-12, 2)
    with pytest.raises(loop.BenchError):
        loop.pair_edges(reference, feedback)


def test_pair_edges_refuses_empty():
    with pytest.raises(loop.BenchError):
        loop.pair_edges([], [1e-9])


def test_residual_takes_the_last_cycles_both_orders():
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(-12e-12, 3e-12, 20)])
    assert loop.residual(errors) == pytest.approx(12e-12)
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(3e-12, -12e-12, 20)])
    assert loop.residual(errors) == pytest.approx(12e-12)
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(-3e-12, 12e-12, 20)])
    assert loop.residual(errors) == pytest.approx(12e-12)


def test_residual_needs_twenty_cycles():
    with pytest.raises(loop.BenchError):
        loop.residual(np.zeros(19))


def test_counts_between():
    ring = np.arange(0, 100) * (PERIOD / 18)
    feedback = np.array([0.0, PERIOD, 2 * PERIOD]) + 0.1e-12
    assert list(loop.counts_between(feedback, ring)) == [18, 18]
    assert list(loop.counts_between(feedback, ring[::2])) == [9, 9]


def square(edges_and_widths, stop=20e-9, step=1e-12, vdd=0.7):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start, width in edges_and_widths:
        v[(t >= start) & (t < start + width)] = vdd
    return t, v


def test_pulse_widths():
    t, v = square([(1e-9, 60e-12), (5e-9, 90e-12)])
    widths = loop.pulse_widths(t, v, 0.35, [1e-9, 5e-9, 9e-9], 1e-9)
    assert widths[0] == pytest.approx(60e-12, abs=2e-12)
    assert widths[1] == pytest.approx(90e-12, abs=2e-12)
    assert widths[2] == 0.0


def test_wrong_signs():
    errors = np.array([20e-12, -20e-12, 0.2e-12, 20e-12])
    up = np.array([70e-12, 50e-12, 50e-12, 50e-12])
    down = np.array([50e-12, 70e-12, 50e-12, 70e-12])
    assert loop.wrong_signs(errors, up, down) == (1, 3)
    assert loop.wrong_signs(errors, down, up) == (2, 3)
    with pytest.raises(loop.BenchError):
        loop.wrong_signs(errors[:3], up, down)


def test_mean_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert loop.mean_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert loop.mean_power(t, current, 0.7, 0, 4e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(loop.BenchError):
        loop.mean_power(t, current, 0.7, 20e-9, 30e-9)


def test_fit_and_solve_tuning():
    voltages = np.linspace(0.21, 0.49, 5)
    frequencies = 4.5e9 + 3.4e9 * (voltages - 0.35) + 2e9 * (voltages - 0.35) ** 2
    coefficients = loop.fit_tuning(voltages, frequencies, 0.35)
    assert coefficients[0] == pytest.approx(4.5, abs=1e-6)
    assert coefficients[1] == pytest.approx(3.4, abs=1e-6)
    assert loop.solve_tuning(coefficients, 4.5e9, 0.35, 0.21, 0.49) == pytest.approx(0.35, abs=1e-6)
    above = loop.solve_tuning(coefficients, 4.6e9, 0.35, 0.21, 0.49)
    assert above > 0.35
    assert loop.tuning_frequency(coefficients, above, 0.35) == pytest.approx(4.6e9, rel=1e-7)


def test_tuning_refuses_falling_curve_and_out_of_band():
    voltages = np.linspace(0.21, 0.49, 5)
    with pytest.raises(loop.BenchError):
        loop.fit_tuning(voltages, 4.5e9 - 3.4e9 * (voltages - 0.35), 0.35)
    coefficients = loop.fit_tuning(voltages, 4.5e9 + 3.4e9 * (voltages - 0.35), 0.35)
    with pytest.raises(loop.BenchError):
        loop.solve_tuning(coefficients, 6e9, 0.35, 0.21, 0.49)


@pytest.mark.parametrize("text, value", [("{50p*cap_scale}", 50e-12), ("{1.2p*cap_scale}", 1.2e-12),
                                         ("{0.15f*wire_scale}", 0.15e-15), ("2e-12", 2e-12)])
def test_element_value(text, value):
    assert loop.element_value(text) == pytest.approx(value)


def test_element_value_refuses_garbage():
    with pytest.raises(loop.BenchError):
        loop.element_value("{cap_scale*50p}")


def test_top_body_keeps_the_named_blocks():
    body = loop.top_body(("ring", "ringbuf"))
    instances = [line.split()[0] for line in body if line[:1] and line[0] in "xX"]
    assert instances == ["Xring", "Xringbuf"]
    assert any(line.startswith("Cw_vctrl") for line in body)
    with pytest.raises(loop.BenchError):
        loop.top_body(("ring", "nokit_block"))


def test_held_levels_keeps_latches_of_rails_only_blocks():
    body = ["Xpfd ref fb up dn vdd vss pfd", "Xlimiter pump_out vctrl vhold divert_toggle ib_lim vdd vss limiter"]
    table = {"time": np.array([0.0, 1.0]),
             "xpfd.up_b": np.array([0.0, 0.69]),
             "xpfd.mid": np.array([0.0, 0.35]),
             "xlimiter.divert": np.array([0.7, 0.01]),
             "xlimiter.bias": np.array([0.0, 0.35]),
             "n.xpfd.nd1#t": np.array([0.0, 0.7]),
             "vctrl": np.array([0.0, 0.35])}
    lines = loop.held_levels(table, ("pfd", "limiter"), body, 0.7, rails_only=("limiter",))
    words = " ".join(lines).split()
    assert "v(xpfd.up_b)=0.6900" in words
    assert "v(xpfd.mid)=0.3500" in words
    assert "v(xlimiter.divert)=0.0100" in words
    assert not any("xlimiter.bias" in word or "#" in word or "vctrl" in word for word in words)
    assert all(line.startswith(".ic ") for line in lines)


def test_held_levels_refuses_a_table_without_the_blocks():
    body = ["Xpfd ref fb up dn vdd vss pfd"]
    with pytest.raises(loop.BenchError):
        loop.held_levels({"time": np.zeros(2), "vctrl": np.zeros(2)}, ("pfd",), body, 0.7)


@pytest.mark.parametrize("text, value", [("{1.2meg*res_scale}", 1.2e6), ("{200k*res_scale}", 2e5),
                                         ("9.5k", 9.5e3), ("{2.2p*cap_scale}", 2.2e-12), ("1m", 1e-3)])
def test_element_value_units(text, value):
    assert loop.element_value(text) == pytest.approx(value)


def test_time_constant_of_a_filter_node():
    cell = "\n".join(["Rfilter bias_in vbn {200k*res_scale}", "Cfilter vbn vss {0.8p*cap_scale}",
                      "Cw_vbn vbn vss {0.15f*wire_scale}", "Nleg out vbn vss vss nmos_lvt l=40n nfin=47",
                      "Rother a b 1meg"])
    assert loop.time_constant(cell, "vbn", 1.0, 1.0) == pytest.approx(200e3 * 0.80015e-12)
    assert loop.time_constant(cell, "vbn", 1.2, 0.8) == pytest.approx(1.2 * 200e3 * (0.8 * 0.8e-12 + 0.15e-15))


def test_time_constant_needs_both_parts():
    with pytest.raises(loop.BenchError):
        loop.time_constant("Cfilter vbn vss 1p", "vbn", 1.0, 1.0)


def test_cycle_slope_sign_and_size():
    t = np.linspace(0, 10e-9, 20001)
    edges = np.arange(1, 40) * 0.25e-9
    ripple = 1e-3 * np.sin(2 * np.pi * t / 0.25e-9)
    rising = 0.4 + 2e3 * t + ripple
    falling = 0.4 - 2e3 * t + ripple
    assert loop.cycle_slope(t, rising, edges) == pytest.approx(2e3, rel=1e-3)
    assert loop.cycle_slope(t, falling, edges) == pytest.approx(-2e3, rel=1e-3)


def test_cycle_slope_needs_cycles():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(loop.BenchError):
        loop.cycle_slope(t, t, [0.1e-9, 0.3e-9])


def test_loop_state_does_not_hide_its_runs(tmp_path):
    bench = loop.Loop("header.spice", "cells.spice", tmp_path, 0.7, None)
    hidden = [name for name in vars(bench) if callable(getattr(loop.Loop, name, None))]
    assert hidden == []
