"""Duty-cycle corrector bench"""

import math
import re
import sys

import numpy as np

from benches import mismatch, spice, wave

FREQUENCIES = (3.0e9, 4.5e9)
DUTIES = (0.35, 0.65)
SEEDS = range(1, 11)
SEED_CELLS = ("dcc", "bias")
CHECK_DEVICE = "dcc.nin_average"
REQUIRED_CELLS = ("dcc", "bias", "ringbuf")
# Against 100 steps a period the nominal spine duty moved by 0.009 % (35 % at 4.5 GHz, tt) and 0.040 %
# (65 % at 4.5 GHz, ss)
STEPS_PER_PERIOD = 50
FIXED_STEP_TRTOL = 1000
SOURCE_OHMS = 1000
SPINE_LOAD = "50f"
# Give the source 10 ps edges, about those of the ring buffer's own output, and let the buffer pair
# shape them again, so ck_in carries the buffer's edges and its threshold errors.
EDGE = 10e-12
TRIAL_PERIODS = 8
TRIAL_SKIP = 2
INPUT_TOLERANCE = 0.002
HOLD = 5e-9
NOMINAL_SETTLE = 40e-9
SCALED_SETTLE = 24e-9
SEED_SETTLE = 24e-9
GUIDED_SETTLE = 10e-9
# A continuation starts from the whole end state without a kick and lies within about 0.1 % duty of its end, so
# it settles for half as long before its windows
CONTINUED_SHARE = 0.5
WINDOW = 3e-9
WINDOWS = 3
SETTLED = 0.0005
EVEN = 0.1
# Carry every node of the corrector and the spine from one run to the next, because at 4.5 GHz with doubled
# wire loads at ss the spine is still high when a run ends, and an operating point with the slow nodes
# alone pulled it low and kicked the loop by 0.3 % duty
STATE_NODES = ("vc", "miller", "pair_out", "filter", "average", "vref", "sense", "tail", "mirror", "foot_average",
               "foot_half", "foot_gain", "stage1", "starve1", "stage2", "stage3", "starve3", "drive1", "drive2",
               "clk_spine")
OUTER_NODES = ("clk_spine",)
CONTROL_NODES = ("vc", "miller")
BIAS_LOADS = ("ib_cp", "ib_lim", "ib_ring")
WIRES = ("ph1", "ph2", "ph3", "ck_div", "ck_dcc", "clk_spine", "ib_cp", "ib_lim", "ib_ring", "ib_dcc", "dcc_en")


class BenchError(RuntimeError):
    pass


class NotSettled(BenchError):
    pass


# Measure duty

