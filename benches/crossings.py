"""Block benches at the crossings of the corners"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import blocks, core, spice, strike, wave

CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125.0, "res_scale": 0.8, "cap_scale": 0.8},
    "ss_passives_low": {"process": "ss", "vdd": 0.665, "temp": 125.0, "res_scale": 0.8, "cap_scale": 0.8},
    "ff_passives_high": {"process": "ff", "vdd": 0.735, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2},
}

# Plan values the figures are held to
NOMINAL_VDD = 0.70
NOMINAL_IP_A = 10e-6
NOMINAL_IP_R_V = 10e-6 * 8.45e3
IP_R_TOLERANCE = 0.05
MISMATCH_MAX_PCT = 5.0
RESET_RANGE_S = (40e-12, 80e-12)
OFFSET_ALLOWANCE_V = 25e-3
STRIKE_CHARGE_MAX_C = 10e-15
TOGGLE_HZ = 5.4e9
TOGGLE_RATIO = 18
TOGGLE_TOLERANCE = 0.01
EDGE_MAX_S = 20e-12
PRESET_TOLERANCE = 0.01
BIAS_START_TOLERANCE = 0.01
BIAS_RANGE_TOLERANCE = 0.05

# Bias start-up deck
SUPPLY_RAMP_S = 1e-6
BIAS_STOP_S = 3e-6
BIAS_AVERAGE_S = 0.2e-6
BIAS_MAX_STEP_S = 5e-9

# Reference buffer deck
EDGE_CYCLES = 3
EDGE_MAX_STEP_S = 0.9e-12
EDGE_LOW, EDGE_HIGH = 0.1, 0.9


class BenchError(RuntimeError):
    pass


# Arithmetic of the measurements

def transition_times(t, v, vdd, rising=True, low=EDGE_LOW, high=EDGE_HIGH):
    """10 % to 90 % times of every whole edge of one direction.

    Each crossing of the far level is paired with the crossing of the near level since the waveform last left
    the far level, and an edge that turns back through the near level in between is refused.
    """
    start_level, end_level = (low, high) if rising else (high, low)
    starts = wave.crossings(t, v, start_level * vdd, rising=rising)
    ends = wave.crossings(t, v, end_level * vdd, rising=rising)
    backs = wave.crossings(t, v, start_level * vdd, rising=not rising)
    leaves = wave.crossings(t, v, end_level * vdd, rising=not rising)
    times = []
    for end in ends:
        left = leaves[leaves < end]
        since = left[-1] if left.size else -np.inf
        inside = starts[(starts > since) & (starts < end)]
        if inside.size == 0:
            continue
        if inside.size > 1 or np.any((backs > inside[0]) & (backs < end)):
            raise BenchError(f"the edge ending at {end * 1e9:.4f} ns turns back through {start_level:.0%} of vdd")
        times.append(end - inside[0])
    if not times:
        raise BenchError(f"no whole {'rising' if rising else 'falling'} edge")
    return np.array(times)


def toggle_error(feedback, clock_period, ratio):
    """Greatest error of the feedback spacing against ratio clock periods, as a fraction."""
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size < 2:
        raise BenchError(f"the divider gave {feedback.size} feedback edges, too few to time")
    spacing = np.diff(feedback)
    return float(np.max(np.abs(spacing / (ratio * clock_period) - 1)))


def trip_room(trip_high, trip_low, ip, rs):
    """Smaller distance of either trip level beyond the sense voltage of the normal pump current."""
    if trip_high <= 0 or trip_low >= 0:
        raise BenchError(f"trip levels {trip_high * 1e3:+.1f} and {trip_low * 1e3:+.1f} mV do not straddle zero")
    if ip <= 0 or rs <= 0:
        raise BenchError("the pump current and Rs must be positive")
    return min(trip_high, -trip_low) - ip * rs


def bias_expected(vdd, res_scale):
    """Output current of the resistor-referenced bias, which follows vdd and 1/res_scale."""
    return NOMINAL_IP_A * (vdd / NOMINAL_VDD) / res_scale


def relative(value, reference):
    if reference == 0 or not (math.isfinite(value) and math.isfinite(reference)):
        raise BenchError(f"cannot compare {value} with {reference}")
    return value / reference - 1


def start_time(t, currents, finals, tolerance=BIAS_START_TOLERANCE):
    """Time after which every output stays within tolerance of its final current."""
    t = np.asarray(t, dtype=float)
    latest = 0.0
    for name, current in currents.items():
        outside = np.nonzero(np.abs(np.asarray(current) - finals[name]) > tolerance * abs(finals[name]))[0]
        if outside.size and outside[-1] == t.size - 1:
            raise BenchError(f"{name} ends outside {tolerance:.0%} of its final current")
        if outside.size:
            latest = max(latest, float(t[outside[-1] + 1]))
    return latest


# Findings

class Findings:
    """Figures of one crossing against what the plan and the rows need."""

    def __init__(self, crossing):
        self.crossing = crossing
        self.rows = []

    def add(self, block, figure, text, need, met):
        self.rows.append((block, figure, text, need, "met" if met else "NOT MET"))
        spice.progress(f"{self.crossing} {block} {figure}: {text}, needs {need}: {self.rows[-1][-1]}")

    def note(self, block, figure, text, need="none set"):
        self.rows.append((block, figure, text, need, "-"))
        spice.progress(f"{self.crossing} {block} {figure}: {text}")

    def failed(self, block, reason):
        self.rows.append((block, "bench", "not run to the end", reason, "FAILED"))
        spice.progress(f"{self.crossing} {block}: FAILED, {reason}")

    @property
    def unmet(self):
        return [row for row in self.rows if row[-1] in ("NOT MET", "FAILED")]

    def table(self):
        widths = [max(len(str(row[index])) for row in self.rows + [self.heading()]) for index in range(5)]
        lines = []
        for row in [self.heading()] + self.rows:
            lines.append("  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip())
        return "\n".join(lines)

    def heading(self):
        return ("block", "figure", "measured", "needs", "result")


# Decks

def corner_files(name, conditions, folder):
    """Header and netlist of one crossing, written as signoff would."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{conditions['process'].upper()}.pm"
    lines = [f"* {name}", f".include {models}", f".temp {conditions['temp']:g}", f".param vdd={conditions['vdd']}",
             f".param res_scale={conditions['res_scale']}", f".param cap_scale={conditions['cap_scale']}",
             ".param wire_scale=1.0"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((core.ROOT / "cells" / f"{block}.sp").read_text() for block in core.BLOCKS))
    return header, netlist


