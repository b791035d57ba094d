"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import core, lock_mode, spice, wave


def phase_track(table, vdd):
    t = table["time"]
    reference = wave.crossings(t, table["v(ref)"], vdd / 2)
    feedback = wave.crossings(t, table["v(fb)"], vdd / 2)
    errors = lock_mode.pair_edges(reference, feedback)
    return reference[-errors.size:], errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a lock bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--corner", default="tt", help="corner of the run, for the title")
    arguments = parser.parse_args()

    try:
        settle = spice.read_table(arguments.run / "settle.txt")
        transistors = spice.read_table(arguments.run / "transistors.txt")
        model = spice.read_table(arguments.run / "model.txt")
        settle_times, settle_errors = phase_track(settle, arguments.vdd)
        transistor_times, transistor_errors = phase_track(transistors, arguments.vdd)
        if model["time"].size != settle_times.size or not np.allclose(model["time"], settle_times, rtol=0,
                                                                        atol=1e-15):
            raise core.BenchError("the model's track does not follow the settling run's reference edges")
    except (spice.SimulationError, core.BenchError, wave.WaveformError, KeyError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    # Draw both runs of the lock bench, the model over the settling run
    figure, (settle_axis, transistor_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    settle_axis.plot(settle_times * 1e9, settle_errors * 1e12, ".", markersize=3, label="settling run (schematic)")
    settle_axis.plot(model["time"] * 1e9, model["model_error"] * 1e12, "-", linewidth=0.8, color="C3",
                     label="model from the same start")
    settle_axis.legend(fontsize=8)
    settle_axis.set_xlabel("time (ns)")
    settle_axis.set_ylabel("fb - ref (ps)")
    settle_axis.set_title("Settling run: transistor front end, behavioural oscillator and divider", fontsize=9)
    transistor_axis.plot(transistor_times * 1e9, transistor_errors * 1e12, "o", markersize=3)
    transistor_axis.axhspan(-20, 20, color="0.9")
    transistor_axis.set_xlabel("time from the settled state (ns)")
    transistor_axis.set_ylabel("fb - ref (ps)")
    transistor_axis.set_title("Transistor run: every block as transistors, last 20 cycles judged", fontsize=9)
    figure.suptitle(f"Rowvane lock at 4.5 GHz, {arguments.corner}, run {arguments.run}\n"
                    "schematic and model, written by benches/plot_lock.py", fontsize=9)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)
    print(f"plot_lock: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