def window_duty(t, v, level, start, stop):
    """Share of each whole period above level, over the periods that begin and end between start and stop."""
    rises = wave.crossings(t, v, level, rising=True)
    falls = wave.crossings(t, v, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise BenchError(f"only {rises.size} rising edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > EVEN * np.median(periods)):
        raise BenchError(f"periods from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps between "
                         f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} falling edges in the period from {begin * 1e9:.4f} ns")
        high += inside[0] - begin
    return float(high / (rises[-1] - rises[0]))


def settled_duty(t, v, level, window, windows=WINDOWS, tolerance=SETTLED):
    """Duty over the last window, once the last few windows agree within tolerance.

    Three windows are compared, not two, because two windows at the peak of the loop's overshoot agree
    while the duty is still 0.2 % from its end (ss, 3.0 GHz).
    """
    t = np.asarray(t, float)
    if t.size < 2 or window <= 0 or windows < 2 or t[-1] - t[0] < windows * window:
        raise BenchError(f"the run is shorter than {windows} windows")
    ends = t[-1] - window * np.arange(windows, -1, -1)
    duties = [window_duty(t, v, level, start, stop) for start, stop in zip(ends[:-1], ends[1:])]
    if max(duties) - min(duties) > tolerance:
        raise NotSettled("duty still moving: " + ", ".join(f"{100 * duty:.3f} %" for duty in duties))
    return duties[-1]


def worst_cases(duties):
    """Cases of the least and the greatest duty, from a dict of case to duty."""
    if not duties:
        raise BenchError("no case to pick the worst from")
    for case, value in duties.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or not 0 < value < 1:
            raise BenchError(f"case {case} has duty {value!r}, not a share between 0 and 1")
    return min(duties, key=duties.get), max(duties, key=duties.get)


def source_high(period, high, measured, wanted, edge=EDGE):
    """High time at the source that moves the duty at ck_in from measured to wanted."""
    corrected = high - (measured - wanted) * period
    if not 2 * edge < corrected < period - 2 * edge:
        raise BenchError(f"no source pulse gives {100 * wanted:.1f} % at ck_in")
    return corrected


def source(period, high, vdd, edge=EDGE):
    """PULSE card whose high time at half swing is high, starting near the end of its longer phase.

    Every run begins and ends one source edge before the longer phase ends. The buffers and the corrector
    have then settled to the level of that phase, as the operating point puts them, and a run started from
    the end state of another begins without a kick.
    """
    if not 2 * edge < high < period - 2 * edge:
        raise BenchError(f"high time {high * 1e12:.2f} ps does not fit a period of {period * 1e12:.2f} ps")
    if high <= period / 2:
        first, second, width = 0, vdd, high - edge
    else:
        first, second, width = vdd, 0, period - high - edge
    return f"PULSE({first} {second} {edge:.3e} {edge:.3e} {edge:.3e} {width:.6e} {period:.6e})"


def case_label(case):
    seed, frequency, duty = case
    return f"{'nominal' if seed is None else f'seed {seed}'}, {100 * duty:.0f} % at {frequency / 1e9:.1f} GHz"


# Build the decks

def defined_cells(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}


def check_cells(netlist_text):
    missing = [name for name in REQUIRED_CELLS if name not in defined_cells(netlist_text)]
    if missing:
        raise BenchError(f"the netlist defines no {', '.join(missing)}")


def seed_netlist(text, seed):
    """The netlist with threshold offsets on every device of the corrector and the bias."""
    text, offsets = mismatch.rewrite(text, seed, SEED_CELLS)
    return text, len(offsets)


def run_length(period, settle, window=WINDOW, windows=WINDOWS):
    """Whole periods covering the settling time and the windows, so a run ends in the phase it began."""
    return math.ceil((settle + windows * window) / period - 1e-9) * period


def deck(name, period, high, vdd, stop, header, netlist, hold=0.0, state=None, steps=STEPS_PER_PERIOD):
    lines = [f"* Corrector bench, {name}", f".include {header}", f".include {netlist}"]

    # Supply and bias
    lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Xbias ib_cp ib_lim ib_ring ib_dcc vdd vss bias"]
    lines += [f"Nload_{net} {net} {net} vdd vdd pmos_lvt l=60n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 "
              "pdej=7.04e-7" for net in BIAS_LOADS]

    # Clock through the ring buffer
    lines += [f"Vclock clock_source 0 {source(period, high, vdd)}",
              f"Rclock clock_source ph2 {SOURCE_OHMS}",
              f"Rtie_ph1 ph1 vss {SOURCE_OHMS}",
              f"Rtie_ph3 ph3 vss {SOURCE_OHMS}",
              "Xringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss ringbuf"]

    # Corrector into the spine
    lines.append("Xdcc ck_dcc dcc_en ib_dcc clk_spine vdd vss dcc")
    if hold > 0:
        lines.append(f"Vdcc_en dcc_en_source 0 PWL(0 0 {hold:.4e} 0 {hold + EDGE:.4e} {vdd})")
        lines.append(f"Rdcc_en dcc_en_source dcc_en {SOURCE_OHMS}")
    else:
        lines.append(f"Rtie_dcc_en dcc_en vdd {SOURCE_OHMS}")
    lines.append(f"Cspine clk_spine vss {SPINE_LOAD}")
    lines += [f"Cw_{wire} {wire} vss {{0.5f*wire_scale}}" for wire in WIRES]

    # Start the loop where an earlier run left it
    if state:
        lines.append(".ic " + " ".join(f"{vector(node)}={value:.6f}" for node, value in sorted(state.items())))

    # Keep only the written vectors
    # Switch off the truncation-error control with a huge trtol, so every step is the fixed 1/steps of a period
    # apart from the source breakpoints. Under that control the step pattern changed with vc, the adjuster's
    # delay jumped by up to 0.45 % duty where it changed, and the loop hunted across the jump without settling.
    step = period / steps
    saved = " ".join(["v(clk_spine) v(ck_dcc)"] + [vector(node) for node in STATE_NODES if node not in OUTER_NODES])
    lines += [f".options method=trap trtol={FIXED_STEP_TRTOL:g}", ".control", f"save {saved}",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {name}.txt {saved}", "rusage all", ".endc", ".end",
              ""]
    return "\n".join(lines)


def columns(table, names):
    for name in names:
        if name not in table:
            raise BenchError(f"the simulation wrote no '{name}' column")
    return [np.asarray(table[name], float) for name in names]


def shifted(base, reference, moved):
    """base moved node by node as far as moved lies from reference."""
    if not set(base) == set(reference) == set(moved):
        raise BenchError("the states hold different nodes")
    return {node: base[node] + moved[node] - reference[node] for node in base}


def scaled(state, middle, ratio, nodes=CONTROL_NODES):
    """state with the control nodes moved toward middle, to ratio of their distance from it."""
    missing = [node for node in nodes if node not in state]
    if missing:
        raise BenchError(f"the state holds no {', '.join(missing)}")
    if not 0 < ratio <= 1:
        raise BenchError(f"ratio {ratio!r} is not between 0 and 1")
    return {node: middle + ratio * (value - middle) if node in nodes else value for node, value in state.items()}


def vector(node):
    return f"v({node})" if node in OUTER_NODES else f"v(xdcc.{node})"


def end_state(table):
    """The corrector's nodes and the spine at the last point of a run."""
    values = columns(table, [vector(node) for node in STATE_NODES])
    return {node: float(column[-1]) for node, column in zip(STATE_NODES, values)}


class Bench:
    def __init__(self, header, netlist, folder, vdd, tally):
        self.header, self.netlist, self.folder, self.vdd, self.tally = header, netlist, folder, vdd, tally
        self.text = netlist.read_text()
        check_cells(self.text)
        self.level = vdd / 2
        self.highs = {}

    def simulate(self, name, text):
        self.tally.add(spice.run(text, self.folder, name))
        return spice.read_table(self.folder / f"{name}.txt")

    def source(self, frequency, duty):
        """Source high time for which ck_in carries the wanted duty, from a short run of the driver."""
        period = 1 / frequency
        high = duty * period
        name = f"input_{frequency / 1e9:.1f}ghz_{100 * duty:.0f}"
        table = self.simulate(name, deck(name, period, high, self.vdd, TRIAL_PERIODS * period, self.header,
                                         self.netlist))
        t, v = columns(table, ["time", "v(ck_dcc)"])
        measured = window_duty(t, v, self.level, TRIAL_SKIP * period, t[-1])
        corrected = source_high(period, high, measured, duty)
        spice.progress(f"{name}: ck_in {100 * measured:.3f} % from the plain pulse, high time moved by "
                       f"{(corrected - high) * 1e12:+.2f} ps")
        return corrected

    def case(self, name, frequency, duty, netlist, settle, hold=0.0, state=None, extend=True):
        """Settled duty at the spine and at ck_in, and the end state, of one run.

        A run that has not settled is continued once from its end state, settling for half as long.
        """
        period = 1 / frequency
        stop = run_length(period, settle)
        text = deck(name, period, self.highs[(frequency, duty)], self.vdd, stop, self.header, netlist, hold, state)
        table = self.simulate(name, text)
        t, spine, clock = columns(table, ["time", "v(clk_spine)", "v(ck_dcc)"])
        try:
            duty_out = settled_duty(t, spine, self.level, WINDOW)
            duty_in = window_duty(t, clock, self.level, t[-1] - WINDOW, t[-1])
        except NotSettled as failure:
            if not extend:
                raise NotSettled(f"{name}: {failure}") from None
            spice.progress(f"{name}: {failure}; continuing from its end state")
            return self.case(f"{name}_more", frequency, duty, netlist, CONTINUED_SHARE * settle,
                             state=end_state(table), extend=False)
        except (BenchError, wave.WaveformError) as failure:
            raise BenchError(f"{name}: {failure}") from None
        if abs(duty_in - duty) > INPUT_TOLERANCE:
            raise BenchError(f"{name}: ck_in carried {100 * duty_in:.3f} % against {100 * duty:.0f} %")
        spice.progress(f"{name}: ck_in {100 * duty_in:.3f} %, clk_spine {100 * duty_out:.3f} %")
        return duty_out, duty_in, end_state(table)

    def run(self):
        duties, inputs, states = {}, {}, {}
        for frequency in FREQUENCIES:
            for duty in DUTIES:
                self.highs[(frequency, duty)] = self.source(frequency, duty)

        # Settle the nominal corrector at the first frequency from dcc_en rising
        first, second = FREQUENCIES
        for duty in DUTIES:
            name = f"nominal_{first / 1e9:.1f}ghz_{100 * duty:.0f}"
            case = (None, first, duty)
            duties[case], inputs[case], states[(first, duty)] = self.case(
                name, first, duty, self.netlist, NOMINAL_SETTLE + HOLD, hold=HOLD)

        # Start the second frequency from the first, with the correction scaled by the period
        # The adjuster's correction is a delay, so vc moves from its half-supply rest about in proportion to
        # the period. This start lies within about 1 % duty of the end, and dcc_en rising about 15 % away.
        for duty in DUTIES:
            name = f"nominal_{second / 1e9:.1f}ghz_{100 * duty:.0f}"
            case = (None, second, duty)
            start = scaled(states[(first, duty)], self.vdd / 2, first / second)
            duties[case], inputs[case], states[(second, duty)] = self.case(
                name, second, duty, self.netlist, SCALED_SETTLE, state=start)

        # Start each seed at the first frequency from the nominal end state
        # A seed moves the corrector's state by about the same amount at either frequency, so the run at
        # the second frequency starts from its nominal state moved by what the seed did at the first.
        for seed in SEEDS:
            text, devices = seed_netlist(self.text, seed)
            path = self.folder / f"netlist_seed{seed:02d}.sp"
            path.write_text(text)
            for duty in DUTIES:
                name = f"seed{seed:02d}_{first / 1e9:.1f}ghz_{100 * duty:.0f}"
                case = (seed, first, duty)
                duties[case], inputs[case], moved = self.case(name, first, duty, path, SEED_SETTLE,
                                                              state=states[(first, duty)])

                name = f"seed{seed:02d}_{second / 1e9:.1f}ghz_{100 * duty:.0f}"
                case = (seed, second, duty)
                guess = shifted(states[(second, duty)], states[(first, duty)], moved)
                duties[case], inputs[case], _ = self.case(name, second, duty, path, GUIDED_SETTLE, state=guess)
            spice.progress(f"seed {seed}: {devices} devices offset, clk_spine " + ", ".join(
                f"{100 * duties[(seed, f, d)]:.3f} %" for f in FREQUENCIES for d in DUTIES))

        low, high = worst_cases(duties)
        nominal = {case: value for case, value in duties.items() if case[0] is None}
        spice.progress(f"least duty {100 * duties[low]:.3f} % ({case_label(low)}), greatest "
                       f"{100 * duties[high]:.3f} % ({case_label(high)})")
        lows = [value for case, value in inputs.items() if case[2] < 0.5]
        highs = [value for case, value in inputs.items() if case[2] > 0.5]
        return {
            "duty_min_pct": 100 * duties[low],
            "duty_max_pct": 100 * duties[high],
            "nominal_duty_min_pct": 100 * min(nominal.values()),
            "nominal_duty_max_pct": 100 * max(nominal.values()),
            "seeds": len(SEEDS),
            "sigma_one_fin_mv": mismatch.deck_sigma(self.folder, "seed{seed:02d}_*.sp", SEEDS, SEED_CELLS) * 1e3,
            "input_low_max_pct": 100 * max(lows),
            "input_high_min_pct": 100 * min(highs),
        }


def main():
    tally = spice.Tally()
    try:
        vdd = spice.environment_float("SIGNOFF_VDD")
        bench = Bench(spice.header(), spice.netlist(), spice.workdir(), vdd, tally)
        offset = mismatch.dc_check(bench.header, bench.text, CHECK_DEVICE, vdd, bench.folder, tally)
        figures = {**bench.run(), **offset}
    except (spice.SimulationError, BenchError, mismatch.MismatchError, wave.WaveformError) as failure:
        spice.progress(f"corrector bench failed: {failure}")
        return 1
    return spice.report(figures, tally, "corrector")


if __name__ == "__main__":
    sys.exit(main())
