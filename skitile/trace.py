"""Traceability of the converter's devices"""

import argparse
import collections
import dataclasses
import re
import sys
from pathlib import Path

from . import cells, converter

KIT_PREFIX = "sky130_fd_pr__"
NFET = KIT_PREFIX + "nfet_01v8"
PFET = KIT_PREFIX + "pfet_01v8"
MIM = KIT_PREFIX + "cap_mim_m3_1"

# terminals of each kit device that a library cell may hold
TERMINALS = {NFET: 4, PFET: 4, MIM: 2}

# kit devices of each kind of library cell; a CapStack's pfets are its MOS capacitors
KINDS = {"Switch": {NFET, PFET}, "CapStack": {MIM, PFET}}

ELEMENTS = {
    "a": "XSPICE model", "b": "behavioural source", "c": "capacitor", "d": "diode", "e": "voltage-controlled voltage source",
    "f": "current-controlled current source", "g": "voltage-controlled current source",
    "h": "current-controlled voltage source", "i": "current source", "j": "JFET", "k": "inductor coupling",
    "l": "inductor", "m": "MOSFET", "n": "OSDI device", "o": "lossy line", "p": "coupled line", "q": "bipolar transistor", "r": "resistor",
    "s": "voltage-controlled switch", "t": "transmission line", "u": "RC line", "v": "voltage source",
    "w": "current-controlled switch", "x": "instance", "y": "single lossy line", "z": "MESFET",
}

# a token keeps {expression} and 'expression' whole, with their spaces
TOKENS = re.compile(r"(?:[^\s{}']|\{[^{}]*\}|'[^']*')+")
NAME = re.compile(r"[a-z][^\s=(){}'\",;]*")
PARAMETER = re.compile(r"([a-z_]\w*)=(\S+)")


class TraceError(Exception):
    """A netlist that cannot be traced, or breaks the rule, with every reason found."""

    def __init__(self, reasons):
        self.reasons = [reasons] if isinstance(reasons, str) else list(reasons)
        super().__init__("\n".join(self.reasons))


@dataclasses.dataclass(frozen=True)
class Element:
    """One element statement, continuations joined, with its names in lower case as ngspice reads them."""

    line: int
    text: str
    name: str
    nodes: tuple = ()
    target: str = ""
    parameters: tuple = ()

    @property
    def letter(self):
        return self.name[0]

    @property
    def described(self):
        return f"line {self.line}: {ELEMENTS.get(self.letter, 'element')} {self.name}"


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: tuple
    line: int
    elements: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Netlist:
    source: str
    subcircuits: dict
    loose: list


@dataclasses.dataclass(frozen=True)
class Row:
    """One kit device as placed in the top, with the library cell that holds it."""

    path: str
    device: str
    cell: str
    kind: str
    parameters: tuple = ()

    def parameter(self, name):
        return dict(self.parameters)[name]

    def __str__(self):
        sizes = " ".join(f"{key}={value}" for key, value in self.parameters)
        return f"{self.path} {self.device}{' ' + sizes if sizes else ''} in {self.cell} ({self.kind})"


# parsing

def statements(text, source):
    """(line number, text) of each statement, with continuations joined and comments and blank lines dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise TraceError(f"{source} line {number}: a continuation with no statement before it: {raw.strip()}")
            first, before = joined[-1]
            joined[-1] = (first, f"{before} {line[1:].strip()}")
            continue
        joined.append((number, line))
    return joined


def tokens(number, line, source):
    """The statement's tokens, with spaces around '=' closed up, or a TraceError when it is garbled."""
    line = re.sub(r"\s*=\s*", "=", line)
    if TOKENS.sub("", line).strip():
        raise TraceError(f"{source} line {number}: unbalanced braces or quotes: {line}")
    return TOKENS.findall(line)


def split_parameters(number, line, words, source):
    """The positional words and the name=value parameters that follow them, an optional 'params:' between."""
    positional, parameters = [], []
    named = False
    for word in words:
        match = PARAMETER.fullmatch(word.lower())
        if word.startswith(("$", ";")):
            raise TraceError(f"{source} line {number}: inline comment '{word}' is not read by the trace: {line}")
        if word.lower() == "params:" and not named:
            named = True
        elif match:
            parameters.append((match.group(1), match.group(2)))
            named = True
        elif "=" in word:
            raise TraceError(f"{source} line {number}: '{word}' is no parameter of the form name=value: {line}")
        elif named:
            raise TraceError(f"{source} line {number}: '{word}' follows the parameters: {line}")
        else:
            positional.append(word.lower())
    return positional, tuple(parameters)


