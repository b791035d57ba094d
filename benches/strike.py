"""Strike bench for the charge pump, limiter and filter"""

import math
import re
import sys

import numpy as np

from benches import mismatch, spice, wave

PERIOD = 4e-9
RISE = 5e-12
FALL = 200e-12
EDGE = 20e-12
PHASES = 8
SEEDS = range(1, 11)
SEED_CHOICES = ("skip", "run")
PHASE_ERROR = 1e-9
THRESHOLD = 0.1
FIRST_EDGE = 0.2e-9
SETTLE = 5e-9
MAX_STEP = 10e-12
SETTLE_REMOVED = 2e-9
PRESET_END = 0.5e-9
PUMP_ON = 0.6e-9
SWEEPS = ((1e-3, 1e8), (0.5e-3, 1e8), (2e-3, 1e8), (1e-3, 1e7), (0.5e-3, 1e9), (1e-3, 1e9))
EDGE_STEP = 10e-12
EDGE_SETTLE = 100e-12
REQUIRED_CELLS = ("refbuf", "pfd", "chargepump", "limiter", "bias", "filter")
MISMATCH_CELLS = ("chargepump", "limiter", "pfd", "bias")
CHECK_DEVICE = "limiter.npos_pump"
PRELOAD_NODES = {"pos_pump": 1, "neg_pump": -1}
PRELOAD_END = 10e-12
VHOLD_TOLERANCE = 5e-3
SEED_DELAYS = (0.0, PHASE_ERROR, -PHASE_ERROR)
RAMP_LENGTH = 3.2e-9
RAMP_FALL = 50e-12
RAMP_TOP = 4.0
# Each ramp runs alone from the operating point and starts 0.1 ns after the pump is enabled, as the threshold
# ramps do. A ramp behind another ramp or a strike reads a trip point moved by the divert release and by the
# memory that they leave on the coupled inputs.
RAMP_START = PUMP_ON + 0.1e-9
RAMP_ORDER = (1, -1)
DIVERT_GUARD = 1e-9
TRIP_LEVEL = 0.1
TRIP_NODES = {1: "xlim.pos_trip_b", -1: "xlim.neg_trip_b"}
SIGN_NAMES = {1: "pos", -1: "neg"}
SIGMAS = 3.0
HISTORY_WIDTH = 3.0e-9
ACQUISITION_WIDTHS = (3.0e-9, 3.4e-9)
ACQUISITION_GROWTH = 3
ACQUISITION_REVERSED = 2
TRAIN_TAIL = 0.5e-9
CHARGE_TOLERANCE = 1e-16
FEEDBACK_HIGH = PERIOD / 2 - PHASE_ERROR / 2

GRAY_ORDER = ((0, 0), (0, 1), (1, 1), (1, 0))

SAVED = ("v(vctrl) v(xlim.lim) v(vhold) v(xlim.divert) v(divert_count0) v(divert_count1) i(vfilter) "
         "i(vibcp)")


class BenchError(RuntimeError):
    pass


def strike_peak(ip):
    return max(20 * ip, 1e-3)


def strike_amplitude(peak, rise=RISE, fall=FALL):
    """I0 of I0*(exp(-t/fall) - exp(-t/rise)) whose maximum is peak."""
    if not 0 < rise < fall:
        raise ValueError("rise must be positive and shorter than fall")
    t_peak = rise * fall / (fall - rise) * math.log(fall / rise)
    return peak / (math.exp(-t_peak / fall) - math.exp(-t_peak / rise))


def strike_points(time, peak, rise=RISE, fall=FALL):
    """Double exponential of the given signed peak as PWL points from time on.

    The samples are 1 ps apart through the rise, so that the time step stays short there. With the EXP
    source the kit's BSIM-CMG devices, which have no Newton limiting, can be thrown to a NaN at the strike.
    """
    amplitude = math.copysign(strike_amplitude(abs(peak), rise, fall), peak)
    steps_ps = [(0, 40, 1), (40, 200, 4), (200, 1200, 20), (1200, int(13 * fall * 1e12), 100)]
    offsets = np.array([k * 1e-12 for start, stop, step in steps_ps for k in range(start, stop, step)])
    values = amplitude * (np.exp(-offsets / fall) - np.exp(-offsets / rise))
    points = [(0.0, 0.0)] if time > 0 else []
    points += [(time + dt, float(i)) for dt, i in zip(offsets, values)]
    points.append((time + 13 * fall + 100e-12, 0.0))
    return points


