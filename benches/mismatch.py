"""Seeded threshold mismatch for BSIM-CMG netlists"""

import hashlib
import math
import re
from pathlib import Path

import numpy as np

from benches import spice

SIGMA_ONE_FIN = 0.015

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
PARAMETER = re.compile(r"\b(nfin|nf|m|delvtrand)\s*=\s*(\S+)", re.I)
OFFSET = re.compile(r"(?<![\w.])delvtrand\s*=\s*(\S*)", re.I)

# Offsets are written with seven significant digits, so sigmas read back from one deck agree to about 1e-6
AGREEMENT = 1e-4

CHECK_OFFSET = 0.015
CHECK_TOLERANCE = 0.005


class MismatchError(ValueError):
    pass


def sigma(fins, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold sigma of a device with this many fins, in volts."""
    if fins < 1 or int(fins) != fins:
        raise MismatchError(f"fin count {fins} is not a positive integer")
    return sigma_one_fin / math.sqrt(fins)


def draw(seed, name):
    """Standard normal draw fixed by the seed and the device name."""
    digest = hashlib.sha256(f"{int(seed)}:{name.lower()}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).standard_normal())


def offset(seed, name, fins, sigma_one_fin=SIGMA_ONE_FIN):
    return draw(seed, name) * sigma(fins, sigma_one_fin)


def total_fins(card):
    """nfin times nf times m of one device card."""
    values = {key.lower(): value for key, value in PARAMETER.findall(card)}
    if "nfin" not in values:
        raise MismatchError(f"no nfin in '{card.strip()}'")
    total = 1
    for key in ("nfin", "nf", "m"):
        text = values.get(key, "1")
        if not re.fullmatch(r"\d+", text):
            raise MismatchError(f"{key}={text} is not a plain integer in '{card.strip()}'")
        total *= int(text)
    return total


def _logical_lines(text):
    """Join continuation lines, keeping the physical lines of each."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def _is_device(line):
    return bool(re.match(r"^\s*N\S*\s", line, re.I)) and bool(re.search(r"\b[np]mos_\w+", line, re.I))


def _walk(text):
    """Each logical line with the subckt it lies in (None outside) and its physical lines."""
    current = None
    for group in _logical_lines(text):
        line = " ".join(part.lstrip("+") for part in group)
        start = SUBCKT.match(line)
        if start:
            current = start.group(1).lower()
        elif ENDS.match(line):
            current = None
        yield current, group, line


def rewrite(text, seed, cells, sigma_one_fin=SIGMA_ONE_FIN):
    """Set delvtrand on every device of the named subckts; return the text and a dict of offsets."""
    wanted = {cell.lower() for cell in cells}
    seen = set()
    offsets = {}
    out = []

    for current, group, line in _walk(text):
        if SUBCKT.match(line):
            seen.add(current)
        if current not in wanted or not _is_device(line):
            out.extend(group)
            continue

        card, mark, comment = line.partition("$")
        card = re.sub(r"\s+delvtrand\s*=\s*\S+", "", card, flags=re.I).rstrip()
        device = f"{current}.{card.split()[0].lower()}"
        value = offset(seed, device, total_fins(card), sigma_one_fin)
        offsets[device] = value
        out.append(f"{card} delvtrand={value:.6e}" + (f" ${comment}" if mark else ""))

    missing = wanted - seen
    if missing:
        raise MismatchError(f"no subckt {', '.join(sorted(missing))} in the netlist")
    for cell in wanted:
        if not any(name.startswith(cell + ".") for name in offsets):
            raise MismatchError(f"subckt {cell} holds no BSIM-CMG device")
    return "\n".join(out) + "\n", offsets


# Read the offsets back

def written_offset(card):
    """The delvtrand of one device card, in volts."""
    values = OFFSET.findall(card)
    if not values:
        raise MismatchError(f"no delvtrand in '{card.strip()}'")
    if len(values) > 1:
        raise MismatchError(f"delvtrand set {len(values)} times in '{card.strip()}'")
    try:
        return spice.number(values[0])
    except ValueError as failure:
        raise MismatchError(str(failure)) from None


def deck_text(path):
    """A deck as ngspice read it, with the files it includes put in place of their .include lines.

    The includes are followed one level deep, which reaches the netlist and the corner's header but not the
    kit's model cards behind the header.
    """
    path = Path(path)
    if not path.exists():
        raise MismatchError(f"deck {path} was not written")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        included = Path(match.group(1).strip("'\""))
        if not included.is_absolute():
            included = path.parent / included
        if not included.exists():
            raise MismatchError(f"{path.name} includes {included}, which does not exist")
        lines.extend(included.read_text(errors="replace").splitlines())
    return "\n".join(lines) + "\n"


def device_cards(text, cells):
    """Card of every BSIM-CMG device of the named subckts, keyed cell.device, comments dropped."""
    wanted = {cell.lower() for cell in cells}
    defined = []
    cards = {}
    for current, _, line in _walk(text):
        if SUBCKT.match(line):
            defined.append(current)
        if current in wanted and _is_device(line):
            card = line.partition("$")[0].strip()
            cards[f"{current}.{card.split()[0].lower()}"] = card
    for cell in sorted(wanted):
        if defined.count(cell) == 0:
            raise MismatchError(f"no subckt {cell} in the deck")
        if defined.count(cell) > 1:
            raise MismatchError(f"subckt {cell} is defined {defined.count(cell)} times in the deck")
        if not any(name.startswith(cell + ".") for name in cards):
            raise MismatchError(f"subckt {cell} holds no BSIM-CMG device")
    return cards


def read_back(text, seed, cells):
    """sigma_one_fin of every device of the named subckts, from its written offset, draw and fins, in volts."""
    found = {}
    for device, card in device_cards(text, cells).items():
        value = written_offset(card) / draw(seed, device) * math.sqrt(total_fins(card))
        if not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{device} carries delvtrand={written_offset(card):.6e}, which gives a sigma of "
                                f"{value * 1e3:.4g} mV for seed {seed}")
        found[device] = value
    return found


