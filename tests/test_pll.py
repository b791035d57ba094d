import copy
import dataclasses
import math
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from model import analysis, loopfilter, pll

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
VOLTAGES = [0.21, 0.28, 0.35, 0.42, 0.49]
KVCO = 3.4e9
CENTRE_HZ = 4e9
BAND = 5
RATIO = 16
FILTER = dict(resistance_ohm=9.5e3, c1_f=50e-12, c2_f=1.2e-12, preset_resistance_ohm=25e3)


def linear_tuning(kvco=KVCO, drift_hz_per_c=0.0, temperatures=(25.0,)):
    """One band, linear in vctrl about 0.35 V and in temperature about 25 C."""
    rows = [[CENTRE_HZ + kvco * (voltage - 0.35) + drift_hz_per_c * (temperature - 25) for voltage in VOLTAGES]
            for temperature in temperatures]
    return pll.Tuning({str(BAND): {"voltages_v": VOLTAGES, "temperatures_c": list(temperatures),
                                   "frequencies_hz": rows}})


def limiter(**changes):
    values = dict(rs_ohm=5e3, trip_high_v=0.09, trip_low_v=-0.09, memory_s=50e-9, hold_s=2e-9,
                  strike_peak_a=1e-3, charge_positive_c=3e-15, charge_negative_c=-2.5e-15)
    values.update(changes)
    return pll.Limiter(**values)


def parameters(tuning=None, **changes):
    values = dict(vdd=0.7, reference_hz=REFERENCE_HZ, up_a=10e-6, down_a=10e-6, reset_s=0.0, divider_delay_s=0.0,
                  preset_v=0.35, tuning=tuning or linear_tuning(), limiter=None, **FILTER)
    values.update(changes)
    return pll.Parameters(**values)


def closed_form(loop_parameters, delay):
    p = loop_parameters
    return loopfilter.bandwidth_and_peaking(p.resistance_ohm, p.c1_f, p.c2_f, KVCO / RATIO, p.up_a, delay=delay)


# Closed-loop response against the linear loop

def test_bandwidth_of_the_plan_filter_needs_no_sampling_delay():
    # C2 settles through R in R*C1*C2/(C1+C2) = 11 ns, nearly three reference periods. The charge of each
    # pulse reaches the ring along that exponential, which starts from zero at the pulse, so sampling adds no
    # delay and the closed form is taken without one. Half a period of delay would read 5 % high.
    p = parameters()
    bandwidth, peaking = analysis.bandwidth_and_peaking(analysis.step_response(p, RATIO, BAND), REFERENCE_HZ)
    expected_bandwidth, expected_peaking = closed_form(p, 0.0)
    assert expected_bandwidth == pytest.approx(4.287e6, rel=1e-3)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, rel=0.02)
    delayed_bandwidth, _ = closed_form(p, PERIOD / 2)
    assert abs(bandwidth / delayed_bandwidth - 1) > 0.03


def test_bandwidth_with_a_small_c2_needs_half_a_period_of_delay():
    # With C2 at 3 fF the voltage across R follows the pulse within 30 ps, so the proportional kick is over
    # before the next edge measures it. The loop then acts as the continuous one with half a reference period
    # of delay, the mean wait between a kick and the edge that sees it.
    p = parameters(c2_f=3e-15)
    bandwidth, peaking = analysis.bandwidth_and_peaking(analysis.step_response(p, RATIO, BAND), REFERENCE_HZ)
    expected_bandwidth, expected_peaking = closed_form(p, PERIOD / 2)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, rel=0.02)
    undelayed_bandwidth, _ = closed_form(p, 0.0)
    assert abs(bandwidth / undelayed_bandwidth - 1) > 0.03


def test_doubled_pump_current_is_seen_in_the_bandwidth():
    single = analysis.bandwidth_and_peaking(analysis.step_response(parameters(), RATIO, BAND), REFERENCE_HZ)[0]
    doubled = analysis.bandwidth_and_peaking(
        analysis.step_response(parameters(up_a=20e-6, down_a=20e-6), RATIO, BAND), REFERENCE_HZ)[0]
    assert doubled / single == pytest.approx(closed_form(parameters(up_a=20e-6), 0.0)[0]
                                             / closed_form(parameters(), 0.0)[0], rel=0.02)


