"""Decks and runs of the loop benches"""

import os
import tomllib
from pathlib import Path

import numpy as np

from benches import spice, wave
from benches.ring import DIVIDER_INPUT

ROOT = Path(__file__).resolve().parent.parent

TOP = ROOT / "cells" / "rowvane.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural.sp"
LIMITS = ROOT / "signoff" / "rowvane.limits.toml"
BLOCKS = ("refbuf", "pfd", "chargepump", "limiter", "filter", "ring", "ringbuf", "divider", "bias", "dcc")
FRONT_END = ("refbuf", "pfd", "chargepump", "limiter", "filter", "bias")
RING_PATH = ("ring", "ringbuf", "divider", "dcc", "bias")
TUNING_PATH = ("ring", "ringbuf", "dcc", "bias")
DIGITAL = ("refbuf", "pfd", "divider")

REFERENCE_HZ = 250e6
RATIO = 18
DIVIDER_SELECT = {12: (0, 0), 14: (1, 0), 16: (0, 1), 18: (1, 1)}
TRANSISTOR_EDGES = 30
INITIAL_ERROR_S = 600e-12
SETTLE_CYCLES = 188
RING_STEP = "4p"
# Step the settling run at up to 100 ps between edges, and let the guard nodes of behavioural.sp keep it short
# near them. A cap of 20 ps or more without the guards stopped the run on a time step too small at xrefbuf.ref_mid
# (tt, 33 ns), at the first feedback edge or as the limiter's count latch resolved in the first 100 ps, and a cap
# of 15 ps spread the feedback edges' delays past the 2 ps that divider_delay accepts (2.36 ps at tt).
SETTLE_STEP = "12.5p"
SETTLE_MAX_STEP = "100p"
SETTLE_CHARGE_TOLERANCE = "1e-16"
SOURCE_OHMS = 1000
BIAS_FILTERS = ("vbn", "vbp")
BIAS_RUN_S = 12e-9
BIAS_SETTLED_S = 2e-9
BIAS_TOLERANCE_V = 50e-6
BIAS_RUNS = 5
# Shunt every ring deck's nodes with 10 pS. At 1 pS the operating point failed at ss and -40 C for some bands and
# control voltages, among them band 11 at 362.9 mV and most bands at 0.20 V.
RING_SHUNT = 1e11
FRONT_END_SWEEPS = ((5e-3, 1e12), (1e-3, 1e8), (0.5e-3, 1e8), (1e-3, 1e9))


class BenchError(RuntimeError):
    pass


# Edge arithmetic

def pulse_widths(t, v, level, rising_edges, window):
    """Width of the high pulse that starts within `window` after each given time (0 if none)."""
    rises = wave.crossings(t, v, level, rising=True)
    falls = wave.crossings(t, v, level, rising=False)
    widths = []
    for start in rising_edges:
        inside = rises[(rises >= start - window) & (rises <= start + window)]
        if inside.size == 0:
            widths.append(0.0)
            continue
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise BenchError(f"pulse from {inside[0] * 1e9:.3f} ns never falls")
        widths.append(after[0] - inside[0])
    return np.array(widths)


