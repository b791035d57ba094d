import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import jitter_mode

REFERENCE_HZ = 250e6


def butterworth_loop(ratio=16):
    """Second-order loop (C2 = 0, no delay) with fn = 1 MHz and a damping of 1/sqrt(2).

    K = Ip Kvco / (N C1) = (2 pi 1 MHz)^2 and R C1 wn / 2 = 1/sqrt(2).
    """
    ip, c1 = 10e-6, 50e-12
    wn = 2 * math.pi * 1e6
    kvco = wn ** 2 * ratio * c1 / ip
    resistance = math.sqrt(2) / (c1 * wn)
    return jitter_mode.LinearLoop(ratio, ip, resistance, c1, 0.0, kvco)


# Integration

def test_flat_profile_integrates_to_its_known_jitter():
    # -100 dBc/Hz is S_phi = 2e-10 rad^2/Hz single-sided, so 2e-10 (125e6 - 1e5) rad^2 at 4.5 GHz is 5.590 ps
    grid = jitter_mode.offsets()
    assert grid[0] == pytest.approx(100e3) and grid[-1] == pytest.approx(125e6)
    s_phi = np.full(grid.shape, 2e-10)
    assert jitter_mode.dbc_per_hz(s_phi)[0] == pytest.approx(-100.0)
    assert jitter_mode.rms_ps(grid, s_phi, 4.5e9) == pytest.approx(5.590, abs=0.002)


def test_falling_profile_integrates_to_its_known_jitter():
    # 1e-4 / f^2 from 1e5 to 1e7 integrates to 1e-4 (1e-5 - 1e-7) = 9.9e-10 rad^2, 1.1131 ps at 4.5 GHz
    grid = jitter_mode.offsets((1e5, 1e7), per_decade=400)
    value = jitter_mode.rms_ps(grid, 1e-4 / grid ** 2, 4.5e9)
    assert value == pytest.approx(math.sqrt(9.9e-10) / (2 * math.pi * 4.5e9) * 1e12, rel=1e-3)


@pytest.mark.parametrize("density", [[1e-10, float("nan"), 1e-10], [1e-10, -1e-12, 1e-10], [1e-10, 1e-10]])
def test_garbled_density_fails(density):
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.integrate(np.array([1e5, 1e6, 1e7]), density)


def test_grid_that_does_not_rise_fails():
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.integrate(np.array([1e6, 1e5, 1e7]), [1.0, 1.0, 1.0])


# Loop shaping

def test_white_ring_source_is_high_passed_at_the_known_corner():
    linear = butterworth_loop()
    frequencies = np.array([1e3, 1e6, 1e8])
    ring = linear.shaping(frequencies)["ring"]

    # A second-order high pass with a damping of 1/sqrt(2) is 3 dB down at fn, falls as f^4 below it, and passes above
    assert ring[1] == pytest.approx(0.5, rel=1e-6)
    assert ring[0] == pytest.approx(1e-12, rel=1e-2)
    assert ring[2] == pytest.approx(1.0, abs=1e-3)


def test_pump_noise_at_low_offset_is_n_squared_over_ip_squared():
    linear = butterworth_loop(ratio=18)
    factor = linear.shaping(np.array([1e3]))["pump"][0]
    assert factor == pytest.approx(18 ** 2 * (2 * math.pi / 10e-6) ** 2, rel=1e-4)


def test_vctrl_noise_above_the_loop_is_kvco_over_f_squared():
    # 10 nV/rtHz on vctrl of a free-running ring with Kvco = 3e9 Hz/V gives (3e9 / 1e8)^2 1e-16 rad^2/Hz at 100 MHz
    linear = jitter_mode.LinearLoop(16, 10e-6, 9.5e3, 50e-12, 0.0, 3e9)
    factor = linear.shaping(np.array([1e8]))["vctrl"][0]
    assert factor * 1e-16 == pytest.approx(9e-14, rel=0.01)


def test_edge_timing_at_low_offset_is_the_output_frequency_squared():
    linear = butterworth_loop(ratio=12)
    factor = linear.shaping(np.array([1e3]))["timing"][0]
    assert factor == pytest.approx((2 * math.pi * 12 * REFERENCE_HZ) ** 2, rel=1e-4)


def test_shaped_refuses_an_unknown_source():
    linear = butterworth_loop()
    grid = np.array([1e5, 1e6])
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.shaped(linear, grid, {"spine": np.ones(2)})


def test_shares_merge_the_pump_path_bias_into_bias():
    grid = jitter_mode.offsets()
    densities = {name: np.full(grid.shape, 1e-12) for name in jitter_mode.SOURCES}
    densities["bias_pump"] = np.full(grid.shape, 3e-12)
    figures, merged, total = jitter_mode.shares(grid, densities, 4.5e9)
    assert figures["bias"] == pytest.approx(2 * figures["pump"], rel=1e-9)
    assert figures["total"] == pytest.approx(math.sqrt(12) * figures["pump"], rel=1e-9)
    del densities["resistor"]
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.shares(grid, densities, 4.5e9)


def test_linear_loop_refuses_a_missing_value():
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.LinearLoop(16, 0.0, 9.5e3, 50e-12, 1.2e-12, 3e9)


# Block noise

