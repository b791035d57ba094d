"""Phase noise plot"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import core, jitter_mode

LABELS = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker", "tuning": "ring's tuning converter",
          "bias": "bias (ring and pump)", "pump": "charge pump", "resistor": "filter", "divider": "divider",
          "pfd": "PFD", "refbuf": "reference buffer"}


def worst_table(run):
    """The one phase noise table of a jitter bench run, and its ratio."""
    found = sorted(Path(run).glob("phase_noise_n*.txt"))
    if len(found) != 1:
        raise jitter_mode.BenchError(f"{run} holds {len(found)} phase noise tables, not one")
    match = re.fullmatch(r"phase_noise_n(\d+)\.txt", found[0].name)
    if not match or int(match.group(1)) not in jitter_mode.RATIOS:
        raise jitter_mode.BenchError(f"{found[0].name} names no divide ratio")
    return int(match.group(1)), jitter_mode.read_table(found[0])


def head_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=core.ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise jitter_mode.BenchError("the commit cannot be read from git; give --commit")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a jitter bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", default="tt", help="corner of the run, for the title")
    parser.add_argument("--commit", help="commit that made the run (default: the checked-out commit)")
    arguments = parser.parse_args()

    try:
        ratio, table = worst_table(arguments.run)
        commit = arguments.commit or head_commit()
    except jitter_mode.BenchError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    carrier = ratio * core.REFERENCE_HZ
    offsets = table["offset_hz"]
    total_ps = jitter_mode.rms_ps(offsets, table["total"], carrier)
    print(f"plot_noise: N = {ratio}, {total_ps:.3f} ps rms", file=sys.stderr)

    # Draw each source and the total in dBc/Hz
    figure, axis = plt.subplots(figsize=(8, 5))
    for index, name in enumerate(jitter_mode.SOURCES):
        share = jitter_mode.rms_ps(offsets, table[name], carrier)
        axis.semilogx(offsets, jitter_mode.dbc_per_hz(table[name]), color=f"C{index}", linewidth=1.0,
                      label=f"{LABELS[name]}, {share:.2f} ps")
    axis.semilogx(offsets, jitter_mode.dbc_per_hz(table["total"]), color="black", linewidth=2.0,
                  label=f"total, {total_ps:.2f} ps rms")
    peak = float(jitter_mode.dbc_per_hz(table["total"]).max())
    axis.set_ylim(peak - 60, peak + 10)
    axis.set_xlim(offsets[0], offsets[-1])
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.set_title(f"Rowvane phase noise by source at N = {ratio} ({carrier / 1e9:.1f} GHz), {arguments.corner}, "
                   f"jitter bench run {arguments.run} at commit {commit}\n"
                   "estimate from simulated sensitivities and device noise, model, written by benches/plot_noise.py",
                   fontsize=8)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"plot_noise: wrote {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
