"""Ring phase noise"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import blocks as block_benches
from benches import core, noise, spice, wave

STAGES = 3
PHASES = ("ph1", "ph2", "ph3")
STEPS_A_CYCLE = 200
WARMUP_CYCLES = 2
KICKS = 24
KICK_SPACING_CYCLES = 2
KICK_CHARGE_C = 1e-15
KICK_RAMP_S = 1e-12
KICK_FLAT_S = 4e-12
LINEARITY_SCALE = 2.0
LINEARITY_TOLERANCE = 0.1
# Place the larger kicks this far ahead of each ph1 crossing, near the peaks of the ISF
LINEARITY_LEAD = 0.08
# Edges closer than this after a kick still carry its amplitude disturbance and are left out of the fit
SETTLE_CYCLES = 1.0
GLITCH = 0.1
EDGES_AFTER_KICK = 4
NOISE_POINTS = 16
NOISE_SWEEP = (1e3, 1e10, 10)
WHITE_BAND_HZ = (10e6, 1e9)
FM_STEP_V = 2e-3
# Stop the bias settling once a run moves its low-passes by less than this, about 0.02 % of the frequency
BIAS_TOLERANCE_V = 0.5e-3
# Settle the low-passes with runs this long, whose moves agree with those of the lock bench's 12 ns runs
# within 0.05 mV
BIAS_RUN_S = 8e-9
FM_CURRENT_A = 2e-6
DC_CURRENT_A = 5e-6
# Let the steady-current check differ from the ISF's DC value by this share of its rms
DC_TOLERANCE = 0.1
FM_SKIP_EDGES = 3
FM_PERIODS = 4
FM_STEPS_A_CYCLE = 50
GRID = 512
START_S = 0.6e-9

# Nets of the ring that every stage shares, and the diffusion nets that place a device in a group
SHARED_NETS = ("vbp", "vbn", "vcp", "vcn")
TUNING_NETS = {"vcp", "vcn", "tune_source", "tune_return", "replica", "replica_source", "window_low"}
BIAS_NETS = {"bias_in", "vbp", "vbn_in", "vbn", "start", "start_b"}
STAGE_CELLS = ("ring", "ringbuf")


class BenchError(core.BenchError):
    pass


@dataclass
class RingNoise:
    """Free-running phase noise of the ring by source group.

    sources holds single-sided S_phi in rad^2/Hz at offsets_hz. isf holds rows of (phase in cycles after the
    rising crossing of ph1, advance of the later edges in s per coulomb into ph1).
    """

    frequency_hz: float
    offsets_hz: np.ndarray
    sources: dict
    isf: np.ndarray
    notes: list = field(default_factory=list)
    bias: dict = field(default_factory=dict)


# Edge shifts of the kicks

def edge_shifts(edges, kick_times, period, settle=SETTLE_CYCLES, after=EDGES_AFTER_KICK):
    """Lasting advance of the ring's edges from each kick, and the phase of each kick.

    edges maps each kind of edge (a phase and a direction) to its crossing times. Every kind follows one
    common period and a slow quadratic drift from its own offset, less the sum of the advances of the kicks
    before it. Edges within `settle` cycles after a kick are left out. The phase of a kick is its time after
    the last rising edge of the first kind that the unkicked timing, shifted by the earlier kicks, puts
    before it, in cycles. Returns (advances in s, phases in cycles).
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise BenchError("kick times must be given in order")
    if not edges:
        raise BenchError("no edges to fit")
    kinds = list(edges)
    rows, times = [], []
    middle = 0.5 * (kick_times[0] + kick_times[-1])
    for index, kind in enumerate(kinds):
        values = np.asarray(edges[kind], dtype=float)
        if values.size < 2 or not np.all(np.isfinite(values)):
            raise BenchError(f"edge list {kind} holds fewer than two finite edges")
        spacing = np.diff(values)
        if np.any(spacing < 0.5 * period) or np.any(spacing > 1.5 * period):
            raise BenchError(f"edges of {kind} are {spacing.min() * 1e12:.2f} to {spacing.max() * 1e12:.2f} ps "
                             f"apart against a {period * 1e12:.2f} ps period")
        counts = np.concatenate([[0], np.cumsum(np.round(spacing / period))])
        for count, time in zip(counts, values):
            since = time - kick_times
            if np.any((since > 0) & (since < settle * period)):
                continue
            row = np.zeros(len(kinds) + 2 + kick_times.size)
            row[index] = 1.0
            row[len(kinds)] = count
            row[len(kinds) + 1] = ((time - middle) / period) ** 2
            row[len(kinds) + 2:] = -(since >= settle * period).astype(float)
            rows.append(row)
            times.append(time)
    matrix, times = np.array(rows), np.array(times)
    kicks_seen = matrix[:, len(kinds) + 2:] != 0
    behind = kicks_seen.sum(axis=0) - np.concatenate([kicks_seen[:, 1:].sum(axis=0), [0]])
    if np.any(behind < after):
        lacking = int(np.argmax(behind < after))
        raise BenchError(f"kick {lacking} at {kick_times[lacking] * 1e9:.4f} ns has {int(behind[lacking])} settled "
                         f"edges before the next kick or the end, {after} needed")
    before = np.count_nonzero(~kicks_seen.any(axis=1))
    if before < len(kinds) + 2:
        raise BenchError(f"{before} edges come before the first kick, too few to fix the unkicked timing")
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    offset, cycle = solution[0], solution[len(kinds)]
    if not 0.98 * period < cycle < 1.02 * period:
        raise BenchError(f"the fitted period {cycle * 1e12:.3f} ps is far from {period * 1e12:.3f} ps")
    curve = solution[len(kinds) + 1]
    advances = solution[len(kinds) + 2:]
    phases = []
    for index, time in enumerate(kick_times):
        shifted = time + np.sum(advances[:index]) - offset - curve * ((time - middle) / period) ** 2
        phases.append((shifted / cycle) % 1.0)
    return advances, np.array(phases)


