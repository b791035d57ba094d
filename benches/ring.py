"""Ring oscillator bench"""

import math
import re
import sys

import numpy as np

from benches import mismatch, spice, wave

BANDS = 16
WINDOW = (0.3, 0.5, 0.7)
SKIP_EDGES = 2
PERIODS = 3
STEPS_PER_PERIOD = 50
# Keep every step at 6.75 ps or less, close to the corrector bench's own 6.7 ps at 3.0 GHz, because the buffer
# and the corrector switch in a few ps whatever the ring's period. At ff and -40 C runs with 8 ps steps stopped
# on a time step too small, and once one Newton step fails ngspice restarts the shorter step from the failed
# iterate and never recovers.
MAX_STEP_S = 6.75e-12
SETTLED = 1e-3
SOURCE_OHMS = 1000
FIRST_GUESS_HZ = (1.5e9, 3.2e9)
TOP_OVER_BOTTOM = 1.5
NEXT_BAND = 1.15
REQUIRED_CELLS = ("ring", "ringbuf", "dcc", "bias")
END_BANDS = (0, BANDS - 1)
SEEDS = range(1, 11)
SEED_CELLS = ("ring", "bias")
CHECK_DEVICE = "ring.nfixed_p1"
# Size a seed's run for 0.85 of the nominal frequency, about five sigma below, and its step for 1.05
SEED_BRACKET = (0.85, 1.05)

# Load ck_div with a copy of the divider's clocked input devices (8 fins), not the whole divider. The
# ring's frequency does not depend on what lies past the buffer, and the divider's 194 devices would
# triple the time of every run.
DIVIDER_INPUT = """.subckt divider_input ck fb vdd vss
Ninput_p fb ck vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7
Ninput_n fb ck vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7
.ends divider_input
"""

WIRES = ["ph1", "ph2", "ph3", "ck_div", "ck_dcc", "band0", "band1", "band2", "band3", "ring_en", "ib_ring",
         "ib_dcc", "dcc_en", "fb", "clk_spine"]


class BenchError(RuntimeError):
    pass


# Compare the bands

def checked_bands(bottom, top):
    """Both window ends as arrays of BANDS finite, positive frequencies."""
    bottom = np.asarray(bottom, dtype=float)
    top = np.asarray(top, dtype=float)
    for name, values in (("bottom", bottom), ("top", top)):
        if values.shape != (BANDS,):
            raise BenchError(f"{name} of the window holds {values.size} bands, not {BANDS}")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise BenchError(f"{name} of the window holds a frequency that is not a positive number")
    return bottom, top


def tuning_pct(bottom, top):
    """Half-range of each band about its centre, in %."""
    bottom, top = checked_bands(bottom, top)
    return 100 * (top - bottom) / (top + bottom)


def overlap_pct(bottom, top):
    """Overlap of each band with the next, as a share of the narrower width, in %."""
    bottom, top = checked_bands(bottom, top)
    width = top - bottom
    narrower = np.minimum(width[:-1], width[1:])
    if np.any(narrower <= 0):
        raise BenchError("a band has no width, so its overlap is undefined")
    return 100 * (top[:-1] - bottom[1:]) / narrower


def worst_band_ends(nominal, seeds):
    """Highest band 0 and lowest band 15 at mid-window over the nominal run and every seed."""
    runs = [nominal] + list(seeds)
    if len(runs) < 2:
        raise BenchError("no mismatch seed was run")
    for index, run in enumerate(runs):
        label = "the nominal run" if index == 0 else f"seed run {index}"
        for band in END_BANDS:
            if band not in run:
                raise BenchError(f"{label} holds no band {band}")
            value = run[band]
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
                raise BenchError(f"{label} holds band {band} at {value!r}, not a positive frequency")
    low, high = END_BANDS
    return max(float(run[low]) for run in runs), min(float(run[high]) for run in runs)


