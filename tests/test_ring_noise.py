import math
from pathlib import Path

import numpy as np
import pytest

from benches import core, ring_noise

ROOT = Path(__file__).resolve().parent.parent
CELLS = "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("ring", "ringbuf", "bias"))
F0 = 4.5e9
Q_MAX = 50e-15
OFFSETS = np.array([1e5, 1e6, 1e7])


def sampled(function, points):
    phases = (np.arange(points) + 0.5) / points
    return np.column_stack([phases, function(phases)])


def uniform(points):
    return np.arange(points) / points


# White noise through the ISF

def test_sinusoidal_isf_gives_the_closed_form():
    # Hajimiri and Lee: L = Gamma_rms^2 / q_max^2 * (i^2/df) / (2 dw^2), with S_phi = 2 L
    white = 4e-24
    h0 = 1 / (2 * math.pi * F0 * Q_MAX)
    isf = sampled(lambda x: h0 * np.sin(2 * np.pi * x), 40)
    phases = uniform(16)
    result = ring_noise.isf_phase_noise(isf, phases, {"device": np.full(16, white)},
                                        {"device": np.zeros((16, OFFSETS.size))}, F0, OFFSETS, stages=1)
    thermal, flicker = result["device"]
    closed = 0.5 / Q_MAX ** 2 * white / (2 * (2 * math.pi * OFFSETS) ** 2)
    assert thermal / 2 == pytest.approx(closed, rel=0.05)
    assert np.all(flicker == 0)


def test_three_stages_add_their_power():
    isf = sampled(lambda x: 1e22 * np.sin(2 * np.pi * x), 40)
    phases = uniform(16)
    args = ({"device": np.full(16, 1e-24)}, {"device": np.zeros((16, 1))}, F0, OFFSETS[:1])
    one = ring_noise.isf_phase_noise(isf, phases, *args, stages=1)["device"][0]
    three = ring_noise.isf_phase_noise(isf, phases, *args)["device"][0]
    assert three == pytest.approx(3 * one, rel=1e-9)


def test_white_noise_follows_the_isf_where_it_flows():
    # With h = h0 (1 + cos) the mean of h^2 (1 + cos) is 2.5 h0^2 and of h^2 (1 - cos) is 0.5 h0^2
    isf = sampled(lambda x: 1e22 * (1 + np.cos(2 * np.pi * x)), 64)
    phases = uniform(32)
    flicker = {"device": np.zeros((32, 1))}
    results = []
    for sign in (1, -1):
        white = {"device": 1e-24 * (1 + sign * np.cos(2 * np.pi * phases))}
        results.append(ring_noise.isf_phase_noise(isf, phases, white, flicker, F0, OFFSETS[:1], stages=1)["device"][0])
    expected = (F0 / OFFSETS[0]) ** 2 * 1e44 * 1e-24
    assert results[0][0] == pytest.approx(2.5 * expected, rel=0.02)
    assert results[1][0] == pytest.approx(0.5 * expected, rel=0.05)


# Flicker through the ISF's DC value

def test_isf_dc_value_upconverts_flicker():
    # Hajimiri and Lee: L = Gamma_dc^2 / q_max^2 * (i^2/df) * (w_corner/dw) / (2 dw^2) in the 1/f^3 region
    white, corner = 4e-24, 2e6
    dc = 0.3 / (2 * math.pi * F0 * Q_MAX)
    isf = sampled(lambda x: dc + 4 * dc * np.sin(2 * np.pi * x), 40)
    phases = uniform(16)
    slow = np.tile(white * corner / OFFSETS, (16, 1))
    result = ring_noise.isf_phase_noise(isf, phases, {"device": np.zeros(16)}, {"device": slow}, F0, OFFSETS,
                                        stages=1)
    _, flicker = result["device"]
    closed = 0.3 ** 2 / Q_MAX ** 2 * white * (corner / OFFSETS) / (2 * (2 * math.pi * OFFSETS) ** 2)
    assert flicker / 2 == pytest.approx(closed, rel=0.05)


