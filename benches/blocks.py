"""Block benches for the loop model"""

import math
import os
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from benches import core, spice, strike, wave
from model import pll

SOURCE_OHMS = core.SOURCE_OHMS
PERIOD = 1 / core.REFERENCE_HZ
WINDOW = (0.3, 0.7)
MIDDLE = 0.5
PUMP_POINTS = 9
TABLE_FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7)
BIAS_OUTPUTS = ("ib_cp", "ib_lim", "ib_ring", "ib_dcc")
EDGE = 20e-12
PFD_OFFSET_S = 100e-12
PFD_FIRST_S = 1e-9
# Pairs of edges come far more often than the reference's, as the PFD and pump are idle again within 0.2 ns
PFD_SPACING_S = 1e-9
PFD_STEP = "2p"
PFD_MAX_STEP_S = 5e-12
PFD_SEARCH_S = 50e-12
DIVIDER_START_S = 0.3e-9
DIVIDER_EDGES = 2
# Toggle run of the crossings bench
DIVIDER_STEPS_A_CYCLE = 40
DIVIDER_SETTLE_CK = 16
# Delay run
DELAY_STEPS_A_CYCLE = 50
# The delay deck holds no bias or filter node, and its delays repeat from the second clock edge on
DELAY_SETTLE_CK = 2
STRIKE_PHASE = 4


class BenchError(RuntimeError):
    pass


# Netlist reading

def logical_lines(text):
    """Lines of a netlist with continuation lines joined and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].split("$")[0]
        else:
            lines.append(raw.split("$")[0])
    return lines


def subckt(netlist_text, cell):
    """Ports and element lines of a subcircuit."""
    inside, ports, lines = False, [], []
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports, lines = True, [word.lower() for word in words[2:] if "=" not in word], []
        elif inside and key == ".ends":
            return ports, lines
        elif inside:
            lines.append(" ".join(words))
    raise BenchError(f"the netlist has no whole subckt {cell}")


def scaled_value(text, res_scale, cap_scale):
    """Value of an element expression with the corner's passive scales."""
    value = core.element_value(text)
    if "res_scale" in text:
        value *= res_scale
    if "cap_scale" in text:
        value *= cap_scale
    return value