def pwl(edges, vdd, edge=EDGE):
    """PWL points of a clock from (rise, fall) times; the first rise must be after one edge time.

    Flat points follow each rising edge EDGE_STEP apart, so that the time step stays short while the PFD
    and pump switch. Longer steps there reach the NaN of the kit's devices at the cold corner. ngspice cuts
    the step to a tenth of the gap at each breakpoint and at most doubles it after, so points 10 ps apart
    hold it at 4 ps or less.
    """
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        if rise <= points[-1][0] + edge or fall <= rise + edge:
            raise BenchError(f"clock edges out of order near {rise:.4g} s")
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd)]
        flat = rise + edge / 2 + EDGE_STEP
        while flat < min(rise + edge / 2 + EDGE_SETTLE, fall - edge / 2) - EDGE_STEP / 2:
            points.append((flat, vdd))
            flat += EDGE_STEP
        points += [(fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pulses(starts, width):
    return [(start, start + width) for start in starts]


def disturbance(t, v, t_ref, v_ref, start):
    """Peak |v - v_ref| from start on; the reference run is interpolated onto t."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or np.asarray(t_ref).size < 2:
        raise BenchError("waveform too short")
    if t[-1] <= start or np.asarray(t_ref)[-1] < t[-1]:
        raise BenchError("reference run does not cover the strike run")
    keep = t >= start
    return float(np.max(np.abs(v[keep] - np.interp(t[keep], t_ref, v_ref))))


def integral(t, i, start, stop):
    """Charge of current i between start and stop, trapezoidal on the run's own points."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    slack = 1e-6 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(ts, t, i)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(ts)) / 2)


def count_pulses(t, v, level, start, stop=None):
    """Pulses of v above level that begin between start and stop; v must be low at start."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    stop = t[-1] if stop is None else stop
    if np.interp(start, t, v) > level:
        raise BenchError(f"signal is already high at {start:.4g} s")
    rises = wave.crossings(t, v, level, rising=True)
    return int(np.sum((rises > start) & (rises <= stop)))


def gray_steps(t, bit0, bit1, level, start):
    """Steps of the two-bit Gray count after start, in time order: +1 forward (00, 01, 11, 10), -1 back."""
    t, bit0, bit1 = (np.asarray(values, float) for values in (t, bit0, bit1))
    if t.size < 2 or bit0.shape != t.shape or bit1.shape != t.shape:
        raise BenchError("the count's bits and time do not match")
    if not (np.all(np.isfinite(bit0)) and np.all(np.isfinite(bit1))):
        raise BenchError("the count's bits hold values that are not finite")
    if not t[0] <= start < t[-1]:
        raise BenchError(f"start {start:.4g} s is outside the run")

    # Each bit's crossings after start, merged in time order
    flips = []
    for bit, values in enumerate((bit0, bit1)):
        for rising in (True, False):
            flips += [(moment, bit) for moment in wave.crossings(t, values, level, rising=rising) if moment > start]
    flips.sort()

    # Walk the count from its level at start
    bits = [int(np.interp(start, t, values) > level) for values in (bit0, bit1)]
    steps = []
    for _, bit in flips:
        before = GRAY_ORDER.index((bits[1], bits[0]))
        bits[bit] ^= 1
        after = GRAY_ORDER.index((bits[1], bits[0]))
        steps.append(1 if (after - before) % 4 == 1 else -1)
    return steps


def worst_magnitude(values):
    """Largest magnitude among values."""
    values = np.abs(np.asarray(values, float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to pick the worst from")
    return float(values.max())


def ratio_pct(with_limiter, without_limiter):
    """Worst ratio of disturbances, in %, over matching keys of two dicts."""
    if not with_limiter or set(with_limiter) != set(without_limiter):
        raise BenchError("strike cases with and without the limiter do not match")
    worst = 0.0
    for key, peak in with_limiter.items():
        removed = without_limiter[key]
        if removed <= 0:
            raise BenchError(f"no disturbance without the limiter for {key}")
        worst = max(worst, 100 * peak / removed)
    return worst


def trip_delay(t, sense, divert, level, threshold=THRESHOLD):
    """Time from |sense| first passing threshold to divert first rising through level."""
    over = wave.crossings(t, np.abs(sense), threshold, rising=True)
    if over.size == 0:
        raise BenchError("sense voltage never passes the threshold")
    rises = wave.crossings(t, divert, level, rising=True)
    rises = rises[rises >= over[0]]
    if rises.size == 0:
        raise BenchError("no divert after the threshold was passed")
    return float(rises[0] - over[0])


def hold_time(t, sense, divert, level, threshold=THRESHOLD):
    """Time from |sense| last falling below threshold to divert falling through level."""
    falls = wave.crossings(t, divert, level, rising=False)
    if falls.size == 0:
        raise BenchError("divert never ends")
    below = wave.crossings(t, np.abs(sense), threshold, rising=False)
    below = below[below <= falls[-1]]
    if below.size == 0:
        raise BenchError("sense voltage never falls below the threshold before the release")
    return float(falls[-1] - below[-1])


def settle_time(t, error, start, tolerance):
    """Time from start until |error| last leaves the tolerance; the error must end inside it."""
    t, error = np.asarray(t, float), np.abs(np.asarray(error, float))
    if t.size < 2 or t[-1] <= start:
        raise BenchError("waveform ends before the start of the settling")
    if error[-1] > tolerance:
        raise BenchError(f"error of {error[-1] * 1e3:.3g} mV at the end is outside the tolerance")
    outside = np.nonzero((error > tolerance) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    crossing = np.interp(tolerance, [error[last + 1], error[last]], [t[last + 1], t[last]])
    return float(crossing - start)


def threshold_at_trip(t, sense, divert, level):
    """Sense voltage when divert first rises through level."""
    rises = wave.crossings(t, divert, level, rising=True)
    if rises.size == 0:
        raise BenchError("the ramp caused no divert")
    return float(np.interp(rises[0], t, sense))


def check_divert_clear(table, moments, level, guard=DIVERT_GUARD):
    """Refuse trip readings taken while divert was high or within guard after it fell.

    A divert moves lim between vctrl and vhold, and its release kicks the comparator inputs, so a reading
    close behind one is not the comparator's own trip point.
    """
    try:
        t = np.asarray(table["time"], float)
        divert = np.asarray(table["v(xlim.divert)"], float)
    except KeyError as missing:
        raise BenchError(f"the run has no {missing} to check the trip readings against") from None
    if t.ndim != 1 or t.size < 2 or divert.shape != t.shape or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(divert)) or np.any(np.diff(t) <= 0):
        raise BenchError("the run's time and divert are empty, garbled or of unequal length")
    if not moments:
        raise BenchError("no trip reading to check")
    for moment in moments:
        if not (math.isfinite(moment) and t[0] <= moment - guard and moment <= t[-1]):
            raise BenchError(f"the trip reading at {moment:.4g} s has no {guard * 1e9:g} ns of run before it")
        inside = (t > moment - guard) & (t < moment)
        highest = max(float(np.max(divert[inside], initial=-np.inf)),
                      float(np.interp(moment - guard, t, divert)), float(np.interp(moment, t, divert)))
        if highest > level:
            raise BenchError(f"divert was high within {guard * 1e9:g} ns before the trip reading at "
                             f"{moment * 1e9:.3f} ns")


def ramp_points(start, length, top, fall=RAMP_FALL):
    """PWL points of a current that rises linearly from zero to top over length, then falls in fall."""
    if start <= 0 or length <= 0 or fall <= 0:
        raise BenchError("a ramp needs a positive start, length and fall")
    return [(0.0, 0.0), (start, 0.0), (start + length, top), (start + length + fall, 0.0)]


def pulse_peak(t, sense, start, stop, sign):
    """Greatest sign*sense between start and stop, for the sense voltage of a pump pulse of that sign."""
    t, sense = np.asarray(t, float), np.asarray(sense, float)
    if sign not in (1, -1):
        raise BenchError(f"sign {sign} is neither 1 nor -1")
    if t.size < 2 or start < t[0] or stop > t[-1] or stop <= start:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(sense[inside])):
        raise BenchError(f"no finite samples between {start:.4g} and {stop:.4g} s")
    return float(np.max(sign * sense[inside]))


def trip_margin(margins, sigmas=SIGMAS):
    """Mean less sigmas standard deviations of the seed margins of each comparator, worse comparator taken.

    margins maps each comparator to its margins over the seeds, the distance from the sense voltage of a
    pump pulse of the comparator's sign to that seed's trip point.
    """
    if not margins:
        raise BenchError("no comparator margins")
    worst = math.inf
    for name, values in margins.items():
        values = np.asarray(values, float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise BenchError(f"the {name} comparator needs two or more finite seed margins")
        worst = min(worst, float(values.mean() - sigmas * values.std(ddof=1)))
    return worst


def acquisition_delays(widths=ACQUISITION_WIDTHS, growth=ACQUISITION_GROWTH, reversed_cycles=ACQUISITION_REVERSED,
                       high=FEEDBACK_HIGH, period=PERIOD, edge=EDGE):
    """Feedback lag in each reference cycle of an acquisition train.

    One aligned cycle resets the PFD. UP pulses then grow from the first width to the second over `growth`
    cycles, and the feedback edge moves back as fast as its own high time allows until the pulses are DN,
    which grow to the second width over `reversed_cycles` cycles.
    """
    first, last = widths
    if not 0 < first <= last < period - edge or growth < 2 or reversed_cycles < 2:
        raise BenchError("acquisition widths or cycle counts out of range")
    delays = [0.0] + [float(width) for width in np.linspace(first, last, growth)]
    step = period - high - 3 * edge
    while delays[-1] > 0:
        delays.append(delays[-1] - step)
    return delays + [float(width) for width in np.linspace(delays[-1], -last, reversed_cycles + 1)[1:]]


def train_stop(delays, tail=TRAIN_TAIL, period=PERIOD, first_edge=FIRST_EDGE):
    """End of an acquisition run, tail after the reference edge that ends the train's last pulse."""
    if len(delays) < 2 or tail <= 0:
        raise BenchError("an acquisition train needs two or more cycles and a positive tail")
    return first_edge + (len(delays) - 1) * period + tail


def check_train(sense):
    """Refuse a run whose pulses across Rs do not outgrow the history drop, sense[0], in both directions."""
    sense = np.asarray(sense, float)
    if sense.size < 2 or not np.all(np.isfinite(sense)):
        raise BenchError("the sense voltage of the train is empty or not finite")
    if not (sense.max() > sense[0] > 0 and -sense.min() > sense[0] / 2):
        raise BenchError(f"the pulses across Rs ({sense.min() * 1e3:.1f} to {sense.max() * 1e3:.1f} mV) do not "
                         f"match the history drop of {sense[0] * 1e3:.1f} mV")


def element(netlist_text, cell, name):
    """Nodes and unscaled value of a resistor or capacitor written as {VALUE*scale} in a subckt."""
    body = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b", netlist_text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"the netlist has no subckt {cell}")
    card = re.search(rf"^\s*{name}\s+(\S+)\s+(\S+)\s+\{{\s*({spice.NUMBER.pattern})\s*\*\s*(?:res|cap)_scale\s*\}}",
                     body.group(0), re.I | re.M)
    if not card:
        raise BenchError(f"no element {name} of the form {{VALUE*scale}} in subckt {cell}")
    return card.group(1).lower(), card.group(2).lower(), spice.number(card.group(3))


def filter_charge(c1, c2, step_c1, step_c2):
    """Charge added to the filter by voltage steps on C1 and C2."""
    return c1 * step_c1 + c2 * step_c2


def end_step(t, v, t_ref, v_ref):
    """Difference of v from the reference run at the last point of v."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    t_ref = np.asarray(t_ref, float)
    if t.size < 2 or t_ref.size < 2 or t_ref[-1] < t[-1] or t_ref[0] > t[-1]:
        raise BenchError("reference run does not cover the end of the strike run")
    return float(v[-1] - np.interp(t[-1], t_ref, v_ref))


def sweep_grid(vdd, step):
    """Largest step no longer than the one asked for that ends a sweep from zero exactly at vdd."""
    if not (vdd > 0 and step > 0):
        raise BenchError(f"no vdd sweep from 0 to {vdd} V in {step} V steps")
    return vdd / math.ceil(vdd / step - 1e-9)


def defined_cells(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}


class Deck:
    def __init__(self, header, netlist, cells, vdd, saved=()):
        self.header = header
        self.netlist = netlist
        self.cells = cells
        self.vdd = vdd
        self.saved = " ".join(f"v({node})" for node in saved)

    def build(self, stop, limiter=True, strikes=(), fb_delays=(), extra="", nodeset=None, shunt=1e9,
              max_step=MAX_STEP, sweep_step=1e-3, pump_on=PUMP_ON):
        """One transient; strikes holds (time, peak, polarity) and fb_delays fb's lag in each reference cycle.

        With stop at zero the deck sweeps vdd up from zero instead, and its last point is the operating point
        that seeds the transient decks.
        """
        vdd = self.vdd
        cycles = max(int(math.ceil((stop - FIRST_EDGE) / PERIOD)) + 1, 1)
        ref_rises = [FIRST_EDGE + k * PERIOD for k in range(cycles)]
        delays = list(fb_delays) + [0.0] * (cycles - len(fb_delays))
        lines = ["* strike bench deck", f".include {self.header}", f".include {self.netlist}"]

        # Supplies and bias
        lines.append(f"Vdd vdd 0 {vdd}")
        lines.append("Vibcp ib_cp ib_cp_pump 0")
        lines.append("Xbias ib_cp ib_lim ib_ring ib_dcc vdd 0 bias")
        for port in ("ib_ring", "ib_dcc"):
            lines.append(f"N{port} {port} {port} vdd vdd pmos_lvt l=60n nfin=8 "
                         "asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7")

        # Reference and feedback into the PFD
        fb_width = PERIOD / 2 - PHASE_ERROR / 2
        fb_rises = [rise + delay for rise, delay in zip(ref_rises, delays)]
        lines.append(f"Vref ref_src 0 PWL({pwl(pulses(ref_rises, PERIOD / 2), vdd)})")
        lines.append(f"Vfb fb_src 0 PWL({pwl(pulses(fb_rises, fb_width), vdd)})")
        lines.append("Rref ref_src ref_in 1k")
        lines.append("Rfb fb_src fb_in 1k")
        lines.append("Xrefbuf ref_in ref vdd 0 refbuf")
        lines.append("Xfbbuf fb_in fb vdd 0 refbuf")
        lines.append("Xpfd ref fb up dn vdd 0 pfd")
        nets = ["ref", "fb", "up", "dn", "cp_en", "vc_preset", "ib_cp", "ib_lim", "ib_ring", "ib_dcc",
                "divert_count0", "divert_count1"]

        # Pump, limiter and filter
        pump_out = "pump_out" if limiter else "vctrl"
        lines.append(f"Xcp up dn cp_en {pump_out} vhold ib_cp_pump vdd 0 chargepump")
        lines.append(f"Xlim {pump_out} vctrl vhold divert_count0 divert_count1 ib_lim ib_cp_pump vdd 0 limiter")
        lines.append("Vfilter vctrl vctrl_filter 0")
        lines.append("Xfilter vctrl_filter vc_preset vdd 0 filter")

        # Hold vctrl at mid-window by its own preset through the operating point and park the pump until the
        # first aligned edges have reset the PFD, whose state is not defined at DC. The preset hangs from vdd
        # so that it follows vdd in the sweep.
        lines.append(f"Vpreset vdd vc_preset PWL(0 0 {PRESET_END - EDGE:.3e} 0 {PRESET_END:.3e} {vdd})")
        lines.append(f"Vcpen cp_en 0 PWL(0 0 {pump_on - EDGE:.3e} 0 {pump_on:.3e} {vdd})")

        # Load each count bit with the logic's synchroniser input
        for bit in (0, 1):
            lines.append(f"Ncount{bit}_load_p count{bit}_load_b divert_count{bit} vdd vdd pmos_lvt l=20n nfin=1 "
                         "asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8")
            lines.append(f"Ncount{bit}_load_n count{bit}_load_b divert_count{bit} 0 0 nmos_lvt l=20n nfin=1 "
                         "asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8")

        # Wire loads between blocks
        for net in nets:
            lines.append(f"Cw_{net} {net} 0 {{0.5f*wire_scale}}")
        for net in ("vctrl", "vhold") + (("pump_out",) if limiter else ()):
            lines.append(f"Cw_{net} {net} 0 {{2f*wire_scale}}")

        for index, (time, peak, polarity) in enumerate(strikes):
            points = " ".join(f"{t:.6e} {i:.6e}" for t, i in strike_points(time, polarity * peak))
            lines.append(f"Istrike{index} 0 {pump_out} PWL({points})")
        lines.append(extra)

        # Pull up and dn low in the sweep alone. With ref and fb low the PFD holds its state only in keepers,
        # and without the pull the sweep can end on a metastable point that no deck converges from.
        if stop <= 0:
            lines += ["Rpark_up up 0 10k", "Rpark_dn dn 0 10k"]

        # Give every node 1 nS, start Newton from the nodeset of a vdd sweep and keep MAX_STEP short of a logic
        # edge. The BSIM-CMG devices stamp no gmin and have no Newton limiting, and a Newton pass that fails
        # can leave them at a NaN that no later attempt recovers from. From zero the deck fails at some seeds
        # in both gmin and source stepping, while a vdd sweep in small steps converges.
        # Set a charge tolerance of 0.1 fC, so that the step control also watches the bias and PFD nodes,
        # which hold less than the default 10 fC. Without it, flat points 5 ps apart stopped an acquisition seed
        # on a time step too small at ib_cp.
        if nodeset:
            lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(nodeset.items())))
        lines.append(f".options method=trap gminsteps=0 rshunt={shunt:.0e} chgtol={CHARGE_TOLERANCE:.0e}")
        lines.append(".control")
        if stop > 0:
            lines.append(f"tran 1p {stop:.6e} 0 {max_step:.3e}")
            lines.append(f"wrdata run.txt {SAVED} {self.saved}" + (" v(pump_out)" if limiter else ""))
        else:
            lines.append(f"dc vdd 0 {vdd} {sweep_grid(vdd, sweep_step):.9e}")
            lines.append("wrdata run.txt all")
        lines.append("rusage all")
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"


class Bench:
    def __init__(self):
        self.folder = spice.workdir()
        self.vdd = spice.environment_float("SIGNOFF_VDD")
        cap_scale = spice.environment_float("SIGNOFF_CAP_SCALE")
        netlist = spice.netlist()
        self.netlist_text = netlist.read_text()
        self.cells = defined_cells(self.netlist_text)
        for cell in REQUIRED_CELLS:
            if cell not in self.cells:
                raise BenchError(f"the netlist has no subckt {cell}")

        # Read C1 and C2 for the charge, and Rs against the comparator input resistors for the preload
        zero, c1_ground, c1 = element(self.netlist_text, "filter", "C1")
        top, c2_ground, c2 = element(self.netlist_text, "filter", "C2")
        if (top, c1_ground, c2_ground) != ("vctrl", "vss", "vss") or zero in ("vctrl", "vss"):
            raise BenchError("filter C1 and C2 are not wired as the bench expects")
        self.capacitors = (c1 * cap_scale, c2 * cap_scale)
        self.zero = f"xfilter.{zero}"
        _, _, rs = element(self.netlist_text, "limiter", "Rs")
        self.preload_gain = {}
        for node in PRELOAD_NODES:
            start, _, resistor = element(self.netlist_text, "limiter", f"R{node}")
            if start != node:
                raise BenchError(f"limiter R{node} does not start at {node}")
            self.preload_gain[node] = rs / resistor

        self.deck = Deck(spice.header(), netlist, self.cells, self.vdd, saved=[self.zero])
        self.tally = spice.Tally()
        self.level = self.vdd / 2
        self.retries = 0

    def simulate(self, name, text):
        run = self.tally.add(spice.run(text, self.folder / name, name))
        return run, spice.read_table(self.folder / name / "run.txt")

    def transient(self, name, deck, nodeset, **build):
        """One transient, started again from other nodesets if its operating point fails, or with shorter
        steps if the run fails after it. The outcome of a failed Newton pass here depends on its path more
        than on the circuit, so the fixed order of attempts keeps the bench deterministic."""
        starts = [lambda: nodeset,
                  lambda: {node: value for node, value in nodeset.items() if "." not in node},
                  lambda: self.operating_point(f"{name}_op", deck, build.get("limiter", True))]
        max_step = MAX_STEP
        while True:
            try:
                return self.simulate(name, deck.build(nodeset=starts[0](), max_step=max_step, **build))
            except spice.SimulationError as failure:
                log = (self.folder / name / f"{name}.log").read_text(errors="replace")
                operating_point = "Transient op failed" in log or "initial timepoint" in log
                if operating_point and len(starts) > 1:
                    starts.pop(0)
                elif not operating_point and max_step == MAX_STEP:
                    max_step = MAX_STEP / 4
                else:
                    raise
                self.retries += 1
                what = "another nodeset" if operating_point else "shorter steps"
                spice.progress(f"{name}: failed ({failure}); retrying with {what}")

    def operating_point(self, name, deck, limiter=True):
        """Node voltages at the top of a vdd sweep, for the nodeset of the transient decks.

        At low vdd some nodes see only the shunt, and Newton can throw them far enough to reach a NaN. The
        sweep is therefore tried with other steps and shunts in turn; only its nodeset depends on the one
        that works.
        """
        for step, shunt in SWEEPS:
            try:
                _, table = self.simulate(f"{name}_{step * 1e3:g}mV_{shunt:.0e}",
                                         deck.build(0, limiter, shunt=shunt, sweep_step=step))
            except spice.SimulationError as failure:
                spice.progress(f"{name}: vdd sweep in {step * 1e3:g} mV steps with {shunt:.0e} Ohm shunts "
                               f"failed ({failure})")
                continue
            if abs(table["v-sweep"][-1] - self.vdd) <= 1e-6:
                break
            spice.progress(f"{name}: vdd sweep in {step * 1e3:g} mV steps with {shunt:.0e} Ohm shunts "
                           f"stopped at {table['v-sweep'][-1]:.4g} V")
        else:
            raise BenchError(f"{name}: no vdd sweep reached the operating point")
        nodes = {re.fullmatch(r"v\((.+)\)", key).group(1) if key.startswith("v(") else key: float(values[-1])
                 for key, values in table.items()
                 if key not in ("v-sweep", "vdd") and "#" not in key and not key.startswith("i(")}

        if len(nodes) < 20:
            raise BenchError(f"{name}: only {len(nodes)} node voltages in the operating point")
        return nodes

    def nominal(self):
        # Reference runs without a strike
        self.nodesets = {limiter: self.operating_point(f"op_{'limiter' if limiter else 'removed'}", self.deck, limiter)
                         for limiter in (True, False)}
        # Phases from the middle of the period on go into the first cycle, where the PFD has been reset and
        # the pump enabled, so that no run waits a whole period for its strike
        times = [FIRST_EDGE + (PERIOD if phase < PHASES // 2 else 0) + phase * PERIOD / PHASES
                 for phase in range(PHASES)]
        reference = {}
        for limiter in (True, False):
            settle = SETTLE if limiter else SETTLE_REMOVED
            _, reference[limiter] = self.transient(f"reference_{'limiter' if limiter else 'removed'}", self.deck,
                                                   self.nodesets[limiter], stop=max(times) + settle, limiter=limiter)
        self.ip = abs(float(reference[True]["i(vibcp)"][0]))
        peak = strike_peak(self.ip)
        spice.progress(f"bias into the pump {self.ip * 1e6:.2f} uA, strike peak {peak * 1e3:.3f} mA")

        # Strikes with the limiter removed
        removed, removed_charges = {}, []
        for polarity in (1, -1):
            for phase, time in enumerate(times):
                name = f"removed_{'pos' if polarity > 0 else 'neg'}{phase}"
                _, table = self.transient(name, self.deck, self.nodesets[False], stop=time + SETTLE_REMOVED,
                                          limiter=False, strikes=[(time, peak, polarity)])
                t, base = table["time"], reference[False]
                if count_pulses(t, table["v(xlim.divert)"], self.level, time - 0.1e-9):
                    raise BenchError(f"{name}: the removed limiter diverted")
                removed[(polarity, phase)] = disturbance(t, table["v(vctrl)"], base["time"], base["v(vctrl)"], time)
                removed_charges.append(abs(self.charge(table, base)))
                spice.progress(f"{name}: disturbance {removed[(polarity, phase)] * 1e3:.1f} mV, "
                               f"charge {removed_charges[-1] * 1e15:.1f} fC")

        # Strikes with the limiter
        kept = {}
        charges, currents, diverts, delays, holds, lifts, residuals, recoveries = [], [], [], [], [], [], [], []
        missed = toggle_errors = 0
        base = reference[True]
        for polarity in (1, -1):
            for phase, time in enumerate(times):
                name = f"limiter_{'pos' if polarity > 0 else 'neg'}{phase}"
                stop = time + SETTLE
                _, table = self.transient(name, self.deck, self.nodesets[True], stop=stop,
                                          strikes=[(time, peak, polarity)])
                t, divert = table["time"], table["v(xlim.divert)"]
                key = (polarity, phase)
                kept[key] = disturbance(t, table["v(vctrl)"], base["time"], base["v(vctrl)"], time)
                charges.append(self.charge(table, base))
                current = integral(t, table["i(vfilter)"], time - 0.1e-9, stop)
                currents.append(current - integral(base["time"], base["i(vfilter)"], time - 0.1e-9, stop))
                count = count_pulses(t, divert, self.level, time - 0.1e-9)
                diverts.append(count)
                steps = gray_steps(t, table["v(divert_count0)"], table["v(divert_count1)"], self.level,
                                   time - 0.1e-9)
                if steps != [1] * count:
                    toggle_errors += 1
                lift = table["v(vhold)"] - np.interp(t, base["time"], base["v(vhold)"])
                lifts.append(float(np.max(np.abs(lift[t >= time]))))
                offset = np.interp(t, base["time"], base["v(vhold)"] - base["v(vctrl)"])
                recoveries.append(settle_time(t, table["v(vhold)"] - table["v(vctrl)"] - offset, time,
                                              VHOLD_TOLERANCE))
                if count == 0:
                    missed += 1
                else:
                    sense = table["v(pump_out)"] - table["v(xlim.lim)"]
                    delays.append(trip_delay(t, sense, divert, self.level))
                    holds.append(hold_time(t, sense, divert, self.level))
                    release = wave.crossings(t, divert, self.level, rising=False)[-1]
                    residuals.append(abs(float(np.interp(release, t, table["v(vhold)"] - table["v(vctrl)"]))))
                spice.progress(f"{name}: disturbance {kept[key] * 1e3:.2f} mV, ratio "
                               f"{100 * kept[key] / removed[key]:.2f} %, {count} diverts, "
                               f"count steps {steps}, charge {charges[-1] * 1e15:.2f} fC")
        if not delays:
            raise BenchError("no strike caused a divert")

        return {
            "ip_ua": self.ip * 1e6,
            "strike_peak_ma": peak * 1e3,
            "ratio_pct": ratio_pct(kept, removed),
            "diverts_max": max(diverts),
            "charge_fc": worst_magnitude(charges) * 1e15,
            "charge_current_fc": worst_magnitude(currents) * 1e15,
            "charge_removed_min_fc": min(removed_charges) * 1e15,
            "disturbance_max_mv": max(kept.values()) * 1e3,
            "removed_min_mv": min(removed.values()) * 1e3,
            "nominal_missed": missed,
            "toggle_errors": toggle_errors,
            "trip_delay_max_ps": max(delays) * 1e12,
            "hold_min_ns": min(holds) * 1e9,
            "hold_max_ns": max(holds) * 1e9,
            "vhold_lift_max_mv": max(lifts) * 1e3,
            "vhold_residual_max_mv": max(residuals) * 1e3,
            "vhold_recovery_max_ns": max(recoveries) * 1e9,
        }

    def charge(self, table, base):
        """Charge a strike run leaves on C1 and C2 against the reference run, from their end voltages."""
        steps = [end_step(table["time"], table[f"v({node})"], base["time"], base[f"v({node})"])
                 for node in (self.zero, "vctrl")]
        return filter_charge(*self.capacitors, *steps)

    def thresholds(self, nodeset):
        """Trip point of each comparator from a slow current ramp into pump_out."""
        found = {}
        start, length, top = 0.7e-9, 3.3e-9, 44e-6
        for polarity in (1, -1):
            extra = f"Iramp 0 pump_out PWL(0 0 {start:.3e} 0 {start + length:.3e} {polarity * top:.3e})"
            _, table = self.transient(f"threshold_{'pos' if polarity > 0 else 'neg'}", self.deck, nodeset,
                                      stop=start + length, extra=extra)
            sense = polarity * (table["v(pump_out)"] - table["v(xlim.lim)"])
            found[polarity] = polarity * threshold_at_trip(table["time"], sense, table["v(xlim.divert)"],
                                                           TRIP_LEVEL * self.vdd)
        return found

    def preload(self):
        """Current sources that start each pump-side comparator input where a steady phase error of the
        other sign leaves it.

        The inputs are AC coupled with a 50 ns memory, so a pulse train shifts them by its mean drop across
        Rs. A run of a few cycles would show a pulse of each sign from a neutral start, while the worst
        case follows a long train of the other sign. The sources hold that shift through the operating
        point and fall to zero in PRELOAD_END. The bias current stands in for Ip, which runs about 5 %
        higher, so the shift is that much short.
        """
        mean_current = PHASE_ERROR / PERIOD * self.ip
        lines = []
        for node, sign in PRELOAD_NODES.items():
            current = sign * mean_current * self.preload_gain[node]
            lines.append(f"Ipreload_{node} 0 xlim.{node} PWL(0 {current:.4e} {PRELOAD_END:.1e} 0)")
        return "\n".join(lines)

    def seed_deck(self, seed, saved):
        """A deck on a netlist whose pump, limiter, PFD and bias carry one seed's threshold offsets."""
        text, offsets = mismatch.rewrite(self.netlist_text, seed, MISMATCH_CELLS)
        path = self.folder / f"netlist_seed{seed}.sp"
        path.write_text(text)
        return Deck(self.deck.header, path, self.cells, self.vdd, saved=saved), offsets

    def ramp(self, name, deck, nodeset, polarity, current, extra=""):
        """A slow current ramp of one polarity into pump_out in a transient of its own, and the moment its
        comparator output first crosses half of vdd. The first crossing is taken, because the divert edge can
        kick the output back across."""
        points = " ".join(f"{t:.6e} {polarity * RAMP_TOP * current * i:.6e}"
                          for t, i in ramp_points(RAMP_START, RAMP_LENGTH, 1.0))
        lines = [extra, f"Iramp_{SIGN_NAMES[polarity]} 0 pump_out PWL({points})"]
        _, table = self.transient(name, deck, nodeset, stop=RAMP_START + RAMP_LENGTH, extra="\n".join(lines))
        t = table["time"]
        keep = t >= RAMP_START
        tripped = self.vdd - table[f"v({TRIP_NODES[polarity]})"][keep]
        if count_pulses(t[keep], tripped, self.level, RAMP_START) == 0:
            raise BenchError(f"{name}: the {'positive' if polarity > 0 else 'negative'} comparator did not trip on "
                             "its ramp")
        moment = float(wave.crossings(t[keep], tripped, self.level, rising=True)[0])
        check_divert_clear(table, [moment], self.level)
        return table, moment

    def seed_trips(self, seed, deck, order=RAMP_ORDER):
        """Trip point of each comparator of one seed across Rs, each from a ramp of its own.

        Each ramp starts from the seed run's preload, the steady state of a 1 ns error of the other sign.
        """
        trips = {}
        for polarity in order:
            table, moment = self.ramp(f"seed{seed}_ramp_{SIGN_NAMES[polarity]}", deck, self.nodesets[True], polarity,
                                      self.ip, extra=self.preload())
            sense = table["v(pump_out)"] - table["v(xlim.lim)"]
            trips[polarity] = float(np.interp(moment, table["time"], sense))
        return trips

    def seeds(self):
        """False and missed trips and the trip margin over the mismatch seeds.

        Each seed runs an aligned cycle, a 1 ns UP and a 1 ns DN pulse and a strike of each polarity, and then
        a slow current ramp of each polarity in a run of its own. The ramps read the seed's trip points off the
        comparator outputs, because the hold timer keeps divert high for up to 4 ns at some seeds.
        """
        delays = list(SEED_DELAYS)
        pulse_end = FIRST_EDGE + len(delays) * PERIOD
        strikes = [(pulse_end + 0.3 * PERIOD, 1e-3, 1), (pulse_end + 2.3 * PERIOD, 1e-3, -1)]
        stop = strikes[-1][0] + SETTLE - 0.5e-9
        false_trips = missed_trips = 0
        diverts = []
        margins = {1: [], -1: []}
        for seed in SEEDS:
            deck, offsets = self.seed_deck(seed, saved=[self.zero] + list(TRIP_NODES.values()))
            _, table = self.transient(f"seed{seed}", deck, self.nodesets[True], stop=stop, strikes=strikes,
                                      fb_delays=delays, extra=self.preload())
            t, divert = table["time"], table["v(xlim.divert)"]
            sense = table["v(pump_out)"] - table["v(xlim.lim)"]
            found = count_pulses(t, divert, self.level, FIRST_EDGE, pulse_end)
            false_trips += found
            for time, _, _ in strikes:
                diverts.append(count_pulses(t, divert, self.level, time - 0.05e-9, time + SETTLE - 0.5e-9))
                missed_trips += diverts[-1] == 0

            # Take each trip point less the pulse of the same sign
            trips = self.seed_trips(seed, deck)
            for polarity, cycle in ((1, 1), (-1, 2)):
                edge = FIRST_EDGE + cycle * PERIOD
                peak = pulse_peak(t, sense, edge - PERIOD / 2, edge + PERIOD / 2, polarity)
                margins[polarity].append(polarity * trips[polarity] - peak)
            spice.progress(f"seed {seed}: {len(offsets)} devices offset, {found} false trips, trip points "
                           f"{trips[1] * 1e3:+.1f} mV and {trips[-1] * 1e3:+.1f} mV, margins "
                           f"{margins[1][-1] * 1e3:.1f} mV and {margins[-1][-1] * 1e3:.1f} mV; totals "
                           f"{false_trips} false, {missed_trips} missed")
        return {"false_trips": false_trips, "missed_trips": missed_trips, "seeds": len(SEEDS),
                "sigma_one_fin_mv": mismatch.deck_sigma(self.folder, "seed{seed}/seed{seed}.sp", SEEDS,
                                                        MISMATCH_CELLS) * 1e3,
                "seed_diverts_max": max(diverts),
                "trip_margin_mv": trip_margin({"positive": margins[1], "negative": margins[-1]}) * 1e3,
                "trip_margin_min_mv": min(margins[1] + margins[-1]) * 1e3}

    def acquisition(self):
        """Diverts over the mismatch seeds under an acquisition train of UP pulses, then DN pulses.

        The train starts from the steady state of a long run of UP pulses of HISTORY_WIDTH, which a DC current
        from vctrl into pump_out sets through the operating point and which ends at PRELOAD_END. The current
        passes Rs alone and leaves the filter's charge alone.
        """
        self.nodesets = {True: self.operating_point("op_limiter", self.deck, True)}
        # End the ip run before the first edge, because only its operating point is read
        reference = self.transient("ip", self.deck, self.nodesets[True], stop=FIRST_EDGE / 2)[1]
        self.ip = abs(float(reference["i(vibcp)"][0]))
        history = self.ip * HISTORY_WIDTH / PERIOD
        delays = acquisition_delays()
        stop = train_stop(delays)
        extra = f"Ihistory vctrl pump_out PWL(0 {history:.4e} {PRELOAD_END:.1e} 0)"
        spice.progress(f"acquisition train of {len(delays)} cycles, history {history * 1e6:.2f} uA through Rs")
        total = 0
        for seed in SEEDS:
            deck, offsets = self.seed_deck(seed, saved=[self.zero])
            _, table = self.transient(f"acquisition{seed}", deck, self.nodesets[True], stop=stop, fb_delays=delays,
                                      extra=extra)
            found = count_pulses(table["time"], table["v(xlim.divert)"], self.level, FIRST_EDGE)
            total += found
            sense = table["v(pump_out)"] - table["v(xlim.lim)"]
            check_train(sense)
            spice.progress(f"acquisition seed {seed}: {found} diverts, sense {sense.min() * 1e3:.1f} to "
                           f"{sense.max() * 1e3:.1f} mV")
        return {"acquisition_diverts": total, "acquisition_seeds": len(SEEDS), "acquisition_cycles": len(delays),
                "sigma_one_fin_mv": mismatch.deck_sigma(self.folder, "acquisition{seed}/acquisition{seed}.sp", SEEDS,
                                                        MISMATCH_CELLS) * 1e3,
                "retries": self.retries}


def seeds_wanted(wire_scale, choice):
    """Whether the mismatch seeds, their offset check and the threshold ramps run at this wire scale.

    They always run with the wire loads as drawn. With other wire loads they run only when choice is "run".
    """
    if choice not in SEED_CHOICES:
        raise BenchError(f"doubled-wire seeds '{choice}' is not one of {', '.join(SEED_CHOICES)}")
    if not math.isfinite(wire_scale) or wire_scale <= 0:
        raise BenchError(f"wire scale {wire_scale} is not a positive number")
    return wire_scale == 1 or choice == "run"


def main(argv):
    usage = f"usage: strike.py --doubled-wire-seeds {'|'.join(SEED_CHOICES)} | strike.py acquisition"
    acquisition = argv == ["acquisition"]
    if not acquisition and (len(argv) != 2 or argv[0] != "--doubled-wire-seeds" or argv[1] not in SEED_CHOICES):
        print(usage, file=sys.stderr)
        return 2
    try:
        seeds = acquisition
        if not acquisition:
            wire_scale = spice.environment_float("SIGNOFF_WIRE_SCALE")
            seeds = seeds_wanted(wire_scale, argv[1])
        bench = Bench()
        if seeds:
            offset = mismatch.dc_check(bench.deck.header, bench.netlist_text, CHECK_DEVICE, bench.vdd,
                                       bench.folder, bench.tally)
        else:
            offset = {}
            spice.progress(f"wire scale {wire_scale:g}: leaving out the offset check, the threshold ramps and the "
                           "mismatch seeds, because only the strike ratio is judged at this wire scale. "
                           "--doubled-wire-seeds run keeps them. The divert count of the nominal strikes alone is "
                           "printed as nominal_diverts_max.")
        if acquisition:
            figures = bench.acquisition()
        else:
            figures = bench.nominal()
            if seeds:
                thresholds = bench.thresholds(bench.nodesets[True])
                figures.update({"threshold_pos_mv": thresholds[1] * 1e3, "threshold_neg_mv": thresholds[-1] * 1e3})
                figures.update(bench.seeds())
                figures["diverts_max"] = max(figures["diverts_max"], figures.pop("seed_diverts_max"))
            else:
                figures["nominal_diverts_max"] = figures.pop("diverts_max")
            figures["retries"] = bench.retries
        figures.update(offset)
    except (spice.SimulationError, BenchError, mismatch.MismatchError, wave.WaveformError) as failure:
        print(f"strike bench failed: {failure}", file=sys.stderr)
        return 1
    return spice.report(figures, bench.tally, "strike")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
