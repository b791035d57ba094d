"""Nominal loop parameters of the logic bench"""

# Writes logic_nominal.json beside this file from round values typed in from the design. They are not
# measurements: band b runs at 2.5 GHz * 1.057**b at mid-window and tunes linearly by +-15 % across the window
# from 0.3 to 0.7 of 0.7 V, at 25 C alone.

import json
from pathlib import Path

VDD = 0.7
BANDS = 16
VOLTAGES = (0.21, 0.28, 0.35, 0.42, 0.49)
SPREAD = 0.15

LIMITER = {
    "rs_ohm": 5e3,
    "trip_high_v": 0.1,
    "trip_low_v": -0.1,
    "memory_s": 50e-9,
    "hold_s": 2e-9,
    "strike_peak_a": 1e-3,
    "charge_positive_c": 3e-15,
    "charge_negative_c": -3e-15,
}


def band_table(band):
    middle = 2.5e9 * 1.057 ** band
    row = [round(middle * (1 + SPREAD * (voltage - 0.5 * VDD) / (0.2 * VDD)) / 1e6) * 1e6 for voltage in VOLTAGES]
    return {"voltages_v": list(VOLTAGES), "temperatures_c": [25.0], "frequencies_hz": [row]}


def parameters():
    return {
        "vdd": VDD,
        "reference_hz": 250e6,
        "up_a": 10e-6,
        "down_a": 10e-6,
        "reset_s": 55e-12,
        "divider_delay_s": 30e-12,
        "resistance_ohm": 8.45e3,
        "c1_f": 56.2e-12,
        "c2_f": 1.2e-12,
        "preset_v": 0.5 * VDD,
        "preset_resistance_ohm": 25e3,
        "tuning": {str(band): band_table(band) for band in range(BANDS)},
        "limiter": LIMITER,
    }


def text(values):
    """JSON with one line for each field and each band."""
    lines = []
    for name, value in values.items():
        if name == "tuning":
            bands = [f'  "{band}": {json.dumps(table)}' for band, table in value.items()]
            lines.append(' "tuning": {\n' + ",\n".join(bands) + "\n }")
        else:
            lines.append(f' "{name}": {json.dumps(value)}')
    return "{\n" + ",\n".join(lines) + "\n}\n"


if __name__ == "__main__":
    path = Path(__file__).with_suffix(".json")
    path.write_text(text(parameters()))
    print(f"wrote {path}")