@pytest.mark.parametrize("c2, delay", [(1.2e-12, 0.0), (3e-15, PERIOD / 2)])
@pytest.mark.parametrize("step", [10e-12, -10e-12])
def test_phase_step_follows_the_closed_form_step_response(step, c2, delay):
    # Each period's charge arrives at its start rather than spread across it, so the model's response at
    # the k-th feedback edge is the continuous loop's response half a period later. The divider delay is
    # longer than the step, so no pulse reaches the crossing of its own feedback edge, and it adds to the
    # loop's delay.
    p = parameters(c2_f=c2, divider_delay_s=40e-12)
    delay += p.divider_delay_s
    response = analysis.step_response(p, RATIO, BAND, step_s=step)
    times = np.arange(response.size) * PERIOD
    expected = loopfilter.step_response(times + PERIOD / 2, p.resistance_ohm, p.c1_f, p.c2_f, KVCO / RATIO,
                                        p.up_a, delay=delay)
    assert analysis.overshoot(response) == pytest.approx(float(expected.max() - 1), abs=0.003)
    early = times < 1e-6
    assert np.max(np.abs(response[early] - expected[early])) < 0.01
    unshifted = loopfilter.step_response(times, p.resistance_ohm, p.c1_f, p.c2_f, KVCO / RATIO, p.up_a,
                                         delay=delay)
    assert np.max(np.abs(response[early] - unshifted[early])) > 0.015
    assert response[0] == pytest.approx(0.0, abs=1e-4)
    assert response[-1] == pytest.approx(1.0, abs=1e-4)


def test_overshoot_of_the_plan_filter():
    response = analysis.step_response(parameters(), RATIO, BAND)
    assert analysis.overshoot(response) == pytest.approx(0.083, abs=0.002)


@pytest.mark.parametrize("reference_step_hz", [0.25e6, -0.25e6])
def test_reference_frequency_step_settles_to_the_known_vctrl(reference_step_hz):
    loop = pll.Loop(parameters(), RATIO, BAND)
    loop.advance(1e-6)
    before = loop.vctrl
    loop.reference_hz = REFERENCE_HZ + reference_step_hz
    loop.advance(21e-6)
    expected = RATIO * reference_step_hz / KVCO
    assert loop.vctrl - before == pytest.approx(expected, rel=0.01)
    assert loop.c1_voltage - before == pytest.approx(expected, rel=0.01)
    assert loop.slips == 0


def test_temperature_step_settles_to_the_known_vctrl():
    # The ring slows by 0.4 MHz a degree, so 10 degrees more need 4 MHz more from vctrl
    p = parameters(tuning=linear_tuning(drift_hz_per_c=-0.4e6, temperatures=(25.0, 75.0)))
    loop = pll.Loop(p, RATIO, BAND)
    loop.advance(1e-6)
    before = loop.vctrl
    loop.temperature = 35.0
    loop.advance(21e-6)
    assert loop.vctrl - before == pytest.approx(4e6 / KVCO, rel=0.01)
    assert loop.vctrl - before > 0


def test_first_feedback_edge_carries_the_phase_error():
    # With fb early its crossing comes before any pump current, so the edge is exact
    loop = pll.Loop(parameters(divider_delay_s=40e-12), RATIO, BAND, phase_error_s=-100e-12)
    loop.advance(4.5e-9)
    assert loop.reference_edges == [pytest.approx(PERIOD, abs=1e-18)]
    assert loop.fb_edges == [pytest.approx(PERIOD - 100e-12, abs=1e-18)]