def least(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite value to take the least of")
    return float(values.min())


def settled_frequency(t, v, vdd):
    """Mean frequency after start-up, checked to be steady within SETTLED."""
    edges = wave.crossings(t, v, vdd / 2, rising=True)[SKIP_EDGES:]
    if edges.size < PERIODS + 1:
        raise BenchError(f"{edges.size} rising edges after start-up, {PERIODS + 1} needed")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    if abs(early - late) > SETTLED * late:
        raise BenchError(f"period still moving: {early * 1e12:.3f} ps then {late * 1e12:.3f} ps")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_from_table(table, vdd):
    for column in ("time", "v(ph1)"):
        if column not in table:
            raise BenchError(f"the simulation wrote no '{column}' column")
    return settled_frequency(table["time"], table["v(ph1)"], vdd)


def run_length(slowest, fastest):
    """Stop time and step for a run whose frequency lies between slowest and fastest."""
    stop = (SKIP_EDGES + PERIODS + 1.5) / slowest
    step = min(1 / (fastest * STEPS_PER_PERIOD), MAX_STEP_S)
    return stop, step


def seed_bracket(nominal):
    """Slowest and fastest frequency a seed run is sized for."""
    if not math.isfinite(nominal) or nominal <= 0:
        raise BenchError(f"nominal frequency {nominal!r} is not a positive number")
    return SEED_BRACKET[0] * nominal, SEED_BRACKET[1] * nominal


def seed_netlist(text, seed):
    """The netlist with threshold offsets on every device of the ring and the bias."""
    text, offsets = mismatch.rewrite(text, seed, SEED_CELLS)
    return text, len(offsets)


# Build the decks

def defined_cells(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}


def check_cells(netlist_text):
    missing = [name for name in REQUIRED_CELLS if name not in defined_cells(netlist_text)]
    if missing:
        raise BenchError(f"the netlist defines no {', '.join(missing)}")


def ties(band, vdd_node="vdd", vss_node="vss"):
    """Static logic inputs, each through the source impedance of a driver."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(ring_en=1, dcc_en=1)
    return [f"Rtie_{name} {name} {vdd_node if level else vss_node} {SOURCE_OHMS}" for name, level in levels.items()]


def deck(name, band, fraction, vdd, stop, step, header, netlist):
    lines = [f"* Ring bench, band {band}, vctrl {fraction}*vdd", f".include {header}", f".include {netlist}"]
    lines += [DIVIDER_INPUT]
    lines += [
        "Xring vctrl band0 band1 band2 band3 ring_en ib_ring ph1 ph2 ph3 vdd vss ring",
        "Xringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss ringbuf",
        "Xdivider ck_div fb vdd vss divider_input",
        "Xdcc ck_dcc dcc_en ib_dcc clk_spine vdd vss dcc",
        "Xbias vdd vdd ib_ring ib_dcc vdd vss bias",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vctrl vctrl 0 {fraction * vdd:.6f}",
    ]
    lines += ties(band)
    lines += [f"Cw_{wire} {wire} vss {{0.5f*wire_scale}}" for wire in WIRES]
    lines += ["Cw_vctrl vctrl vss {2f*wire_scale}", "Cspine clk_spine vss 50f"]
    # Clamp all three phases for the operating point. With one phase left free, the Newton
    # solve falls back on gmin stepping and the tied-terminal band capacitors report a singular matrix.
    # Shunt every node with 1 pS as well, because at ss and -40 C the operating point still failed at a
    # few bands and seeds without it.
    lines += [f".ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0", ".options method=trap rshunt=1e12"]
    lines += [".control", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.txt v(ph1)", "rusage all",
              ".endc", ".end", ""]
    return "\n".join(lines)


class Bench:
    def __init__(self, header, netlist, folder, vdd, tally):
        self.header, self.netlist, self.folder, self.vdd, self.tally = header, netlist, folder, vdd, tally
        check_cells(netlist.read_text())

    def frequency(self, band, fraction, slowest, fastest, netlist=None, prefix=""):
        name = f"{prefix}band{band:02d}_{round(fraction * 100):02d}"
        stop, step = run_length(slowest, fastest)
        text = deck(name, band, fraction, self.vdd, stop, step, self.header, netlist or self.netlist)
        self.tally.add(spice.run(text, self.folder, name))
        table = spice.read_table(self.folder / f"{name}.txt")
        try:
            frequency = frequency_from_table(table, self.vdd)
        except (BenchError, wave.WaveformError) as failure:
            raise BenchError(f"{name}: {failure}") from None
        spice.progress(f"{name}: {frequency / 1e9:.4f} GHz")
        return frequency

    def sweep(self):
        bottom, top = [], []
        low, high = WINDOW[0], WINDOW[-1]

        # Sweep the window ends band by band
        for band in range(BANDS):
            if band == 0:
                bottom.append(self.frequency(0, low, *FIRST_GUESS_HZ))
                top.append(self.frequency(0, high, bottom[0], TOP_OVER_BOTTOM * bottom[0]))
            else:
                bottom.append(self.frequency(band, low, bottom[-1], NEXT_BAND * bottom[-1]))
                top.append(self.frequency(band, high, top[-1], NEXT_BAND * top[-1]))

        # Read the end bands at mid-window
        middle = WINDOW[1]
        mid = {band: self.frequency(band, middle, bottom[band], top[band]) for band in END_BANDS}
        return np.array(bottom), np.array(top), mid

    def seeds(self, mid):
        """End bands at mid-window with threshold mismatch on the ring and the bias, one run per seed."""
        text = self.netlist.read_text()
        ends = []
        for seed in SEEDS:
            seeded, devices = seed_netlist(text, seed)
            path = self.folder / f"netlist_seed{seed:02d}.sp"
            path.write_text(seeded)
            prefix = f"seed{seed:02d}_"
            ends.append({band: self.frequency(band, WINDOW[1], *seed_bracket(mid[band]), netlist=path, prefix=prefix)
                         for band in END_BANDS})
            spice.progress(f"seed {seed}: {devices} devices offset, " + ", ".join(
                f"band {band} {ends[-1][band] / 1e9:.4f} GHz" for band in END_BANDS))
        return ends


def main():
    tally = spice.Tally()
    try:
        vdd = spice.environment_float("SIGNOFF_VDD")
        bench = Bench(spice.header(), spice.netlist(), spice.workdir(), vdd, tally)
        offset = mismatch.dc_check(bench.header, bench.netlist.read_text(), CHECK_DEVICE, vdd, bench.folder, tally)
        bottom, top, mid = bench.sweep()
        seeds = bench.seeds(mid)
        band0, band15 = worst_band_ends(mid, seeds)
        figures = {
            "f_low_ghz": bottom[0] / 1e9,
            "f_high_ghz": top[-1] / 1e9,
            "overlap_min_pct": least(overlap_pct(bottom, top)),
            "band0_mid_ghz": band0 / 1e9,
            "band15_mid_ghz": band15 / 1e9,
            "band0_mid_nominal_ghz": mid[0] / 1e9,
            "band15_mid_nominal_ghz": mid[BANDS - 1] / 1e9,
            "band_seeds": len(seeds),
            "sigma_one_fin_mv": mismatch.deck_sigma(bench.folder, "seed{seed:02d}_*.sp", SEEDS, SEED_CELLS) * 1e3,
            "tuning_min_pct": least(tuning_pct(bottom, top)),
            **offset,
        }
    except (spice.SimulationError, BenchError, mismatch.MismatchError, wave.WaveformError) as failure:
        spice.progress(f"ring bench failed: {failure}")
        return 1
    return spice.report(figures, tally, "ring")


if __name__ == "__main__":
    sys.exit(main())