def test_flicker_adds_with_the_sign_of_the_isf():
    # An ISF of h0 cos cancels flicker of even amplitude but passes flicker of amplitude a (1 + cos) as h0 a / 2
    h0, amplitude = 1e22, 1e-11
    isf = sampled(lambda x: h0 * np.cos(2 * np.pi * x), 64)
    phases = uniform(32)
    even = np.full((32, 1), amplitude ** 2)
    swinging = (amplitude * (1 + np.cos(2 * np.pi * phases)))[:, None] ** 2
    none = {"device": np.zeros(32)}
    cancelled = ring_noise.isf_phase_noise(isf, phases, none, {"device": even}, F0, OFFSETS[:1], stages=1)
    passed = ring_noise.isf_phase_noise(isf, phases, none, {"device": swinging}, F0, OFFSETS[:1], stages=1)
    expected = (F0 / OFFSETS[0]) ** 2 * (0.5 * h0 * amplitude) ** 2
    assert cancelled["device"][1][0] < 1e-4 * expected
    assert passed["device"][1][0] == pytest.approx(expected, rel=0.05)


def test_isf_summary_of_a_known_table():
    isf = sampled(lambda x: 2.0 + 3.0 * np.sin(2 * np.pi * x), 64)
    summary = ring_noise.isf_summary(isf)
    assert summary["dc"] == pytest.approx(2.0, rel=1e-3)
    assert summary["rms"] == pytest.approx(math.sqrt(4 + 4.5), rel=1e-2)
    assert summary["peak"] == pytest.approx(5.0, rel=1e-2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_linearity_is_read_where_the_isf_is_larger(order):
    isf = sampled(lambda x: 1e3 * np.cos(2 * np.pi * x), 64)
    phases = np.array([0.0, 0.2])[list(order)]
    shifts = np.array([1.1e3, 0.1e3])[list(order)]
    assert ring_noise.linearity_ratio(isf, phases, shifts) == pytest.approx(1.1, rel=5e-3)


def test_linearity_where_the_isf_is_small_fails():
    isf = sampled(lambda x: 1e3 * np.cos(2 * np.pi * x), 64)
    with pytest.raises(ring_noise.BenchError):
        ring_noise.linearity_ratio(isf, np.array([0.25, 0.75]), np.array([1.0, 1.0]))


def test_bias_levels_from_the_start_lines():
    levels = ring_noise.bias_levels([".ic v(xring.vbn)=0.433610 v(xring.vbp)=0.266377"])
    assert levels == {"xring.vbn": pytest.approx(0.43361), "xring.vbp": pytest.approx(0.266377)}
    with pytest.raises(ring_noise.BenchError):
        ring_noise.bias_levels([])


def drifting_run(slopes, stop=8e-9, period=250e-12, starts=None, ripple=0.01):
    """A ring at 4 GHz with a 20 mV edge ripple on each low-pass node and a known drift of each."""
    t = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
    table = {"time": t, "v(ph1)": 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * t / period + 0.3))}
    for index, (node, slope) in enumerate(slopes.items()):
        start = 0.4 - 0.1 * index if starts is None else starts[node]
        table[f"v({node})"] = start + slope * t + ripple * np.sin(2 * np.pi * t / period + index)
    return table


@pytest.mark.parametrize("slopes", [{"xring.vbn": 60.0, "xring.vbp": -35.0}, {"xring.vbn": -35.0, "xring.vbp": 60.0}])
def test_bias_moves_are_the_time_constant_times_the_drift(slopes):
    table = drifting_run(slopes)
    moves = core.bias_moves(table, list(slopes), [5e-6, 2.5e-6], 0.7)
    assert moves["xring.vbn"] == pytest.approx(5e-6 * slopes["xring.vbn"], rel=1e-3)
    assert moves["xring.vbp"] == pytest.approx(2.5e-6 * slopes["xring.vbp"], rel=1e-3)


def test_bias_moves_leave_out_the_start():
    table = drifting_run({"xring.vbn": 0.0})
    # A fast start in the first nanosecond must not count as drift
    table["v(xring.vbn)"] = table["v(xring.vbn)"] + 0.05 * np.exp(-table["time"] / 0.05e-9)
    assert abs(core.bias_moves(table, ["xring.vbn"], [5e-6], 0.7)["xring.vbn"]) < 1e-6
    assert abs(core.bias_moves(table, ["xring.vbn"], [5e-6], 0.7, settled=0)["xring.vbn"]) > 1e-5