def test_up_pulse_speeds_the_ring_before_its_own_crossing():
    # With fb 100 ps late UP runs 60 ps before the crossing. The ring gains
    # Kvco * (I x^2 / (2 Ct) + s^2 I R (x - tau (1 - exp(-x / tau)))) cycles, with s = C1 / Ct, which moves
    # the edge about 12.7 fs early
    p = parameters(divider_delay_s=40e-12)
    loop = pll.Loop(p, RATIO, BAND, phase_error_s=100e-12)
    loop.advance(4.5e-9)
    total = p.c1_f + p.c2_f
    share, tau, x, current = p.c1_f / total, p.resistance_ohm * p.c1_f * p.c2_f / total, 60e-12, p.up_a
    gained = KVCO * (current * x ** 2 / (2 * total)
                     + share ** 2 * current * p.resistance_ohm * (x - tau * -math.expm1(-x / tau)))
    assert PERIOD + 100e-12 - loop.fb_edges[0] == pytest.approx(gained / CENTRE_HZ, rel=0.01)
    assert gained / CENTRE_HZ == pytest.approx(12.7e-15, rel=0.01)


# Filter

def test_constant_current_gives_the_closed_form_filter_voltages():
    p = parameters(limiter=None)
    loop = pll.Loop(p, RATIO, BAND, vctrl=0.3)
    # With the ring stopped no feedback edge comes, so UP stays on from the first reference edge
    loop.ring_en = False
    loop.advance(PERIOD + 3e-9)
    r, c1, c2, current, duration = p.resistance_ohm, p.c1_f, p.c2_f, p.up_a, 3e-9

    # State x = (v_C1, v_C2, 1) with the current as a constant input
    system = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                       [1 / (r * c2), -1 / (r * c2), current / c2],
                       [0.0, 0.0, 0.0]])
    expected = expm(system * duration) @ np.array([0.3, 0.3, 1.0])
    assert loop.c1_voltage == pytest.approx(expected[0], abs=1e-12)
    assert loop.vctrl == pytest.approx(expected[1], abs=1e-12)

    # Long after, the voltage across R is I*R*C1/(C1+C2) and the total charge is I*t
    loop.advance(PERIOD + 300e-9)
    across = current * r * c1 / (c1 + c2)
    assert loop.vctrl - loop.c1_voltage == pytest.approx(across, rel=1e-9)
    assert across == pytest.approx(92.77e-3, rel=1e-3)
    assert c1 * (loop.c1_voltage - 0.3) + c2 * (loop.vctrl - 0.3) == pytest.approx(current * 300e-9, rel=1e-9)


# Preset through the tap: 25 kOhm on C1 + C2 = 51.2 pF gives 1.28 us
PRESET_TAU = 25e3 * (50e-12 + 1.2e-12)


def preset_loop(resistance=25e3, vctrl=0.3):
    loop = pll.Loop(parameters(preset_resistance_ohm=resistance), RATIO, BAND, vctrl=vctrl)
    loop.vc_preset = True
    loop.cp_en = False
    return loop


def test_preset_relaxes_both_filter_nodes_by_one_e_in_one_time_constant():
    loop = preset_loop()
    loop.advance(PRESET_TAU)
    expected = 0.35 - 0.05 * math.exp(-1)
    assert expected == pytest.approx(0.33161, abs=1e-5)
    assert loop.vctrl == pytest.approx(expected, abs=1e-9)
    assert loop.c1_voltage == pytest.approx(expected, abs=1e-9)
    loop.advance(20 * PRESET_TAU)
    assert loop.vctrl == pytest.approx(0.35, abs=1e-9) and loop.c1_voltage == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_preset_time_constant_wrong_by_two_is_caught(factor):
    loop = preset_loop(25e3 * factor)
    loop.advance(PRESET_TAU)
    assert loop.vctrl != pytest.approx(0.35 - 0.05 * math.exp(-1), abs=1e-3)


def test_preset_takes_the_voltage_across_r_along():
    # Lift vctrl above C1 with the pump, then let the preset take both nodes to the tap
    loop = pll.Loop(parameters(), RATIO, BAND, vctrl=0.3)
    loop.ring_en = False
    loop.advance(PERIOD + 3e-9)
    vctrl, c1 = loop.vctrl, loop.c1_voltage
    assert vctrl - c1 > 10e-3
    loop.vc_preset = True
    loop.cp_en = False
    start = loop.time
    loop.advance(start + PRESET_TAU)
    decay = math.exp(-(loop.time - start) / PRESET_TAU)
    assert loop.vctrl == pytest.approx(0.35 + (vctrl - 0.35) * decay, abs=1e-9)
    assert loop.c1_voltage == pytest.approx(0.35 + (c1 - 0.35) * decay, abs=1e-9)


