"""Wiring capacitance between the ports of an extracted cell

Magic writes each coupling capacitance of an extracted cell as one C line between two nets. This sums them by the
pair of nets that they join, in either order, so that the wiring of two layouts can be compared.
"""

import math
import re

UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([a-z]?)$", re.IGNORECASE)


class ParasiticsError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in UNITS:
        raise ParasiticsError(f"capacitance {text!r} is no number")
    value = float(match.group(1)) * UNITS[match.group(2).lower()]
    if not math.isfinite(value):
        raise ParasiticsError(f"capacitance {text!r} is not finite")
    return value


def couplings(text, cell):
    """{frozenset({a, b}): farads} of the C lines in cell's subcircuit; a line that cannot be read is an error."""
    inside, found, seen = False, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ParasiticsError(f"line {number} is no capacitor: {line.strip()}")
        first, second = words[1], words[2]
        if first == second:
            raise ParasiticsError(f"line {number} joins {first} to itself: {line.strip()}")
        pair = frozenset((first, second))
        found[pair] = found.get(pair, 0.0) + farads(words[3])
    if not seen:
        raise ParasiticsError(f"no subcircuit {cell}")
    return found


def between(found, first, second):
    """The capacitance that joins two nets, 0 when none does."""
    return found.get(frozenset((first, second)), 0.0)


def on(found, net):
    """The capacitance from one net to every other net."""
    return sum(value for pair, value in found.items() if net in pair)