def fit_tuning(voltages, frequencies, centre):
    """Cubic in GHz about `centre`, as (c0, c1, c2, c3)."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 4 or voltages.size != frequencies.size:
        raise BenchError("tuning curve needs four or more pairs of points")
    coefficients = np.polyfit(voltages - centre, frequencies / 1e9, 3)
    slope = np.polyval(np.polyder(coefficients), voltages - centre)
    if np.any(slope <= 0):
        raise BenchError("tuning curve does not rise with vctrl across the window")
    return tuple(float(value) for value in coefficients[::-1])


def tuning_frequency(coefficients, voltage, centre):
    offset = voltage - centre
    return 1e9 * sum(value * offset ** power for power, value in enumerate(coefficients))


def solve_tuning(coefficients, target, centre, low, high):
    """Control voltage at which the fitted curve gives `target`, by bisection inside [low, high]."""
    if not tuning_frequency(coefficients, low, centre) <= target <= tuning_frequency(coefficients, high, centre):
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the band across the window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tuning_frequency(coefficients, middle, centre) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Decks

def top_body(keep):
    """Lines of the rowvane subcircuit, flattened to top level, with only the instances of `keep`."""
    lines = TOP.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt rowvane"))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends") and i > start)
    except StopIteration:
        raise BenchError(f"{TOP} holds no rowvane subcircuit") from None
    start += 1
    while lines[start].startswith("+"):
        start += 1
    instances, loads, found = [], [], set()
    for line in lines[start:end]:
        words = line.split()
        if words and words[0][0] in "xX":
            block = [word for word in words[1:] if "=" not in word][-1]
            if block in keep:
                instances.append(line)
                found.add(block)
        elif words and words[0][0] in "cC":
            loads.append(line)
        elif words and not words[0].startswith("*"):
            raise BenchError(f"rowvane holds a line the benches do not place: {line}")
    missing = set(keep) - found
    if missing:
        raise BenchError(f"rowvane has no instance of {', '.join(sorted(missing))}")

    # Keep wire loads on nets that a kept block still drives, so no node floats
    nets = {word for line in instances for word in line.split()[1:] if "=" not in word}
    return instances + [line for line in loads if line.split()[1] in nets]


def cards(keyword, values, per_line=6):
    """Lines of a SPICE card such as .ic, a few values a line."""
    return [f"{keyword} " + " ".join(values[index:index + per_line]) for index in range(0, len(values), per_line)]


def held_levels(table, blocks, body, vdd, rails_only=()):
    """.ic lines from the last sample of each node inside the named blocks.

    Blocks in `rails_only` give only their nodes that sit within 15 % of a rail, which are their latches, so that
    their analog nodes start from the deck's own operating point.
    """
    prefixes = {f"{line.split()[0].lower()}.": line.split()[-1] for line in body
                if line.split() and line.split()[-1] in blocks and line[0] in "xX"}
    values = []
    for name, column in table.items():
        block = next((prefixes[prefix] for prefix in prefixes if name.lower().startswith(prefix)), None)
        if block is None or "#" in name:
            continue
        level = float(column[-1])
        if block in rails_only and 0.15 * vdd < level < 0.85 * vdd:
            continue
        values.append(f"v({name})={level:.4f}")
    if not values:
        raise BenchError("the digital run left no node of the named blocks")
    return cards(".ic", values)


def place(keep):
    """The kept blocks of rowvane with their wire loads and the loads of their outputs."""
    blocks = top_body(keep)
    return blocks + output_loads(blocks)


def output_loads(body):
    """Loads of the IP's outputs, on those that the kept blocks drive."""
    nets = {word for line in body for word in line.split()[1:]}
    loads = {"clk_spine": "50f", "fb_slow": "0.3f", "divert_count0": "0.3f", "divert_count1": "0.3f"}
    return [f"C{net} {net} vss {value}" for net, value in loads.items() if net in nets]


def logic_ties(band, ratio, cp_en=1, dcc_en=1, vc_preset=0, ring_en=1):
    """Static logic outputs, each through the source impedance of a driver."""
    select0, select1 = DIVIDER_SELECT[ratio]
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(div_sel0=select0, div_sel1=select1, cp_en=cp_en, dcc_en=dcc_en, vc_preset=vc_preset,
                  ring_en=ring_en)
    return [f"Rtie_{name} {name} {'vdd' if level else 'vss'} {SOURCE_OHMS}" for name, level in levels.items()]


def supplies(vdd):
    return [f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]


def reference_clock(first_edge, vdd, held=False):
    period = 1 / REFERENCE_HZ
    if held:
        return ["Vref ref_source 0 0", f"Rref ref_source ref_in {SOURCE_OHMS}"]
    return [f"Vref ref_source 0 PULSE(0 {vdd} {first_edge - 10e-12:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
            f"Rref ref_source ref_in {SOURCE_OHMS}"]


def tuning_path():
    """Ring, buffer, corrector and bias, with the divider's clocked input devices in place of the divider.

    The ring's frequency does not depend on what lies past the buffer, and the divider would double the time of
    every tuning run and make its operating point hard to find.
    """
    return place(TUNING_PATH) + [DIVIDER_INPUT, "Xdivider_input ck_div fb vdd vss divider_input"]