def test_bias_moves_of_a_short_or_incomplete_run_fail():
    with pytest.raises(core.BenchError):
        core.bias_moves(drifting_run({"xring.vbn": 60.0}, stop=3e-9), ["xring.vbn"], [5e-6], 0.7)
    with pytest.raises(core.BenchError):
        core.bias_moves(drifting_run({"xring.vbn": 60.0}), ["xring.vbn", "xring.vbp"], [5e-6, 5e-6], 0.7)


class DriftingRing(core.Loop):
    """A ring whose bias low-passes drift from their .ic levels toward `targets` at the rate that their time
    constants predict, or at a fixed rate if `stuck` gives one."""

    def __init__(self, folder, targets, held=0.4, stuck=None):
        super().__init__("header.spice", "cells.spice", folder, 0.7, None)
        self.targets, self.held, self.stuck = targets, held, stuck
        self.nodes, self.taus = core.bias_filters(1.0, 1.0)
        self.runs = []

    def run_ring(self, name, body, control):
        self.runs.append((name, control[0], list(self.bias)))
        starts = {node: self.held for node in self.nodes}
        starts.update(ring_noise.bias_levels(self.bias) if self.bias else {})
        slopes = {node: self.stuck if self.stuck is not None else (self.targets[node] - starts[node]) / tau
                  for node, tau in zip(self.nodes, self.taus)}
        table = drifting_run(slopes, stop=float(control[0].split()[2]), starts=starts, ripple=0.0)
        names = list(table)
        np.savetxt(self.folder / "bias.txt", np.column_stack([table[name] for name in names]),
                   header=" ".join(names), comments="")


TARGETS = {"xring.vbn": 0.43361234, "xring.vbp": 0.26637768}


@pytest.mark.parametrize("carry, levels", [(True, "0.433613 v(xring.vbp)=0.266377"),
                                           (False, "0.433612 v(xring.vbp)=0.266378")])
def test_settle_bias_carries_or_reads_back_its_levels(tmp_path, carry, levels):
    ring = DriftingRing(tmp_path, TARGETS)
    ring.settle_bias(15, 0.35, tolerance=1e-6, carry=carry)
    assert [run[0] for run in ring.runs] == ["bias0", "bias1"]
    assert ring.runs[0][2] == [] and ring.runs[1][2] == [".ic v(xring.vbn)=0.433612 v(xring.vbp)=0.266378"]
    assert ring.runs[0][1] == "tran 4p 1.2000e-08"

    # The second run's moves are the rounding of the first's levels, which carry keeps and reading back loses
    assert ring.bias == [f".ic v(xring.vbn)={levels}"]


def test_settle_bias_starts_from_given_levels_with_its_own_run_length(tmp_path):
    ring = DriftingRing(tmp_path, TARGETS)
    ring.settle_bias(15, 0.35, tolerance=0.5e-3, run_s=8e-9, start={"xring.vbn": 0.4335, "xring.vbp": 0.2664,
                                                                     "xring.other": 0.1}, carry=False)
    assert ring.runs == [("bias0", "tran 4p 8.0000e-09", [".ic v(xring.vbn)=0.433500 v(xring.vbp)=0.266400"])]
    assert ring.bias == [".ic v(xring.vbn)=0.433612 v(xring.vbp)=0.266378"]


def test_settle_bias_that_still_drifts_fails(tmp_path):
    ring = DriftingRing(tmp_path, TARGETS, stuck=50.0)
    with pytest.raises(core.BenchError):
        ring.settle_bias(15, 0.35)
    assert [run[0] for run in ring.runs] == [f"bias{run}" for run in range(5)]


def test_start_line_of_levels():
    line = core.start_line({"xring.vbn": 0.4333, "xring.vbp": 0.2663})
    assert line == ".ic v(xring.vbn)=0.433300 v(xring.vbp)=0.266300"
    assert ring_noise.bias_levels([line]) == {"xring.vbn": pytest.approx(0.4333), "xring.vbp": pytest.approx(0.2663)}


