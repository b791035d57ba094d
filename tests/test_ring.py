import numpy as np
import pytest

import ring
import spice
import wave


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
    stop, step = ring.run_length(2.0e9, 2.3e9)
    assert stop * 2.0e9 >= ring.SKIP_EDGES + ring.PERIODS + 1
    assert 1 / (2.3e9 * step) == pytest.approx(ring.STEPS_PER_PERIOD)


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


def test_deck_holds_the_window_voltage(tmp_path):
    text = ring.deck("band03_70", 3, 0.7, 0.665, 2e-9, 4e-12, tmp_path / "h.sp", tmp_path / "n.sp")
    assert "Vctrl vctrl 0 0.465500" in text
    assert text.rstrip().endswith(".end")
    assert "rusage all" in text