def ring_start(vdd):
    """Phases held apart for the operating point, so the enabled ring starts at once.

    ring_en stays high from the start, because its bias low-pass takes microseconds to charge after an enable.
    """
    return [f".ic v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd}"]


def assemble(title, body, control, header, netlist, behavioural=False, options="", shunt=1e12):
    # Shunt every node with 1 TOhm so that nodes between off devices leave no singular matrix
    # Skip gmin stepping, which never converges with flip-flops in the deck, and go to source stepping
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".options rshunt={shunt:.0e} gminsteps=0 {options}".rstrip()]
    if behavioural:
        lines.append(f".include {BEHAVIOURAL}")
    return "\n".join(lines + body + [".control"] + control + ["rusage all", ".endc", ".end", ""])


# Runs

class Loop:
    def __init__(self, header, netlist, folder, vdd, tally, res_scale=1.0, cap_scale=1.0, temperature=25.0):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.vdd, self.tally = vdd, tally
        self.res_scale, self.cap_scale = res_scale, cap_scale
        self.temperature = temperature
        self.levels = None
        self.front_end_levels = None
        self.bias = []

    def run(self, name, body, control, behavioural=False, options="", shunt=1e12):
        deck = assemble(name, body, control, self.header, self.netlist, behavioural, options, shunt)
        return self.tally.add(spice.run(deck, self.folder, name))

    def run_ring(self, name, body, control):
        """Run a deck of the running ring, its nodes shunted with RING_SHUNT."""
        return self.run(name, body, control, shunt=RING_SHUNT)

    def ring_deck(self, path, band, vctrl_source):
        """A ring path started at once, with its band, its bias low-passes and a source on vctrl."""
        return (path + supplies(self.vdd) + logic_ties(band, RATIO) + ring_start(self.vdd) + self.bias
                + [f"Vctrl vctrl 0 {vctrl_source}"])

    def ring_frequency(self, band, vctrl, name, cycles=12, whole=False):
        """Ring frequency at a fixed vctrl, with the divider's input stage or, if whole, the whole ring path."""
        stop = 0.6e-9 + (cycles + 2) / 3.0e9
        body = self.ring_deck(self.ring_path(band) if whole else tuning_path(), band, f"{vctrl:.6f}")
        control = [f"tran {RING_STEP} {stop:.4e}", f"wrdata {name}.txt v(ph1)"]
        self.run_ring(name, body, control)
        table = spice.read_table(self.folder / f"{name}.txt")
        t, v = table["time"], table["v(ph1)"]
        edges = wave.crossings(t, v, self.vdd / 2)
        edges = edges[edges > 0.6e-9]
        if edges.size < 8:
            raise BenchError(f"{name}: the ring gave {edges.size} edges")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def choose_band(self, target):
        """Binary search at mid-window, then the nearer neighbour, as the band search does."""
        middle = 0.5 * self.vdd
        measured = {}

        def at(band):
            if band not in measured:
                measured[band] = self.ring_frequency(band, middle, f"band{band:02d}_mid")
                spice.progress(f"band {band} at mid-window: {measured[band] / 1e9:.4f} GHz")
            return measured[band]

        low, high = 0, 15
        while low < high:
            band = (low + high) // 2
            if at(band) < target:
                low = band + 1
            else:
                high = band
        candidates = [band for band in (low - 1, low) if 0 <= band <= 15]
        return min(candidates, key=lambda band: abs(at(band) - target)), measured

    def sweep(self, band, name="sweep", ramp=20e-9, start=0.5e-9):
        """Ring frequency against vctrl from one slow ramp across the window."""
        low, high = 0.3 * self.vdd, 0.7 * self.vdd
        body = self.ring_deck(tuning_path(), band,
                              f"PWL(0 {low:.6f} {start:.4e} {low:.6f} {start + ramp:.4e} {high:.6f})")
        control = [f"tran {RING_STEP} {start + ramp:.4e}", f"wrdata {name}.txt v(ph1) v(vctrl)"]
        self.run_ring(name, body, control)
        table = spice.read_table(self.folder / f"{name}.txt")
        t = table["time"]
        edges = wave.crossings(t, table["v(ph1)"], self.vdd / 2)
        edges = edges[edges > start]
        if edges.size < 20:
            raise BenchError(f"{name}: the ring gave {edges.size} edges on the ramp")
        middles = 0.5 * (edges[:-1] + edges[1:])
        return np.interp(middles, t, table["v(vctrl)"]), 1 / np.diff(edges)

    def settle_bias(self, band, vctrl, tolerance=BIAS_TOLERANCE_V, run_s=BIAS_RUN_S, start=None, carry=True):
        """Start the ring's bias low-passes where the running ring leaves them, from `start` or, if None, from the
        held operating point. The .ic line of the last levels is left in self.bias.

        The operating point is found with the ring held still. Once it runs, the gate current of the fixed legs
        changes and the low-pass nodes drift with time constants of about 2.6 us each, which sped the ring up by
        about 60 ppm every 10 ns. Each short run moves the start level of every such node by its time constant
        times its drift, until the predicted move is below the tolerance. The lock bench's tolerance sits above
        the estimate's own scatter, about 30 uV with both nodes on 2.6 us.

        With carry set, each run's levels follow from the last run's as computed, and otherwise from the last
        run's first samples, which the .ic line has rounded. The two differ in the last digit of the .ic line.
        The lock bench carries its levels and the ring's noise bench does not.
        """
        nodes, taus = bias_filters(self.res_scale, self.cap_scale)
        self.bias = [] if start is None else [start_line({node: start[node] for node in nodes})]
        levels = None
        for run in range(BIAS_RUNS):
            body = self.ring_deck(tuning_path(), band, f"{vctrl:.6f}")
            control = [f"tran {RING_STEP} {run_s:.4e}",
                       "wrdata bias.txt v(ph1) " + " ".join(f"v({node})" for node in nodes)]
            self.run_ring(f"bias{run}", body, control)
            table = spice.read_table(self.folder / "bias.txt")
            if levels is None or not carry:
                levels = {node: float(table[f"v({node})"][0]) for node in nodes}
            moves = bias_moves(table, nodes, taus, self.vdd)
            levels = {node: levels[node] + moves[node] for node in nodes}
            spice.progress("bias low-passes: " + ", ".join(
                f"{node} moves {moves[node] * 1e3:+.3f} mV to {levels[node]:.6f} V" for node in nodes))
            self.bias = [start_line(levels)]
            if max(abs(move) for move in moves.values()) < tolerance:
                return
        raise BenchError(f"the ring's bias low-passes still drift after {BIAS_RUNS} runs")

    def fit(self, band, target):
        """Tuning curve of the band, its control voltage for the target, and Kvco there."""
        centre = 0.5 * self.vdd
        voltages, frequencies = self.sweep(band)
        coefficients = fit_tuning(voltages, frequencies, centre)
        guess = solve_tuning(coefficients, target, centre, voltages[0], voltages[-1])
        measured = self.ring_frequency(band, guess, "fit_check", cycles=24, whole=True)
        slope = (tuning_frequency(coefficients, guess + 1e-3, centre)
                 - tuning_frequency(coefficients, guess - 1e-3, centre)) / 2e-3
        preset = guess - (measured - target) / slope
        offset = (measured - tuning_frequency(coefficients, guess, centre)) / 1e9
        spice.progress(f"band {band}: Kvco {slope / 1e9:.3f} GHz/V, preset vctrl {preset:.5f} V, "
                       f"fit off by {offset * 1e3:.2f} MHz at the check")
        return (coefficients[0] + offset,) + coefficients[1:], preset, slope

    def settle(self, band, coefficients, preset, filter_node, hold_node):
        """Transistor front end with the behavioural oscillator and divider, from a phase step."""
        first_feedback = 1.0e-9
        centre = 0.5 * self.vdd
        c0, c1, c2, c3 = coefficients
        body = (place(FRONT_END) + supplies(self.vdd) + logic_ties(0, RATIO)
                + reference_clock(first_feedback + INITIAL_ERROR_S, self.vdd)
                + [f"Xvco vctrl fb vdd vss vco_model n={RATIO} v0={centre} c0={c0:.9g} c1={c1:.9g} "
                   f"c2={c2:.9g} c3={c3:.9g}",
                   f"Xguard vss reference_guard first={first_feedback + INITIAL_ERROR_S:.6e} "
                   f"period={1 / REFERENCE_HZ:.6e}"]
                + [f".ic v(vctrl)={preset:.6f} v({filter_node})={preset:.6f} v({hold_node})={preset:.6f} "
                   f"v(xvco.phase)={-first_feedback * REFERENCE_HZ:.9f}"]
                + self.digital_state(band, ("refbuf", "pfd", "limiter"))
                + self.front_end_guess(("vctrl", "vhold", filter_node)))
        # Stop 2.4 ns after a reference edge, so that its feedback edge falls inside the run
        control = [f"tran {SETTLE_STEP} {SETTLE_CYCLES / REFERENCE_HZ:.4e} 0 {SETTLE_MAX_STEP}",
                   f"wrdata settle.txt v(ref_in) v(ref) v(fb) v(vctrl) v({filter_node}) v({hold_node}) "
                   "v(xvco.phase)"]
        # Tighten the charge tolerance to a fraction of a femtocoulomb and integrate with gear. At the default
        # 10 fC the step control ignores every node of the front end, and trapezoidal ringing in the PFD stopped
        # the run on a time step too small, after a few hundred nanoseconds at tt and at the first edge at ff.
        run = self.run("settle", body, control, behavioural=True,
                       options=f"chgtol={SETTLE_CHARGE_TOLERANCE} method=gear")
        return spice.read_table(self.folder / "settle.txt"), run

    def digital_state(self, band, blocks):
        """Initial levels for the latches of the named blocks, from short runs of the latching blocks.

        The flip-flops hold state, so the whole deck's operating point finds no solution, or a metastable one, unless
        their nodes are held. The digital run clocks nothing: ck_div stays high, as the ring's start clamp leaves it.
        The PFD gets its own feedback input there, pulsed together with the reference, so that it ends idle. The
        limiter's latches take their levels from the top of the front end's vdd sweep, where the divert latch is
        released.
        """
        if self.levels is None:
            pulse = f"PULSE(0 {self.vdd} 1.5n 20p 20p 0.5n 10n)"
            lines = [line.replace(" fb ", " fb_pulse ") if line.startswith("Xpfd ") else line
                     for line in place(DIGITAL)]
            body = (lines + supplies(self.vdd) + logic_ties(band, RATIO)
                    + [f"Vref ref_source 0 {pulse}", f"Rref ref_source ref_in {SOURCE_OHMS}",
                       f"Vfb fb_source 0 {pulse}", f"Rfb fb_source fb_pulse {SOURCE_OHMS}",
                       f"Vck ck_div 0 {self.vdd}"])
            self.run("digital", body, ["tran 2p 3n uic", "wrdata digital.txt all"])
            digital = spice.read_table(self.folder / "digital.txt")
            for output in ("up", "dn"):
                if digital[output][-1] > self.vdd / 2:
                    raise BenchError(f"the PFD's {output} output is still high after its reset pulse")

            front_end = self.front_end()
            self.levels = [(digital, top_body(DIGITAL)), (front_end, top_body(("limiter",)))]
        lines = []
        for table, body in self.levels:
            present = [block for block in blocks if any(line.split()[-1] == block for line in body)]
            if present:
                lines += held_levels(table, present, body, self.vdd, rails_only=("limiter",))
        return lines

    def front_end(self):
        """Node voltages of the pump, limiter, filter and bias at the top of a slow vdd sweep.

        The BSIM-CMG devices have no Newton limiting, and at ff the front end's operating point failed in both
        gmin and source stepping, while a sweep of vdd in small steps follows it up from zero. The PFD outputs
        are parked low for the sweep, and vctrl is pulled to mid-window through 1 MOhm, because the filter
        leaves it no DC path of its own.
        """
        if self.front_end_levels is None:
            body = (place(FRONT_END) + supplies(self.vdd) + logic_ties(0, RATIO)
                    + ["Vref ref_source 0 0", f"Rref ref_source ref_in {SOURCE_OHMS}", "Vfb fb 0 0",
                       "Rpark_up up vss 10k", "Rpark_dn dn vss 10k", "Emiddle middle 0 vdd 0 0.5",
                       "Rmiddle middle vctrl 1meg"])
            for step, shunt in FRONT_END_SWEEPS:
                name = f"sweep_{step * 1e3:g}mV_{shunt:.0e}"
                try:
                    self.run(name, body, [f"dc Vdd 0 {self.vdd} {step}", f"wrdata {name}.txt all"], shunt=shunt)
                except spice.SimulationError as failure:
                    spice.progress(f"{name}: {failure}")
                    continue
                table = spice.read_table(self.folder / f"{name}.txt")
                if abs(table["v-sweep"][-1] - self.vdd) < 1e-6:
                    self.front_end_levels = {key: np.array(values) for key, values in table.items()}
                    break
                spice.progress(f"{name}: the sweep stopped at {table['v-sweep'][-1]:.4f} V")
            else:
                raise BenchError("no vdd sweep reached the front end's operating point")
        return self.front_end_levels

    def front_end_guess(self, held):
        """Nodeset of the front end's own nodes from the vdd sweep, leaving out nodes given initial levels."""
        table = self.front_end()
        prefixes = tuple(f"{instance_names()[block]}." for block in ("chargepump", "limiter", "bias", "filter"))
        nets = ("pump_out", "ib_cp", "ib_lim", "ib_ring", "ib_dcc")
        values = [f"v({name})={float(column[-1]):.5f}" for name, column in table.items()
                  if (name.lower().startswith(prefixes) or name in nets) and "#" not in name and name not in held]
        return cards(".nodeset", values)

    def ring_path(self, band):
        """Ring, buffer, divider, corrector and bias, with the reference buffer and PFD that load fb, held idle."""
        return (place(RING_PATH + ("refbuf", "pfd")) + reference_clock(0, self.vdd, held=True)
                + self.digital_state(band, DIGITAL))

    def first_feedback(self, band, state):
        """Time of the first feedback edge of the transistor ring and divider from the preset state."""
        body = self.ring_deck(self.ring_path(band), band, f"{state['vctrl']:.6f}")
        control = [f"tran {RING_STEP} 8n", "wrdata prerun.txt v(fb)"]
        # Keep the whole loop's 1 pS shunts here, because this run times the first edge of that run
        self.run("prerun", body, control)
        table = spice.read_table(self.folder / "prerun.txt")
        edges = wave.crossings(table["time"], table["v(fb)"], self.vdd / 2)
        if edges.size == 0:
            raise BenchError("the divider gave no feedback edge within 8 ns")
        return float(edges[0])

    def transistors(self, band, state, first_reference, filter_node, hold_node, edges=TRANSISTOR_EDGES,
                    name="transistors"):
        stop = first_reference + (edges - 0.5) / REFERENCE_HZ
        body = (place(BLOCKS) + supplies(self.vdd) + logic_ties(band, RATIO) + ring_start(self.vdd) + self.bias
                + reference_clock(first_reference, self.vdd) + self.digital_state(band, DIGITAL + ("limiter",))
                + self.front_end_guess(("vctrl", "vhold", filter_node))
                + [f".ic v(vctrl)={state['vctrl']:.6f} v({filter_node})={state['filter']:.6f} "
                   f"v({hold_node})={state['hold']:.6f}"])
        control = [f"tran {RING_STEP} {stop:.4e}",
                   f"wrdata {name}.txt v(ref_in) v(ref) v(fb) v(ph1) v(vctrl) v(up) v(dn) i(Vdd)"]
        self.run(name, body, control)
        return spice.read_table(self.folder / f"{name}.txt")