def clean_crossings(rises, falls, gap):
    """Rising and falling crossings without the pairs closer than gap, as a kick on an edge can leave."""
    marked = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    kept = []
    for time, rising in marked:
        if kept and kept[-1][1] != rising and time - kept[-1][0] < gap:
            kept.pop()
        else:
            kept.append((time, rising))
    return (np.array([time for time, rising in kept if rising]),
            np.array([time for time, rising in kept if not rising]))


def checked_isf(isf):
    """An ISF table as (phase, s/C) rows sorted by phase, each phase within one cycle."""
    isf = np.asarray(isf, dtype=float)
    if isf.ndim != 2 or isf.shape[1] != 2 or isf.shape[0] < 4:
        raise BenchError("the ISF table must hold four or more (phase, value) rows")
    if not np.all(np.isfinite(isf)) or np.any(isf[:, 0] < 0) or np.any(isf[:, 0] >= 1):
        raise BenchError("the ISF table holds a phase outside one cycle or a value that is not finite")
    isf = isf[np.argsort(isf[:, 0])]
    if np.any(np.diff(isf[:, 0]) <= 0):
        raise BenchError("the ISF table holds one phase twice")
    return isf


def isf_summary(isf):
    """Peak magnitude, DC value and rms of an ISF over a cycle, in s/C."""
    isf = checked_isf(isf)
    grid = (np.arange(GRID) + 0.5) / GRID
    values = np.interp(grid, isf[:, 0], isf[:, 1], period=1.0)
    return {"peak": float(np.max(np.abs(isf[:, 1]))), "dc": float(np.mean(values)),
            "rms": float(np.sqrt(np.mean(values ** 2)))}


# Phase noise arithmetic

def isf_phase_noise(isf, noise_phases, white, flicker, frequency_hz, offsets_hz, stages=STAGES):
    """Single-sided S_phi (rad^2/Hz) of each stage device from its cyclostationary current noise.

    white maps a device to its white density (A^2/Hz) at each noise phase, flicker to its flicker density
    (A^2/Hz) at each noise phase (rows) and offset (columns). White noise adds in power over the cycle, and
    flicker, slow beside the cycle, adds in amplitude weighted by the ISF. Every stage's devices add alike.
    Returns {device: (thermal, flicker)} arrays over the offsets.
    """
    isf = checked_isf(isf)
    noise_phases = np.asarray(noise_phases, dtype=float)
    offsets = np.asarray(offsets_hz, dtype=float)
    if noise_phases.ndim != 1 or noise_phases.size < 4 or np.any(np.diff(noise_phases) <= 0):
        raise BenchError("noise phases must be four or more, in rising order")
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0) or not math.isfinite(frequency_hz):
        raise BenchError("offsets must be positive and the frequency finite")
    if set(white) != set(flicker) or not white:
        raise BenchError("white and flicker densities name different devices, or none")
    grid = (np.arange(GRID) + 0.5) / GRID
    h = np.interp(grid, isf[:, 0], isf[:, 1], period=1.0)
    scale = stages * (frequency_hz / offsets) ** 2
    result = {}
    for device in white:
        density = np.asarray(white[device], dtype=float)
        slow = np.asarray(flicker[device], dtype=float)
        if density.shape != noise_phases.shape or slow.shape != (noise_phases.size, offsets.size):
            raise BenchError(f"noise of {device} does not match the phases and offsets")
        if np.any(density < 0) or np.any(slow < 0) or not (np.all(np.isfinite(density)) and np.all(np.isfinite(slow))):
            raise BenchError(f"noise of {device} holds a negative or non-finite density")
        white_grid = np.interp(grid, noise_phases, density, period=1.0)
        thermal = scale * np.mean(h ** 2 * white_grid)
        amplitude = np.array([np.interp(grid, noise_phases, np.sqrt(slow[:, column]), period=1.0)
                              for column in range(offsets.size)])
        upconverted = scale * np.mean(h * amplitude, axis=1) ** 2
        result[device] = (thermal, upconverted)
    return result


