from pathlib import Path

import numpy as np
import pytest

from benches import mismatch, ring, spice, wave

CASES = Path(__file__).resolve().parent / "cases"


def geometric_bands(start=2.0e9, step=1.05, span=1.25):
    bottom = start * step ** np.arange(16)
    return bottom, bottom * span


def clock(frequency, cycles, points_per_cycle=100, vdd=0.7, start_period=None):
    """Square-ish clock whose first period may be stretched, as after start-up."""
    edges = [0.0]
    if start_period is not None:
        edges.append(start_period)
    while len(edges) < cycles + 1:
        edges.append(edges[-1] + 1 / frequency)
    t = np.linspace(0, edges[-1], cycles * points_per_cycle + 1)
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(edges) - 2)
    phase = (t - np.take(edges, index)) / np.diff(edges)[index]
    return t, vdd / 2 - vdd / 2 * np.cos(2 * np.pi * phase)


# Check tuning and overlap

def test_tuning_of_known_bands():
    bottom, top = geometric_bands()
    assert np.allclose(ring.tuning_pct(bottom, top), 100 * 0.25 / 2.25)


def test_tuning_catches_factor_of_two():
    bottom, top = geometric_bands()
    doubled = ring.tuning_pct(bottom, 2 * top)
    assert np.allclose(doubled, 100 * 1.5 / 3.5)
    assert not np.allclose(doubled, ring.tuning_pct(bottom, top), rtol=0.1)


def test_swapped_ends_turn_tuning_negative():
    bottom, top = geometric_bands()
    assert np.allclose(ring.tuning_pct(top, bottom), -100 * 0.25 / 2.25)


def test_overlap_of_known_bands():
    # Each band reaches 0.4 of its bottom past the next bottom, and the narrower width is 0.5 of it.
    bottom, top = geometric_bands()
    assert np.allclose(ring.overlap_pct(bottom, top), 80.0)


def test_overlap_catches_factor_of_two_in_spacing():
    bottom, top = geometric_bands(step=1.10)
    # 2.5 - 2.2 over 0.5
    assert np.allclose(ring.overlap_pct(bottom, top), 60.0)


def test_overlap_catches_swapped_band_order():
    bottom, top = geometric_bands()
    reversed_overlap = ring.overlap_pct(bottom[::-1], top[::-1])
    assert np.all(reversed_overlap > 100)
    assert not np.allclose(reversed_overlap, 80.0)


def test_overlap_uses_the_narrower_band():
    bottom = np.array([2.0, 2.4] + [2.4 + 0.4 * k for k in range(1, 15)]) * 1e9
    top = bottom + 1e9
    top[0] = bottom[0] + 0.5e9
    # Band 0 spans 2.0 to 2.5 GHz, band 1 starts at 2.4 GHz: 0.1 over the narrower 0.5
    assert ring.overlap_pct(bottom, top)[0] == pytest.approx(20.0)


def test_gap_between_bands_is_negative_overlap():
    bottom, top = geometric_bands()
    bottom[6] = top[5] * 1.02
    top[6] = bottom[6] * 1.25
    assert ring.overlap_pct(bottom, top)[5] < 0


@pytest.mark.parametrize("worst", [3, 12])
def test_least_overlap_found_at_either_end(worst):
    bottom, top = geometric_bands()
    bottom[worst + 1:] *= 1.08
    top[worst + 1:] *= 1.08
    overlaps = ring.overlap_pct(bottom, top)
    assert int(np.argmin(overlaps)) == worst
    assert ring.least(overlaps) == pytest.approx(overlaps[worst])
    assert ring.least(overlaps) < 80.0


def test_least_in_both_orders():
    assert ring.least([12.5, 11.2, 14.0]) == pytest.approx(11.2)
    assert ring.least([14.0, 11.2, 12.5]) == pytest.approx(11.2)
    assert ring.least([11.2, 12.5]) == ring.least([12.5, 11.2])


def test_least_tuning_found_at_either_end():
    bottom, top = geometric_bands()
    low_first = top.copy()
    low_first[0] = bottom[0] * 1.20
    low_last = top.copy()
    low_last[15] = bottom[15] * 1.20
    expected = 100 * 0.20 / 2.20
    assert ring.least(ring.tuning_pct(bottom, low_first)) == pytest.approx(expected)
    assert ring.least(ring.tuning_pct(bottom, low_last)) == pytest.approx(expected)