def element_value(text):
    """Leading value of an element's expression, e.g. {1.2meg*res_scale} gives 1.2e6."""
    try:
        return spice.number(text, leading=True)
    except ValueError:
        raise BenchError(f"element value '{text}' is not read") from None


def time_constant(cell_text, node, res_scale, cap_scale):
    """Capacitance on a node over the conductance of the resistors that touch it, with the corner's scales.

    Wire loads are taken at their nominal value, which is small beside a filter capacitor.
    """
    conductance = capacitance = 0.0
    for line in cell_text.splitlines():
        words = line.split()
        if len(words) < 4 or node not in words[1:3]:
            continue
        if words[0][0] in "rR":
            conductance += 1 / (element_value(words[3]) * (res_scale if "res_scale" in words[3] else 1.0))
        elif words[0][0] in "cC":
            capacitance += element_value(words[3]) * (cap_scale if "cap_scale" in words[3] else 1.0)
    if conductance == 0 or capacitance == 0:
        raise BenchError(f"node {node} has no resistor or no capacitor")
    return capacitance / conductance


def cycle_slope(t, v, edges):
    """Drift of a node in V/s, fitted to its means over whole ring cycles."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 6:
        raise BenchError(f"{edges.size} ring edges, 6 needed to average a bias node")
    middles, means = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise BenchError("a ring cycle holds fewer than two samples")
        middles.append(0.5 * (start + end))
        means.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return float(np.polyfit(middles, means, 1)[0])


def bias_filters(res_scale, cap_scale):
    """Flattened names and time constants of the ring's bias low-pass nodes with the corner's scales."""
    instance = instance_names()["ring"]
    cell = (ROOT / "cells" / "ring.sp").read_text()
    return [f"{instance}.{node}" for node in BIAS_FILTERS], [
        time_constant(cell, node, res_scale, cap_scale) for node in BIAS_FILTERS]


def bias_moves(table, nodes, taus, vdd, settled=BIAS_SETTLED_S):
    """Move of each low-pass node to its running level, its time constant times its drift over whole ring
    cycles after `settled`."""
    missing = [name for name in ["time", "v(ph1)"] + [f"v({node})" for node in nodes] if name not in table]
    if missing:
        raise BenchError(f"the run wrote no {', '.join(missing)}")
    t = table["time"]
    edges = wave.crossings(t, table["v(ph1)"], vdd / 2, rising=True)
    edges = edges[edges > settled]
    return {node: tau * cycle_slope(t, table[f"v({node})"], edges) for node, tau in zip(nodes, taus)}


def start_line(levels):
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in levels.items())


def instance_names():
    """Instance name of each block in rowvane, in lower case."""
    instance = {}
    for line in top_body(BLOCKS):
        words = line.split()
        if words and words[0][0] in "xX":
            instance[[word for word in words[1:] if "=" not in word][-1]] = words[0].lower()
    return instance


def internal_nodes():
    """The node of the filter's largest capacitor (C1) and the held node, as flattened names."""
    instance = instance_names()
    capacitors = []
    for line in (ROOT / "cells" / "filter.sp").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            node = words[2] if words[1] == "vss" else words[1]
            capacitors.append((element_value(words[3]), node))
    if not capacitors:
        raise BenchError("the filter holds no capacitor")
    node = max(capacitors)[1]
    if node == "vctrl":
        raise BenchError("the filter's largest capacitor sits on vctrl, not behind R")
    return f"{instance['filter']}.{node}", "vhold"


