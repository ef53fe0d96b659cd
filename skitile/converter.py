"""Converter cell schematic"""

import dataclasses

from . import cells, sizing
from .templates import render

# Logic and drivers run at L = 0.25 um, where the pfet leaks far less at 125 C than at 0.15 um.
LOGIC_LENGTH = 0.25

# phase 1 switches take P1 or its complement, phase 2 switches P2 or its complement
PHASE = {"S1": "P1B", "S2": "P2B", "S3": "P1", "S4": "P2", "S6": "P1", "S7": "P1", "S8": "P2"}


def decimal(value):
    return f"{value:g}".replace(".", "p")


def switch(kind, total_width, length=sizing.LENGTH_UM):
    """The library switch of kind, total width and length, named by them."""
    name = f"switch_{kind[0]}{decimal(total_width)}"
    if abs(length - sizing.LENGTH_UM) > 1e-9:
        name += f"_l{decimal(length)}"
    return cells.Switch.sized(name, kind, total_width, length)


def logic(kind, total_width, length=LOGIC_LENGTH):
    return switch(kind, total_width, length)


@dataclasses.dataclass(frozen=True)
class Inverter:
    name: str
    n: cells.Switch
    p: cells.Switch

    ports = ("A", "Y", "VIN", "GND")
    template = "inverter.spice.j2"

    @property
    def parts(self):
        return (self.n, self.p)


@dataclasses.dataclass(frozen=True)
class Nor2:
    name: str
    n: cells.Switch
    p: cells.Switch

    ports = ("A", "B", "Y", "VIN", "GND")
    template = "nor2.spice.j2"

    @property
    def parts(self):
        return (self.n, self.p)


@dataclasses.dataclass(frozen=True)
class Driver:
    """Two inverting stages. The last stage's device that turns the switch on has the dead-time device in series."""

    name: str
    switch_kind: str
    first: Inverter
    pull_up: cells.Switch
    pull_down: cells.Switch
    dead: cells.Switch

    ports = ("IN", "OUT", "VIN", "GND")
    template = "driver.spice.j2"

    def __post_init__(self):
        turn_on = "pfet_01v8" if self.switch_kind == "nfet_01v8" else "nfet_01v8"
        if self.dead.kind != turn_on:
            raise ValueError(f"{self.name}: the dead-time device of a {self.switch_kind} switch is a {turn_on}")

    @property
    def parts(self):
        return (self.first, self.pull_up, self.pull_down, self.dead)


@dataclasses.dataclass(frozen=True)
class NonOverlap:
    """Cross-coupled NOR gates, each fed back through an even count of delay inverters."""

    name: str
    input: Inverter
    nor: Nor2
    complement: Inverter
    buffer: Inverter
    delay: Inverter
    delay_stages: int

    ports = ("IN", "P1", "P1B", "P2", "P2B", "VIN", "GND")
    template = "nonoverlap.spice.j2"

    def __post_init__(self):
        if self.delay_stages < 2 or self.delay_stages % 2:
            raise ValueError(f"{self.name}: the feedback takes an even count of delay inverters, not {self.delay_stages}")

    @property
    def parts(self):
        return (self.input, self.nor, self.complement, self.buffer, self.delay)


@dataclasses.dataclass(frozen=True)
class ConverterCell:
    name: str
    frequency: float
    fly: cells.CapStack
    switches: dict
    phases: NonOverlap
    drivers: dict

    ports = ("IN", "VIN", "VOUT", "GND")
    template = "converter_cell.spice.j2"

    @property
    def driven(self):
        return [(name, PHASE[name]) for name in sorted(self.drivers)]

    @property
    def parts(self):
        return (self.fly, *self.switches.values(), self.phases, *self.drivers.values())


# Each driver's sizes in um of total width: its first stage, the last stage's pull-up and pull-down, and the
# dead-time device, whose length sets most of the delay of the turn-on edge.
@dataclasses.dataclass(frozen=True)
class DriverSize:
    first_n: float
    first_p: float
    pull_up: float
    pull_down: float
    dead_width: float
    dead_length: float