def test_ring_phase_follows_the_preset_relaxation():
    # With the linear band, the ring gains f0*T + Kvco*(v0 - preset)*tau*(1 - exp(-T/tau)) cycles
    duration = 2e-6
    loop = preset_loop()
    loop.advance(duration)
    lost = KVCO * 0.05 * PRESET_TAU * -math.expm1(-duration / PRESET_TAU)
    assert lost == pytest.approx(172.0, abs=0.1)
    assert loop.ring_cycles == pytest.approx(CENTRE_HZ * duration - lost, abs=1e-6)


# Tuning

def test_tuning_returns_table_points_exactly():
    voltages = [0.21, 0.30, 0.35, 0.42, 0.49]
    temperatures = [-40.0, 25.0, 125.0]
    rows = [[3.1e9 + 1e9 * v + 3e9 * v ** 2 - 0.5e6 * t + 2e3 * t ** 2 + 1e7 * math.sin(40 * v) for v in voltages]
            for t in temperatures]
    tuning = pll.Tuning({"3": {"voltages_v": voltages, "temperatures_c": temperatures, "frequencies_hz": rows}})
    for t, row in zip(temperatures, rows):
        for v, f in zip(voltages, row):
            assert tuning.frequency(3, v, t) == pytest.approx(f, rel=1e-12)


def test_tuning_interpolates_smoothly_between_points():
    tuning = linear_tuning(drift_hz_per_c=-0.4e6, temperatures=(-40.0, 125.0))
    assert tuning.frequency(BAND, 0.3, 0.0) == pytest.approx(CENTRE_HZ - KVCO * 0.05 - 0.4e6 * -25, rel=1e-12)
    curve = tuning.curve(BAND, 60.0)
    assert curve.slope(0.4) == pytest.approx(KVCO, rel=1e-6)


def test_tuning_extends_its_end_slope_over_the_reach_and_no_further():
    tuning = linear_tuning()
    low, high = tuning.reach(BAND)
    assert (low, high) == (pytest.approx(0.14), pytest.approx(0.56))
    assert tuning.frequency(BAND, 0.55, 25.0) == pytest.approx(CENTRE_HZ + KVCO * 0.2, rel=1e-12)
    with pytest.raises(pll.ModelError):
        tuning.frequency(BAND, 0.57, 25.0)
    with pytest.raises(pll.ModelError):
        tuning.frequency(BAND, 0.13, 25.0)


def test_tuning_refuses_a_band_or_temperature_outside_the_table():
    tuning = linear_tuning(temperatures=(-40.0, 125.0))
    with pytest.raises(pll.ModelError):
        tuning.frequency(BAND + 1, 0.35, 25.0)
    with pytest.raises(pll.ModelError):
        tuning.frequency(BAND, 0.35, 127.0)
    with pytest.raises(pll.ModelError):
        tuning.frequency(BAND, 0.35, -42.0)
    with pytest.raises(pll.ModelError):
        pll.Loop(parameters(tuning=tuning), RATIO, BAND + 1)
    loop = pll.Loop(parameters(tuning=tuning), RATIO, BAND, temperature=lambda t: 25.0 + 1e10 * t)
    with pytest.raises(pll.ModelError):
        loop.advance(20e-9)


def test_tuning_refuses_a_falling_curve():
    rows = [[4.0e9, 3.9e9, 4.1e9]]
    with pytest.raises(pll.ModelError):
        pll.Tuning({"1": {"voltages_v": [0.2, 0.3, 0.4], "temperatures_c": [25.0], "frequencies_hz": rows}})


# Limiter and strikes

def run_train_then_reverse(memory_s):
    """Ring pinned on frequency 3.5 ns late for 500 ns, then the reference moved so that fb leads by 0.1 ns."""
    loop = pll.Loop(parameters(limiter=limiter(memory_s=memory_s)), RATIO, BAND, phase_error_s=3.5e-9)
    loop.pinned_hz = RATIO * REFERENCE_HZ
    loop.advance(500e-9)
    before = loop.diverts
    loop.reference_offset_s = 3.6e-9
    loop.advance(520e-9)
    return before, loop.diverts