@pytest.mark.parametrize("table", [np.zeros((3, 2)), np.array([[0.1, 1], [0.1, 2], [0.3, 1], [0.5, 1]]),
                                   np.array([[0.1, 1], [0.2, np.nan], [0.3, 1], [0.5, 1]]),
                                   np.array([[0.1, 1], [0.2, 1], [0.3, 1], [1.5, 1]])])
def test_garbled_isf_fails(table):
    with pytest.raises(ring_noise.BenchError):
        ring_noise.checked_isf(table)


def test_noise_of_other_phases_fails():
    isf = sampled(np.sin, 16)
    with pytest.raises(ring_noise.BenchError):
        ring_noise.isf_phase_noise(isf, uniform(8), {"device": np.ones(7)}, {"device": np.ones((8, 1))}, F0,
                                   OFFSETS[:1])


# Edge shifts

def synthetic_edges(period, advances, kick_cycles, drift=0.0, cycles=None):
    """Edges of six kinds with known offsets, a quadratic drift and a lasting advance after each kick.

    Edges inside the first half cycle after a kick are moved by a disturbance that the fit must leave out.
    """
    kinds = [(phase, rising) for phase in ("ph1", "ph2", "ph3") for rising in (True, False)]
    offsets = {kind: index * period / 6 for index, kind in enumerate(kinds)}
    kick_times = np.array(kick_cycles) * period
    cycles = cycles or int(max(kick_cycles)) + 4
    middle = 0.5 * (kick_times[0] + kick_times[-1])
    edges = {}
    for kind in kinds:
        times = offsets[kind] + period * np.arange(cycles)
        times = times + drift * ((times - middle) / period) ** 2
        for kick, advance in zip(kick_times, advances):
            times = np.where(times > kick, times - advance, times)
            disturbed = (times > kick) & (times < kick + 0.5 * period)
            times = np.where(disturbed, times + 0.3e-12, times)
        edges[kind] = times
    return edges, kick_times


def test_edge_shifts_of_known_kicks():
    period = 222e-12
    advances = np.array([0.8e-12, -0.5e-12, 0.1e-12, 0.0, 1.2e-12])
    kick_cycles = [2.1, 4.3, 6.5, 8.7, 10.95]
    edges, kick_times = synthetic_edges(period, advances, kick_cycles, drift=2e-15)
    found, phases = ring_noise.edge_shifts(edges, kick_times, period)
    assert found == pytest.approx(advances, abs=2e-15)
    # Each kick's phase is counted on the ring as the earlier kicks and the drift left it
    earlier = np.concatenate([[0], np.cumsum(advances)[:-1]])
    drift = 2e-15 * ((kick_times - 0.5 * (kick_times[0] + kick_times[-1])) / period) ** 2
    assert phases == pytest.approx((np.array(kick_cycles) + (earlier - drift) / period) % 1, abs=1e-5)


def test_edge_shifts_keep_the_sign_of_a_delay():
    period = 222e-12
    edges, kick_times = synthetic_edges(period, [-0.7e-12, 0.7e-12], [2.2, 4.6])
    found, _ = ring_noise.edge_shifts(edges, kick_times, period)
    assert found[0] == pytest.approx(-0.7e-12, abs=1e-15)
    assert found[1] == pytest.approx(0.7e-12, abs=1e-15)


def test_glitch_on_an_edge_keeps_its_last_crossing():
    rises, falls = ring_noise.clean_crossings([1.0, 5.0, 7.02, 9.0], [3.0, 7.0, 7.04, 11.0], 0.2)
    assert list(rises) == [1.0, 5.0, 9.0]
    assert list(falls) == [3.0, 7.04, 11.0]


def test_kick_with_no_edges_after_it_fails():
    period = 222e-12
    edges, kick_times = synthetic_edges(period, [0.5e-12, 0.5e-12], [2.2, 4.6], cycles=5)
    with pytest.raises(ring_noise.BenchError):
        ring_noise.edge_shifts(edges, kick_times, period)


def test_missing_edge_fails():
    period = 222e-12
    edges, kick_times = synthetic_edges(period, [0.5e-12, 0.5e-12], [2.2, 4.6])
    edges[("ph2", True)] = np.delete(edges[("ph2", True)], 3)
    with pytest.raises(ring_noise.BenchError):
        ring_noise.edge_shifts(edges, kick_times, period)