def element(number, line, words, source):
    name = words[0].lower()
    if not NAME.fullmatch(name):
        raise TraceError(f"{source} line {number}: '{words[0]}' is no element name: {line}")
    if name[0] != "x":
        return Element(number, line, name)
    positional, parameters = split_parameters(number, line, words[1:], source)
    if not positional:
        raise TraceError(f"{source} line {number}: instance {name} names no subcircuit: {line}")
    return Element(number, line, name, tuple(positional[:-1]), positional[-1], parameters)


def parse(text, source="netlist"):
    """The netlist's subcircuits by lower-case name, and the elements that lie outside every subcircuit."""
    subcircuits = {}
    loose = []
    current = None

    # Read the first line as a statement, because the netlist is a library of subcircuits and has no title line.
    for number, line in statements(text, source):
        words = tokens(number, line, source)
        keyword = words[0].lower()

        # open a subcircuit
        if keyword == ".subckt":
            if current is not None:
                raise TraceError(f"{source} line {number}: .subckt inside subcircuit {current.name} (line {current.line}), "
                                 f"which has no .ends")
            if len(words) < 2 or not NAME.fullmatch(words[1].lower()):
                raise TraceError(f"{source} line {number}: .subckt names no subcircuit: {line}")
            name = words[1].lower()
            if name in subcircuits:
                raise TraceError(f"{source} line {number}: subcircuit {name} is defined twice, first on line "
                                 f"{subcircuits[name].line}")
            ports, _ = split_parameters(number, line, words[2:], source)
            current = Subcircuit(name, tuple(ports), number)
            subcircuits[name] = current

        # close it
        elif keyword == ".ends":
            if current is None:
                raise TraceError(f"{source} line {number}: .ends with no open subcircuit")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name):
                raise TraceError(f"{source} line {number}: {line} does not close subcircuit {current.name}")
            current = None

        # stop where ngspice stops
        elif keyword == ".end":
            break

        elif keyword.startswith("."):
            raise TraceError(f"{source} line {number}: control line {words[0]} is not read by the trace: {line}")
        else:
            one = element(number, line, words, source)
            (current.elements if current is not None else loose).append(one)

    if current is not None:
        raise TraceError(f"{source}: subcircuit {current.name} (line {current.line}) has no .ends")
    return Netlist(source, subcircuits, loose)