def test_long_up_train_then_dn_pulse_trips_a_limiter_with_memory():
    # The memory holds about 10 uA * 5 kOhm * 3.5/4 = 44 mV, so the DN pulse's -50 mV reads -94 mV
    assert run_train_then_reverse(50e-9) == (0, 1)


def test_same_pulses_do_not_trip_absolute_levels():
    assert run_train_then_reverse(math.inf) == (0, 0)


def test_strike_with_limiter_removed_lands_whole_on_vctrl():
    p = parameters(limiter=None)
    loop = pll.Loop(p, RATIO, BAND)
    loop.cp_en = False
    loop.strike(10e-9, 1e-3)
    loop.advance(10e-9 - 1e-12)
    before = loop.vctrl
    loop.advance(10e-9 + 50e-12)
    charge = pll.strike_charge(1e-3)
    assert charge == pytest.approx(219.8e-15, rel=1e-3)
    assert loop.vctrl - before == pytest.approx(charge / p.c2_f, rel=0.01)
    loop.advance(400e-9)
    assert loop.vctrl - before == pytest.approx(charge / (p.c1_f + p.c2_f), rel=1e-6)


def test_negative_strike_with_limiter_removed_pulls_vctrl_down():
    p = parameters(limiter=None)
    loop = pll.Loop(p, RATIO, BAND)
    loop.cp_en = False
    loop.strike(10e-9, -1e-3)
    loop.advance(400e-9)
    assert loop.vctrl - 0.35 == pytest.approx(-219.8e-15 / (p.c1_f + p.c2_f), rel=1e-3)


@pytest.mark.parametrize("peak, charge", [(1e-3, 3e-15), (-1e-3, -2.5e-15), (2e-3, 6e-15)])
def test_diverted_strike_leaves_its_measured_charge(peak, charge):
    p = parameters(limiter=limiter())
    loop = pll.Loop(p, RATIO, BAND)
    loop.cp_en = False
    loop.strike(10e-9, peak)
    loop.advance(400e-9)
    assert loop.vctrl - 0.35 == pytest.approx(charge / (p.c1_f + p.c2_f), rel=1e-6)
    assert loop.diverts == 1
    assert len(loop.divert_count_changes) == 1 and loop.divert_count_changes[0] == (pytest.approx(10e-9), 0b01)


def test_divert_lasts_until_the_hold_after_the_strike_falls_below_the_level():
    # The strike falls below 0.09 V / 5 kOhm = 18 uA about 200 ps * ln(1 mA / 18 uA) = 0.8 ns after its peak
    p = parameters(limiter=limiter())
    loop = pll.Loop(p, RATIO, BAND)
    loop.cp_en = False
    loop.strike(10e-9, 1e-3)
    loop.advance(10.1e-9)
    assert loop._diverting
    expected_end = 10e-9 + 200e-12 * math.log(1e-3 / 18e-6) + 2e-9
    assert loop._divert_end == pytest.approx(expected_end, abs=10e-12)
    loop.strike(11e-9, -1e-3)
    loop.advance(20e-9)
    assert loop.diverts == 1


def test_small_strike_passes_whole():
    p = parameters(limiter=limiter())
    loop = pll.Loop(p, RATIO, BAND)
    loop.cp_en = False
    loop.strike(10e-9, 10e-6)
    loop.advance(400e-9)
    assert loop.diverts == 0
    assert loop.vctrl - 0.35 == pytest.approx(pll.strike_charge(10e-6) / (p.c1_f + p.c2_f), rel=1e-6)


# Slips and outputs

def test_pinned_ring_slips_at_the_known_rate():
    # 0.3 % short at N = 18 loses one feedback cycle in every 1/0.003 of them
    loop = pll.Loop(pll.nominal_parameters(), 18, 14)
    loop.pinned_hz = 0.997 * 18 * REFERENCE_HZ
    loop.advance(10000 * PERIOD)
    assert loop.slips == pytest.approx(30, abs=1)
    assert analysis.count_slips(loop.reference_edges, loop.fb_edges) == pytest.approx(30, abs=1)


