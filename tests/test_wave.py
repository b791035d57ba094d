import numpy as np
import pytest

from benches import wave


def square(frequency, duty, cycles, points_per_cycle=400, delay=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points_per_cycle + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def test_crossings_interpolate_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(wave.crossings(t, v, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(wave.crossings(t, v, 0.25, rising=False), [1.75])


def sine(frequency, cycles, points_per_cycle=400):
    t = np.linspace(0, cycles / frequency, cycles * points_per_cycle + 1)
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * t)


def test_frequency_of_known_clock():
    t, v = sine(4.5e9, 20)
    assert wave.frequency(t, v, 0.35) == pytest.approx(4.5e9, rel=1e-6)


def test_frequency_tells_double_from_single():
    t, v = sine(3.0e9, 20)
    measured = wave.frequency(t, v, 0.35)
    assert measured == pytest.approx(3.0e9, rel=1e-6)
    assert measured != pytest.approx(6.0e9, rel=0.1)


def test_duty_of_known_clock_both_ways():
    t, v = square(3.0e9, 0.35, 20)
    assert wave.duty(t, v, 0.35) == pytest.approx(0.35, abs=2e-3)
    t, v = square(3.0e9, 0.65, 20)
    assert wave.duty(t, v, 0.35) == pytest.approx(0.65, abs=2e-3)


def test_too_few_edges_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(wave.WaveformError):
        wave.frequency(t, np.zeros_like(t), 0.35)


def test_garbled_waveform_fails():
    t = np.linspace(0, 1e-9, 10)
    v = np.ones(10)
    v[3] = np.nan
    with pytest.raises(wave.WaveformError):
        wave.crossings(t, v, 0.5)
    with pytest.raises(wave.WaveformError):
        wave.crossings(t[:5], v, 0.5)
    with pytest.raises(wave.WaveformError):
        wave.crossings(t[::-1], np.ones(10), 0.5)
