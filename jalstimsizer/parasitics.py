# ------------------------------------------------------------------------------
# parasitics.py    Wiring capacitance between nets of an extracted netlist
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .kit import SizesError

# SPICE scale suffixes; a trailing F for farad after them is ignored
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?f?", re.IGNORECASE)

# Nodes of each element letter; X takes all tokens before its parameters but
# the last, which names the subcircuit
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "f": 2, "h": 2,
               "b": 2, "e": 4, "g": 4, "m": 4, "q": 3, "j": 3, "z": 3}


class ParasiticsError(SizesError):
    pass


@dataclass(frozen=True)
class Coupling:
    net: str
    pairs: dict       # farads from net to each other net
    total: float      # farads


def spice_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def statements(path):
    """The netlist's element lines with their continuations joined, each with
    the number of its first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParasiticsError(f"cannot read netlist {path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if joined:
                joined[-1][1].append(stripped[1:])
            continue
        joined.append((number, [stripped]))
    return [(number, " ".join(parts).split()) for number, parts in joined]


def nodes(tokens):
    """The nodes of one element line."""
    letter = tokens[0][0].lower()
    positional = [token for token in tokens[1:] if "=" not in token]
    if letter == "x":
        return positional[:-1]
    return positional[:NODE_COUNTS.get(letter, len(positional))]


def coupling(path, net, others):
    """The capacitance (F) of every capacitor element between net and each of
    others, and their sum. Nets compare without case, as in SPICE."""
    net, others = net.lower(), [other.lower() for other in others]
    if not others:
        raise ParasiticsError("no other net to measure against")
    if net in others:
        raise ParasiticsError(f"net {net} is among the nets to measure against")
    pairs = dict.fromkeys(others, 0.0)
    seen = set()
    for number, tokens in statements(path):
        if tokens[0].startswith("."):
            continue
        ends = [node.lower() for node in nodes(tokens)]
        seen.update(ends)
        if tokens[0][0] not in "Cc":
            continue
        if len(tokens) < 4:
            raise ParasiticsError(f"{path}:{number}: capacitor {tokens[0]} has no value")
        try:
            value = spice_value(tokens[3])
        except ValueError:
            raise ParasiticsError(f"{path}:{number}: capacitor {tokens[0]} has value {tokens[3]!r}, "
                                  "which is no number") from None
        first, second = ends[:2]
        if first == net and second in pairs:
            pairs[second] += value
        elif second == net and first in pairs:
            pairs[first] += value

    # A misspelt net would otherwise read as no capacitance at all
    absent = [name for name in dict.fromkeys([net, *others]) if name not in seen]
    if absent:
        raise ParasiticsError(f"{path}: no element on net{'s' if len(absent) > 1 else ''} {', '.join(absent)}")
    return Coupling(net, pairs, sum(pairs.values()))


def report(result):
    lines = [f"{result.net} to {other}: {farads * 1e15:.3f} fF" for other, farads in result.pairs.items()]
    lines.append(f"{result.net} total: {result.total * 1e15:.3f} fF")
    return "\n".join(lines)