# Reject malformed sweeps

@pytest.mark.parametrize("bands", [15, 17])
def test_wrong_band_count_raises(bands):
    bottom = np.linspace(2e9, 5e9, bands)
    with pytest.raises(ring.BenchError):
        ring.tuning_pct(bottom, bottom * 1.2)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, -1e9])
def test_bad_frequency_raises(bad):
    bottom, top = geometric_bands()
    top[7] = bad
    with pytest.raises(ring.BenchError):
        ring.overlap_pct(bottom, top)


def test_least_of_nothing_raises():
    with pytest.raises(ring.BenchError):
        ring.least([])
    with pytest.raises(ring.BenchError):
        ring.least([1.0, np.nan])


# Read frequency from a waveform

def test_frequency_after_start_up():
    t, v = clock(4.5e9, 12, start_period=1.2 / 4.5e9)
    assert ring.settled_frequency(t, v, 0.7) == pytest.approx(4.5e9, rel=1e-4)


def test_frequency_catches_factor_of_two():
    t, v = clock(3.0e9, 12)
    measured = ring.settled_frequency(t, v, 0.7)
    assert measured == pytest.approx(3.0e9, rel=1e-4)
    assert measured != pytest.approx(6.0e9, rel=0.1)


def test_too_few_edges_raise():
    t, v = clock(3.0e9, ring.SKIP_EDGES + ring.PERIODS - 1)
    with pytest.raises(ring.BenchError):
        ring.settled_frequency(t, v, 0.7)


def test_drifting_clock_raises():
    t = np.linspace(0, 4e-9, 8001)
    # Frequency ramps from 3.0 to 3.3 GHz over the run
    phase = 3.0e9 * t + 0.5 * (0.3e9 / 4e-9) * t ** 2
    v = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    with pytest.raises(ring.BenchError):
        ring.settled_frequency(t, v, 0.7)


def test_missing_column_raises():
    t, v = clock(3.0e9, 12)
    with pytest.raises(ring.BenchError):
        ring.frequency_from_table({"time": t, "v(ph2)": v}, 0.7)
    with pytest.raises(ring.BenchError):
        ring.frequency_from_table({"v(ph1)": v}, 0.7)


def test_garbled_waveform_raises():
    t, v = clock(3.0e9, 12)
    v = v.copy()
    v[400] = np.nan
    with pytest.raises(wave.WaveformError):
        ring.frequency_from_table({"time": t, "v(ph1)": v}, 0.7)