def test_locked_loop_does_not_slip():
    loop = pll.Loop(pll.nominal_parameters(), 18, 14, phase_error_s=-200e-12)
    loop.advance(4e-6)
    assert loop.slips == 0
    assert analysis.count_slips(loop.reference_edges, loop.fb_edges) == 0
    errors = analysis.phase_errors(loop.reference_edges[:-1], loop.fb_edges, PERIOD)
    assert errors[0] == pytest.approx(-200e-12, abs=1e-18)
    assert abs(errors[-1]) < 0.1e-12


def test_fb_slow_is_fb_divided_by_16():
    loop = pll.Loop(parameters(), RATIO, BAND)
    loop.advance(100 * PERIOD + 1e-9)
    assert len(loop.fb_edges) == 100
    assert [level for _, level in loop.fb_slow_changes] == [1, 0] * 6
    assert loop.fb_slow_changes[0][0] == loop.fb_edges[7]
    assert loop.fb_slow_changes[1][0] == loop.fb_edges[15]


def test_model_is_fast_enough_in_lock():
    # 50 us a reference cycle is the aim; the bound is wide, because other jobs share the machine
    loop = pll.Loop(pll.nominal_parameters(), 16, 10, temperature=lambda t: 25 + 1e5 * t)
    loop.advance(1e-6)
    start = time.process_time()
    loop.advance(9e-6)
    per_cycle = (time.process_time() - start) / 2000
    print(f"model: {per_cycle * 1e6:.1f} us of CPU a reference cycle")
    assert per_cycle < 200e-6


# Parameters

def test_parameters_round_trip_through_a_file(tmp_path):
    p = pll.Parameters.load(CASES / "model_parameters.json")
    assert p.limiter.memory_s == math.inf
    assert p.tuning.frequency(7, 0.35, 125.0) == pytest.approx(4.0e9, rel=1e-15)
    assert p.tuning.frequency(7, 0.35, 42.5) == pytest.approx(4.05e9, rel=1e-12)
    path = tmp_path / "corner.json"
    p.save(path)
    again = pll.Parameters.load(path)
    assert again.to_dict() == p.to_dict()
    removed = dataclasses.replace(p, limiter=None)
    removed.save(path)
    assert pll.Parameters.load(path).limiter is None