def read(path):
    """The parsed netlist of one file."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise TraceError(f"netlist {path} cannot be read: {error}") from None
    return parse(text, source=str(path))


# the rule

def library_cells(cell):
    """{name: kind} of the library cells under a converter cell."""
    return {one.name: type(one).__name__ for one in converter.hierarchy(cell) if isinstance(one, (cells.Switch, cells.CapStack))}


def check_instance(netlist, role, one):
    """The reason one instance names no subcircuit or kit device, or meets it with the wrong count of nodes, or None."""
    where = f"{role} {one.described}"
    if one.target in netlist.subcircuits:
        ports = netlist.subcircuits[one.target].ports
        if len(one.nodes) != len(ports):
            return f"{where}: {len(one.nodes)} nodes to {one.target}, which has {len(ports)} ports"
        return None
    if not one.target.startswith(KIT_PREFIX):
        return f"{where}: instance of {one.target}, which is not defined"
    if one.target not in TERMINALS:
        return f"{where}: kit device {one.target} is none that a library cell holds"
    if len(one.nodes) != TERMINALS[one.target]:
        return f"{where}: {len(one.nodes)} nodes to {one.target}, which has {TERMINALS[one.target]} terminals"
    return None


def check_subcircuit(netlist, subcircuit, library):
    """Every reason one definition breaks the rule."""
    found = []
    kind = library.get(subcircuit.name)
    role = f"library {kind} {subcircuit.name}" if kind else f"composite {subcircuit.name}"
    if subcircuit.name.startswith(KIT_PREFIX):
        found.append(f"{subcircuit.name} (line {subcircuit.line}) is defined in the netlist under a kit device's name")

    for one in subcircuit.elements:
        if one.letter != "x":
            found.append(f"{role} {one.described}: only instances may stand in a subcircuit of the converter")
            continue
        problem = check_instance(netlist, role, one)
        if problem:
            found.append(problem)
        if kind and one.target in netlist.subcircuits:
            found.append(f"{role} {one.described}: instance of subcircuit {one.target}; a library cell holds kit devices only")
        elif kind and one.target in TERMINALS and one.target not in KINDS[kind]:
            found.append(f"{role} {one.described}: holds {one.target}, which is not a {kind}'s kind of device")
        elif not kind and one.target in TERMINALS:
            found.append(f"{role} {one.described}: kit device {one.target} outside a library cell")

    # check what the library cell holds as a whole
    devices = {one.target for one in subcircuit.elements if one.target in TERMINALS}
    if kind and not devices:
        found.append(f"{role} (line {subcircuit.line}) holds no kit device")
    if kind == "Switch" and len(devices & {NFET, PFET}) > 1:
        found.append(f"{role} (line {subcircuit.line}) holds both nfet and pfet, not one device kind")
    return found


def trace(netlist, top, library, report=None):
    """One row per kit device under top, in netlist order; a TraceError with every reason when any device breaks the rule.

    library maps each library cell's name to its kind, Switch or CapStack.
    """
    report = report or (lambda row: None)
    top = top.lower()
    library = {name.lower(): kind for name, kind in library.items()}
    strange = sorted(f"{name} ({kind})" for name, kind in library.items() if kind not in KINDS)
    if strange:
        raise TraceError(f"library cells of unknown kind: {', '.join(strange)}; a library cell is a {' or a '.join(KINDS)}")
    if top not in netlist.subcircuits:
        defined = ", ".join(sorted(netlist.subcircuits)) or "none"
        raise TraceError(f"{netlist.source}: no subcircuit {top} (defined: {defined})")

    # check every definition once, and whatever lies outside them
    reasons = [f"{netlist.source}: {one.described}: lies outside every subcircuit" for one in netlist.loose]
    for subcircuit in netlist.subcircuits.values():
        reasons += [f"{netlist.source}: {reason}" for reason in check_subcircuit(netlist, subcircuit, library)]

    # walk the instances down to the kit devices
    rows = []

    def visit(subcircuit, path, above):
        kind = library.get(subcircuit.name)
        for one in subcircuit.elements:
            place = path + (one.name,)
            if one.target in netlist.subcircuits:
                if one.target in above:
                    chain = " -> ".join((*above, one.target))
                    reasons.append(f"{netlist.source}: {'.'.join(place)} instantiates its own holder ({chain})")
                    continue
                visit(netlist.subcircuits[one.target], place, above + (one.target,))
            elif kind and one.target in KINDS[kind]:
                row = Row(".".join(place), one.target, subcircuit.name, kind, one.parameters)
                rows.append(row)
                report(row)

    visit(netlist.subcircuits[top], (), (top,))
    if not rows:
        reasons.append(f"{netlist.source}: {top} holds no kit device in a library cell")
    if reasons:
        raise TraceError(reasons)
    return rows


def counts(rows):
    """{(library cell, kind): devices} in the order the cells are first met."""
    return dict(collections.Counter((row.cell, row.kind) for row in rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skitile.trace",
                                     description="Trace every device of the converter cell to the library cell that holds it.")
    parser.add_argument("netlist", nargs="?", help="a netlist of the converter cell (default: the committed cell, rendered)")
    args = parser.parse_args(argv)

    cell = converter.converter_cell()
    library = library_cells(cell)
    try:
        if args.netlist:
            print(f"reading {args.netlist}")
            netlist = read(args.netlist)
        else:
            print(f"rendering {cell.name} at the committed design point")
            netlist = parse(converter.netlist(cell), source=f"{cell.name} as rendered")
        rows = trace(netlist, cell.name, library, report=lambda row: print(row, flush=True))
    except TraceError as error:
        for reason in error.reasons:
            print(reason)
        print("TRACE FAIL")
        return 1

    # count by library cell
    print(f"{'library cell':<24} {'kind':<9} {'devices':>7}")
    for (name, kind), number in counts(rows).items():
        print(f"{name:<24} {kind:<9} {number:>7}")
    print(f"{cell.name}: {len(rows)} devices in {len(counts(rows))} library cells")
    print("TRACE PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
