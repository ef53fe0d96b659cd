"""The library's cells at their signed-off sizes"""

import dataclasses
import math

from . import kit

# A MOS capacitor runs under up to STACK_ROWS rows of MiM units, which stand ROW_GAP um apart over it.
STACK_ROWS = 4
ROW_GAP = 1.0

# Below this length Magic's generator contacts neighbouring gates on alternate sides, which the matched rows cannot use.
ALL_CONTACT_LENGTH = 0.26


class OneKind:
    """A cell of one device kind, whose guard ring is an n ring in the well for a pfet and a p ring otherwise.

    A cell drawn without its ring, for a block that rings many devices at once, is another layout cell.
    """

    @property
    def ring(self):
        return "n" if self.kind.startswith("pfet") else "p"

    @property
    def cell_name(self):
        return self.name if self.guarded else f"{self.name}_unguarded"


# The converter's peak switch current is about 1 mA for 16 um of switch width. A switch's met2 keeps that peak within
# DESIGN_DENSITY, 71 % of the kit's average current limit of met2; the average current is lower than the peak.
PEAK_CURRENT_MA_PER_UM = 1 / 16
DESIGN_DENSITY_MA_PER_UM = 2.0

# Each drain stripe's current leaves it through one met2 tine, which carries two half fingers' current. The stripe's
# met1 runs beside the tine, tied to it by via1 every pitch, and carries its share by width, which climbs into the
# tine at the stripe's end; even through the last via1 alone, that share keeps within via1's limit.
DRAIN_TINE_UM = 0.34
DRAIN_MET1_UM = (kit.VIA1_SIZE + 2 * kit.VIA1_ENCLOSURE) / 1000
WIDEST_FINGER = math.floor(min(DESIGN_DENSITY_MA_PER_UM * DRAIN_TINE_UM,
                               kit.VIA1_DC_MA * (DRAIN_MET1_UM + DRAIN_TINE_UM) / DRAIN_MET1_UM)
                           / (2 * PEAK_CURRENT_MA_PER_UM) * 100) / 100


def on_finger_grid(width):
    """Whether a finger width is a whole count of 10 nm, so that Magic draws its half on the 5 nm grid unrounded."""
    return abs(width * 100 - round(width * 100)) < 1e-6


@dataclasses.dataclass(frozen=True)
class Switch(OneKind):
    """One multi-finger MOS device with shared source and drain, in its own guard ring unless guarded is off.

    width is one finger's. A finger is at most WIDEST_FINGER wide, so that a stripe between two fingers carries no
    more than the design density in its met2 tine, and its met1's share no more than via1's limit.
    """

    name: str
    kind: str
    width: float
    length: float
    fingers: int
    guarded: bool = True

    ports = ("D", "G", "S", "B")
    template = "switch.spice.j2"

    def __post_init__(self):
        if self.kind not in ("nfet_01v8", "pfet_01v8"):
            raise ValueError(f"{self.name}: a switch is of nfet_01v8 or pfet_01v8, not {self.kind}")
        if self.fingers < 2:
            raise ValueError(f"{self.name}: a switch takes 2 fingers or more, not {self.fingers}")
        if self.width > WIDEST_FINGER + 1e-9:
            raise ValueError(f"{self.name}: fingers of {self.width:g} um carry more than {DESIGN_DENSITY_MA_PER_UM:g} mA/um "
                             f"in met2 at the peak current; the widest finger is {WIDEST_FINGER:g} um")
        if not on_finger_grid(self.width):
            raise ValueError(f"{self.name}: a finger of {self.width:g} um is off the 10 nm grid, so Magic would round its half")

    @classmethod
    def sized(cls, name, kind, total_width, length):
        """The switch of the fewest fingers, each on the 10 nm grid and at most WIDEST_FINGER, that add up to total_width."""
        least = max(2, math.ceil(total_width / WIDEST_FINGER - 1e-9))
        for fingers in range(least, least + 200):
            width = total_width / fingers
            if on_finger_grid(width):
                return cls(name, kind, round(width, 3), length, fingers)
        raise ValueError(f"{name}: no count of fingers from {least} to {least + 199} splits {total_width:g} um on the 10 nm grid")

    @property
    def total_width(self):
        return round(self.width * self.fingers, 3)


