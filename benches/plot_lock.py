"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import loop
import spice
import wave


def phase_track(table, vdd):
    t = table["time"]
    reference = wave.crossings(t, table["v(ref)"], vdd / 2)
    feedback = wave.crossings(t, table["v(fb)"], vdd / 2)
    errors = loop.pair_edges(reference, feedback)
    return reference[:errors.size], errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a lock bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args()

    try:
        settle = spice.read_table(arguments.run / "settle.txt")
        transistors = spice.read_table(arguments.run / "transistors.txt")
        settle_times, settle_errors = phase_track(settle, arguments.vdd)
        transistor_times, transistor_errors = phase_track(transistors, arguments.vdd)
    except (spice.SimulationError, loop.BenchError, wave.WaveformError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    # Draw both runs of the lock bench
    figure, (settle_axis, transistor_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    settle_axis.plot(settle_times * 1e9, settle_errors * 1e12, ".", markersize=3)
    settle_axis.set_xlabel("time (ns)")
    settle_axis.set_ylabel("fb - ref (ps)")
    settle_axis.set_title("Settling run: transistor front end, behavioural oscillator and divider", fontsize=9)
    transistor_axis.plot(transistor_times * 1e9, transistor_errors * 1e12, "o", markersize=3)
    transistor_axis.axhspan(-20, 20, color="0.9")
    transistor_axis.set_xlabel("time from the settled state (ns)")
    transistor_axis.set_ylabel("fb - ref (ps)")
    transistor_axis.set_title("Transistor run: every block as transistors, last 20 cycles judged", fontsize=9)
    figure.suptitle(f"Rowvane lock at 4.5 GHz, tt (schematic), written by benches/plot_lock.py", fontsize=9)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)
    print(f"plot_lock: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
