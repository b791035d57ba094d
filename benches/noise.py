"""ngspice noise tables"""

import math

import numpy as np

from benches import blocks, spice


class NoiseError(RuntimeError):
    pass


# Vector names

def noise_vector(instance, device):
    """ngspice's output noise vector of a device in a subcircuit instance, as .noise names it."""
    kind = device[0].lower()
    return f"onoise_{kind}.{instance.lower()}.{device.lower()}" if instance else f"onoise_{device.lower()}"


def noisy_elements(netlist_text, cell):
    """Name and the two nets that place it (drain and source, or both ends) of every transistor and resistor
    of a subcircuit."""
    _, lines = blocks.subckt(netlist_text, cell)
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            found.append((words[0], words[1].lower(), words[3].lower()))
        elif kind == "r":
            found.append((words[0], words[1].lower(), words[2].lower()))
    return found


def element_groups(body, netlist_text):
    """Noise vector name of every resistor and transistor of the placed blocks, with its instance's name.

    Elements at the deck's top level are the bench's own sources and stand-in loads, grouped as "deck".
    """
    groups = {}
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX":
            instance = words[0].lower()
            cell = [word for word in words[1:] if "=" not in word][-1]
            for name, _, _ in noisy_elements(netlist_text, cell):
                groups[noise_vector(instance, name)] = instance
        elif words[0][0] in "nNrR":
            groups[noise_vector("", words[0])] = "deck"
    return groups


# Control lines

# Newton's method and source stepping, without gmin steps or the transient operating point
QUICK_OPERATING_POINT = "optran 1 0 1 0 0 0"


def noise_control(output, source, name, sweep, held=False):
    """A .noise sweep (low, high, points a decade) of the output against the source, written whole to name.txt.

    With held set, the operating point's output level is printed first as the value "held".
    """
    low, high, per_decade = sweep
    first = ["op", f"let held = {output}", "print held"] if held else []
    return first + [f"noise {output} {source} dec {per_decade} {low:.6g} {high:.6g} 1", "setplot noise1",
                    f"wrdata {name}.txt all"]


# Tables

def density(values, frequencies, name):
    """A density checked to be finite, not negative and of the frequencies' length."""
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(frequencies):
        raise NoiseError(f"{name} holds {values.size} points against {np.size(frequencies)} frequencies")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"{name} holds a value that is not a finite density")
    return values


def read_noise(path, sweep):
    """A wrdata table of the noise1 plot, with a rising frequency column of at least the sweep's points."""
    try:
        table = spice.read_table(path)
    except spice.SimulationError as failure:
        raise NoiseError(str(failure)) from None
    if "frequency" not in table:
        raise NoiseError(f"{path} holds no frequency column")
    frequencies = table["frequency"]
    low, high, per_decade = sweep
    points = math.log10(high / low) * per_decade + 1
    if frequencies.size < points or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{path} holds {frequencies.size} frequencies, {points:.0f} expected in rising order")
    return table


def noise_table(path, vectors, sweep):
    """Frequencies and each named vector (unit/sqrt(Hz)) of a .noise table; a missing vector fails."""
    table = read_noise(path, sweep)
    found = {}
    for vector in vectors:
        if vector not in table:
            raise NoiseError(f"{path} holds no vector {vector}")
        found[vector] = density(table[vector], table["frequency"], f"{vector} in {path}")
    return table["frequency"], found


def group_noise(table, groups, tolerance=1e-3):
    """Frequency and the output density (unit^2/Hz) of each group from a wrdata table of the noise1 plot.

    The devices' densities must add up, in power, to onoise_spectrum, so a device that the names miss fails.
    """
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError("the noise table holds no frequency or onoise_spectrum")
    frequencies = np.asarray(table["frequency"], dtype=float)
    total = density(np.asarray(table["onoise_spectrum"], dtype=float) ** 2, frequencies, "onoise_spectrum")
    powers = {}
    for name, group in groups.items():
        if name not in table:
            continue
        powers[group] = powers.get(group, 0.0) + density(np.asarray(table[name], dtype=float) ** 2, frequencies, name)
    if not powers:
        raise NoiseError("the noise table names none of the deck's devices")
    summed = sum(powers.values())
    if not np.allclose(summed, total, rtol=tolerance, atol=0):
        worst = float(np.max(np.abs(summed - total) / np.maximum(total, 1e-300)))
        raise NoiseError(f"the devices' noise misses the total by up to {100 * worst:.2f} %")
    return frequencies, powers


# Interpolation

def log_interp(offsets, frequencies, values):
    """A density interpolated in log-log onto the offsets, which must lie within the noise run's frequencies."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("the noise run's frequencies do not rise from a positive frequency")
    if np.any(offsets < frequencies[0] * (1 - 1e-9)) or np.any(offsets > frequencies[-1] * (1 + 1e-9)):
        raise NoiseError(f"offsets reach outside the noise sweep of {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    values = density(values, frequencies, "a noise density")
    floor = max(float(values.max()) * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(np.maximum(values, floor))))
