"""Jitter bench of the Rowvane loop"""

import math
from pathlib import Path

import numpy as np

from benches import blocks, core, model_mode, noise, ring_noise, spice, strike, wave
from model import loopfilter, pll

RATIOS = model_mode.RATIOS
BAND_HZ = (100e3, 125e6)
POINTS_PER_DECADE = 40

RING_SOURCES = ("ring_thermal", "ring_flicker", "tuning", "bias")
EDGE_BLOCKS = ("divider", "pfd", "refbuf")
SOURCES = RING_SOURCES + ("pump", "resistor") + EDGE_BLOCKS
ESTIMATE = ("the jitter is an estimate from simulated sensitivities and device noise (.noise of each block and "
            "the ring's impulse sensitivity function) shaped by the linear loop, model, not a noisy transient")

# Edge noise is integrated over this span, which must hold the output node's whole bandwidth
EDGE_NOISE_HZ = (1e5, 1e12)
EDGE_POINTS_PER_DECADE = 10
EDGE_ROLL_OFF = 0.01
EDGE_STEP = "1p"
EDGE_RISE_S = 20e-12
EDGE_DELAY_S = 100e-12
EDGE_STOP_S = 400e-12
HELD_TOLERANCE_V = 1e-3

# The integrator's 1 kF capacitor puts the servo's loop gain below 1 Hz, far under the jitter band
SERVO_GM = 1e-6
SERVO_FARADS = 1e3
# Held through 10 MOhm, vctrl keeps the lock voltage with a corner 300 times below the band
VCTRL_HOLD_OHMS = 10e6
PUMP_NOISE_POINTS = (1e4, 1e9, 10)
# Node shunts tried in turn, as the lock bench's front end does: the flops of the PFD and the divider left
# some operating points singular with the usual 1 TOhm
EDGE_SHUNTS_OHMS = (1e12, 1e9, 1e8)

# Copy of the ring's tuning input, the load of vctrl
TUNING_INPUT = ["Nload_tune vdd vctrl load_tune_source vss nmos_slvt l=40n nfin=640 asej=7.68e-13 adej=7.68e-13 "
                "psej=5.632e-05 pdej=5.632e-05", "Rload_tune load_tune_source vss {2k*res_scale}"]

# Copy of the pump's up and dn input devices, the load of the PFD
PUMP_INPUT = ["Nload_up_p vdd up vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7",
              "Nload_up_n vdd up vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7",
              "Nload_dn_p vdd dn vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7",
              "Nload_dn_n vdd dn vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7"]


class BenchError(core.BenchError):
    pass


def pfd_input(net):
    """Copy of the PFD's input devices on one of its inputs, the load of the reference buffer or the divider."""
    return [f"Nload_{net}_p vdd {net} vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 "
            "pdej=1.76e-7",
            f"Nload_{net}_n vdd {net} vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 "
            "pdej=3.52e-7"]


# Frequency grid and integration