def signoff_loop(tally):
    """A Loop on the header, netlist, folder and corner that signoff hands the bench."""
    return Loop(spice.header(), spice.netlist(), spice.workdir(), spice.environment_float("SIGNOFF_VDD"), tally,
                res_scale=spice.environment_float("SIGNOFF_RES_SCALE"),
                cap_scale=spice.environment_float("SIGNOFF_CAP_SCALE"),
                temperature=spice.environment_float("SIGNOFF_TEMP"))


def corner_loop(corner_name, folder, tally):
    """A Loop on one locked corner's files, for runs outside signoff."""
    header, netlist, vdd = corner_files(corner_name, folder)
    corner = locked_corner(corner_name)
    params = corner.get("params", {})
    return Loop(header, netlist, folder, vdd, tally, params.get("res_scale", 1.0), params.get("cap_scale", 1.0),
                float(corner["temp"]))


# Runs outside sign-off

def locked_corner(corner_name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    matches = [corner for corner in corners if corner["name"] == corner_name]
    if not matches:
        raise BenchError(f"no corner named {corner_name}")
    return matches[0]


def corner_files(corner_name, folder):
    """Header and netlist for one locked corner, written as sign-off would, for make targets."""
    corner = locked_corner(corner_name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner_name}", f".include {model}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{block}.sp").read_text() for block in BLOCKS))
    return header, netlist, float(corner["vdd"])
