"""Phase source layout"""

import itertools

import klayout.db as db

from . import compose
from .compose import Instance

STAGES = 5

# Stage k sits at PLACE[k] along the ring's band. Interleaving the stages keeps every ring node within two stages of
# its load, where a straight row would run O4 back across all five; the tracks are then drawn equally long.
PLACE = (0, 2, 4, 3, 1)

# a cell's width beyond its own drawing in a row: the gate's stack or riser and the gap to the next cell
BESIDE = 650


def n(path, cell, drain, gate, source):
    return Instance(path, cell, {"D": drain, "G": gate, "S": source, "B": "GND"})


def p(path, cell, drain, gate, source):
    return Instance(path, cell, {"D": drain, "G": gate, "S": source, "B": "VIN"})


def inverter(path, cell, a, y):
    return {"n": n(f"{path}.XN", cell.n, y, a, "GND"), "p": p(f"{path}.XP", cell.p, y, a, "VIN")}


def starved(path, cell, a, y, bp, bn):
    supply_p, supply_n = f"{path}.P", f"{path}.N"
    return {
        "supply_p": p(f"{path}.XPS", cell.supply_p, supply_p, bp, "VIN"),
        "input_p": p(f"{path}.XPI", cell.input_p, y, a, supply_p),
        "input_n": n(f"{path}.XNI", cell.input_n, y, a, supply_n),
        "supply_n": n(f"{path}.XNS", cell.supply_n, supply_n, bn, "GND"),
    }


def ring_stage(path, cell, a, y):
    middle, sharpened = f"{path}.M", f"{path}.S"
    return [starved(f"{path}.XMAIN", cell.main, a, middle, "VBP", "VBNR"),
            starved(f"{path}.XSHARP", cell.sharp, middle, sharpened, "VBP", "VBNR"),
            starved(f"{path}.XFINAL", cell.final, sharpened, y, "VBP", "VBNR")]


def flop(path, cell, d, k, kb, q, qb):
    """Columns of a flop, each a pair of an nfet and a pfet, in the order of its signal."""
    m1, m2, m3, s1 = (f"{path}.{name}" for name in ("M1", "M2", "M3", "S1"))
    return [
        {"n": n(f"{path}.XT1N", cell.pass_n, m1, kb, d), "p": p(f"{path}.XT1P", cell.pass_p, m1, k, d)},
        {"n": n(f"{path}.XT2N", cell.pass_n, m1, k, m3), "p": p(f"{path}.XT2P", cell.pass_p, m1, kb, m3)},
        inverter(f"{path}.XI1", cell.forward, m1, m2),
        inverter(f"{path}.XF1", cell.keeper, m2, m3),
        {"n": n(f"{path}.XT3N", cell.pass_n, s1, k, m2), "p": p(f"{path}.XT3P", cell.pass_p, s1, kb, m2)},
        {"n": n(f"{path}.XT4N", cell.pass_n, s1, kb, qb), "p": p(f"{path}.XT4P", cell.pass_p, s1, k, qb)},
        inverter(f"{path}.XI2", cell.forward, s1, q),
        inverter(f"{path}.XF2", cell.keeper, q, qb),
    ]


def output(path, cell, a, b, y):
    inverted, middle = f"{path}.YB", f"{path}.MID"
    nor = cell.nor
    return [
        {"n": n(f"{path}.XNOR.XNA", nor.n, inverted, a, "GND"), "p": p(f"{path}.XNOR.XPA", nor.p, middle, a, "VIN")},
        {"n": n(f"{path}.XNOR.XNB", nor.n, inverted, b, "GND"), "p": p(f"{path}.XNOR.XPB", nor.p, inverted, b, middle)},
        inverter(f"{path}.XDRIVE", cell.drive, inverted, y),
    ]