def test_garbled_table_file_raises(tmp_path):
    path = tmp_path / "band00_30.txt"
    path.write_text(" time v(ph1)\n 0.0 0.0\n 1e-12 x\n 2e-12 0.1\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_run_length_covers_the_edges():
    stop, step = ring.run_length(2.0e9, 3.2e9)
    assert stop * 2.0e9 >= ring.SKIP_EDGES + ring.PERIODS + 1
    assert 1 / (3.2e9 * step) == pytest.approx(ring.STEPS_PER_PERIOD)


def test_run_length_known_answer():
    # 6.5 periods of 2 GHz, and 50 steps a period of 3.2 GHz
    stop, step = ring.run_length(2.0e9, 3.2e9)
    assert stop == pytest.approx(3.25e-9)
    assert step == pytest.approx(6.25e-12)


def test_run_length_caps_the_step_of_slow_bands():
    # 50 steps a period of 1.95 GHz would be 10.26 ps, beyond the cap
    stop, step = ring.run_length(1.7e9, 1.95e9)
    assert stop == pytest.approx(6.5 / 1.7e9)
    assert step == pytest.approx(6.75e-12)
    assert ring.run_length(1.0e9, 1.2e9)[1] == pytest.approx(6.75e-12)


def test_run_length_cap_meets_the_period_rule_at_its_edge():
    edge = 1 / (ring.STEPS_PER_PERIOD * ring.MAX_STEP_S)
    assert ring.run_length(2.0e9, 0.99 * edge)[1] == pytest.approx(ring.MAX_STEP_S)
    assert ring.run_length(2.0e9, 1.01 * edge)[1] == pytest.approx(ring.MAX_STEP_S / 1.01)


# Pick the worst band ends over the seeds

def ends(band0, band15):
    return {0: band0, 15: band15}


def test_worst_ends_of_known_seeds():
    nominal = ends(2.60e9, 5.20e9)
    seeds = [ends(2.55e9, 5.30e9), ends(2.71e9, 5.25e9), ends(2.58e9, 4.96e9)]
    assert ring.worst_band_ends(nominal, seeds) == (pytest.approx(2.71e9), pytest.approx(4.96e9))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ends_in_both_orders(order):
    nominal = ends(2.60e9, 5.20e9)
    seeds = [ends(2.50e9, 5.40e9), ends(2.62e9, 5.10e9), ends(2.80e9, 5.35e9), ends(2.55e9, 4.90e9)][::order]
    high, low = ring.worst_band_ends(nominal, seeds)
    assert high == pytest.approx(2.80e9)
    assert low == pytest.approx(4.90e9)


def test_worst_ends_take_band0_high_and_band15_low():
    # Swapping the sense of either pick would return 2.40 GHz or 5.60 GHz
    nominal = ends(2.60e9, 5.20e9)
    high, low = ring.worst_band_ends(nominal, [ends(2.40e9, 5.60e9), ends(2.70e9, 5.00e9)])
    assert (high, low) == (pytest.approx(2.70e9), pytest.approx(5.00e9))


def test_worst_ends_keep_a_worse_nominal():
    nominal = ends(2.90e9, 4.60e9)
    high, low = ring.worst_band_ends(nominal, [ends(2.70e9, 5.00e9), ends(2.80e9, 4.80e9)])
    assert (high, low) == (pytest.approx(2.90e9), pytest.approx(4.60e9))


def test_worst_ends_without_seeds_raise():
    with pytest.raises(ring.BenchError):
        ring.worst_band_ends(ends(2.6e9, 5.2e9), [])


@pytest.mark.parametrize("broken", [{0: 2.6e9}, {15: 5.2e9}, {}])
def test_worst_ends_with_a_missing_band_raise(broken):
    with pytest.raises(ring.BenchError):
        ring.worst_band_ends(ends(2.6e9, 5.2e9), [ends(2.5e9, 5.1e9), broken])


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, -2.6e9, "2.6e9", None])
def test_worst_ends_with_a_garbled_frequency_raise(bad):
    with pytest.raises(ring.BenchError):
        ring.worst_band_ends(ends(2.6e9, 5.2e9), [ends(2.5e9, 5.1e9), ends(bad, 5.0e9)])
    with pytest.raises(ring.BenchError):
        ring.worst_band_ends(ends(2.6e9, bad), [ends(2.5e9, 5.1e9)])


# Size the seed runs

def test_seed_bracket_of_known_frequency():
    slowest, fastest = ring.seed_bracket(4.0e9)
    assert slowest == pytest.approx(3.4e9)
    assert fastest == pytest.approx(4.2e9)


def test_seed_run_holds_enough_edges_at_the_slow_end():
    slowest, fastest = ring.seed_bracket(5.0e9)
    stop, step = ring.run_length(slowest, fastest)
    t, v = clock(slowest, int(stop * slowest))
    assert t[-1] <= stop
    assert ring.settled_frequency(t, v, 0.7) == pytest.approx(slowest, rel=1e-4)


@pytest.mark.parametrize("bad", [0.0, -4e9, np.nan, np.inf])
def test_seed_bracket_of_a_bad_frequency_raises(bad):
    with pytest.raises(ring.BenchError):
        ring.seed_bracket(bad)


# Offset the ring and the bias

def offsets_by_device(text):
    found = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].startswith("N"):
            found[f"{cell}.{words[0].lower()}"] = float(line.split("delvtrand=")[1].split()[0]) if "delvtrand=" in line else None
    return found