def test_pump_density_weights_the_states_by_time():
    on, off = np.array([4e-24, 4e-24]), np.array([1e-28, 1e-28])
    weighted = jitter_mode.pump_density(on, off, 0.014)
    assert weighted == pytest.approx(0.014 * 4e-24 + 0.986 * 1e-28)
    for share in (0.0, 1.0, 1.4):
        with pytest.raises(jitter_mode.BenchError):
            jitter_mode.pump_density(on, off, share)


def test_voltage_to_time_of_a_known_noise_and_slew():
    # A single pole of 1 uV/rtHz at 1 GHz holds (1e-6)^2 1e9 pi/2 V^2, 39.63 mV rms, which at 50 V/ns is 0.7927 ps
    grid = np.logspace(3, 13, 201)
    density = 1e-6 / np.sqrt(1 + (grid / 1e9) ** 2)
    sigma, white = jitter_mode.edge_timing(grid, density, 5e10)
    assert sigma == pytest.approx(math.sqrt(1e-12 * 1e9 * math.pi / 2) / 5e10, rel=0.01)
    assert white == pytest.approx(2 * sigma ** 2 / REFERENCE_HZ, rel=1e-9)


def test_edge_noise_beyond_the_grid_fails():
    grid = np.logspace(3, 9, 61)
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.edge_timing(grid, 1e-6 / np.sqrt(1 + (grid / 1e9) ** 2), 5e10)


def test_slew_rate_of_a_ramp_in_either_direction():
    t = np.linspace(0, 100e-12, 101)
    rising = np.clip((t - 40e-12) * 3.5e10, 0, 0.7)
    assert jitter_mode.slew_rate(t, rising, 0.35) == pytest.approx(3.5e10, rel=1e-6)
    assert jitter_mode.slew_rate(t, 0.7 - rising, 0.35, rising=False) == pytest.approx(3.5e10, rel=1e-6)
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.slew_rate(t, 0.7 - rising, 0.35)


# Ring sources

def ring_result(grid, carrier=4.5e9, **changes):
    sources = {name: np.full(grid.shape, 1e-12) for name in jitter_mode.RING_SOURCES}
    result = SimpleNamespace(frequency_hz=carrier, offsets_hz=grid, sources=sources, isf=np.zeros(8), notes=[])
    for name, value in changes.items():
        setattr(result, name, value)
    return result


def test_ring_sources_are_taken_whole():
    grid = jitter_mode.offsets()
    found = jitter_mode.ring_densities(ring_result(grid), grid, 4.5e9)
    assert set(found) == set(jitter_mode.RING_SOURCES)


@pytest.mark.parametrize("change", [
    {"frequency_hz": 4.0e9},
    {"frequency_hz": float("nan")},
    {"offsets_hz": np.logspace(5, 8, 10)},
    {"sources": {"ring_thermal": np.ones(3)}},
    {"sources": "ring_thermal"},
])
def test_garbled_ring_noise_fails(change):
    grid = jitter_mode.offsets()
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.ring_densities(ring_result(grid, **change), grid, 4.5e9)


def test_ring_source_holding_nan_fails():
    grid = jitter_mode.offsets()
    result = ring_result(grid)
    result.sources["bias"] = np.full(grid.shape, np.nan)
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.ring_densities(result, grid, 4.5e9)


# Worst ratio and the table

@pytest.mark.parametrize("values, expected", [((2.1, 3.4, 2.9, 2.5), 14), ((3.4, 2.1, 2.5, 2.9), 12),
                                              ((2.5, 2.9, 2.1, 3.4), 18)])
def test_worst_ratio_in_either_order(values, expected):
    results = {ratio: {"total": value} for ratio, value in zip((12, 14, 16, 18), values)}
    assert jitter_mode.worst_ratio(results) == (3.4, expected)


def test_worst_ratio_refuses_a_garbled_figure():
    with pytest.raises(jitter_mode.model_mode.BenchError):
        jitter_mode.worst_ratio({12: {"total": float("nan")}, 14: {"total": 2.0}})


def test_table_round_trip_and_refusals(tmp_path):
    grid = jitter_mode.offsets()
    densities = {name: np.full(grid.shape, 1e-12 * (index + 1)) for index, name in enumerate(jitter_mode.SOURCES)}
    total = sum(densities.values())
    path = tmp_path / jitter_mode.table_name(18)
    jitter_mode.write_table(path, grid, densities, total)
    table = jitter_mode.read_table(path)
    assert table["pfd"][0] == pytest.approx(1e-12 * (jitter_mode.SOURCES.index("pfd") + 1))

    # A missing column or a garbled row fails
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace(" pfd ", " pfx ")] + lines[1:]) + "\n")
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.read_table(path)
    path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "-1e-12")] + lines[6:]) + "\n")
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.read_table(path)
    with pytest.raises(jitter_mode.BenchError):
        jitter_mode.read_table(tmp_path / "absent.txt")


def test_linear_loop_bandwidth_is_the_loop_calculation():
    # The filter sizing's known answer: 11 kOhm, 27 pF, 1.8 pF, Kvco/N 212.5 MHz/V and 10 uA give 5.30 MHz, 1.18 dB
    linear = jitter_mode.LinearLoop(16, 10e-6, 11e3, 27e-12, 1.8e-12, 16 * 212.5e6)
    bandwidth, peaking = linear.bandwidth()
    assert bandwidth == pytest.approx(5.30e6, rel=0.005)
    assert peaking == pytest.approx(1.18, abs=0.01)