def reference(source):
    """The reference's and the start-up's nfets in the order of their nets, from the resistors' far end, and pfets."""
    resistors = [n(f"XRV{index + 1}", source.resistor, "NR" if index == 0 else f"NR{index}", "VIN",
                   "GND" if index == source.series - 1 else f"NR{index + 1}") for index in range(source.series)]
    nfets = resistors[::-1] + [
        n("XRG", source.gated, "NR", "VG", "GND"),
        n("XNA", source.multiplied, "VBP", "VBN", "NR"),
        n("XNB", source.diode, "VBN", "VBN", "GND"),
        n("XST", source.kick, "VBP", "SU", "GND"),
        n("XSUC", source.coupling, "SU", "VIN", "SU"),
        n("XSUN", source.release, "SU", "VG", "GND"),
        n("XNG", source.gate_diode, "VG", "VG", "GND"),
        n("XND", source.ring_diode, "VBNR", "VBNR", "GND"),
    ]
    pfets = [
        p("XPD", source.bias_p, "VBNR", "VBP", "VIN"),
        Instance("XMIRROR", source.mirror, {"IN": "VBP", "OUT": "VBN", "S": "VIN", "B": "VIN"}),
        p("XPC", source.bias_p, "VG", "VBP", "VIN"),
        p("XSUP", source.hold_up, "SU", "VIN", "VIN"),
    ]
    return nfets, pfets