@dataclasses.dataclass(frozen=True)
class CapStack:
    """MiM units of unit x unit um over pfet MOS capacitors in accumulation, in one n-well.

    Each column of units stands over two pfets whose diffusion is half the unit wide, so L = unit / 2 less
    the two 0.29 um source and drain stripes. One pair of pfets runs under a stack of rows, so the extracted
    array has few device terminals. The dummy ring, when on, adds a unit on every side, and its rows get
    pfets of their own.
    """

    name: str
    rows: int
    columns: int
    unit: float = 30.0
    dummies: bool = False
    mos: bool = True

    ports = ("TOP", "BOT", "SUB")
    template = "capstack.spice.j2"

    def __post_init__(self):
        if self.rows < 1 or self.columns < 1:
            raise ValueError(f"{self.name}: an array needs at least one row and one column")
        hundredths = self.unit * 100
        if not 2.0 <= self.unit <= 30.0 or abs(hundredths - round(hundredths)) > 1e-6 or round(hundredths) % 2:
            raise ValueError(f"{self.name}: unit {self.unit:g} um is not an even multiple of 10 nm from 2 um to 30 um")

    @property
    def mos_length(self):
        return round(self.unit / 2 - 0.58, 3)

    @property
    def grid_rows(self):
        return self.rows + 2 * self.dummies

    @property
    def grid_columns(self):
        return self.columns + 2 * self.dummies

    @property
    def stacks(self):
        """The rows that share one pair of pfets in each column, as (first row, row count)."""
        first, last = (1, self.grid_rows - 1) if self.dummies else (0, self.grid_rows)
        count = math.ceil((last - first) / STACK_ROWS)
        sizes = [(last - first) // count + (index < (last - first) % count) for index in range(count)]
        runs = [(first + sum(sizes[:index]), size) for index, size in enumerate(sizes)]
        return ([(0, 1)] + runs + [(self.grid_rows - 1, 1)]) if self.dummies else runs

    def mos_width(self, rows):
        return round(rows * self.unit + (rows - 1) * ROW_GAP, 3)

    def is_dummy(self, row, column):
        return self.dummies and (row in (0, self.grid_rows - 1) or column in (0, self.grid_columns - 1))


def check_row(name, kind, width, length):
    if kind not in ("nfet_01v8", "pfet_01v8"):
        raise ValueError(f"{name}: a matched row is of nfet_01v8 or pfet_01v8, not {kind}")
    if length < ALL_CONTACT_LENGTH - 1e-9:
        raise ValueError(f"{name}: L = {length:g} um is below {ALL_CONTACT_LENGTH:g} um, where every gate has its own contact")


def palindrome(first, second, counts):
    """A row of two unit kinds that reads the same both ways, so both have their centroid in its middle."""
    if counts[0] % 2 and counts[1] % 2:
        raise ValueError(f"{counts[0]} and {counts[1]} units are both odd, so no row of them is symmetric")
    halves = (counts[0] // 2, counts[1] // 2)
    total = sum(halves)
    places = {round((index + 0.5) * total / halves[0] - 0.5) for index in range(halves[0])} if halves[0] else set()
    half = "".join(first if index in places else second for index in range(total))
    middle = first * (counts[0] % 2) + second * (counts[1] % 2)
    return half + middle + half[::-1]


@dataclasses.dataclass(frozen=True)
class Pair(OneKind):
    """Two matched devices in one row of two-finger units (ABBA repeated), with a dummy finger at each end.

    A's gates are contacted at the top and its drains joined on the top third of the row, B's at the bottom, so B's
    wiring is A's mirrored. The dummies' gates and both stripes are on S.
    """

    name: str
    kind: str
    width: float
    length: float
    units: int
    guarded: bool = True

    ports = ("D1", "D2", "G1", "G2", "S", "B")
    template = "pair.spice.j2"

    def __post_init__(self):
        check_row(self.name, self.kind, self.width, self.length)
        if self.units < 2 or self.units % 2:
            raise ValueError(f"{self.name}: ABBA takes an even count of units for each device, not {self.units}")

    @property
    def pattern(self):
        return "ABBA" * (self.units // 2)

    @property
    def fingers(self):
        return 2 * self.units


@dataclasses.dataclass(frozen=True)
class Mirror(OneKind):
    """A 1:ratio mirror in one row of two-finger units, the reference (R) among the output (O), with end dummies.

    Every gate is contacted at the top and tied to IN. The reference drains are joined on the top third of the row
    and the output drains on the bottom third; stripes too short for three plates are joined beside the row.
    """

    name: str
    kind: str
    width: float
    length: float
    ratio: int
    units: int = 1
    guarded: bool = True

    ports = ("IN", "OUT", "S", "B")
    template = "mirror.spice.j2"

    def __post_init__(self):
        check_row(self.name, self.kind, self.width, self.length)
        if self.ratio < 1 or self.units < 1:
            raise ValueError(f"{self.name}: a mirror takes a ratio and a unit count of 1 or more")
        palindrome("R", "O", (self.units, self.ratio * self.units))

    @property
    def pattern(self):
        return palindrome("R", "O", (self.units, self.ratio * self.units))


# switch_n16 serves S3, S6 and S8 and switch_p34 serves S2 at the first plan's sizes; switch_n10 and switch_p39 are
# the smallest nfet and the largest pfet switch of the plan's sizing point (S7 and S2)
# capstack_power is the characterised unit array that the converter's capacitors are sized from; capstack_matched is
# the front end's MiM array
# the pairs suit an amplifier on the 0.47 V to 0.66 V rail, and the mirrors the clock bias at 1 uA
CELLS = {
    cell.name: cell
    for cell in (
        Switch.sized("switch_n16", "nfet_01v8", 16, 0.15),
        Switch.sized("switch_p34", "pfet_01v8", 34, 0.15),
        Switch.sized("switch_n10", "nfet_01v8", 10, 0.15),
        Switch.sized("switch_p39", "pfet_01v8", 39, 0.15),
        CapStack("capstack_power", 4, 4, unit=30.0),
        CapStack("capstack_matched", 4, 4, unit=10.0, dummies=True, mos=False),
        Pair("pair_n32", "nfet_01v8", 4.0, 1.0, 4),
        Pair("pair_p192", "pfet_01v8", 8.0, 0.3, 12),
        Mirror("mirror_n4", "nfet_01v8", 2.0, 4.0, 4),
        Mirror("mirror_p4", "pfet_01v8", 2.0, 2.0, 4),
    )
}