def fm_phase_noise(frequency_density, offsets_hz):
    """S_phi (rad^2/Hz) from a single-sided frequency noise density S_f (Hz^2/Hz) at the same offsets."""
    density = np.asarray(frequency_density, dtype=float)
    offsets = np.asarray(offsets_hz, dtype=float)
    if density.shape != offsets.shape or density.size == 0:
        raise BenchError("frequency noise and offsets differ in length")
    if np.any(offsets <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise BenchError("offsets must be positive and the frequency noise non-negative")
    return density / offsets ** 2


def sensitivities(voltage_moves, frequency_moves):
    """df/dV of each net, solving the moves of every net in each run against that run's frequency move."""
    moves = np.asarray(voltage_moves, dtype=float)
    frequency = np.asarray(frequency_moves, dtype=float)
    if moves.ndim != 2 or moves.shape[0] != moves.shape[1] or frequency.shape != (moves.shape[0],):
        raise BenchError("one run for each net is needed, each with every net's move and a frequency move")
    if not (np.all(np.isfinite(moves)) and np.all(np.isfinite(frequency))):
        raise BenchError("a move is not a number")
    if np.linalg.cond(moves) > 1e3:
        raise BenchError("the runs do not move the nets independently")
    return np.linalg.solve(moves, frequency)


# Device groups

def device_groups(netlist_text):
    """(instance, device, group) of every noisy device of the ring and its buffer.

    A ring device whose drain, source or resistor end sits on a net of the tuning converter is of the
    tuning group, one on a net of the bias copy and its low-passes of the bias group, and the rest belong
    to the stages. Every device of the bias block is of the bias group.
    """
    instances = core.instance_names()
    found = []
    for cell in STAGE_CELLS + ("bias",):
        for device, first, second in noise.noisy_elements(netlist_text, cell):
            nets = {first, second}
            if cell == "bias" or nets & BIAS_NETS:
                group = "bias"
            elif nets & TUNING_NETS:
                group = "tuning"
            else:
                group = "stage"
            found.append((instances[cell], device, group))
    return found


def white_and_flicker(frequencies, total, flicker, offsets):
    """White density (A^2/Hz) and flicker densities at the offsets of one device at one phase.

    The white part is the median of the total less the flicker over WHITE_BAND_HZ, where the flicker has
    faded and the capacitances do not yet matter.
    """
    band = (frequencies >= WHITE_BAND_HZ[0]) & (frequencies <= WHITE_BAND_HZ[1])
    if np.count_nonzero(band) < 3:
        raise BenchError("the noise sweep holds too few points in the white band")
    white = float(np.median(np.maximum(total[band] ** 2 - flicker[band] ** 2, 0.0)))
    return white, noise.log_interp(offsets, frequencies, flicker ** 2)


# Runs

def ring_phase_noise(blocks, band, vctrl, offsets_hz, name="ring_noise", bias_start=None):
    """Free-running phase noise of the ring at this band and control voltage.

    bias_start holds levels of the bias low-passes to start their settling from, such as those of a
    neighbouring lock, in place of the held operating point.
    """
    before = blocks.tally.cpu_s
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0):
        raise BenchError("offsets must be a list of positive frequencies")
    if offsets.min() < NOISE_SWEEP[0] or offsets.max() > NOISE_SWEEP[1]:
        raise BenchError(f"offsets must lie within {NOISE_SWEEP[0]:g} to {NOISE_SWEEP[1]:g} Hz")
    if blocks.temperature is None:
        raise BenchError("the ring's noise needs a temperature")
    folder = blocks.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = block_benches.temperature_header(blocks.header, blocks.temperature, folder)
    ring = core.Loop(header, blocks.netlist, folder, blocks.vdd, blocks.tally, blocks.res_scale, blocks.cap_scale,
                     blocks.temperature)
    notes = []
    label = f"{name}: band {band} at {vctrl:.4f} V"

    # Start the bias low-passes at their running level
    ring.settle_bias(band, vctrl, BIAS_TOLERANCE_V, BIAS_RUN_S, bias_start, carry=False)
    period, reference, fall = running_timing(folder / "bias.txt", blocks.vdd)
    running = bias_levels(ring.bias)

    # Kick ph1 across the cycle
    isf, frequency, samples, linearity = kicked_run(ring, band, vctrl, period, reference, fall, name)
    summary = isf_summary(isf)
    spice.progress(f"{label}: {frequency / 1e9:.4f} GHz, ISF peak {summary['peak']:.4g}, DC {summary['dc']:+.4g}, "
                   f"rms {summary['rms']:.4g} s/C, double kick {linearity:.3f} of the single")
    notes.append(f"The ISF comes from {KICKS} kicks of {KICK_CHARGE_C * 1e15:g} fC into ph1, {KICK_SPACING_CYCLES} "
                 f"cycles apart, in one transient at {STEPS_A_CYCLE} steps a cycle; its peak is {summary['peak']:.4g} "
                 f"s/C, its DC value {summary['dc']:+.4g} s/C and its rms {summary['rms']:.4g} s/C.")
    notes.append(f"Neighbouring kicks alternate in sign. A kick of {LINEARITY_SCALE:g} times the charge near a peak "
                 f"of the ISF gave {linearity:.3f} of the single kicks' shift per coulomb there.")
    notes.append("The three stages are taken as alike: ph2 and ph3 see ph1's ISF a third of a cycle later, and "
                 "each stage's devices add their power to ph1's.")

    # Check the ISF's DC value against a steady current into ph1
    steady = measured_dc(ring, band, vctrl, period)
    if abs(steady - summary["dc"]) > DC_TOLERANCE * summary["rms"]:
        raise BenchError(f"a steady current into ph1 gives a DC value of {steady:+.4g} s/C against "
                         f"{summary['dc']:+.4g} s/C from the ISF")
    notes.append(f"A steady current of {DC_CURRENT_A * 1e6:g} uA of either sign into ph1 moved the frequency as a "
                 f"DC value of {steady:+.4g} s/C would, against {summary['dc']:+.4g} s/C from the ISF.")

    # Start every held deck from the operating point at the first phase
    held_point = operating_point_levels(ring, band, vctrl, samples[0][1])
    start = core.cards(".nodeset", [f"v({node})={value:.6f}" for node, value in held_point.items()])

    # Measure the stages' own noise at the sampled phases
    groups = device_groups(blocks.netlist_text)
    stage = [(instance, device) for instance, device, group in groups if group == "stage"]
    white, flicker = {}, {}
    for index, (phase, voltages) in enumerate(samples):
        frequencies, vectors = held_noise(ring, band, vctrl, voltages, stage, f"noise_phase{index:02d}", start)
        for instance, device in stage:
            total = vectors[noise.noise_vector(instance, device)]
            slow = vectors[noise.noise_vector(instance, device) + "_1overf"]
            density, slow_densities = white_and_flicker(frequencies, total, slow, offsets)
            white.setdefault(f"{instance}.{device}", []).append(density)
            flicker.setdefault(f"{instance}.{device}", []).append(slow_densities)
    phases = np.array([phase for phase, _ in samples])
    per_device = isf_phase_noise(isf, phases, {key: np.array(value) for key, value in white.items()},
                                 {key: np.array(value) for key, value in flicker.items()}, frequency, offsets)
    thermal = sum(value[0] for value in per_device.values())
    upconverted = sum(value[1] for value in per_device.values())
    notes.append(f".noise ran with ph1, ph2 and ph3 held at {len(samples)} phases of the unkicked cycle; each "
                 "device's drain noise is taken to enter ph1 with one sign through the cycle, and its transfer "
                 "at each phase at its quasi-static value.")
    notes.append(f"The white part of each device is the median of its total less its flicker from "
                 f"{WHITE_BAND_HZ[0] / 1e6:g} MHz to {WHITE_BAND_HZ[1] / 1e9:g} GHz; gate shot noise below that band "
                 "is left out.")
    for part, label_text, total in ((0, "thermal", thermal), (1, "flicker", upconverted)):
        leading = sorted(per_device, key=lambda device: -per_device[device][part][0])[:3]
        notes.append(f"Leading stage {label_text} sources at {offsets[0]:.3g} Hz: " + ", ".join(
            f"{device} {100 * per_device[device][part][0] / max(total[0], 1e-300):.0f} %" for device in leading) + ".")

    # Measure the shared nets' frequency sensitivities
    gains = net_sensitivities(ring, band, vctrl, running, period, samples[0][1], held_point)
    notes.append("The shared nets act as frequency modulation, with df/dV of " + ", ".join(
        f"{net} {gain / 1e9:+.3f} GHz/V" for net, gain in zip(SHARED_NETS, gains)) + " from short ring runs; "
                 "a move of vbp or vbn is taken to reach no other net.")

    # Carry the shared noise through the sensitivities
    shared = fm_noise(ring, band, vctrl, samples[0][1], gains, groups, offsets, start)
    sources = {"ring_thermal": thermal, "ring_flicker": upconverted,
               "tuning": fm_phase_noise(shared["tuning"], offsets), "bias": fm_phase_noise(shared["bias"], offsets)}
    notes.append("The frequency probe (ideal controlled sources summing the four nets) is a measurement device "
                 "of the bench, not part of the ring. Stage devices reach it through the shared nets with "
                 f"{100 * shared['stage_share']:.2f} % of its noise at the first offset, and devices outside the "
                 f"ring, its buffer and the bias block with {100 * shared['other_share']:.2f} %; both are left out.")
    notes.append(f"Leading sources of the shared nets' frequency noise near {offsets[0]:.3g} Hz: " + ", ".join(
        f"{device} ({group}) {100 * share:.0f} %" for device, group, share in shared["leading"]) + ".")
    notes.append("The held operating point puts " + ", ".join(
        f"{node} at {held_point[node]:.5f} V (running {running[node]:.5f} V)" for node in running) + ".")
    blocks._timed(f"ring noise {name}", before)
    spice.progress(f"{label}: " + ", ".join(
        f"{group} {value[0]:.3g}" for group, value in sources.items()) + f" rad^2/Hz at {offsets[0]:.3g} Hz")
    return RingNoise(frequency, offsets, sources, isf, notes, running)