class Floorplan:
    """The phase source's devices and the bands of rows that hold them, for one choice of arrangement.

    split puts each stage's widest supply device in a row of its own beyond the other two, which narrows the stages
    when one supply is much wider than the others. logic is the count of bands that the flops and output gates share.
    fill puts the reference's devices into the places of the rows above where they fit, rather than in rows of their own.
    """

    def __init__(self, source, width_of, split, logic, fill):
        self.source, self.width_of = source, width_of
        self.devices, self.named = [], {}
        self.bands = [self.ring_band(split)] + self.logic_bands(logic)
        self.add_reference(max(self.width(band) for band in self.bands), fill)

    def width(self, band):
        """A band's width estimated from its cells' own drawings, column by column."""
        rows = [compose.entries(row) for row in band]
        columns = range(max(len(row) for row in rows))
        return sum(max(sum(self.width_of(self.named[name].cell) + BESIDE for name in row[column]) for row in rows if column < len(row))
                   for column in columns)

    def add(self, devices):
        self.devices += devices
        self.named.update((one.name, one) for one in devices)

    def ring_band(self, split):
        """Rows of supply pfets, input pfets, input nfets and supply nfets, a place per stage in each row.

        A stage's three input devices of each kind sit side by side at its left, which keeps its inner nodes and its
        own input and output short. The taps of O0 and O2 follow the inputs of stages 0 and 2.
        """
        source = self.source
        stages = [ring_stage(f"XSTAGE{index}", source.stage, f"O{(index + STAGES - 1) % STAGES}", f"O{index}")
                  for index in range(STAGES)]
        taps = {0: [inverter("XTAP0B", source.tap, "O0", "R0B"), inverter("XTAP0", source.tap, "R0B", "R0")],
                2: [inverter("XTAP2B", source.tap, "O2", "R2B"), inverter("XTAP2", source.tap, "R2B", "R2")]}
        self.add([one for stage in stages for part in stage for one in part.values()])
        self.add([one for pairs in taps.values() for pair in pairs for one in pair.values()])

        # put the supplies of each kind in one row, or the widest beyond the others
        rows = {}
        for kind in ("p", "n"):
            order = sorted(range(3), key=lambda part: -self.width_of(stages[0][part][f"supply_{kind}"].cell))
            rows[kind] = [[order[0]], sorted(order[1:])] if split else [sorted(order)]
        layout = [("supply_p", parts) for parts in rows["p"]] + [("input_p", None), ("input_n", None)]
        layout += [("supply_n", parts) for parts in rows["n"][::-1]]

        band = []
        for role, parts in layout:
            row = []
            for index in sorted(range(STAGES), key=lambda stage: PLACE[stage]):
                if parts is None:
                    kind = role[-1]
                    place = [part[role].name for part in stages[index]] + [pair[kind].name for pair in taps.get(index, [])]
                else:
                    place = [stages[index][part][role].name for part in parts]
                row.append(place)
            band.append(row)
        return band

    def logic_bands(self, count):
        """The flops and output gates, a column per pair of an nfet and a pfet, in count bands.

        Each flop's outputs feed the output gates beside it. Bands alternate the order of their rows, so that each
        row meets a row of its own kind across the band's edge and shares its ring.
        """
        source = self.source
        parts = [flop("XF0", source.flop, "Q0B", "R0", "R0B", "Q0", "Q0B"),
                 output("XOUT2", source.output, "Q0B", "Q0DB", "OUT2"),
                 output("XOUT0", source.output, "Q0", "Q0D", "OUT0"),
                 flop("XF0D", source.flop, "Q0", "R2", "R2B", "Q0D", "Q0DB"),
                 flop("XF1", source.flop, "Q0", "R0B", "R0", "Q1", "Q1B"),
                 output("XOUT3", source.output, "Q1B", "Q1DB", "OUT3"),
                 output("XOUT1", source.output, "Q1", "Q1D", "OUT1"),
                 flop("XF1D", source.flop, "Q1", "R2B", "R2", "Q1D", "Q1DB")]
        columns = [pair for part in parts for pair in part]
        self.add([one for pair in columns for one in pair.values()])
        size = -(-len(parts) // count)
        bands = []
        for index in range(count):
            chosen = [pair for part in parts[index * size:(index + 1) * size] for pair in part]
            rows = ("n", "p") if index % 2 == 0 else ("p", "n")
            bands.append([[[pair[row].name] for pair in chosen] for row in rows])
        return bands

    def add_reference(self, reach, fill):
        """Put each of the reference's devices, in order, into the first place of its kind that has room for it within
        reach, or after the last place of such a row: among the rows above only when fill is on, and else in the rows
        that the reference opens below them, one more whenever none has room."""
        nfets, pfets = reference(self.source)
        self.add(nfets + pfets)
        first = 0 if fill else len(self.bands)
        for one in nfets + pfets:
            if not self.fit(one, self.bands[first:], reach):
                self.bands.append([[[one.name]]])

    def fit(self, one, bands, reach):
        """Put one into the first place of a row of its kind, or after the row's last place, that keeps its band
        within reach; returns whether one found room."""
        for band in bands:
            for row in band:
                if self.named[row[0][0]].cell.kind != one.cell.kind:
                    continue
                for index in range(len(row) + 1):
                    trial = [*row[:index], [*row[index], one.name] if index < len(row) else [one.name], *row[index + 1:]]
                    if self.width([trial if other is row else other for other in band]) <= reach:
                        row[:] = trial
                        return True
        return False


def floorplans(source, width_of):
    for split, logic, fill in itertools.product((False, True), (1, 2), (False, True)):
        yield Floorplan(source, width_of, split, logic, fill)


def compose_plan(source, plan, layout=None):
    ring_nodes = [f"O{index}" for index in range(STAGES)]
    return compose.build(source.name, plan.devices, plan.bands, source.ports, "VIN", "GND", labels=source.inner,
                         equal=[ring_nodes], layout=layout)


def area(source, plan):
    layout, top, _ = compose_plan(source, plan)
    return top.bbox().area()


def build(source, layout=None):
    """The smallest of the floorplans, placed, ringed and routed; returns the layout, its top cell and the rings."""
    library = compose.Library(db.Layout())
    plans = list(floorplans(source, lambda cell: library[cell].cell.bbox().width()))
    best = min(plans, key=lambda plan: area(source, plan))
    return compose_plan(source, best, layout)


def instances(source):
    """Every device of the phase source with the nets on its ports."""
    return Floorplan(source, lambda cell: 0, False, 1, False).devices