def passives(lines, kind):
    """(name, node, node, expression) of every resistor ("r") or capacitor ("c") among element lines."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == kind:
            found.append((words[0], words[1].lower(), words[2].lower(), words[3]))
    return found


def filter_values(netlist_text, res_scale, cap_scale):
    """R, C1 and C2 of the filter: C2 from vctrl to ground, R from vctrl to the node of the largest other
    capacitor to ground, which is C1. The preset resistance is that of the divider from vdd to ground."""
    ports, lines = subckt(netlist_text, "filter")
    vctrl, ground = ports[0], "vss"
    capacitors = [(scaled_value(text, res_scale, cap_scale), a if b == ground else b)
                  for _, a, b, text in passives(lines, "c") if ground in (a, b) and "wire_scale" not in text]
    on_vctrl = [value for value, node in capacitors if node == vctrl]
    others = [(value, node) for value, node in capacitors if node != vctrl]
    resistors = {(a, b): scaled_value(text, res_scale, cap_scale) for _, a, b, text in passives(lines, "r")}
    if len(on_vctrl) != 1 or not others:
        raise BenchError("the filter has no single C2 on vctrl and no C1 behind it")
    c1, zero = max(others)
    series = [value for (a, b), value in resistors.items() if {a, b} == {vctrl, zero}]
    if len(series) != 1:
        raise BenchError(f"the filter has no single resistor from {vctrl} to {zero}")
    return {"resistance_ohm": series[0], "c1_f": c1, "c2_f": on_vctrl[0],
            "preset_resistance_ohm": preset_resistance(lines, res_scale, cap_scale, ground)}


def preset_resistance(lines, res_scale, cap_scale, ground, supply="vdd"):
    """Thevenin resistance of the one node tied by resistors to both the supply and ground.

    The pass gates' on-resistance in series is left out, so the model's preset settles somewhat faster than
    the schematic's (design notes, Preset time).
    """
    conductances = {}
    for _, a, b, text in passives(lines, "r"):
        rails = {a, b} & {supply, ground}
        if len(rails) == 1 and a != b:
            node = b if a in rails else a
            rail = rails.pop()
            sides = conductances.setdefault(node, {})
            sides[rail] = sides.get(rail, 0.0) + 1 / scaled_value(text, res_scale, cap_scale)
    taps = [sum(sides.values()) for sides in conductances.values() if len(sides) == 2]
    if len(taps) != 1:
        raise BenchError(f"the filter has {len(taps)} resistor dividers from {supply} to {ground}, not one")
    return 1 / taps[0]


def memory_time(netlist_text, res_scale, cap_scale):
    """Time constant of the comparator inputs' coupling from pump_out, or math.inf if they are DC coupled.

    Each capacitor from pump_out to a node other than a supply couples a comparator input, and the resistors
    on that node bias it from levels that are quiet at the pump's rate.
    """
    ports, lines = subckt(netlist_text, "limiter")
    if "pump_out" not in ports:
        raise BenchError("the limiter has no pump_out port")
    rails = {"vss", "vdd"}
    resistors = passives(lines, "r")
    constants = []
    for _, a, b, text in passives(lines, "c"):
        if "pump_out" not in (a, b) or rails & {a, b} or "wire_scale" in text:
            continue
        node = b if a == "pump_out" else a
        conductance = sum(1 / scaled_value(value, res_scale, cap_scale)
                          for _, x, y, value in resistors if node in (x, y) and "pump_out" not in (x, y))
        if conductance == 0:
            raise BenchError(f"the limiter's coupled input {node} has no bias resistor")
        constants.append(scaled_value(text, res_scale, cap_scale) / conductance)
    if not constants:
        return math.inf
    if max(constants) > 1.05 * min(constants):
        raise BenchError("the limiter's comparator inputs have unequal memories")
    return max(constants)


def sense_resistor(netlist_text, res_scale, cap_scale):
    """Rs, the resistor from pump_out to the node the limiter switches."""
    ports, lines = subckt(netlist_text, "limiter")
    found = [scaled_value(text, res_scale, cap_scale) for _, a, b, text in passives(lines, "r")
             if "pump_out" in (a, b)]
    if len(found) != 1:
        raise BenchError(f"the limiter has {len(found)} resistors on pump_out, not one")
    return found[0]


# Arithmetic of the measurements

def pump_currents(voltages, up_currents, down_currents, vdd):
    """UP and DN magnitudes at mid-window, and the worst mismatch across the window in % of their mean.

    Currents are those into the pump_out source: UP must push current out of the pump and DN pull it in.
    """
    voltages = np.asarray(voltages, dtype=float)
    up = np.asarray(up_currents, dtype=float)
    down = np.asarray(down_currents, dtype=float)
    if voltages.size < 2 or up.shape != voltages.shape or down.shape != voltages.shape:
        raise BenchError("pump sweeps hold unequal or too few points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise BenchError("a pump current is not a number")
    if np.any(up <= 0) or np.any(down >= 0):
        raise BenchError("UP does not source current into pump_out, or DN does not sink it")
    middle = MIDDLE * vdd
    if not voltages[0] <= middle <= voltages[-1]:
        raise BenchError("the pump sweep does not reach mid-window")
    up_middle = float(np.interp(middle, voltages, up))
    down_middle = float(-np.interp(middle, voltages, down))
    mismatch = 100 * (up + down) / (0.5 * (up - down))
    worst = int(np.argmax(np.abs(mismatch)))
    return {"up_a": up_middle, "down_a": down_middle, "mismatch_max_pct": float(mismatch[worst]),
            "mismatch_at_v": float(voltages[worst])}


def reset_width(up_widths, down_widths, offsets):
    """PFD reset pulse from pulses at known input offsets (ref leading positive).

    The pulse of the later input lasts the reset pulse alone, so the reset is the mean of those. The
    difference of UP and DN over the offset is the PFD's gain, which must be near one.
    """
    up = np.asarray(up_widths, dtype=float)
    down = np.asarray(down_widths, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if up.size == 0 or up.shape != down.shape or up.shape != offsets.shape:
        raise BenchError("PFD pulses and offsets differ in number")
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("a PFD output gave no pulse")
    later = np.where(offsets > 0, down, np.where(offsets < 0, up, 0.5 * (up + down)))
    leading = offsets != 0
    if not np.any(leading):
        raise BenchError("no PFD pulse with one input leading")
    gain = float(np.mean((up - down)[leading] / offsets[leading]))
    if not 0.5 < gain < 1.5:
        raise BenchError(f"the PFD's width difference follows the offset with a gain of {gain:.3f}")
    return {"reset_s": float(np.mean(later)), "pfd_gain": gain,
            "reset_spread_s": float(np.max(later) - np.min(later))}


def edge_delays(causes, effects, period):
    """Delay from the last cause edge before each effect edge; each must fall within the cause period."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    if causes.size < 2 or effects.size == 0:
        raise BenchError("too few edges to time a delay")
    delays = []
    for effect in effects:
        before = causes[causes < effect]
        if before.size == 0:
            continue
        delays.append(effect - before[-1])
    if not delays:
        raise BenchError("no effect edge follows a cause edge")
    delays = np.array(delays)
    if np.max(delays) > 0.9 * period or np.max(delays) - np.min(delays) > 0.1 * period:
        raise BenchError(f"delays of {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps do not follow one "
                         f"edge of the {period * 1e12:.1f} ps clock")
    return float(np.mean(delays))