def running_timing(path, vdd):
    """Period, first rising edge of ph1 after the start-up and phase of its falling edge in the last bias run,
    which starts as the kicked run does but for the low-passes' last moves."""
    table = spice.read_table(path)
    edges = wave.crossings(table["time"], table["v(ph1)"], vdd / 2, rising=True)
    settled = edges[edges > 2e-9]
    if settled.size < 4:
        raise BenchError(f"the bias run gave {settled.size} rising edges after 2 ns")
    period = float((settled[-1] - settled[0]) / (settled.size - 1))
    early = edges[edges > START_S]
    falls = wave.crossings(table["time"], table["v(ph1)"], vdd / 2, rising=False)
    if early.size == 0 or not np.any(falls > early[0]):
        raise BenchError("the bias run gave no rising edge with a falling edge after it")
    fall = float(falls[falls > early[0]][0] - early[0]) / period
    return period, float(early[0]), fall


def bias_levels(lines):
    """Node levels of the .ic lines that start the bias low-passes."""
    levels = {}
    for line in lines:
        for word in line.split()[1:]:
            node, value = word.split("=")
            levels[node[2:-1]] = float(value)
    if len(levels) != len(core.BIAS_FILTERS):
        raise BenchError("the bias low-passes have no start levels")
    return levels