def offsets(band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    low, high = band
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def spectrum(values, frequencies, name):
    """A phase or current density on a frequency grid, checked as noise.density checks it."""
    try:
        return noise.density(values, np.asarray(frequencies, dtype=float), name)
    except noise.NoiseError as failure:
        raise BenchError(str(failure)) from None


def integrate(frequencies, density):
    """Integral of a single-sided density over its grid, by the trapezoidal rule."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise BenchError("the frequency grid does not rise from a positive frequency")
    return float(np.trapezoid(spectrum(density, frequencies, "the density"), frequencies))


def rms_ps(frequencies, s_phi, carrier_hz):
    """rms jitter in ps of a single-sided phase noise density (rad^2/Hz) on a carrier."""
    if not carrier_hz > 0:
        raise BenchError(f"carrier {carrier_hz!r} Hz is not a frequency")
    return math.sqrt(integrate(frequencies, s_phi)) / (2 * math.pi * carrier_hz) * 1e12


def dbc_per_hz(s_phi):
    """L(f) in dBc/Hz of a single-sided phase noise density, which is half of it."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


# Loop shaping

class LinearLoop:
    """Third-order loop with a feedback delay, from the measured pump, filter and ring at one lock."""

    def __init__(self, ratio, pump_a, resistance, c1, c2, kvco_hz_per_v, delay_s=0.0, reference_hz=core.REFERENCE_HZ):
        for name, value in (("Ip", pump_a), ("R", resistance), ("C1", c1), ("Kvco", kvco_hz_per_v),
                            ("reference", reference_hz)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise BenchError(f"{name} is {value!r}, not a positive number")
        if not c2 >= 0 or not delay_s >= 0:
            raise BenchError("C2 and the delay must not be negative")
        self.ratio, self.pump_a = ratio, pump_a
        self.resistance, self.c1, self.c2 = resistance, c1, c2
        self.kvco = kvco_hz_per_v
        self.delay_s = delay_s
        self.reference_hz = reference_hz

    @property
    def output_hz(self):
        return self.ratio * self.reference_hz

    def open_loop(self, frequencies):
        return loopfilter.open_loop(frequencies, self.resistance, self.c1, self.c2, self.kvco / self.ratio,
                                    self.pump_a, delay=self.delay_s)

    def bandwidth(self):
        try:
            return loopfilter.bandwidth_and_peaking(self.resistance, self.c1, self.c2, self.kvco / self.ratio,
                                                    self.pump_a, delay=self.delay_s)
        except ValueError as failure:
            raise BenchError(f"linear loop at N = {self.ratio}: {failure}") from None

    def shaping(self, frequencies):
        """Factors from each kind of source density to the output's phase noise (rad^2/Hz)."""
        frequencies = np.asarray(frequencies, dtype=float)
        gain = self.open_loop(frequencies)
        closed = gain / (1 + gain)
        error = 1 / (1 + gain)
        return {
            # Free-running ring phase, high-passed
            "ring": np.abs(error) ** 2,
            # Pump current (A^2/Hz) as reference phase 2 pi i / Ip, times N H
            "pump": (2 * math.pi / self.pump_a) ** 2 * np.abs(self.ratio * closed) ** 2,
            # vctrl voltage (V^2/Hz) through the ring's 2 pi Kvco / s, suppressed by the loop
            "vctrl": np.abs(self.kvco / (1j * frequencies)) ** 2 * np.abs(error) ** 2,
            # Edge timing at the reference (s^2/Hz), as output phase through N H
            "timing": (2 * math.pi * self.output_hz) ** 2 * np.abs(closed) ** 2,
        }


KINDS = {"ring_thermal": "ring", "ring_flicker": "ring", "tuning": "ring", "bias": "ring", "bias_pump": "pump",
         "pump": "pump", "resistor": "vctrl", "divider": "timing", "pfd": "timing", "refbuf": "timing"}


def shaped(linear, frequencies, densities):
    """Each source's density at the output, by its kind of transfer."""
    factors = linear.shaping(frequencies)
    result = {}
    for name, density in densities.items():
        if name not in KINDS:
            raise BenchError(f"no loop transfer is known for the source {name}")
        result[name] = spectrum(density, frequencies, name) * factors[KINDS[name]]
    return result


def shares(frequencies, output, carrier_hz):
    """rms jitter in ps of each shaped source alone, of the pump path's bias merged into bias, and of the total."""
    merged = dict(output)
    if "bias_pump" in merged:
        merged["bias"] = merged.get("bias", 0) + merged.pop("bias_pump")
    missing = [name for name in SOURCES if name not in merged]
    if missing:
        raise BenchError(f"no density for {', '.join(missing)}")
    total = sum(merged[name] for name in SOURCES)
    figures = {name: rms_ps(frequencies, merged[name], carrier_hz) for name in SOURCES}
    figures["total"] = rms_ps(frequencies, total, carrier_hz)
    return figures, merged, total


# Block noise

def pump_density(on, off, share):
    """Pump current density in lock: both sources on for the reset pulse's share of the period, off otherwise.

    The pump's noise is cyclostationary. Weighting the two states' densities by their time is the usual
    estimate for noise far wider than the reference rate.
    """
    if not 0 < share < 1:
        raise BenchError(f"the reset pulse's share of the period, {share!r}, is not between 0 and 1")
    on = np.asarray(on, dtype=float)
    off = np.asarray(off, dtype=float)
    if on.shape != off.shape or not (np.all(np.isfinite(on)) and np.all(np.isfinite(off))) \
            or np.any(on < 0) or np.any(off < 0):
        raise BenchError("the pump's on and off densities are not equal finite series")
    return share * on + (1 - share) * off


def edge_timing(frequencies, density, slew, reference_hz=core.REFERENCE_HZ, roll_off=EDGE_ROLL_OFF):
    """Timing sigma (s) of an edge and its white density at the reference (s^2/Hz, single-sided).

    This is the usual voltage-to-time conversion: the output's noise voltage at the switching point, integrated
    over the output's bandwidth, over the slew rate at the crossing. It is an estimate, because the node holds
    the high gain of the switching point only for the length of the edge. The density (V/rtHz) must have
    fallen to `roll_off` of its peak at the top of the grid, so that the integral holds the whole bandwidth.
    """
    density = spectrum(density, frequencies, "the edge noise")
    if density.size < 2 or not density.max() > 0:
        raise BenchError("the edge noise is empty")
    if density[-1] > roll_off * density.max():
        raise BenchError(f"the edge noise at {frequencies[-1]:.3g} Hz is still {density[-1] / density.max():.3f} "
                         "of its peak, so the output's bandwidth lies beyond the grid")
    if not slew > 0 or not math.isfinite(slew):
        raise BenchError(f"the slew rate {slew!r} V/s is not positive")
    sigma = math.sqrt(integrate(frequencies, density ** 2)) / slew
    return sigma, 2 * sigma ** 2 / reference_hz


def slew_rate(t, v, level, rising=True):
    """Slope (V/s, positive) of the first crossing of a level in the given direction, between its two samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    found = wave.crossings(t, v, level, rising=rising)
    if found.size == 0:
        raise BenchError(f"the output never crosses {level:.3f} V {'rising' if rising else 'falling'}")
    index = int(np.searchsorted(t, found[0]))
    slope = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    return float(abs(slope))


def servo(node, output, inverting, vdd):
    """A slow integrator that holds `node`, through the source impedance, where `output` sits at vdd/2.

    The tanh keeps the drive inside the rails, so the operating point cannot run away to a rail on a wrong sign.
    """
    sensed = f"half {output}" if not inverting else f"{output} half"
    return ["Ehalf half 0 vdd 0 0.5", f"Gservo 0 servo_state {sensed} {SERVO_GM:g}",
            f"Cservo servo_state 0 {SERVO_FARADS:g}", "Bservo servo 0 V=v(vdd)*0.5*(1+tanh(v(servo_state)))",
            f"Rdrive servo {node} {blocks.SOURCE_OHMS}",
            f".nodeset v(servo_state)=0 v(servo)={vdd / 2:.6f} v({node})={vdd / 2:.6f} v({output})={vdd / 2:.6f}"]


class NoiseBench:
    """.noise decks of the pump, filter and edge blocks at one corner, on a block bench's header and netlist."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.folder = bench.folder

    def run(self, name, body, control, shunt=1e12):
        deck = core.assemble(name, body, control, self.bench.header, self.bench.netlist, shunt=shunt)
        return self.bench.tally.run_deck(deck, self.folder, name)

    def noise(self, name, body, output, points, shunt=1e12, quick=False):
        body = body + ["Vnoise_input noise_input 0 dc 0 ac 1"]
        control = noise.noise_control(f"v({output})", "Vnoise_input", name, points, held=True)
        if quick:
            control = [noise.QUICK_OPERATING_POINT] + control
        run = self.run(name, body, control, shunt)
        held = run.value("held")
        table = noise.read_noise(self.folder / f"{name}.txt", points)
        return held, noise.group_noise(table, noise.element_groups(body, self.bench.netlist_text))

    # Pump

    def pump_body(self, vctrl):
        body = core.place(("chargepump", "bias"))
        body += blocks.bias_loads(body) + core.supplies(self.vdd)
        # Read the output current through a 1 Ohm CCVS, as the noise analysis reads voltages
        body += [f"Vout pump_out 0 {vctrl:.6f}", "Ehold vhold 0 pump_out 0 1", "Hsense sense 0 Vout 1"]
        return body

    def pump(self, vctrl, name):
        """Output current density (A^2/Hz) of the pump's and the bias's devices, both sources on and both off."""
        states = {}
        for state, level in (("on", 1), ("off", 0)):
            body = self.pump_body(vctrl)
            body += blocks.ties({"up": level, "dn": level, "cp_en": 1}, blocks.nets_of(body))
            _, (frequencies, powers) = self.noise(f"{name}_{state}", body, "sense", PUMP_NOISE_POINTS)
            states[state] = (frequencies, {"pump": powers.get("xpump", 0 * frequencies),
                                           "bias": powers.get("xbias", 0 * frequencies)})
        return states

    # Filter

    def filter(self, vctrl, name):
        """Open-loop vctrl noise (V^2/Hz) of the filter, the pump side open and the ring's input as its load."""
        body = core.place(("filter",)) + core.supplies(self.vdd)
        body += blocks.ties({"vc_preset": 0}, blocks.nets_of(body)) + TUNING_INPUT
        body += [f"Vlock lock 0 {vctrl:.6f}", f"Rlock lock vctrl {VCTRL_HOLD_OHMS:g}"]
        held, (frequencies, powers) = self.noise(name, body, "vctrl", PUMP_NOISE_POINTS)
        if abs(held - vctrl) > HELD_TOLERANCE_V:
            raise BenchError(f"{name}: vctrl sits at {held:.4f} V, not at {vctrl:.4f} V")
        if "xfilter" not in powers:
            raise BenchError(f"{name}: no noise from the filter's devices")
        return frequencies, powers["xfilter"]

    # Edge blocks

    def pfd_idle(self):
        """Nodesets of the PFD's idle state, armed with both outputs low, which its operating point does not
        always find alone."""
        high = [f"v(xpfd.{node})={self.vdd:.4f}" for node in ("up_pre", "up_arm", "dn_pre", "dn_arm", "dn_b",
                                                                 "both_b", "delay")]
        low = [f"v(xpfd.{node})=0" for node in ("up_reset", "dn_reset", "up_eval", "dn_eval")] + ["v(dn)=0"]
        return core.cards(".nodeset", high + low)

    def edge_decks(self):
        """Body, held node, output, inversion and instance of each edge block's deck.

        Each block is loaded by copies of its next stage's input devices, because the whole PFD has no operating
        point with ref at half the supply, and the decks with the pump and bias or the PFD had none at ff.

        The reference buffer is static, so its input ref_in is held. The PFD's up_b and the
        divider's retime_q are dynamic nodes without a DC level of their own, so each is held directly, with
        the block idle (ref low, ck_div low). That node drives the output inverter, and the devices that switch
        it in the edge are off, so their noise is left out.
        """
        refbuf = core.place(("refbuf",)) + pfd_input("ref") + core.supplies(self.vdd)
        front = core.place(("refbuf", "pfd")) + PUMP_INPUT + core.supplies(self.vdd)
        front += blocks.ties({"fb": 0, "ref_in": 0}, blocks.nets_of(front)) + self.pfd_idle()
        # Park dn low, as the lock bench's front end does, because at ff the operating point also held the DN
        # latch half way
        front += ["Rpark_dn dn vss 10k"]
        select0, select1 = core.DIVIDER_SELECT[core.RATIO]
        divider = core.place(("divider",)) + pfd_input("fb") + core.supplies(self.vdd)
        divider += blocks.ties({"div_sel0": select0, "div_sel1": select1, "ck_div": 0}, blocks.nets_of(divider))
        return {"refbuf": (refbuf, "ref_in", "ref", False, "xrefbuf"),
                "pfd": (front, "xpfd.up_b", "up", True, "xpfd"),
                "divider": (divider, "xdivider.retime_q", "fb", True, "xdivider")}

    def edge(self, block):
        """Timing sigma (s) and white timing density (s^2/Hz) of a block's output edge into the PFD or pump."""
        body, node, output, inverting, instance = self.edge_decks()[block]
        points = (EDGE_NOISE_HZ[0], EDGE_NOISE_HZ[1], EDGE_POINTS_PER_DECADE)
        # Leave the transient operating point to the last shunt, because a failed one took up to 130 s
        for shunt in EDGE_SHUNTS_OHMS:
            try:
                held, (frequencies, powers) = self.noise(
                    f"edge_{block}", body + servo(node, output, inverting, self.vdd), output, points, shunt,
                    quick=shunt != EDGE_SHUNTS_OHMS[-1])
                break
            except spice.SimulationError:
                # Say no more than this, because signoff reads the words of a failed run as the bench's failure
                spice.progress(f"edge_{block}: no operating point with {shunt:.0e} Ohm node shunts")
        else:
            raise BenchError(f"edge_{block}: no operating point with any of the node shunts")
        if abs(held - self.vdd / 2) > HELD_TOLERANCE_V:
            raise BenchError(f"edge_{block}: the servo left {output} at {held:.4f} V, not at half the supply")
        if instance not in powers:
            raise BenchError(f"edge_{block}: no noise from the block's devices")

        # Drive the held node across its swing, in the direction that makes the output rise
        start, end = (self.vdd, 0.0) if inverting else (0.0, self.vdd)
        name = f"slew_{block}"
        drive = [f"Vdrive servo 0 PULSE({start:g} {end:g} {EDGE_DELAY_S:.3e} {EDGE_RISE_S:.3e} {EDGE_RISE_S:.3e} "
                 f"1n 2n)", f"Rdrive servo {node} {blocks.SOURCE_OHMS}"]
        self.run(name, body + drive, [f"tran {EDGE_STEP} {EDGE_STOP_S:.3e} 0 {EDGE_STEP}",
                                      f"wrdata {name}.txt v({output})"], shunt)
        table = spice.read_table(self.folder / f"{name}.txt")
        slew = slew_rate(table["time"], table[f"v({output})"], self.vdd / 2)
        sigma, density = edge_timing(frequencies, np.sqrt(powers[instance]), slew)
        spice.progress(f"{block}: {math.sqrt(integrate(frequencies, powers[instance])) * 1e3:.3f} mV rms at "
                       f"{output}, slew {slew * 1e-9:.2f} V/ns, {sigma * 1e15:.1f} fs an edge")
        return sigma, density


def ring_densities(result, grid, carrier_hz, tolerance=0.01):
    """The ring's free-running phase noise sources, checked against the grid and the lock frequency."""
    for field in ("frequency_hz", "offsets_hz", "sources"):
        if not hasattr(result, field):
            raise BenchError(f"the ring noise result has no {field}")
    if not isinstance(result.sources, dict):
        raise BenchError("the ring noise sources are not a table by name")
    frequency = result.frequency_hz
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not math.isfinite(frequency) \
            or abs(frequency / carrier_hz - 1) > tolerance:
        raise BenchError(f"the ring noise was taken at {frequency!r} Hz, not at {carrier_hz / 1e9:.3f} GHz")
    offsets_hz = np.asarray(result.offsets_hz, dtype=float)
    if offsets_hz.shape != grid.shape or not np.allclose(offsets_hz, grid, rtol=1e-9):
        raise BenchError("the ring noise is not on the jitter band's grid")
    missing = [name for name in RING_SOURCES if name not in result.sources]
    if missing:
        raise BenchError(f"the ring noise has no {', '.join(missing)} source")
    return {name: spectrum(result.sources[name], grid, f"the ring's {name} source") for name in RING_SOURCES}


def write_table(path, frequencies, densities, total):
    """Output phase noise of each source and the total (rad^2/Hz), as a table that spice.read_table reads."""
    names = list(SOURCES)
    rows = [" ".join(f"{value:.6e}" for value in [frequency] + [densities[name][index] for name in names]
                     + [total[index]]) for index, frequency in enumerate(frequencies)]
    Path(path).write_text("\n".join([" ".join(["offset_hz"] + names + ["total"])] + rows) + "\n")


def read_table(path):
    """A phase noise table written by write_table, checked whole."""
    try:
        table = spice.read_table(path)
    except spice.SimulationError as failure:
        raise BenchError(str(failure)) from None
    missing = [name for name in ("offset_hz",) + SOURCES + ("total",) if name not in table]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    frequencies = table["offset_hz"]
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise BenchError(f"{path}: the offsets do not rise")
    for name in SOURCES + ("total",):
        spectrum(table[name], frequencies, f"{path}: {name}")
    return table


def worst_ratio(results):
    """Greatest total rms jitter over the ratios, and its ratio."""
    return model_mode.worst(results, "total")


def table_name(ratio):
    return f"phase_noise_n{ratio}.txt"


# Bench

def bench(corner):
    try:
        return run(corner)
    except (blocks.BenchError, model_mode.BenchError, noise.NoiseError, strike.BenchError, pll.ModelError) as failure:
        raise BenchError(str(failure)) from None


def run(corner):
    vdd = corner.vdd
    temperature = model_mode.header_temperature(corner.header)
    low, high = (fraction * vdd for fraction in blocks.WINDOW)
    grid = offsets()

    # Measure the blocks and each ratio's lock
    # The model here runs phase steps only, which never bring the pump's pulses across Rs near the limiter's trip
    # levels, so it runs without the limiter and the limiter's runs are left out
    bench, measured = model_mode.measure(corner, temperature, limiter=False)
    rings = model_mode.Rings(bench, vdd)
    chosen, tables = model_mode.search(rings, vdd, temperature)
    parameters = blocks.model_parameters(vdd, tables=tables, **measured)
    voltages, up, down = (np.asarray(values, dtype=float) for values in measured["pump"]["sweep"])
    share = measured["pfd"]["reset_s"] * parameters.reference_hz
    filter_ = measured["filter_"]
    decks = NoiseBench(bench)

    # Time the edges of the reference buffer, PFD and divider
    timing = {}
    for block in EDGE_BLOCKS:
        _, timing[block] = decks.edge(block)

    results, outputs = {}, {}
    bias_start = None
    for ratio in RATIOS:
        band = chosen[ratio]
        vctrl = model_mode.lock_voltage(parameters, band, ratio, temperature, low, high)
        kvco = parameters.tuning.curve(band, temperature).slope(vctrl)
        ip = 0.5 * float(np.interp(vctrl, voltages, up) + np.interp(vctrl, voltages, down))
        linear = LinearLoop(ratio, ip, filter_["resistance_ohm"], filter_["c1_f"], filter_["c2_f"], kvco,
                            parameters.divider_delay_s, parameters.reference_hz)
        linear_bw, linear_peaking = linear.bandwidth()
        model_bw, model_peaking = model_mode.loop_response(parameters, ratio, band, temperature)
        spice.progress(f"N = {ratio}: band {band}, lock at {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, Ip "
                       f"{ip * 1e6:.3f} uA, bandwidth {linear_bw / 1e6:.3f} MHz linear against {model_bw / 1e6:.3f} "
                       f"MHz in the edge-by-edge model, peaking {linear_peaking:.2f} against {model_peaking:.2f} dB")

        # Take each block's noise at this lock
        states = decks.pump(vctrl, f"pump_n{ratio}")
        pump = {kind: noise.log_interp(grid, states["on"][0], pump_density(states["on"][1][kind],
                                                                          states["off"][1][kind], share))
                for kind in ("pump", "bias")}
        frequencies, powers = decks.filter(vctrl, f"filter_n{ratio}")
        resistor = noise.log_interp(grid, frequencies, powers)
        try:
            found = ring_noise.ring_phase_noise(bench, band, vctrl, grid, name=f"ring_noise_n{ratio}",
                                                bias_start=bias_start)
        except ring_noise.BenchError as failure:
            raise BenchError(f"ring noise at N = {ratio}: {failure}") from None
        # Settle the next ring's bias low-passes from here, nearer their level than the held operating point
        bias_start = found.bias
        for note in getattr(found, "notes", []):
            spice.progress(f"ring noise at N = {ratio}: {note}")
        ring = ring_densities(found, grid, ratio * parameters.reference_hz)

        densities = dict(ring, pump=pump["pump"], bias_pump=pump["bias"], resistor=resistor)
        densities.update({block: np.full(grid.shape, timing[block]) for block in EDGE_BLOCKS})
        figures, merged, total = shares(grid, shaped(linear, grid, densities), linear.output_hz)
        figures.update(bw_linear_hz=linear_bw, bw_model_hz=model_bw)
        results[ratio], outputs[ratio] = figures, (merged, total)
        spice.progress(f"N = {ratio}: {figures['total']:.3f} ps rms, " + ", ".join(
            f"{name} {figures[name]:.3f}" for name in SOURCES))

    # Take the worst ratio
    worst, ratio = worst_ratio(results)
    figures = results[ratio]
    write_table(bench.folder / table_name(ratio), grid, *outputs[ratio])
    agreement = max(100 * abs(values["bw_linear_hz"] / values["bw_model_hz"] - 1) for values in results.values())

    print(f"rms_ps = {worst:.4f}")
    print(f"rms_ratio = {ratio}")
    for name in SOURCES:
        print(f"{name}_ps = {figures[name]:.4f}")
    print(f"bw_linear_mhz = {figures['bw_linear_hz'] / 1e6:.4f}")
    print(f"bw_model_mhz = {figures['bw_model_hz'] / 1e6:.4f}")
    print(f"bw_agreement_pct = {agreement:.3f}")
    print(f"reset_share_pct = {100 * share:.3f}")
    print(f"Note: {ESTIMATE}")
    corner.tally.print_totals()
