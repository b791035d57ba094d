"""Trip readings of one seed with the ramps in both orders"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from benches import blocks, core, mismatch, spice, strike, wave

ORDERS = ((1, -1), (-1, 1))
TOLERANCE_V = 1e-3


class BenchError(RuntimeError):
    pass


def differences(first, second):
    """Difference of each comparator's trip point between two readings, in volts."""
    if set(first) != {1, -1} or set(second) != {1, -1}:
        raise BenchError("each reading needs the trip point of both comparators")
    found = {}
    for polarity in (1, -1):
        values = (first[polarity], second[polarity])
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise BenchError(f"a trip point of the {'positive' if polarity > 0 else 'negative'} comparator is "
                             f"{values!r}")
        found[polarity] = abs(values[0] - values[1])
    return found


def combined(bench, seed, deck, order):
    """Trip points read the old way, both ramps in the seed run behind its strikes, and whether divert was high
    within the guard before each reading."""
    delays = list(strike.SEED_DELAYS)
    pulse_end = strike.FIRST_EDGE + len(delays) * strike.PERIOD
    strikes = [(pulse_end + 0.3 * strike.PERIOD, 1e-3, 1), (pulse_end + 2.3 * strike.PERIOD, 1e-3, -1)]
    ramps = [(pulse_end + (3 + index) * strike.PERIOD + 0.4e-9, polarity) for index, polarity in enumerate(order)]
    lines = [bench.preload()]
    for time, polarity in ramps:
        points = " ".join(f"{t:.6e} {polarity * strike.RAMP_TOP * bench.ip * i:.6e}"
                          for t, i in strike.ramp_points(time, strike.RAMP_LENGTH, 1.0))
        lines.append(f"Iramp_{strike.SIGN_NAMES[polarity]} 0 pump_out PWL({points})")
    name = f"seed{seed}_combined_{'_'.join(strike.SIGN_NAMES[polarity] for polarity in order)}"
    _, table = bench.transient(name, deck, bench.nodesets[True], stop=ramps[-1][0] + strike.RAMP_LENGTH,
                               strikes=strikes, fb_delays=delays, extra="\n".join(lines))
    t = table["time"]
    sense = table["v(pump_out)"] - table["v(xlim.lim)"]
    trips, clear = {}, {}
    for time, polarity in ramps:
        keep = (t >= time) & (t <= time + strike.RAMP_LENGTH)
        tripped = bench.vdd - table[f"v({strike.TRIP_NODES[polarity]})"][keep]
        if strike.count_pulses(t[keep], tripped, bench.level, time) == 0:
            raise BenchError(f"{name}: a comparator did not trip on its ramp")
        moment = float(wave.crossings(t[keep], tripped, bench.level, rising=True)[0])
        trips[polarity] = float(np.interp(moment, t, sense))
        try:
            strike.check_divert_clear(table, [moment], bench.level)
            clear[polarity] = True
        except strike.BenchError:
            clear[polarity] = False
    return trips, clear


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--seed", type=int, default=8)
    parser.add_argument("--folder", help="run folder (default build/ramp_order/CORNER)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or f"build/ramp_order/{arguments.corner}").resolve()
    try:
        header, netlist, vdd = core.corner_files(arguments.corner, folder)
        params = core.locked_corner(arguments.corner).get("params", {})
        values = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": vdd, "SIGNOFF_CAP_SCALE": params.get("cap_scale", 1.0),
                  "SIGNOFF_RES_SCALE": params.get("res_scale", 1.0), "SIGNOFF_HEADER": header,
                  "SIGNOFF_NETLIST": netlist}
        with blocks.environment(values):
            bench = strike.Bench()

        # Find the operating point and the pump's bias current
        bench.nodesets = {True: bench.operating_point("op_limiter", bench.deck, True)}
        _, table = bench.transient("ip", bench.deck, bench.nodesets[True], stop=strike.FIRST_EDGE / 2)
        bench.ip = abs(float(table["i(vibcp)"][0]))
        deck, _ = bench.seed_deck(arguments.seed, saved=[bench.zero] + list(strike.TRIP_NODES.values()))

        # Read the trip points in each order, ramps alone and then the old way
        alone, together = [], []
        for order in ORDERS:
            alone.append(bench.seed_trips(arguments.seed, deck, order=order))
            together.append(combined(bench, arguments.seed, deck, order))
            label = " then ".join(strike.SIGN_NAMES[polarity] for polarity in order)
            spice.progress(f"{label}: ramps alone {alone[-1][1] * 1e3:+.2f} and {alone[-1][-1] * 1e3:+.2f} mV; "
                           f"in the seed run {together[-1][0][1] * 1e3:+.2f} and {together[-1][0][-1] * 1e3:+.2f} mV, "
                           f"divert clear {together[-1][1][1]} and {together[-1][1][-1]}")
        apart = differences(*alone)
        old = differences(together[0][0], together[1][0])
    except (spice.SimulationError, strike.BenchError, mismatch.MismatchError, wave.WaveformError, core.BenchError,
            BenchError) as failure:
        print(f"ramp order: {failure}", file=sys.stderr)
        return 1

    for polarity, name in ((1, "pos"), (-1, "neg")):
        for order, reading in zip(ORDERS, alone):
            print(f"trip_{name}_{'_'.join(strike.SIGN_NAMES[sign] for sign in order)}_first_mv = "
                  f"{reading[polarity] * 1e3:.3f}")
        for order, (reading, clear) in zip(ORDERS, together):
            print(f"combined_trip_{name}_{'_'.join(strike.SIGN_NAMES[sign] for sign in order)}_first_mv = "
                  f"{reading[polarity] * 1e3:.3f}")
            print(f"combined_clear_{name}_{'_'.join(strike.SIGN_NAMES[sign] for sign in order)}_first = "
                  f"{int(clear[polarity])}")
        print(f"order_difference_{name}_mv = {apart[polarity] * 1e3:.3f}")
        print(f"combined_order_difference_{name}_mv = {old[polarity] * 1e3:.3f}")
    bench.tally.print_totals()
    if max(apart.values()) > TOLERANCE_V:
        print(f"ramp order: the trip points move by more than {TOLERANCE_V * 1e3:g} mV with the order", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