def test_unordered_kicks_fail():
    period = 222e-12
    edges, kick_times = synthetic_edges(period, [0.5e-12, 0.5e-12], [2.2, 4.6])
    with pytest.raises(ring_noise.BenchError):
        ring_noise.edge_shifts(edges, kick_times[::-1], period)


# Frequency modulation by the shared nets

def test_dc_value_from_a_steady_current():
    # A DC value of -170 s/C and 5 uA move 4.5 GHz by -3.825 MHz
    shift = 4.5e9 * -170 * 5e-6
    assert ring_noise.dc_from_frequencies(4.5e9 + shift, 4.5e9 - shift, 5e-6) == pytest.approx(-170, rel=1e-9)
    assert ring_noise.dc_from_frequencies(4.5e9 - shift, 4.5e9 + shift, 5e-6) == pytest.approx(170, rel=1e-9)
    with pytest.raises(ring_noise.BenchError):
        ring_noise.dc_from_frequencies(float("nan"), 4.5e9, 5e-6)


def test_fm_of_a_known_voltage_noise():
    # 2 GHz/V on 10 nV/sqrt(Hz) gives S_f = 400 Hz^2/Hz, so S_phi = 400 / f^2
    gain, voltage = 2e9, 10e-9
    offsets = np.array([1e6, 1e7])
    assert ring_noise.fm_phase_noise((gain * voltage) ** 2 * np.ones(2), offsets) == pytest.approx(
        [4e-10, 4e-12], rel=1e-9)


def test_fm_of_a_garbled_density_fails():
    with pytest.raises(ring_noise.BenchError):
        ring_noise.fm_phase_noise([1.0, -1.0], [1e6, 1e7])
    with pytest.raises(ring_noise.BenchError):
        ring_noise.fm_phase_noise([1.0], [1e6, 1e7])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sensitivities_separate_coupled_nets(order):
    # Moving the first net also moves the second by half as much
    gains = np.array([-3e9, 5e9])
    moves = np.array([[2e-3, 1e-3], [0.0, 2e-3]])[list(order)]
    found = ring_noise.sensitivities(moves, moves @ gains)
    assert found == pytest.approx(gains, rel=1e-9)


def test_sensitivities_of_dependent_runs_fail():
    with pytest.raises(ring_noise.BenchError):
        ring_noise.sensitivities([[1e-3, 1e-3], [2e-3, 2e-3]], [1e6, 2e6])


# White and flicker parts

def sweep():
    return np.logspace(3, 10, 71)


def device_columns(frequencies, white=4e-24, flicker=1e-17):
    slow = np.sqrt(flicker / frequencies)
    return {"onoise_n.xring.nfixed_n1": np.sqrt(white + slow ** 2), "onoise_n.xring.nfixed_n1_1overf": slow}


def test_white_and_flicker_of_a_known_device():
    frequencies = sweep()
    columns = device_columns(frequencies)
    white, slow = ring_noise.white_and_flicker(frequencies, columns["onoise_n.xring.nfixed_n1"],
                                               columns["onoise_n.xring.nfixed_n1_1overf"], OFFSETS)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert slow == pytest.approx(1e-17 / OFFSETS, rel=1e-3)


# Devices of each group

def test_device_groups_of_the_cells():
    groups = {(instance, device.lower()): group for instance, device, group in ring_noise.device_groups(CELLS)}
    expected = {("xring", "nfixed_n1"): "stage", ("xring", "ninv_p2"): "stage", ("xring", "ntune_p3"): "stage",
                ("xring", "nband3_1"): "stage", ("xringbuf", "nfirst_n1"): "stage",
                ("xring", "ntune_pdiode"): "tuning", ("xring", "ntune_input"): "tuning",
                ("xring", "rwindow_top"): "tuning", ("xring", "nreplica_mirror"): "tuning",
                ("xring", "nbias_ndiode"): "bias", ("xring", "rbias_nfilter"): "bias",
                ("xring", "nbias_switch"): "bias", ("xbias", "rref"): "bias", ("xbias", "nmirror_ring"): "bias"}
    for key, group in expected.items():
        assert groups[key] == group, key
    assert sum(1 for group in groups.values() if group == "stage") > 3 * 14