def test_seed_netlist_offsets_ring_and_bias_only():
    text, devices = ring.seed_netlist((CASES / "ring_seed_netlist.sp").read_text(), 3)
    found = offsets_by_device(text)
    assert devices == 3
    assert found["ringbuf.nbuf_n"] is None
    assert found["dcc.ndrive_n"] is None
    assert found["ring.nbias_pdiode"] == pytest.approx(mismatch.offset(3, "ring.nbias_pdiode", 36), rel=1e-5)
    assert found["ring.nfixed_n1"] == pytest.approx(mismatch.offset(3, "ring.nfixed_n1", 47), rel=1e-5)
    assert found["bias.nmirror_ring"] == pytest.approx(mismatch.offset(3, "bias.nmirror_ring", 256), rel=1e-5)


def test_seed_netlist_scales_sigma_with_fins():
    # 15 mV at one fin: 2.5 mV at 36 fins, 0.9375 mV at 256
    assert mismatch.sigma(36) == pytest.approx(2.5e-3)
    assert mismatch.sigma(256) == pytest.approx(0.9375e-3)


def test_seed_netlists_repeat_and_differ():
    source = (CASES / "ring_seed_netlist.sp").read_text()
    first, _ = ring.seed_netlist(source, 4)
    again, _ = ring.seed_netlist(source, 4)
    other, _ = ring.seed_netlist(source, 5)
    assert first == again
    assert offsets_by_device(first)["ring.nbias_pdiode"] != offsets_by_device(other)["ring.nbias_pdiode"]


def test_seed_netlist_keeps_the_passives_and_comments():
    text, _ = ring.seed_netlist((CASES / "ring_seed_netlist.sp").read_text(), 3)
    assert "Rbias_filter bias_in vbp {1.2meg*res_scale}" in text
    assert "$ long copy device" in text


def test_seed_netlist_without_bias_raises():
    source = (CASES / "ring_seed_netlist.sp").read_text()
    without_bias = source[:source.index(".subckt bias")]
    with pytest.raises(mismatch.MismatchError):
        ring.seed_netlist(without_bias, 1)


def test_seed_netlist_with_an_unsized_device_raises():
    source = (CASES / "ring_seed_netlist.sp").read_text().replace("l=2u nfin=36", "l=2u nfin={fins}")
    with pytest.raises(mismatch.MismatchError):
        ring.seed_netlist(source, 1)


# Build the deck

def test_band_code_sets_each_bit():
    lines = ring.ties(5)
    assert "Rtie_band0 band0 vdd 1000" in lines
    assert "Rtie_band1 band1 vss 1000" in lines
    assert "Rtie_band2 band2 vdd 1000" in lines
    assert "Rtie_band3 band3 vss 1000" in lines
    assert "Rtie_ring_en ring_en vdd 1000" in lines


def test_band_code_eight_is_the_top_bit():
    lines = ring.ties(8)
    assert "Rtie_band3 band3 vdd 1000" in lines
    assert "Rtie_band0 band0 vss 1000" in lines


def test_netlist_without_ring_raises():
    with pytest.raises(ring.BenchError):
        ring.check_cells(".subckt ringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss\n.ends ringbuf\n")


def test_netlist_without_load_or_bias_raises():
    text = ".subckt ring a\n.ends\n.SUBCKT ringbuf b\n.ends\n.subckt bias c\n.ends\n"
    with pytest.raises(ring.BenchError):
        ring.check_cells(text)
    ring.check_cells(text + ".subckt dcc d\n.ends\n")


def test_deck_takes_a_seed_netlist(tmp_path):
    text = ring.deck("seed03_band15_50", 15, 0.5, 0.7, 2e-9, 4e-12, tmp_path / "h.sp", tmp_path / "netlist_seed03.sp")
    assert f".include {tmp_path / 'netlist_seed03.sp'}" in text
    assert "wrdata seed03_band15_50.txt v(ph1)" in text


def test_deck_holds_the_window_voltage(tmp_path):
    text = ring.deck("band03_70", 3, 0.7, 0.665, 2e-9, 4e-12, tmp_path / "h.sp", tmp_path / "n.sp")
    assert "Vctrl vctrl 0 0.465500" in text
    assert ".options method=trap rshunt=1e12" in text
    assert text.rstrip().endswith(".end")
    assert "rusage all" in text
