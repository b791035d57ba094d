"""Closed-loop benches of Rowvane"""

import argparse
import sys
from pathlib import Path

from benches import core, jitter_mode, lock_mode, model_mode, ramp_mode, spice, wave

MODES = {"lock": lock_mode.bench, "model": model_mode.bench, "seeds": model_mode.seeds_bench,
         "ramp": ramp_mode.bench, "jitter": jitter_mode.bench}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=list(MODES) + ["slice"])
    parser.add_argument("--corner", help="locked corner to run outside signoff (the benches run under signoff without it)")
    parser.add_argument("--folder", help="run folder outside signoff (default build/MODE/CORNER)")
    parser.add_argument("--band", type=int, default=15, help="band of the slice")
    parser.add_argument("--length-ns", type=float, default=40.0, help="length of the slice")
    arguments = parser.parse_args()
    corner = arguments.corner or ("tt" if arguments.mode == "slice" else None)
    folder = Path(arguments.folder or f"build/{arguments.mode}/{corner}").resolve()
    try:
        if arguments.mode == "slice":
            lock_mode.slice_bench(corner, folder, arguments.band, arguments.length_ns * 1e-9)
            return 0
        tally = spice.Tally()
        loop = core.signoff_loop(tally) if corner is None else core.corner_loop(corner, folder, tally)
        MODES[arguments.mode](loop)
    except (core.BenchError, spice.SimulationError, wave.WaveformError) as error:
        print(f"loop {arguments.mode}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
