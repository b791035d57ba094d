"""Loop response of the charge-pump PLL"""

import math

import numpy as np
from scipy import signal


def filter_impedance(s, resistance, c1, c2):
    """Z(s) of R in series with C1, in parallel with C2."""
    total = c1 + c2
    return (1 + s * resistance * c1) / (s * total * (1 + s * resistance * c1 * c2 / total))


def open_loop(frequency, resistance, c1, c2, kvco_over_n, pump_current, delay=0.0):
    """G(s) = Ip Z(s) (Kvco/N) / s e^(-s Td), with Kvco/N in Hz/V and Ip in A."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = pump_current * filter_impedance(s, resistance, c1, c2) * kvco_over_n / s
    return gain * np.exp(-s * delay)


def closed_loop(frequency, *loop, **options):
    """Closed-loop transfer from reference phase to divided phase."""
    gain = open_loop(frequency, *loop, **options)
    return gain / (1 + gain)


def bandwidth_and_peaking(resistance, c1, c2, kvco_over_n, pump_current, delay=0.0,
                          points=200001, lowest=1e4, highest=1e9):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB)."""
    if min(resistance, c1, kvco_over_n, pump_current) <= 0 or c2 < 0 or delay < 0:
        raise ValueError("loop values must be positive")
    frequency = np.logspace(np.log10(lowest), np.log10(highest), points)
    magnitude_db = 20 * np.log10(np.abs(closed_loop(frequency, resistance, c1, c2, kvco_over_n,
                                                    pump_current, delay=delay)))
    return bandwidth_from_magnitude(frequency, magnitude_db)


def bandwidth_from_magnitude(frequency, magnitude_db):
    """Last -3 dB crossing (Hz, interpolated in log frequency) and peaking (dB) of a sampled response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude_db.shape or frequency.size < 2:
        raise ValueError("frequency and magnitude must be equal 1-D arrays")
    if not np.all(np.isfinite(magnitude_db)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the response holds a value that is not finite, or frequencies that do not rise")
    inside = np.nonzero(magnitude_db > -3.0)[0]
    if inside.size == 0 or inside[-1] == frequency.size - 1:
        raise ValueError("the -3 dB point lies outside the frequency grid")
    last = inside[-1]
    fraction = (-3.0 - magnitude_db[last]) / (magnitude_db[last + 1] - magnitude_db[last])
    bandwidth = 10 ** (np.log10(frequency[last]) + fraction *
                       (np.log10(frequency[last + 1]) - np.log10(frequency[last])))
    return float(bandwidth), max(float(magnitude_db.max()), 0.0)


def step_response(times, resistance, c1, c2, kvco_over_n, pump_current, delay=0.0, pade_order=6):
    """Divided phase at the given times after a unit reference phase step at zero, with the delay as a Pade
    approximant."""
    if min(resistance, c1, kvco_over_n, pump_current) <= 0 or c2 < 0 or delay < 0:
        raise ValueError("loop values must be positive")
    gain = pump_current * kvco_over_n
    # G(s) = gain (1 + s R C1) / (s^2 (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    numerator = np.array([gain * resistance * c1, gain])
    denominator = np.array([resistance * c1 * c2, c1 + c2, 0.0, 0.0])
    if delay > 0:
        delay_numerator, delay_denominator = pade_delay(delay, pade_order)
        numerator = np.polymul(numerator, delay_numerator)
        denominator = np.polymul(denominator, delay_denominator)
    closed = signal.lti(numerator, np.polyadd(denominator, numerator))
    times = np.asarray(times, dtype=float)
    if times.size == 0 or np.any(times < 0) or not np.all(np.isfinite(times)):
        raise ValueError("times must be finite and not negative")
    # Step from zero on an even grid, because the solver starts the step at its first time
    grid = np.linspace(0.0, max(float(times.max()), 1e-12), 20001)
    _, response = closed.step(T=grid)
    return np.interp(times, grid, response)


def zero_and_pole(resistance, c1, c2):
    """Filter zero and third pole, in Hz."""
    zero = 1 / (2 * np.pi * resistance * c1)
    pole = (c1 + c2) / (2 * np.pi * resistance * c1 * c2)
    return zero, pole


def pade_delay(delay, order):
    """Numerator and denominator of the Pade approximant of exp(-s*delay), highest power first."""
    terms = [math.factorial(2 * order - k) * math.factorial(order)
             / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k)) * delay ** k
             for k in range(order + 1)]
    numerator = np.array([term * (-1) ** k for k, term in enumerate(terms)])[::-1]
    return numerator, np.array(terms)[::-1]