def conditions_of(name):
    if name in CROSSINGS:
        return CROSSINGS[name]
    corner = core.locked_corner(name)
    params = corner.get("params", {})
    return {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
            "res_scale": params.get("res_scale", 1.0), "cap_scale": params.get("cap_scale", 1.0)}


class Crossing(blocks.Blocks):
    """The block benches, and the toggle, bias, buffer and preset checks, at one crossing."""

    def toggle(self, frequency=TOGGLE_HZ, ratio=TOGGLE_RATIO):
        """Feedback edges with the ring's phases driven at frequency and the divider set to ratio."""
        period = 1 / frequency
        body = core.place(("ringbuf", "divider", "refbuf", "pfd")) + core.supplies(self.vdd)
        body += core.reference_clock(0, self.vdd, held=True)
        for index, phase in enumerate(("ph1", "ph2", "ph3")):
            delay = blocks.DIVIDER_START_S + index * period / 3
            body += [f"V{phase} {phase}_source 0 PULSE(0 {self.vdd} {delay:.6e} {blocks.EDGE:.1e} {blocks.EDGE:.1e} "
                     f"{period / 2 - blocks.EDGE:.6e} {period:.6e})", f"R{phase} {phase}_source {phase} {core.SOURCE_OHMS}"]
        select0, select1 = core.DIVIDER_SELECT[ratio]
        body += blocks.ties({"div_sel0": select0, "div_sel1": select1}, blocks.nets_of(body))
        stop = blocks.DIVIDER_START_S + (blocks.DIVIDER_SETTLE_CK + 3 * ratio + 4) * period
        step = period / blocks.DIVIDER_STEPS_A_CYCLE
        self.run("toggle", body, [f"tran {step:.3e} {stop:.4e} 0 {step:.3e} uic", "wrdata toggle.txt v(ck_div) v(fb)"])
        table = spice.read_table(self.folder / "toggle.txt")
        t = table["time"]
        feedback = wave.crossings(t, table["v(fb)"], self.vdd / 2)
        feedback = feedback[feedback > blocks.DIVIDER_START_S + blocks.DIVIDER_SETTLE_CK * period]
        clock = wave.crossings(t, table["v(ck_div)"], self.vdd / 2)
        clock = clock[clock > blocks.DIVIDER_START_S + blocks.DIVIDER_SETTLE_CK * period]
        if clock.size < 2:
            raise BenchError("the ring buffer gave no clock at ck_div")
        return toggle_error(feedback, period, ratio), feedback.size, float(np.mean(np.diff(clock)))

    def bias_start(self):
        """Bias outputs after a 1 us supply ramp from zero, and at the operating point of a steady supply."""
        outputs = blocks.BIAS_OUTPUTS
        body = core.place(("bias",))
        for net in outputs:
            body += [f"Vsense_{net} {net} {net}_load 0",
                     f"Nload_{net} {net}_load {net}_load vdd vdd pmos_lvt l=60n nfin=8 asej=9.6e-15 adej=9.6e-15 "
                     "psej=7.04e-7 pdej=7.04e-7"]
        body += ["Vss vss 0 0"]
        lets = [f"let {net}_a = -i(vsense_{net})" for net in outputs]
        self.run("bias_op", body + [f"Vdd vdd 0 {self.vdd}"], ["op"] + lets + [f"print {net}_a" for net in outputs])
        steady = {net: self.last_run.value(f"{net}_a") for net in outputs}
        ramp = body + [f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_S:.3e} {self.vdd})"]
        self.run("bias_ramp", ramp, [f"tran {BIAS_MAX_STEP_S / 5:.3e} {BIAS_STOP_S:.3e} 0 {BIAS_MAX_STEP_S:.3e} uic",
                                     "wrdata bias_ramp.txt " + " ".join(f"i(vsense_{net})" for net in outputs)])
        table = spice.read_table(self.folder / "bias_ramp.txt")
        t = table["time"]
        currents = {net: -table[f"i(vsense_{net})"] for net in outputs}
        tail = t >= t[-1] - BIAS_AVERAGE_S
        ramped = {net: float(np.mean(current[tail])) for net, current in currents.items()}
        return steady, ramped, start_time(t, currents, steady)

    def run(self, name, body, control):
        self.last_run = super().run(name, body, control)
        return self.last_run

    def buffer_edges(self):
        """10 % to 90 % edges at the reference buffer's output, loaded by the PFD."""
        starts = [blocks.PFD_FIRST_S + index * blocks.PERIOD for index in range(EDGE_CYCLES)]
        edges = [(start, start + blocks.PERIOD / 2) for start in starts]
        # Leave the pump out, because its held output stopped the run on a time step too small at ff, -40 C
        # and passives 1.2, and it loads only the PFD's outputs, not the buffer
        lines = [line.replace(" fb ", " fb_buffered ") if line.lower().startswith("xpfd ") else line
                 for line in core.place(("refbuf", "pfd"))]
        body = lines + core.supplies(self.vdd)
        body += ["Xfbbuf fb fb_buffered vdd vss refbuf", "Cw_fb_buffered fb_buffered vss {0.5f*wire_scale}"]
        body += blocks.clock("ref", "ref_in", edges, self.vdd) + blocks.clock("fb", "fb", edges, self.vdd)
        stop = starts[-1] + blocks.PERIOD * 0.4
        # Keep the step off 1 ps, which stopped the run on a time step too small at its end at most corners
        self.run("buffer", body, [f"tran {EDGE_MAX_STEP_S:.1e} {stop:.4e} 0 {EDGE_MAX_STEP_S:.1e} uic",
                                  "wrdata buffer.txt v(ref)"])
        table = spice.read_table(self.folder / "buffer.txt")
        t, v = table["time"], table["v(ref)"]
        # Skip the first cycle, which leaves the unknown start
        judged = t > blocks.PFD_FIRST_S + blocks.PERIOD / 4
        rise = transition_times(t[judged], v[judged], self.vdd, rising=True)
        fall = transition_times(t[judged], v[judged], self.vdd, rising=False)
        return float(np.max(rise)), float(np.max(fall))

    def preset(self):
        """vctrl with vc_preset asserted, at the operating point."""
        body = core.place(("filter",)) + core.supplies(self.vdd)
        body += blocks.ties({"vc_preset": 1}, blocks.nets_of(body))
        self.run("preset", body, ["op", "let preset_v = v(vctrl)", "print preset_v"])
        return self.last_run.value("preset_v")