def kick_current(times, charges):
    """A PWL current into ph1 of short trapezoids of the given charges."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = charge / (KICK_FLAT_S + KICK_RAMP_S)
        start = time - 0.5 * KICK_FLAT_S - KICK_RAMP_S
        for moment, value in ((start, 0), (start + KICK_RAMP_S, peak), (start + KICK_RAMP_S + KICK_FLAT_S, peak),
                              (start + 2 * KICK_RAMP_S + KICK_FLAT_S, 0)):
            points.append(f"{moment:.6e} {value:.6e}")
    return f"Ikick 0 ph1 PWL({' '.join(points)})"


def kicked_run(ring, band, vctrl, period, reference, fall, name):
    """ISF table, ring frequency, sampled phase voltages and linearity ratio from one kicked transient.

    The kicks are placed against the ph1 edges of the last bias run, which starts as this one does but for
    moves of the low-passes below the bias tolerance, and their phases are then taken from the kicked run's
    own edges. Neighbouring kicks take
    opposite signs, so the ring's phase stays within about one kick's shift of its plan. Two larger kicks open
    the run, ahead of the falling and the rising edge of ph1, before the plan has drifted.
    """
    vdd = ring.vdd

    # Plan the larger kicks, then the single kicks across the cycle
    first = WARMUP_CYCLES + 2 * KICK_SPACING_CYCLES + 1
    cycles = [WARMUP_CYCLES + fall - LINEARITY_LEAD, WARMUP_CYCLES + KICK_SPACING_CYCLES + 1 - LINEARITY_LEAD]
    cycles += [first + KICK_SPACING_CYCLES * index + (index + 0.5) / KICKS for index in range(KICKS)]
    charges = [LINEARITY_SCALE * KICK_CHARGE_C, -LINEARITY_SCALE * KICK_CHARGE_C]
    charges += [KICK_CHARGE_C * (-1) ** index for index in range(KICKS)]
    times = reference + np.array(cycles) * period

    # Run the kicked ring
    stop = times[-1] + (KICK_SPACING_CYCLES + 0.5) * period
    step = period / STEPS_A_CYCLE
    body = ring.ring_deck(core.tuning_path(), band, f"{vctrl:.6f}") + [kick_current(times, charges)]
    run_name = f"{name}_isf"
    ring.run_ring(run_name, body, [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                                   f"wrdata {run_name}.txt " + " ".join(f"v({phase})" for phase in PHASES)])
    table = spice.read_table(ring.folder / f"{run_name}.txt")

    # Fit the lasting shift of every kick
    t, level = table["time"], vdd / 2
    edges = {}
    for phase in PHASES:
        rises, falls = clean_crossings(wave.crossings(t, table[f"v({phase})"], level, rising=True),
                                       wave.crossings(t, table[f"v({phase})"], level, rising=False), GLITCH * period)
        for rising, found in ((True, rises), (False, falls)):
            edges[(phase, rising)] = found[found > reference - 0.5 * period]
    advances, phases = edge_shifts(edges, times, period)
    per_coulomb = advances / np.array(charges)
    isf = checked_isf(np.column_stack([phases[2:], per_coulomb[2:]]))
    linearity = linearity_ratio(isf, phases[:2], per_coulomb[:2])
    if abs(linearity - 1) > LINEARITY_TOLERANCE:
        raise BenchError(f"a {LINEARITY_SCALE:g} times larger kick gave {linearity:.3f} of the shift per coulomb")

    # Sample the unkicked cycle before the first kick
    rises = edges[("ph1", True)]
    rises = rises[rises < times[0] - 0.5 * KICK_FLAT_S - KICK_RAMP_S]
    if rises.size < 2:
        raise BenchError("no whole cycle before the first kick")
    start, end = rises[-2], rises[-1]
    frequency = 1 / (end - start)
    samples = []
    for index in range(NOISE_POINTS):
        phase = index / NOISE_POINTS
        moment = start + phase * (end - start)
        samples.append((phase, [float(np.interp(moment, t, table[f"v({node})"])) for node in PHASES]))
    return isf, frequency, samples, linearity


def linearity_ratio(isf, phases, per_coulomb):
    """Shift per coulomb of the larger kicks over the ISF at their phases, taken where the ISF is larger."""
    singles = [isf_value(isf, phase) for phase in phases]
    larger = int(np.argmax(np.abs(singles)))
    if abs(singles[larger]) < 0.5 * np.max(np.abs(isf[:, 1])):
        raise BenchError(f"the larger kicks fell at phases {np.round(phases, 3)}, where the ISF is too small to "
                         "compare")
    return float(per_coulomb[larger] / singles[larger])


def isf_value(isf, phase):
    return float(np.interp(phase, isf[:, 0], isf[:, 1], period=1.0))


def held_body(ring, band, vctrl, voltages):
    """The tuning path with its phases held by sources, for .noise at one point of the cycle."""
    body = core.tuning_path() + core.supplies(ring.vdd) + core.logic_ties(band, core.RATIO)
    body += [f"Vctrl vctrl 0 DC {vctrl:.6f} AC 1"]
    body += [f"Vhold{index + 1} {phase} 0 {voltage:.6f}" for index, (phase, voltage) in enumerate(zip(PHASES, voltages))]
    return body


def held_run(ring, name, body, control):
    """Run a deck of the held ring on the Sparse solver, again with gmin stepping if its operating point fails.

    KLU gives wrong noise, so the Sparse solver is named. At ss and 125 C some held points found no operating
    point by source stepping, and the transient that ngspice then tries for an operating point took 40 s
    before it failed too. The first attempt therefore leaves that transient out. The decks hold no flip-flop,
    so the second attempt turns back on the gmin steps that the loop's decks turn off, which cost ten times
    the iterations where Newton's method converges.
    """
    deck = core.assemble(name, body, [noise.QUICK_OPERATING_POINT] + control, ring.header, ring.netlist,
                         options="sparse")
    try:
        return ring.tally.run_deck(deck, ring.folder, name)
    except spice.SimulationError as failure:
        spice.progress(f"{failure}; running again with gmin stepping")
    deck = core.assemble(name, body, control, ring.header, ring.netlist, options="sparse")
    if " gminsteps=0 " not in deck:
        raise BenchError("the deck's options no longer turn gmin stepping off as expected")
    return ring.tally.add(spice.run(deck.replace(" gminsteps=0 ", " ", 1), ring.folder, f"{name}_gmin"))


def operating_point_levels(ring, band, vctrl, voltages, name="held_op"):
    """Level of every node of the held ring at its operating point."""
    run = held_run(ring, name, held_body(ring, band, vctrl, voltages), ["op", "print all"])
    levels = {node: value for node, value in run.values.items() if node.lower() not in ("0", "gnd")}
    if not levels:
        raise BenchError(f"{name}: the operating point printed no node")
    return levels


def held_noise(ring, band, vctrl, voltages, devices, name, start=()):
    """Noise of every device in the current of ph1's holding source, read as a voltage across 1 Ohm.

    start holds .nodeset lines from a nearby operating point, which cut its iterations about sixfold.
    """
    body = held_body(ring, band, vctrl, voltages) + list(start) + ["Hsense sense 0 Vhold1 1"]
    held_run(ring, name, body, noise.noise_control("v(sense)", "Vctrl", name, NOISE_SWEEP))
    vectors = [noise.noise_vector(instance, device) + suffix for instance, device in devices
               for suffix in ("", "_1overf")]
    return noise.noise_table(ring.folder / f"{name}.txt", vectors, NOISE_SWEEP)


def net_sensitivities(ring, band, vctrl, running, period, voltages, base):
    """df/dV of vbp, vbn, vcp and vcn from short ring runs that move each in turn, with base the node levels
    of the held operating point at these phase voltages.

    The low-passed nets start FM_STEP_V above their running level, which holds for microseconds and reaches
    no other net, because the legs take no DC gate current. The tuning nets take FM_CURRENT_A into their
    diode nodes, and the DC moves of all four nets come from operating points with the phases held. The
    nets' cycle means in the running ring are not used, because the edges couple millivolts of ripple onto
    them. One solve then separates a move that reaches another net.
    """
    instance = core.instance_names()["ring"]
    injections = {net: [f"Imove_{net} 0 {instance}.{net} DC {FM_CURRENT_A:.4e}"] for net in ("vcp", "vcn")}

    # Find the DC moves of the injected currents
    levels = {"base": np.array([base[f"{instance}.{net}"] for net in SHARED_NETS])}
    for label, extra in injections.items():
        run_name = f"fm_op_{label}"
        lets = [f"let level_{net} = v({instance}.{net})" for net in SHARED_NETS]
        run = held_run(ring, run_name, held_body(ring, band, vctrl, voltages) + extra,
                       ["op"] + lets + [f"print level_{net}" for net in SHARED_NETS])
        levels[label] = np.array([run.value(f"level_{net}") for net in SHARED_NETS])
    moves = [FM_STEP_V * np.eye(len(SHARED_NETS))[SHARED_NETS.index(net)] for net in ("vbp", "vbn")]
    moves += [levels[net] - levels["base"] for net in injections]

    # Time the ring with each move
    base = ring.bias
    cases = [("base", running, [])]
    for net in ("vbp", "vbn"):
        cases.append((net, {**running, f"{instance}.{net}": running[f"{instance}.{net}"] + FM_STEP_V}, []))
    cases += [(net, running, extra) for net, extra in injections.items()]
    frequencies = []
    try:
        for label, start, extra in cases:
            ring.bias = [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items())]
            frequencies.append(timed_frequency(ring, band, vctrl, period, extra, f"fm_{label}"))
    finally:
        ring.bias = base
    for label, move in zip(SHARED_NETS, moves):
        if abs(move[SHARED_NETS.index(label)]) < 0.2e-3:
            raise BenchError(f"{label} moved by {move[SHARED_NETS.index(label)] * 1e3:.3f} mV, too little to measure")
    return sensitivities(moves, np.array(frequencies[1:]) - frequencies[0])


def timed_frequency(ring, band, vctrl, period, extra, name):
    """Frequency over FM_PERIODS periods after start-up, from a short run of the ring with extra lines."""
    step = period / FM_STEPS_A_CYCLE
    stop = (FM_SKIP_EDGES + FM_PERIODS + 1) * period * 1.05
    body = ring.ring_deck(core.tuning_path(), band, f"{vctrl:.6f}") + extra
    ring.run_ring(name, body, [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.txt v(ph1)"])
    table = spice.read_table(ring.folder / f"{name}.txt")
    rises = wave.crossings(table["time"], table["v(ph1)"], ring.vdd / 2, rising=True)[FM_SKIP_EDGES:]
    if rises.size < FM_PERIODS + 1:
        raise BenchError(f"{name}: {rises.size} rising edges after start-up, {FM_PERIODS + 1} needed")
    return FM_PERIODS / (rises[FM_PERIODS] - rises[0])


def measured_dc(ring, band, vctrl, period):
    """The ISF's DC value from the frequency moves of a steady current into ph1 of either sign.

    A steady current i into ph1 advances the phase by 2 pi f0 h i on average, so the frequency moves by
    f0 times the DC value of h times i.
    """
    moves = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        current = sign * DC_CURRENT_A
        moves[sign] = timed_frequency(ring, band, vctrl, period, [f"Isteady 0 ph1 DC {current:.4e}"],
                                      f"dc_{label}")
    return dc_from_frequencies(moves[1], moves[-1], DC_CURRENT_A)


def dc_from_frequencies(plus, minus, current):
    """DC value of the ISF (s/C) from the frequencies with a current of either sign into the node."""
    if not (math.isfinite(plus) and math.isfinite(minus)) or min(plus, minus) <= 0 or current <= 0:
        raise BenchError("the steady-current runs gave no positive frequencies")
    return (plus - minus) / (2 * current * 0.5 * (plus + minus))


def fm_noise(ring, band, vctrl, voltages, gains, groups, offsets, start=()):
    """Frequency noise density (Hz^2/Hz) at the offsets of the tuning and bias groups.

    Ideal controlled sources sum the four nets, weighted by their sensitivities, into an unloaded probe node,
    so the correlation between the nets is kept.
    """
    instance = core.instance_names()["ring"]

    # Chain one source a net in series up to the probe node
    # The probe's ideal sources are measurement devices of the bench, not part of the ring, and load no net.
    nodes = ["0"] + [f"probe{index}" for index in range(1, len(SHARED_NETS))] + ["fm"]
    body = held_body(ring, band, vctrl, voltages) + list(start)
    for index, (net, gain) in enumerate(zip(SHARED_NETS, gains)):
        body.append(f"Eprobe_{net} {nodes[index + 1]} {nodes[index]} {instance}.{net} 0 {gain:.6e}")

    # Run .noise on the probe and split its noise by group
    name = "fm_noise"
    held_run(ring, name, body, noise.noise_control("v(fm)", "Vctrl", name, NOISE_SWEEP))
    vectors = [noise.noise_vector(device_instance, device) for device_instance, device, _ in groups]
    frequencies, table = noise.noise_table(ring.folder / f"{name}.txt", vectors + ["onoise_spectrum"], NOISE_SWEEP)
    densities = {"tuning": 0.0, "bias": 0.0, "stage": 0.0}
    for (device_instance, device, group), vector in zip(groups, vectors):
        densities[group] = densities[group] + noise.log_interp(offsets, frequencies, table[vector] ** 2)
    total = noise.log_interp(offsets, frequencies, table["onoise_spectrum"] ** 2)
    grouped = densities["tuning"] + densities["bias"] + densities["stage"]
    if np.any(grouped > 1.001 * total):
        raise BenchError("the devices' frequency noise adds to more than the probe's total")
    densities["stage_share"] = float(densities["stage"][0] / max(total[0], 1e-300))
    densities["other_share"] = float(1 - grouped[0] / max(total[0], 1e-300))
    shares = {vector: table[vector][np.argmin(np.abs(frequencies - offsets[0]))] ** 2 for vector in vectors}
    whole = sum(shares.values())
    densities["leading"] = [(vector.removeprefix("onoise_"), group, shares[vector] / max(whole, 1e-300))
                            for vector, (_, _, group) in sorted(zip(vectors, groups), key=lambda pair: -shares[pair[0]])[:4]]
    return densities


# Runs outside sign-off

def single_sideband_dbc(density):
    """L(f) in dBc/Hz from a single-sided S_phi."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def operating_point(blocks, target):
    """Band and vctrl for a target frequency, from the band search and the band's tuning table."""
    header = block_benches.temperature_header(blocks.header, blocks.temperature, blocks.folder)
    ring = core.Loop(header, blocks.netlist, blocks.folder, blocks.vdd, blocks.tally, blocks.res_scale,
                     blocks.cap_scale, blocks.temperature)
    band, _ = ring.choose_band(target)
    points, values, _ = blocks.tuning(band)
    centre = block_benches.MIDDLE * blocks.vdd
    coefficients = core.fit_tuning(points, values, centre)
    return band, core.solve_tuning(coefficients, target, centre, points[0], points[-1])