@pytest.mark.parametrize("name", ["model_parameters_garbled.json", "model_parameters_truncated.json",
                                  "no_such_file.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(pll.ModelError):
        pll.Parameters.load(CASES / name)


@pytest.mark.parametrize("change", [
    {"remove": "c2_f"}, {"remove": "limiter"}, {"set": ("up_a", "10u")}, {"set": ("reset_s", -1e-12)},
    {"set": ("c1_f", float("nan"))}, {"set": ("vdd", True)}, {"set": ("preset_v", 0.9)},
    {"set": ("extra_field", 1.0)}, {"remove": "preset_resistance_ohm"}, {"set": ("preset_resistance_ohm", 0.0)},
    {"set": ("preset_resistance_ohm", "25k")}, {"set": ("preset_resistance_ohm", -25e3)},
    {"limiter": ("trip_low_v", 0.1)}, {"limiter": ("hold_s", None)},
    {"limiter": ("memory_s", 0.0)}, {"tuning": ("voltages_v", [0.3, 0.2, 0.4])},
    {"tuning": ("frequencies_hz", [[1e9, 2e9]])}, {"tuning": ("temperatures_c", [1, 2, 3, 4])},
])
def test_garbled_or_missing_parameter_fails(change):
    values = pll.Parameters.load(CASES / "model_parameters.json").to_dict()
    if "remove" in change:
        del values[change["remove"]]
    elif "set" in change:
        values[change["set"][0]] = change["set"][1]
    elif "limiter" in change:
        values["limiter"][change["limiter"][0]] = change["limiter"][1]
    else:
        values["tuning"]["7"][change["tuning"][0]] = change["tuning"][1]
    with pytest.raises(pll.ModelError):
        pll.Parameters.from_dict(values)


@pytest.mark.parametrize("control, value", [("ratio", 13), ("band", 16), ("band", "3"), ("pinned_hz", -1.0),
                                            ("temperature", "hot")])
def test_garbled_control_fails(control, value):
    loop = pll.Loop(parameters(), RATIO, BAND)
    setattr(loop, control, value)
    with pytest.raises(pll.ModelError):
        loop.advance(10e-9)


def test_impossible_requests_fail():
    loop = pll.Loop(parameters(), RATIO, BAND)
    loop.advance(10e-9)
    with pytest.raises(pll.ModelError):
        loop.advance(5e-9)
    with pytest.raises(pll.ModelError):
        loop.strike(5e-9, 1e-3)
    with pytest.raises(pll.ModelError):
        pll.Loop(parameters(), RATIO, BAND, phase_error_s=-5e-9)


# Measurements on runs

@pytest.mark.parametrize("sign", [1, -1])
def test_phase_errors_sign_and_value(sign):
    reference = np.arange(1, 11) * PERIOD
    errors = analysis.phase_errors(reference, reference + sign * 30e-12, PERIOD)
    assert np.allclose(errors, sign * 30e-12)


def test_phase_errors_refuse_a_missing_feedback_edge():
    reference = np.arange(1, 11) * PERIOD
    with pytest.raises(pll.ModelError):
        analysis.phase_errors(reference, np.delete(reference, [4, 5]) + 1e-12, PERIOD)
    with pytest.raises(pll.ModelError):
        analysis.phase_errors(reference, [], PERIOD)


@pytest.mark.parametrize("edit, expected", [("drop", 1), ("add", 1), ("both", 2), ("none", 0)])
def test_count_slips(edit, expected):
    reference = np.arange(1, 41) * PERIOD
    feedback = reference + 5e-12
    if edit in ("drop", "both"):
        feedback = np.delete(feedback, 10)
    if edit in ("add", "both"):
        feedback = np.sort(np.append(feedback, 25.5 * PERIOD))
    assert analysis.count_slips(reference, feedback) == expected


def test_count_slips_ignores_coincident_and_dithering_edges():
    reference = np.arange(1, 41) * PERIOD
    dither = np.where(np.arange(40) % 2, 1, -1) * 1e-21
    assert analysis.count_slips(reference, reference + dither) == 0
    assert analysis.count_slips(reference, reference + PERIOD / 2 + dither * 1e9) == 0


@pytest.mark.parametrize("lag, expected", [(1.6, 2), (-1.6, 2), (0.4, 0), (-0.7, 1)])
def test_pulse_errors_against_an_ideal_clock(lag, expected):
    times = np.arange(200) * PERIOD
    frequency = 4e9
    cycles = frequency * times + 123.25
    bump = lag * np.exp(-((times - 400e-9) / 60e-9) ** 2) * (times > 300e-9)
    samples = np.column_stack([times, np.full(times.size, 0.35), cycles - bump])
    assert analysis.pulse_errors(samples, frequency, 300e-9) == expected


def test_settle_time_both_directions():
    times = np.arange(0, 1e-6, 1e-9)
    for sign in (1, -1):
        values = 0.35 + sign * 0.02 * np.exp(-np.clip(times - 100e-9, 0, None) / 50e-9) * (times >= 100e-9)
        expected = 50e-9 * math.log(0.02 / 0.0035)
        assert analysis.settle_time(times, values, 0.35, 100e-9) == pytest.approx(expected, abs=1.5e-9)


def test_settle_time_fails_when_the_end_is_outside():
    times = np.arange(0, 100e-9, 1e-9)
    values = 0.35 + 0.02 * (times > 50e-9)
    with pytest.raises(pll.ModelError):
        analysis.settle_time(times, values, 0.35, 40e-9)
    assert analysis.settle_time(times, np.full(times.size, 0.351), 0.35, 40e-9) == 0.0


def test_bandwidth_of_a_first_order_sampled_loop():
    # H(z) = (1 - a) z^-1 / (1 - a z^-1) falls to -3 dB where cos(wT) = (1 + a^2 - 2 (1 - a)^2) / (2 a)
    a = 0.9
    response = 1 - a ** np.arange(600)
    expected = math.acos((1 + a ** 2 - 2 * (1 - a) ** 2) / (2 * a)) * REFERENCE_HZ / (2 * math.pi)
    bandwidth, peaking = analysis.bandwidth_and_peaking(np.concatenate(([0.0], response[:-1])), REFERENCE_HZ)
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peaking < 0.01


def test_unsettled_step_response_fails():
    with pytest.raises(pll.ModelError):
        analysis.bandwidth_and_peaking(1 - 0.999 ** np.arange(600), REFERENCE_HZ)
    with pytest.raises(pll.ModelError):
        analysis.bandwidth_and_peaking(np.full(5, 1.0), REFERENCE_HZ)


def test_strike_recovery_with_the_plan_values():
    figures = analysis.strike_recovery(pll.nominal_parameters(), 16, 10, 1e-3, 0.3, after_s=0.5e-6)
    assert figures["diverts"] == 1
    assert figures["slips"] == 0 and figures["pulse_errors"] == 0
    # 3 fC on C2 moves vctrl by 2.5 mV at most, inside 1 % of about 0.26 V
    assert 1e-3 < figures["peak_v"] < 2.6e-3
    assert figures["settle_s"] == 0.0


def test_copied_loop_runs_apart_from_its_original():
    p = parameters(tuning=linear_tuning(drift_hz_per_c=-0.4e6, temperatures=(25.0, 75.0)))
    loop = pll.Loop(p, RATIO, BAND, temperature=lambda t: 25.0 + 1e6 * t)
    loop.advance(1e-6)
    copied = copy.deepcopy(loop)
    copied.temperature = 30.0
    copied.advance(3e-6)
    loop.advance(3e-6)
    assert copied._curve(0.35) == pytest.approx(CENTRE_HZ - 0.4e6 * 5, rel=1e-12)
    assert loop._curve(0.35) == pytest.approx(CENTRE_HZ - 0.4e6 * 3, rel=1e-9)
    before = [edge for edge in loop.fb_edges if edge <= 1e-6]
    assert copied.fb_edges[:len(before)] == before
    assert copied.fb_edges[len(before) + 5] != loop.fb_edges[len(before) + 5]


# Closed forms beside the model

def test_pade_delay_matches_the_exponential():
    numerator, denominator = loopfilter.pade_delay(2e-9, 6)
    for frequency in (1e6, 20e6, 60e6):
        s = 2j * math.pi * frequency
        assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(np.exp(-s * 2e-9), abs=1e-8)


def test_closed_form_step_of_the_second_order_loop():
    # Without C2: H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) with wn^2 = Ip Kvco / (N C1) and
    # 2 zeta wn = Ip Kvco R / N, whose step response is 1 - exp(-zeta wn t) (cos wd t - zeta wn / wd sin wd t)
    r, c1, kvco_over_n, current = 3e3, 50e-12, KVCO / RATIO, 10e-6
    wn = math.sqrt(current * kvco_over_n / c1)
    zeta = current * kvco_over_n * r / (2 * wn)
    assert zeta == pytest.approx(0.49, abs=0.01)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 1e-6, 501)
    expected = 1 - np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    got = loopfilter.step_response(times, r, c1, 0.0, kvco_over_n, current)
    assert np.max(np.abs(got - expected)) < 1e-3


def test_bandwidth_from_magnitude_of_a_first_order_response():
    frequency = np.logspace(4, 9, 2001)
    magnitude_db = -10 * np.log10(1 + (frequency / 3e6) ** 2)
    bandwidth, peaking = loopfilter.bandwidth_from_magnitude(frequency, magnitude_db)
    assert bandwidth == pytest.approx(3e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert peaking == 0.0
    with pytest.raises(ValueError):
        loopfilter.bandwidth_from_magnitude(frequency[::-1], magnitude_db)
    with pytest.raises(ValueError):
        loopfilter.bandwidth_from_magnitude(frequency, np.full(frequency.size, -1.0))