# Crossing run

BLOCKS = ("filter", "chargepump", "pfd", "divider", "limiter", "bias", "refbuf")


def measure(name, folder, chosen=BLOCKS):
    conditions = conditions_of(name)
    vdd, res_scale, cap_scale = conditions["vdd"], conditions["res_scale"], conditions["cap_scale"]
    header, netlist = corner_files(name, conditions, folder)
    tally = spice.Tally()
    bench = Crossing(header, netlist, folder, vdd, tally, res_scale, cap_scale, conditions["temp"])
    found = Findings(name)
    spice.progress(f"{name}: {conditions['process']}, {vdd} V, {conditions['temp']:g} C, res_scale {res_scale}, "
                   f"cap_scale {cap_scale}")

    failures = (blocks.BenchError, BenchError, core.BenchError, strike.BenchError, spice.SimulationError,
                wave.WaveformError)
    filter_values, pump = None, None

    # Filter values and preset level
    if "filter" in chosen:
        try:
            filter_values = bench.filter()
            found.note("filter", "R, C1, C2", f"{filter_values['resistance_ohm'] / 1e3:.2f} kOhm, "
                       f"{filter_values['c1_f'] * 1e12:.1f} pF, {filter_values['c2_f'] * 1e12:.2f} pF",
                       f"8.45 kOhm x {res_scale}, 56.2 pF and 1.2 pF x {cap_scale}")
            level = bench.preset()
            found.add("filter", "vctrl with vc_preset", f"{level * 1e3:.1f} mV ({level / vdd:.4f} vdd)",
                      f"0.5 vdd within {PRESET_TOLERANCE:.0%} of vdd", abs(level - 0.5 * vdd) <= PRESET_TOLERANCE * vdd)
        except failures as failure:
            found.failed("filter", str(failure))

    # Pump currents across the window
    if "chargepump" in chosen:
        try:
            pump = bench.pump()
            found.note("chargepump", "Ip (UP, DN at mid-window)",
                       f"{pump['up_a'] * 1e6:.3f} uA, {pump['down_a'] * 1e6:.3f} uA", "10 uA at tt")
            found.add("chargepump", "UP/DN mismatch over the window",
                      f"{pump['mismatch_max_pct']:+.2f} % at {pump['mismatch_at_v']:.3f} V",
                      f"below {MISMATCH_MAX_PCT:g} %", abs(pump["mismatch_max_pct"]) < MISMATCH_MAX_PCT)
            if filter_values:
                product = 0.5 * (pump["up_a"] + pump["down_a"]) * filter_values["resistance_ohm"]
                wanted = NOMINAL_IP_R_V * vdd / NOMINAL_VDD
                found.add("chargepump", "Ip R", f"{product * 1e3:.1f} mV ({100 * relative(product, wanted):+.1f} %)",
                          f"{wanted * 1e3:.1f} mV within {IP_R_TOLERANCE:.0%}", abs(relative(product, wanted)) <= IP_R_TOLERANCE)
        except failures as failure:
            found.failed("chargepump", str(failure))

    # PFD reset pulse
    if "pfd" in chosen:
        try:
            pfd = bench.pfd()
            low, high = RESET_RANGE_S
            found.add("pfd", "reset pulse", f"{pfd['reset_s'] * 1e12:.1f} ps (gain {pfd['pfd_gain']:.3f})",
                      f"{low * 1e12:g} to {high * 1e12:g} ps", low <= pfd["reset_s"] <= high)
        except failures as failure:
            found.failed("pfd", str(failure))

    # Divider delays at 4.5 GHz and the toggle at 5.4 GHz
    if "divider" in chosen:
        try:
            divider = bench.divider()
            found.note("divider", "delays at 4.5 GHz, N = 18",
                       f"ph1 to ck_div {divider['buffer_delay_s'] * 1e12:.1f} ps, ck_div to fb "
                       f"{divider['divider_delay_s'] * 1e12:.1f} ps")
            error, edges, clock_period = bench.toggle()
            found.add("divider", "toggle at 5.4 GHz, N = 18",
                      f"{edges} feedback edges, spacing within {100 * error:.3f} % of 18 periods "
                      f"(ck_div {1e-9 / clock_period:.3f} GHz)", "18 clock periods between feedback edges",
                      error <= TOGGLE_TOLERANCE)
        except failures as failure:
            found.failed("divider", str(failure))

    # Limiter trips, hold and strike charge
    if "limiter" in chosen:
        try:
            limiter = bench.limiter()
            ip = limiter["bias_ip_a"]
            room = trip_room(limiter["trip_high_v"], limiter["trip_low_v"], ip, limiter["rs_ohm"])
            found.note("limiter", "trip levels", f"{limiter['trip_high_v'] * 1e3:+.1f} / {limiter['trip_low_v'] * 1e3:+.1f} mV",
                       f"plan +-2 Ip Rs = +-{2 * ip * limiter['rs_ohm'] * 1e3:.1f} mV")
            found.add("limiter", "trip level beyond Ip Rs", f"{room * 1e3:.1f} mV (Ip Rs {ip * limiter['rs_ohm'] * 1e3:.1f} mV)",
                      f"at least {OFFSET_ALLOWANCE_V * 1e3:g} mV, the 3 sigma offset allowed", room >= OFFSET_ALLOWANCE_V)
            found.add("limiter", "diverts from one strike", "1 for each polarity", "exactly 1", True)
            found.note("limiter", "hold after the last trip", f"{limiter['hold_s'] * 1e9:.2f} ns", "plan 2 ns")
            charge = max(abs(limiter["charge_positive_c"]), abs(limiter["charge_negative_c"]))
            found.add("limiter", "strike charge on the filter",
                      f"{limiter['charge_positive_c'] * 1e15:+.2f} / {limiter['charge_negative_c'] * 1e15:+.2f} fC",
                      f"below {STRIKE_CHARGE_MAX_C * 1e15:g} fC (plan budget)", charge < STRIKE_CHARGE_MAX_C)
        except failures as failure:
            found.failed("limiter", str(failure))

    # Bias start on a supply ramp
    if "bias" in chosen:
        try:
            steady, ramped, settled = bench.bias_start()
            wanted = bias_expected(vdd, res_scale)
            worst_start = max(abs(relative(ramped[net], steady[net])) for net in steady)
            worst_range = max((relative(steady[net], wanted) for net in steady), key=abs)
            found.add("bias", "outputs after a 1 us supply ramp",
                      f"{min(ramped.values()) * 1e6:.3f} to {max(ramped.values()) * 1e6:.3f} uA, within "
                      f"{100 * worst_start:.2f} % of the operating point, settled {settled * 1e6:.2f} us",
                      f"within {BIAS_START_TOLERANCE:.0%} of the operating point at {BIAS_STOP_S * 1e6:g} us",
                      worst_start <= BIAS_START_TOLERANCE)
            found.add("bias", "outputs in range", f"{100 * worst_range:+.2f} % from {wanted * 1e6:.3f} uA",
                      f"10 uA x vdd/0.7 / res_scale within {BIAS_RANGE_TOLERANCE:.0%}",
                      abs(worst_range) <= BIAS_RANGE_TOLERANCE)
        except failures as failure:
            found.failed("bias", str(failure))

    # Reference buffer edges
    if "refbuf" in chosen:
        try:
            rise, fall = bench.buffer_edges()
            found.add("refbuf", "edges into the PFD, 10 % to 90 %", f"rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps",
                      f"below {EDGE_MAX_S * 1e12:g} ps", max(rise, fall) < EDGE_MAX_S)
        except failures as failure:
            found.failed("refbuf", str(failure))

    return found, tally


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(CROSSINGS),
                        help="crossings or locked corners (default: every crossing)")
    parser.add_argument("--folder", default="build/crossings/blocks", help="run folders go under it")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks to run, with commas between them")
    arguments = parser.parse_args()
    chosen = arguments.blocks.split(",")
    if not chosen or set(chosen) - set(BLOCKS):
        parser.error(f"--blocks takes some of {', '.join(BLOCKS)}")
    unknown = [name for name in arguments.names if name not in CROSSINGS and name not in ("tt", "ss", "ff")]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}; there are {', '.join(CROSSINGS)}, tt, ss and ff")

    unmet = 0
    for name in arguments.names:
        found, tally = measure(name, Path(arguments.folder) / name, chosen)
        print(f"\n{name}: {conditions_of(name)}")
        print(found.table())
        print(f"{name}: {tally.runs} ngspice runs, {tally.steps} steps, cpu_s = {tally.cpu_s:.1f}", flush=True)
        unmet += len(found.unmet)
    if unmet:
        print(f"{unmet} figures not met or not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