def main():
    parser = argparse.ArgumentParser(description="Free-running phase noise of the ring at one locked corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--target-ghz", type=float, default=4.5)
    parser.add_argument("--band", type=int, help="band, found by the band search if left out")
    parser.add_argument("--vctrl", type=float, help="control voltage, found from the band's tuning if left out")
    parser.add_argument("--folder", help="run folder (default build/ring_noise/CORNER)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or f"build/ring_noise/{arguments.corner}").resolve()
    offsets = np.array([1e6, 10e6])
    try:
        header, netlist, vdd = core.corner_files(arguments.corner, folder)
        corner = core.locked_corner(arguments.corner)
        params = corner.get("params", {})
        tally = spice.Tally()
        bench = block_benches.Blocks(header, netlist, folder, vdd, tally, params.get("res_scale", 1.0),
                                     params.get("cap_scale", 1.0), float(corner["temp"]))
        band, vctrl = arguments.band, arguments.vctrl
        if band is None or vctrl is None:
            band, vctrl = operating_point(bench, arguments.target_ghz * 1e9)
        before = (tally.steps, tally.cpu_s)
        result = ring_phase_noise(bench, band, vctrl, offsets)
    except (BenchError, block_benches.BenchError, core.BenchError, noise.NoiseError, spice.SimulationError,
            wave.WaveformError) as error:
        print(f"ring noise: {error}", file=sys.stderr)
        return 1
    for line in result.notes:
        spice.progress(line)
    summary = isf_summary(result.isf)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"frequency_ghz = {result.frequency_hz / 1e9:.4f}")
    print(f"isf_peak_s_per_c = {summary['peak']:.4e}")
    print(f"isf_dc_s_per_c = {summary['dc']:.4e}")
    print(f"isf_rms_s_per_c = {summary['rms']:.4e}")
    total = sum(result.sources.values())
    for offset, label in zip(offsets, ("1mhz", "10mhz")):
        index = list(offsets).index(offset)
        for group, density in list(result.sources.items()) + [("total", total)]:
            print(f"{group}_{label}_dbc = {single_sideband_dbc(density[index]):.2f}")
    print(f"noise_steps = {tally.steps - before[0]}")
    print(f"noise_cpu_s = {tally.cpu_s - before[1]:.1f}")
    tally.print_totals()
    return 0


if __name__ == "__main__":
    sys.exit(main())
