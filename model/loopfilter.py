"""Loop response of the charge-pump PLL"""

import numpy as np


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
    inside = np.nonzero(magnitude_db > -3.0)[0]
    if inside.size == 0 or inside[-1] == frequency.size - 1:
        raise ValueError("the -3 dB point lies outside the frequency grid")
    last = inside[-1]
    fraction = (-3.0 - magnitude_db[last]) / (magnitude_db[last + 1] - magnitude_db[last])
    bandwidth = 10 ** (np.log10(frequency[last]) + fraction *
                       (np.log10(frequency[last + 1]) - np.log10(frequency[last])))
    return bandwidth, max(float(magnitude_db.max()), 0.0)


def zero_and_pole(resistance, c1, c2):
    """Filter zero and third pole, in Hz."""
    zero = 1 / (2 * np.pi * resistance * c1)
    pole = (c1 + c2) / (2 * np.pi * resistance * c1 * c2)
    return zero, pole
