"""Phase source schematic"""

import dataclasses

from . import cells, converter, sizing


@dataclasses.dataclass(frozen=True)
class Starved:
    """An inverter whose pull-up and pull-down each run through a supply device on a bias line."""

    name: str
    supply_p: cells.Switch
    input_p: cells.Switch
    input_n: cells.Switch
    supply_n: cells.Switch

    ports = ("A", "Y", "BP", "BN", "VIN", "GND")
    template = "starved.spice.j2"

    @property
    def parts(self):
        return (self.supply_p, self.input_p, self.input_n, self.supply_n)


@dataclasses.dataclass(frozen=True)
class RingStage:
    name: str
    main: Starved
    sharp: Starved
    final: Starved

    ports = ("A", "Y", "BP", "BN", "VIN", "GND")
    template = "ring_stage.spice.j2"

    @property
    def parts(self):
        return (self.main, self.sharp, self.final)


@dataclasses.dataclass(frozen=True)
class Flop:
    name: str
    pass_n: cells.Switch
    pass_p: cells.Switch
    forward: converter.Inverter
    keeper: converter.Inverter

    ports = ("D", "K", "KB", "Q", "QB", "VIN", "GND")
    template = "flop.spice.j2"

    @property
    def parts(self):
        return (self.pass_n, self.pass_p, self.forward, self.keeper)


@dataclasses.dataclass(frozen=True)
class Output:
    name: str
    nor: converter.Nor2
    drive: converter.Inverter

    ports = ("A", "B", "Y", "VIN", "GND")
    template = "phase_output.spice.j2"

    @property
    def parts(self):
        return (self.nor, self.drive)


@dataclasses.dataclass(frozen=True)
class PhaseSource:
    name: str
    frequency: float
    mirror: cells.Mirror
    bias_p: cells.Switch
    diode: cells.Switch
    multiplied: cells.Switch
    gate_diode: cells.Switch
    gated: cells.Switch
    resistor: cells.Switch
    series: int
    ring_diode: cells.Switch
    hold_up: cells.Switch
    coupling: cells.Switch
    release: cells.Switch
    kick: cells.Switch
    stage: RingStage
    tap: converter.Inverter
    flop: Flop
    output: Output

    ports = ("VIN", "GND", "OUT0", "OUT1", "OUT2", "OUT3")
    template = "phase_source.spice.j2"

    # nets that benches force or probe, labelled in the layout's top cell
    inner = ("R0", "R2", "O0", "O1", "O2", "O3", "O4", "Q0", "Q1", "Q0D", "Q1D", "VBP", "VBNR", "VG", "VBN", "SU")

    @property
    def parts(self):
        return (self.mirror, self.bias_p, self.diode, self.multiplied, self.gate_diode, self.gated, self.resistor,
                self.ring_diode, self.hold_up, self.coupling, self.release, self.kick, self.stage, self.tap, self.flop,
                self.output)


# Sizes in um. Every device on VBP or VBNR is built of fingers of BIAS_FINGER at BIAS_LENGTH, as the pfet mirror's are,
# so that each copies the reference current by its count of fingers alone: the ring's supply devices carry
# SUPPLY / BIAS_FINGERS times the reference current.
BIAS_FINGER = 1.0
BIAS_LENGTH = 0.5
BIAS_FINGERS = 4
MIRROR_UNITS = 2
DIODE = (4.0, 1.0)
MULTIPLIED = (16.0, 1.0)
GATE_DIODE = (0.84, 8.0)
GATED = (0.84, 3.0)
RESISTOR = (0.84, 16.0)
SERIES = 4

# start-up
HOLD_UP = (0.84, 2.0)
COUPLING = (2.0, 2.0)
RELEASE = (0.84, 8.0)
KICK = (2.0, 0.5)

# ring stage: the supply fingers of the main inverter, and the sharpening and final inverters' multiples of them
# (7, 14 and 10 fingers); the third sizing of the phase source datasheet
SUPPLY = 7
SHARP = 2
FINAL = 10 / 7
RING_INPUT = (0.84, 0.25)

# logic at L = 0.25 um: inverters as (n, p), the transmission gates and the NOR gate
LOGIC = (0.84, 1.68)
PASS = 0.84
NOR = (0.84, 1.68)


def device(kind, size):
    return converter.switch(kind, size[0], size[1])


def bias(kind, fingers):
    """A device of fingers of the bias family's finger."""
    name = f"switch_{kind[0]}{fingers}x{converter.decimal(BIAS_FINGER)}_l{converter.decimal(BIAS_LENGTH)}"
    return cells.Switch(name, kind, BIAS_FINGER, BIAS_LENGTH, fingers)


def starved(name, multiple):
    fingers = round(SUPPLY * multiple)
    return Starved(name, bias("pfet_01v8", fingers), device("pfet_01v8", RING_INPUT), device("nfet_01v8", RING_INPUT),
                   bias("nfet_01v8", fingers))


def phase_source(point=None, name="phase_source"):
    """The phase source at the committed design point's clock."""
    point = point or sizing.read_point()
    mirror = cells.Mirror(f"mirror_p{converter.decimal(BIAS_FINGER)}_l{converter.decimal(BIAS_LENGTH)}", "pfet_01v8",
                          BIAS_FINGER, BIAS_LENGTH, 1, MIRROR_UNITS)
    stage = RingStage("ring_stage", starved("starved_main", 1), starved("starved_sharp", SHARP),
                      starved("starved_final", FINAL))
    logic = converter.inverter(*LOGIC)
    flop = Flop("flop", converter.logic("nfet_01v8", PASS), converter.logic("pfet_01v8", PASS), logic, logic)
    nor = converter.Nor2(f"nor2_n{converter.decimal(NOR[0])}_p{converter.decimal(NOR[1])}",
                         converter.logic("nfet_01v8", NOR[0]), converter.logic("pfet_01v8", NOR[1]))
    return PhaseSource(
        name, point.frequency, mirror, bias("pfet_01v8", BIAS_FINGERS), device("nfet_01v8", DIODE),
        device("nfet_01v8", MULTIPLIED), device("nfet_01v8", GATE_DIODE), device("nfet_01v8", GATED),
        device("nfet_01v8", RESISTOR), SERIES, bias("nfet_01v8", BIAS_FINGERS), device("pfet_01v8", HOLD_UP),
        device("nfet_01v8", COUPLING), device("nfet_01v8", RELEASE), device("nfet_01v8", KICK), stage, logic, flop,
        Output("phase_output", nor, logic))


def write(cell, folder):
    return converter.write(cell, folder)
