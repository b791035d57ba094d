"""Fake rings and corners of the model bench's tests"""

from benches import spice
from model import pll

REFERENCE_HZ = 250e6
VDD = 0.7
VOLTAGES = [0.21, 0.28, 0.35, 0.42, 0.49]

# Loop responses by (ratio, temperature), each extreme at another case
RESPONSES = {(12, -40.0): {"bandwidth_hz": 5.1e6, "peaking_db": 0.55},
             (18, -40.0): {"bandwidth_hz": 4.4e6, "peaking_db": 0.60},
             (12, 125.0): {"bandwidth_hz": 4.6e6, "peaking_db": 0.81},
             (18, 125.0): {"bandwidth_hz": 3.9e6, "peaking_db": 0.70}}


def geometric(band, bottom=2.5e9, step=1.055):
    return bottom * step ** band


def parameters(tuning, **changes):
    """The plan's filter and a 10 uA pump around a tuning table."""
    values = dict(vdd=VDD, reference_hz=REFERENCE_HZ, up_a=10e-6, down_a=10e-6, reset_s=0.0, divider_delay_s=0.0,
                  resistance_ohm=9.5e3, c1_f=50e-12, c2_f=1.2e-12, preset_v=0.35, preset_resistance_ohm=25e3,
                  tuning=tuning, limiter=pll.nominal_parameters().limiter)
    values.update(changes)
    return pll.Parameters(**values)


def linear_parameters(kvco=3.4e9, centre=4e9, band=5, other=None, **changes):
    """A band linear in vctrl at 25 C, and another band 10 % faster if `other` names it."""
    bands = {str(band): {"voltages_v": VOLTAGES, "temperatures_c": [25.0],
                         "frequencies_hz": [[centre + kvco * (voltage - 0.35) for voltage in VOLTAGES]]}}
    if other is not None:
        bands[str(other)] = {"voltages_v": VOLTAGES, "temperatures_c": [25.0],
                             "frequencies_hz": [[1.1 * centre + kvco * (voltage - 0.35) for voltage in VOLTAGES]]}
    return parameters(pll.Tuning(bands), **changes)


class FakeCorner:
    def __init__(self, folder, temperature=25, netlist=None):
        self.header = folder / "header.spice"
        self.header.write_text(f".temp {temperature}\n")
        self.netlist = folder / "cells.spice" if netlist is None else netlist
        self.folder = folder
        self.vdd = VDD
        self.tally = spice.Tally()
        self.res_scale = self.cap_scale = 1.0


class FakeRing:
    """Band b at 2.5 GHz * 1.055**b at mid-window, drifting by `drift` from cold to hot, with a gain per volt that
    falls with temperature.

    A seed's ring runs every band `scale` times faster, with its gain per volt times `gains`, one factor or one
    for each temperature.
    """

    GAIN = {-40.0: 0.9, 25.0: 0.8, 125.0: 0.6}

    def __init__(self, scale=1.0, gains=1.0, drift=0.01):
        self.scale, self.gains, self.drift = scale, gains, drift
        self.calls = []

    def middle(self, band, temperature):
        return self.scale * geometric(band) * (1 - self.drift * (temperature + 40) / 165)

    def gain(self, temperature):
        factor = self.gains[temperature] if isinstance(self.gains, dict) else self.gains
        return factor * self.GAIN[temperature]

    def ring_point(self, band, vctrl, temperature, lowest_hz):
        self.calls.append((band, vctrl, temperature, lowest_hz))
        return self.middle(band, temperature) * (1 + self.gain(temperature) * (vctrl - 0.35))