DRIVER_SIZES = {
    "S1": DriverSize(0.84, 1.68, 5.0, 1.0, 1.0, 0.5),
    "S2": DriverSize(0.84, 1.68, 8.0, 1.5, 1.5, 0.5),
    "S3": DriverSize(0.84, 1.68, 1.5, 2.0, 1.5, 0.5),
    "S4": DriverSize(0.84, 1.68, 1.5, 2.0, 1.5, 0.5),
    "S6": DriverSize(0.84, 1.68, 1.5, 2.0, 1.5, 0.5),
    "S7": DriverSize(0.84, 1.68, 1.5, 2.0, 1.5, 0.5),
    "S8": DriverSize(0.84, 1.68, 1.5, 2.0, 1.5, 0.5),
}

# the non-overlap generator's inverters as (n, p, length), its NOR's n and p, and its count of delay inverters
INPUT = (0.84, 1.68, LOGIC_LENGTH)
NOR = (0.84, 3.36)
COMPLEMENT = (0.84, 1.68, LOGIC_LENGTH)
BUFFER = (1.68, 3.36, LOGIC_LENGTH)
DELAY = (0.84, 1.68, 0.5)
DELAY_STAGES = 2


def inverter(n, p, length=LOGIC_LENGTH):
    name = f"inverter_n{decimal(n)}_p{decimal(p)}"
    if abs(length - LOGIC_LENGTH) > 1e-9:
        name += f"_l{decimal(length)}"
    return Inverter(name, logic("nfet_01v8", n, length), logic("pfet_01v8", p, length))


def driver(name, switch_kind, size):
    dead_kind = "pfet_01v8" if switch_kind == "nfet_01v8" else "nfet_01v8"
    return Driver(name, switch_kind, inverter(size.first_n, size.first_p), logic("pfet_01v8", size.pull_up),
                  logic("nfet_01v8", size.pull_down), logic(dead_kind, size.dead_width, size.dead_length))


def phases():
    nor = Nor2(f"nor2_n{decimal(NOR[0])}_p{decimal(NOR[1])}", logic("nfet_01v8", NOR[0]), logic("pfet_01v8", NOR[1]))
    return NonOverlap("nonoverlap", inverter(*INPUT), nor, inverter(*COMPLEMENT), inverter(*BUFFER), inverter(*DELAY),
                      DELAY_STAGES)


def converter_cell(point=None, name="converter_cell"):
    """The converter cell at the committed design point."""
    point = point or sizing.read_point()
    devices = {label: power.device for label, power in sizing.SWITCHES.items()}
    devices[sizing.HELD_OFF] = devices[sizing.HELD_OFF_LIKE]
    switches = {label: switch(devices[label], width) for label, width in sorted(point.widths.items())}
    fly = array("fly", point.fly_shape)
    drivers = {label: driver(f"driver_{label.lower()}", switches[label].kind, DRIVER_SIZES[label]) for label in PHASE}
    return ConverterCell(name, point.frequency, fly, switches, phases(), drivers)


def array(role, shape):
    return cells.CapStack(f"capstack_{role}", *shape, unit=sizing.UNIT_UM)


def arrays(point=None):
    """The flying capacitor and one of the C_L arrays, one beside each cell, of the design point."""
    point = point or sizing.read_point()
    return array("fly", point.fly_shape), array("load", point.load_shape)


def hierarchy(cell):
    """Every distinct cell under cell and cell itself, each after the cells it holds."""
    ordered = {}

    def visit(one):
        for part in getattr(one, "parts", ()):
            visit(part)
        known = ordered.setdefault(one.name, one)
        if known != one:
            raise ValueError(f"two different cells are named {one.name}")

    visit(cell)
    return list(ordered.values())


def subcircuit(one):
    if isinstance(one, (cells.Switch, cells.CapStack, cells.Mirror)):
        return render(one.template, cell=one, **dataclasses.asdict(one))
    return render(one.template, cell=one)


def netlist(cell):
    return "\n".join(subcircuit(one) for one in hierarchy(cell))


def write(cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(netlist(cell))
    return path