def whole_cycles(clock, feedback):
    """Clock edges after the first feedback edge up to the last, which span whole divider cycles."""
    clock = np.asarray(clock, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 2:
        raise BenchError("fewer than two feedback edges bound no divider cycle")
    kept = clock[(clock > feedback[0]) & (clock <= feedback[-1])]
    if kept.size == 0:
        raise BenchError("no clock edge falls between the feedback edges")
    return kept


def tuning_table(voltages, frequencies, vdd, fractions=TABLE_FRACTIONS):
    """Frequencies at fixed points across the window, from a cubic fitted to a sweep."""
    centre = MIDDLE * vdd
    coefficients = core.fit_tuning(voltages, frequencies, centre)
    points = [round(fraction * vdd, 6) for fraction in fractions]
    if points[0] < np.min(voltages) - 0.02 * vdd or points[-1] > np.max(voltages) + 0.02 * vdd:
        raise BenchError("the sweep does not cover the table's voltages")
    values = [core.tuning_frequency(coefficients, point, centre) for point in points]
    residual = np.asarray(frequencies) - np.array([core.tuning_frequency(coefficients, v, centre) for v in voltages])
    return points, values, float(np.max(np.abs(residual)) / np.mean(frequencies))


def merge_tuning(tables):
    """One Tuning table from {(band, temperature): (voltages, frequencies)}."""
    bands = {}
    for (band, temperature), (voltages, frequencies) in sorted(tables.items()):
        entry = bands.setdefault(str(band), {"voltages_v": list(voltages), "temperatures_c": [],
                                             "frequencies_hz": []})
        if list(voltages) != entry["voltages_v"]:
            raise BenchError(f"band {band} was measured at other voltages at {temperature} C")
        entry["temperatures_c"].append(float(temperature))
        entry["frequencies_hz"].append([float(value) for value in frequencies])
    return bands


def model_parameters(vdd, pump, pfd, divider, filter_, limiter, tables, reference_hz=core.REFERENCE_HZ):
    """The loop model's parameters from the block measurements of one corner; limiter None removes it."""
    try:
        return pll.Parameters(
            vdd=vdd, reference_hz=reference_hz, up_a=pump["up_a"], down_a=pump["down_a"], reset_s=pfd["reset_s"],
            divider_delay_s=divider["buffer_delay_s"] + divider["divider_delay_s"],
            resistance_ohm=filter_["resistance_ohm"], c1_f=filter_["c1_f"], c2_f=filter_["c2_f"],
            preset_v=MIDDLE * vdd, preset_resistance_ohm=filter_["preset_resistance_ohm"],
            tuning=pll.Tuning(merge_tuning(tables)),
            limiter=None if limiter is None else pll.Limiter(**{name: limiter[name] for name in pll.LIMITER_FIELDS}))
    except (KeyError, pll.ModelError) as failure:
        raise BenchError(f"model parameters: {failure}") from None


# Decks

def edge_halt(tran, node, level, count, stop, after=0.0):
    """Control lines that run a transient and halt it at the count-th rising crossing of a node through a level
    after a time, or at its stop time if that comes first.

    A `stop when` breakpoint fires at every point where it holds, so the loop sets a below and an above
    condition in turn. The loop is left at the stop time, so no resume follows the end of the analysis. A halt
    and resume is not seamless, and it moved a ring's frequency by 4e-7 at tt.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise BenchError(f"a transient cannot halt after {count!r} edges")
    if not 0 <= after < stop:
        raise BenchError(f"the edges are counted from {after:g} s, which is not inside the {stop:g} s run")
    below, above = f"v({node}) < {level:.6f}", f"v({node}) > {level:.6f}"
    ended = f"time[length(time) - 1] >= {stop:.6e}"
    lines = [f"stop when time > {after:.6e} when {below}" if after else f"stop when {below}", tran,
             "let edges = 0", f"while edges < {count}", f"  if {ended}", "    break", "  end", "  delete all",
             f"  stop when {above}", "  resume", "  let edges = edges + 1", f"  if edges < {count}",
             f"    if {ended}", "      break", "    end", "    delete all", f"    stop when {below}", "    resume",
             "  end", "end", "delete all"]
    return lines


def nodeset(table, held=()):
    """.nodeset lines from the first sample of every node in a table, leaving out held nodes, branch currents
    and the devices' internal nodes."""
    held = {name.lower() for name in held}
    values = [f"v({name})={float(column[0]):.6g}" for name, column in table.items()
              if name != "time" and "#" not in name and "(" not in name and name.lower() not in held]
    if not values:
        raise BenchError("the run left no node to start another from")
    return core.cards(".nodeset", values)


def ties(levels, nets):
    """Static inputs, each through the source impedance of a driver, on the nets that exist."""
    return [f"Rtie_{name} {name} {'vdd' if level else 'vss'} {SOURCE_OHMS}"
            for name, level in levels.items() if name in nets]


def nets_of(body):
    return {word for line in body for word in line.split()[1:] if "=" not in word}


def bias_loads(body):
    """A PMOS diode on every bias output that no placed block takes, as its own block's input would be."""
    taken = {word for line in body if line[:1] in "xX" and not line.lower().startswith("xbias")
             for word in line.split()[1:]}
    return [f"Nload_{net} {net} {net} vdd vdd pmos_lvt l=60n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 "
            "pdej=7.04e-7" for net in BIAS_OUTPUTS if net in nets_of(body) and net not in taken]


def clock(name, node, edges, vdd):
    """A clock from (rise, fall) times through the source impedance."""
    return [f"V{name} {name}_source 0 PWL({strike.pwl(edges, vdd, edge=EDGE)})",
            f"R{name} {name}_source {node} {SOURCE_OHMS}"]


def temperature_header(header, temperature, folder):
    """A header that includes the corner's and then sets another temperature.

    ngspice takes the last .temp line of a deck, and a .temp line overrides .options temp, so the line
    after the corner's own decides. The BSIM-CMG devices follow it.
    """
    path = Path(folder) / f"header_{temperature:g}C.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {Path(header).name} at {temperature:g} C\n.include {header}\n.temp {temperature:g}\n")
    return path