def agreed(values, agreement=AGREEMENT):
    """Least of the values, once they agree within agreement of it."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MismatchError("no positive sigma to take the least of")
    least, greatest = float(values.min()), float(values.max())
    if greatest - least > agreement * least:
        raise MismatchError(f"the read-back sigmas disagree: {least * 1e3:.6g} to {greatest * 1e3:.6g} mV")
    return least


def deck_sigma(folder, pattern, seeds, cells):
    """Least sigma_one_fin over every device of the named cells in the seed decks a bench ran, in volts.

    pattern names a seed's decks under folder, with {seed} in it, and every seed must have at least one.
    """
    folder = Path(folder)
    values = []
    decks = 0
    for seed in seeds:
        paths = sorted(folder.glob(pattern.format(seed=seed)))
        if not paths:
            raise MismatchError(f"no deck {pattern.format(seed=seed)} in {folder}")
        for path in paths:
            try:
                values.extend(read_back(deck_text(path), seed, cells).values())
            except MismatchError as failure:
                raise MismatchError(f"{path.name}: {failure}") from None
        decks += len(paths)
    # Round to six digits, because the offsets carry seven and their rounding can put a figure that equals its
    # limit a few parts in ten million below it
    least = float(f"{agreed(values):.6g}")
    spice.progress(f"sigma_one_fin read back from {decks} decks of {len(list(seeds))} seeds: {len(values)} "
                   f"device offsets, least {least * 1e3:.6g} mV, greatest {max(values) * 1e3:.6g} mV")
    return least


# Check that the model applies a written offset

def check_deck(title, header, card, vdd, written=None):
    """One device of a cell at half supply on gate and drain, source and bulk on its own rail."""
    words = card.split()
    if len(words) < 6 or not re.fullmatch(r"[np]mos_\w+", words[5], re.I):
        raise MismatchError(f"'{card}' is not a BSIM-CMG device card")
    rail = vdd if words[5].lower().startswith("p") else 0.0
    parameters = re.sub(r"\s+delvtrand\s*=\s*\S+", "", " ".join(words[5:]), flags=re.I)
    if written is not None:
        parameters += f" delvtrand={written:.6e}"
    return "\n".join([
        f"* {title}", f".include {header}",
        f"Vdrain drain 0 {vdd / 2:.6f}", f"Vgate gate 0 {vdd / 2:.6f}", f"Vsource source 0 {rail:.6f}",
        f"Ncheck drain gate source source {parameters}",
        ".control", "op", "let drain_current = abs(i(vdrain))", "let drain_gm = @ncheck[gm]",
        "print drain_current drain_gm", "rusage all", ".endc", ".end", ""])


def offset_ratio(nominal, shifted, written, tolerance=CHECK_TOLERANCE):
    """Expected and measured drain current ratio of a device with a written offset against none.

    nominal and shifted hold (drain current, gm) of the two runs. A positive delvtrand lowers the threshold
    magnitude in the kit's BSIM-CMG, so the current grows by exp(written gm/Id). gm/Id is taken as the mean of
    both operating points, because ln(Id) is the integral of gm/Id over the shift, and the trapezoid holds the
    estimate within 0.06 % of the model at every corner and temperature end, where the nominal point alone was
    2.0 % out.
    """
    for label, (current, gm) in (("nominal", nominal), ("offset", shifted)):
        if not all(math.isfinite(value) for value in (current, gm)) or current <= 0 or gm <= 0:
            raise MismatchError(f"the {label} run gives a drain current of {current!r} A and gm of {gm!r} S")
    slope = 0.5 * (nominal[1] / nominal[0] + shifted[1] / shifted[0])
    expected = math.exp(written * slope)
    measured = shifted[0] / nominal[0]
    if abs(measured / expected - 1) > tolerance:
        raise MismatchError(f"a written delvtrand of {written * 1e3:+.2f} mV moved the drain current by "
                            f"{measured:.5f} against the expected {expected:.5f}, off by more than "
                            f"{100 * tolerance:g} %")
    return expected, measured


def dc_check(header, netlist_text, device, vdd, folder, tally, written=CHECK_OFFSET):
    """Drain current of one device of a listed cell with and without a written offset, from two operating
    points; return the expected and measured ratios as figures, or raise when they differ."""
    cell = device.split(".")[0]
    cards = device_cards(netlist_text, [cell])
    if device.lower() not in cards:
        raise MismatchError(f"subckt {cell} holds no device {device}")
    card = cards[device.lower()]
    folder = Path(folder) / "offset_check"

    # Run the device bare, then with the offset written
    points = {}
    cpu = 0.0
    for name, value in (("nominal", None), ("offset", written)):
        label = f"{device}, delvtrand {'none' if value is None else f'{value * 1e3:+g} mV'}"
        run = tally.add(spice.run(check_deck(f"Threshold offset check, {label}", header, card, vdd, value),
                                  folder, f"offset_{name}"))
        points[name] = (run.value("drain_current"), run.value("drain_gm"))
        cpu += run.cpu_s

    # Take the offsets from the decks that ran
    cards = {name: next((line.partition("$")[0] for line in (folder / f"offset_{name}.sp").read_text().splitlines()
                         if line.startswith("Ncheck")), "") for name in points}
    if OFFSET.search(cards["nominal"]):
        raise MismatchError(f"the nominal check deck carries an offset: '{cards['nominal']}'")
    if abs(written_offset(cards["offset"]) - written) > 1e-9:
        raise MismatchError(f"the offset check deck carries '{cards['offset']}', not {written * 1e3:+g} mV")
    expected, measured = offset_ratio(points["nominal"], points["offset"], written)
    spice.progress(f"offset check on {device}: {written * 1e3:+g} mV moved the drain current from "
                   f"{points['nominal'][0] * 1e6:.4f} to {points['offset'][0] * 1e6:.4f} uA, ratio {measured:.5f} "
                   f"against {expected:.5f} expected, {cpu:.2f} CPU seconds")
    return {"offset_ratio_expected": expected, "offset_ratio_measured": measured}
