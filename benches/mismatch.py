"""Seeded threshold mismatch for BSIM-CMG netlists"""

import hashlib
import math
import re

import numpy as np

SIGMA_ONE_FIN = 0.015

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
PARAMETER = re.compile(r"\b(nfin|nf|m|delvtrand)\s*=\s*(\S+)", re.I)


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


def rewrite(text, seed, cells, sigma_one_fin=SIGMA_ONE_FIN):
    """Set delvtrand on every device of the named subckts; return the text and a dict of offsets."""
    wanted = {cell.lower() for cell in cells}
    seen = set()
    offsets = {}
    current = None
    out = []

    for group in _logical_lines(text):
        line = " ".join(part.lstrip("+") for part in group)
        start = SUBCKT.match(line)
        if start:
            current = start.group(1).lower()
            seen.add(current)
        elif ENDS.match(line):
            current = None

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