@contextmanager
def environment(values):
    """Set signoff's variables for the length of a block, for benches that read them."""
    saved = {name: os.environ.get(name) for name in values}
    os.environ.update({name: str(value) for name, value in values.items()})
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


class Blocks:
    """ngspice benches of the blocks that set the loop model's parameters, at one corner."""

    def __init__(self, header, netlist, folder, vdd, tally, res_scale=1.0, cap_scale=1.0, temperature=None):
        self.header, self.netlist = Path(header), Path(netlist)
        self.folder = Path(folder)
        self.vdd, self.tally = vdd, tally
        self.res_scale, self.cap_scale = res_scale, cap_scale
        self.temperature = temperature
        self.netlist_text = self.netlist.read_text()
        self.cpu = {}
        self.ring_starts = {}

    @classmethod
    def from_environment(cls, tally):
        return cls(spice.header(), spice.netlist(), spice.workdir(), spice.environment_float("SIGNOFF_VDD"), tally,
                   spice.environment_float("SIGNOFF_RES_SCALE"), spice.environment_float("SIGNOFF_CAP_SCALE"),
                   spice.environment_float("SIGNOFF_TEMP"))

    def run(self, name, body, control):
        deck = core.assemble(name, body, control, self.header, self.netlist)
        return self.tally.add(spice.run(deck, self.folder, name))

    def _timed(self, key, before):
        self.cpu[key] = self.cpu.get(key, 0.0) + self.tally.cpu_s - before

    def loop_blocks(self, divider=True, limiter=True):
        """Pump, PFD, divider, limiter and filter, keyed as model_parameters takes them, the limiter None where it
        is left out."""
        measured = {"pump": self.pump(), "pfd": self.pfd()}
        if divider:
            measured["divider"] = self.divider()
        measured.update(limiter=self.limiter() if limiter else None, filter_=self.filter())
        return measured

    # Passives from the cell text

    def filter(self):
        return filter_values(self.netlist_text, self.res_scale, self.cap_scale)

    # Pump

    def pump(self):
        """UP and DN currents through Rs into a source across the window, with vhold following the source, as
        the limiter holds it at vctrl."""
        before = self.tally.cpu_s
        rs = sense_resistor(self.netlist_text, self.res_scale, self.cap_scale)
        body = core.place(("chargepump", "bias"))
        body += bias_loads(body) + core.supplies(self.vdd)
        body += [f"Rsense pump_out lim {rs:.6g}", "Vout lim 0 0", "Ehold vhold 0 lim 0 1"]
        low, high = (fraction * self.vdd for fraction in WINDOW)
        step = (high - low) / (PUMP_POINTS - 1)
        sweeps = {}
        for name, up, down in (("pump_up", 1, 0), ("pump_dn", 0, 1)):
            deck = body + ties({"up": up, "dn": down, "cp_en": 1}, nets_of(body))
            self.run(name, deck, [f"dc Vout {low:.6f} {high + step / 2:.6f} {step:.6f}", f"wrdata {name}.txt i(Vout)"])
            table = spice.read_table(self.folder / f"{name}.txt")
            sweeps[name] = (table["v-sweep"], table["i(Vout)"])
        self._timed("pump", before)
        voltages = sweeps["pump_up"][0]
        if not np.allclose(voltages, sweeps["pump_dn"][0]):
            raise BenchError("the UP and DN sweeps stepped differently")
        figures = pump_currents(voltages, sweeps["pump_up"][1], sweeps["pump_dn"][1], self.vdd)
        figures["sweep"] = (voltages, sweeps["pump_up"][1], -sweeps["pump_dn"][1])
        spice.progress(f"pump: UP {figures['up_a'] * 1e6:.3f} uA, DN {figures['down_a'] * 1e6:.3f} uA at mid-window, "
                       f"worst mismatch {figures['mismatch_max_pct']:+.2f} % at {figures['mismatch_at_v']:.3f} V")
        return figures

    # PFD

    def pfd(self):
        """Reset pulse from aligned, ref-leading and fb-leading edges into the PFD loaded by the pump."""
        before = self.tally.cpu_s
        offsets = (0.0, 0.0, PFD_OFFSET_S, -PFD_OFFSET_S)
        starts = [PFD_FIRST_S + index * PFD_SPACING_S for index in range(len(offsets))]
        high = PFD_SPACING_S / 2
        ref_edges = [(start + max(-offset, 0.0), start + high) for start, offset in zip(starts, offsets)]
        fb_edges = [(start + max(offset, 0.0), start + high) for start, offset in zip(starts, offsets)]
        lines = [line.replace(" fb ", " fb_buffered ") if line.lower().startswith("xpfd ") else line
                 for line in core.place(("refbuf", "pfd", "chargepump", "bias"))]
        body = lines + bias_loads(lines) + core.supplies(self.vdd)
        body += ["Xfbbuf fb fb_buffered vdd vss refbuf", "Cw_fb_buffered fb_buffered vss {0.5f*wire_scale}"]
        body += clock("ref", "ref_in", ref_edges, self.vdd) + clock("fb", "fb", fb_edges, self.vdd)
        body += [f"Vout pump_out 0 {MIDDLE * self.vdd:.6f}", "Ehold vhold 0 pump_out 0 1"]
        body += ties({"cp_en": 1}, nets_of(body))
        stop = starts[-1] + high
        self.run("pfd", body, [f"tran {PFD_STEP} {stop:.4e} 0 {PFD_MAX_STEP_S:.1e} uic",
                               "wrdata pfd.txt v(ref) v(fb_buffered) v(up) v(dn)"])
        table = spice.read_table(self.folder / "pfd.txt")
        self._timed("pfd", before)
        t, level = table["time"], self.vdd / 2
        ref = wave.crossings(t, table["v(ref)"], level)
        fb = wave.crossings(t, table["v(fb_buffered)"], level)
        if ref.size != len(offsets) or fb.size != len(offsets):
            raise BenchError(f"the PFD deck gave {ref.size} reference and {fb.size} feedback edges")
        up = core.pulse_widths(t, table["v(up)"], level, ref, PFD_SEARCH_S)
        down = core.pulse_widths(t, table["v(dn)"], level, fb, PFD_SEARCH_S)
        # The first pair of edges takes the PFD out of its unknown start, so it is not judged
        measured = fb[1:] - ref[1:]
        figures = reset_width(up[1:], down[1:], np.where(np.abs(measured) < 10e-12, 0.0, measured))
        figures.update(up_widths_s=up[1:], down_widths_s=down[1:])
        spice.progress(f"pfd: reset pulse {figures['reset_s'] * 1e12:.2f} ps, gain {figures['pfd_gain']:.4f}")
        return figures

    # Ring buffer and divider

    def divider(self, ratio=core.RATIO):
        """Delays from ph1 to ck_div and from ck_div to fb, with the ring's phases driven at ratio times the
        reference, and fb loaded by the PFD."""
        before = self.tally.cpu_s
        frequency = ratio * core.REFERENCE_HZ
        period = 1 / frequency
        keep = ("ringbuf", "divider", "refbuf", "pfd")
        body = core.place(keep) + core.supplies(self.vdd) + core.reference_clock(0, self.vdd, held=True)
        for index, phase in enumerate(("ph1", "ph2", "ph3")):
            delay = DIVIDER_START_S + index * period / 3
            body += [f"V{phase} {phase}_source 0 PULSE(0 {self.vdd} {delay:.6e} {EDGE:.1e} {EDGE:.1e} "
                     f"{period / 2 - EDGE:.6e} {period:.6e})", f"R{phase} {phase}_source {phase} {SOURCE_OHMS}"]
        select0, select1 = core.DIVIDER_SELECT[ratio]
        body += ties({"div_sel0": select0, "div_sel1": select1}, nets_of(body))
        settled = DIVIDER_START_S + DELAY_SETTLE_CK * period
        stop = float(f"{settled + (DIVIDER_EDGES * ratio + 4) * period:.4e}")
        step = period / DELAY_STEPS_A_CYCLE
        level = self.vdd / 2

        # Halt at the last judged feedback edge, whatever phase the divider starts in
        tran = f"tran {step:.3e} {stop:.4e} 0 {step:.3e} uic"
        control = edge_halt(tran, "fb", level, DIVIDER_EDGES, stop, after=settled)
        self.run("divider", body, control + ["wrdata divider.txt v(ph1) v(ck_div) v(fb)"])
        table = spice.read_table(self.folder / "divider.txt")
        self._timed("divider", before)
        t = table["time"]
        ph1 = wave.crossings(t, table["v(ph1)"], level)
        ck = wave.crossings(t, table["v(ck_div)"], level)
        fb = wave.crossings(t, table["v(fb)"], level)
        fb = fb[fb > settled]
        if fb.size < DIVIDER_EDGES:
            raise BenchError(f"the divider gave {fb.size} feedback edges after settling")
        spacing = np.diff(fb)
        if spacing.size and not np.allclose(spacing, ratio * period, rtol=0.01):
            raise BenchError(f"feedback edges are {spacing * 1e9} ns apart, not {ratio} clock periods")
        figures = {"buffer_delay_s": edge_delays(ph1, whole_cycles(ck, fb), period),
                   "divider_delay_s": edge_delays(ck, fb, period)}
        spice.progress(f"divider: ph1 to ck_div {figures['buffer_delay_s'] * 1e12:.2f} ps, ck_div to fb "
                       f"{figures['divider_delay_s'] * 1e12:.2f} ps")
        return figures

    # Ring tuning

    def tuning(self, band, temperature=None, settle_bias=False):
        """Frequency of a band at TABLE_FRACTIONS of the window, from a slow vctrl ramp at a temperature."""
        before = self.tally.cpu_s
        temperature = self.temperature if temperature is None else temperature
        if temperature is None:
            raise BenchError("the tuning needs a temperature")

        header = temperature_header(self.header, temperature, self.folder)
        ring = core.Loop(header, self.netlist, self.folder, self.vdd, self.tally, self.res_scale, self.cap_scale)
        if settle_bias:
            ring.settle_bias(band, MIDDLE * self.vdd)
        voltages, frequencies = ring.sweep(band, name=f"sweep_band{band}_{temperature:g}C")
        points, values, residual = tuning_table(voltages, frequencies, self.vdd)
        self._timed(f"tuning band {band} at {temperature:g} C", before)
        spice.progress(f"band {band} at {temperature:g} C: " + ", ".join(
            f"{value / 1e9:.4f}" for value in values) + f" GHz, fit within {100 * residual:.2f} %")
        return points, values, residual

    def ring_point(self, band, vctrl, temperature, lowest_hz, skip=3, periods=3):
        """Frequency of a band at one fixed vctrl and temperature, from a short run of the tuning path.

        The ring starts at once from its clamped phases and is off by up to 2 % in its first period and 0.2 % in
        its second, so the first `skip` rising edges are left out and the next `periods` periods are timed. The
        run halts at the last edge it times, or at a stop time long enough for it at lowest_hz, and a ring slower
        than that is run once more, for as long as its first edges ask. Three periods agree with twelve within
        1e-4 at tt.

        The first run at a temperature finds its operating point by source stepping, and the later ones start
        Newton from it. Their bias nodes then settle up to 40 uV away from where source stepping leaves them,
        well inside Newton's tolerance, and that moved their frequencies by up to 1.4e-4 at tt.
        """
        before = self.tally.cpu_s
        header = temperature_header(self.header, temperature, self.folder)
        ring = core.Loop(header, self.netlist, self.folder, self.vdd, self.tally, self.res_scale, self.cap_scale)
        name = f"ring_band{band:02d}_{1e3 * vctrl:.1f}mV_{temperature:g}C"
        start = self.ring_starts.get(temperature)
        body = ring.ring_deck(core.tuning_path(), band, f"{vctrl:.6f}") + (start or [])
        vectors = "all" if start is None else "v(ph1)"
        edges_needed = skip + periods + 1
        stop = (edges_needed + 0.5) / lowest_hz
        for attempt in range(2):
            tran = f"tran {core.RING_STEP} {stop:.4e}"
            control = edge_halt(tran, "ph1", self.vdd / 2, edges_needed, float(f"{stop:.4e}"))
            ring.run_ring(name, body, control + [f"wrdata {name}.txt {vectors}"])
            table = spice.read_table(self.folder / f"{name}.txt")
            edges = wave.crossings(table["time"], table["ph1"] if start is None else table["v(ph1)"],
                                   self.vdd / 2, rising=True)
            if edges.size >= edges_needed:
                break
            if attempt or edges.size < 2:
                raise BenchError(f"{name}: the ring gave {edges.size} rising edges in {stop * 1e9:.2f} ns")
            stop = edges[0] + 1.2 * (edges_needed + 0.5) * (edges[-1] - edges[0]) / (edges.size - 1)
            spice.progress(f"{name}: {edges.size} rising edges, running again for {stop * 1e9:.2f} ns")
        if start is None:
            self.ring_starts[temperature] = nodeset(table, held=("ph1", "ph2", "ph3"))
        self._timed(f"ring points at {temperature:g} C", before)
        return periods / (edges[skip + periods] - edges[skip])

    # Limiter and strike charge

    def limiter(self):
        """Trip levels, hold and strike charge from the strike bench's pump, limiter and filter deck, memory
        and Rs from the cell."""
        before = self.tally.cpu_s
        folder = self.folder / "limiter"
        folder.mkdir(parents=True, exist_ok=True)
        values = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": self.vdd, "SIGNOFF_CAP_SCALE": self.cap_scale,
                  "SIGNOFF_RES_SCALE": self.res_scale, "SIGNOFF_HEADER": self.header,
                  "SIGNOFF_NETLIST": self.netlist}
        with environment(values):
            bench = strike.Bench()
        bench.tally = self.tally
        nodeset = bench.operating_point("op_limiter", bench.deck, True)
        thresholds = bench.thresholds(nodeset)

        # Strike half a period after a reference edge, far from the PFD's pulses
        time = strike.FIRST_EDGE + STRIKE_PHASE * strike.PERIOD / strike.PHASES
        stop = time + strike.SETTLE
        _, base = bench.transient("reference", bench.deck, nodeset, stop=stop)
        bench.ip = abs(float(base["i(vibcp)"][0]))
        figures = {"rs_ohm": sense_resistor(self.netlist_text, self.res_scale, self.cap_scale),
                   "trip_high_v": thresholds[1], "trip_low_v": thresholds[-1],
                   "strike_peak_a": strike.strike_peak(bench.ip),
                   "memory_s": memory_time(self.netlist_text, self.res_scale, self.cap_scale)}
        holds = []
        for polarity, name in ((1, "positive"), (-1, "negative")):
            _, table = bench.transient(f"strike_{name}", bench.deck, nodeset, stop=stop,
                                       strikes=[(time, figures["strike_peak_a"], polarity)])
            t, divert = table["time"], table["v(xlim.divert)"]
            diverts = strike.count_pulses(t, divert, bench.level, time - 0.1e-9)
            if diverts != 1:
                raise BenchError(f"the {name} strike caused {diverts} diverts, not one")
            sense = table["v(pump_out)"] - table["v(xlim.lim)"]
            holds.append(strike.hold_time(t, sense, divert, bench.level, threshold=abs(thresholds[polarity])))
            figures[f"charge_{name}_c"] = bench.charge(table, base)
        figures["hold_s"] = float(np.mean(holds))
        figures["hold_spread_s"] = float(max(holds) - min(holds))
        figures["bias_ip_a"] = bench.ip
        self._timed("limiter", before)
        spice.progress(f"limiter: trips {figures['trip_high_v'] * 1e3:+.1f} / {figures['trip_low_v'] * 1e3:+.1f} mV, "
                       f"hold {figures['hold_s'] * 1e9:.3f} ns, strike charge {figures['charge_positive_c'] * 1e15:+.2f} / "
                       f"{figures['charge_negative_c'] * 1e15:+.2f} fC, memory {figures['memory_s'] * 1e9:.1f} ns")
        return figures
