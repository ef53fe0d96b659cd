"""Guard ring cases"""

import json
import sys
from pathlib import Path

import klayout.db as db

from skitile import geometry, kit, ring, ringcheck

INNER = db.Box(-2000, -1500, 2000, 1500)
OUTER = INNER.enlarged(ring.WIDTH, ring.WIDTH)

# centre lines of the bottom, left and right sides
BOTTOM = (OUTER.bottom + INNER.bottom) // 2
LEFT, RIGHT = (OUTER.left + INNER.left) // 2, (OUTER.right + INNER.right) // 2

CUTS = {"licon": (kit.LICON, kit.LICON_SIZE, kit.LICON_SIZE + kit.LICON_SPACE),
        "mcon": (kit.MCON, kit.MCON_SIZE, kit.MCON_SIZE + kit.MCON_SPACE)}
OTHER_GAP = 600  # a second, smaller run beside the one under test

# notches and bumps on the bottom side, and the half of each edge past which the outline moves
STEP = 100
CHANGE_LEFT = -1200
HALF = {"outer": OUTER.width() // 2, "inner": INNER.width() // 2}
IMPLANTS = {"p": kit.PSDM, "n": kit.NSDM}
OPPOSITE = {"p": kit.NSDM, "n": kit.PSDM}


def draw_device(layout, name, ring_kind):
    """A small transistor in a cell of its own, of the kind whose body a ring of ring_kind ties: an nfet for a p ring,
    a pfet for an n ring."""
    device = layout.create_cell(name)
    geometry.box(layout, device, kit.DIFF, -600, -300, 600, 300)
    geometry.box(layout, device, kit.POLY, -75, -500, 75, 500)
    geometry.box(layout, device, kit.NSDM if ring_kind == "p" else kit.PSDM, -725, -425, 725, 425)
    return device


def write_case(layout, cell, rings, folder, name, ports=None, shift=(0, 0)):
    """Write the GDS and its ring statement, with each ring's port or the one given in ports, and the stated boxes
    moved by shift in nm; return the statement's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))
    box = lambda one: [value / 1000 for value in (one.left + shift[0], one.bottom + shift[1], one.right + shift[0], one.top + shift[1])]
    ports = ports or [one.port for one in rings]
    statement = {"cell": cell.name, "layout": f"{name}.gds",
                 "rings": [{"kind": one.kind, "port": port, "inner_um": box(one.inner), "outer_um": box(one.outer)}
                           for one, port in zip(rings, ports)]}
    path = folder / f"{name}.json"
    path.write_text(json.dumps(statement, indent=1) + "\n")
    return path


class Case:
    """One cell with a small device in a ring tied to B, drawn as ring.draw draws it."""

    def __init__(self, kind="p", name=None):
        self.kind = kind
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name or f"ring_{kind}")
        # draw a transistor in a subcell, so the check must flatten
        self.device = draw_device(self.layout, f"device_{kind}", kind)
        self.place_device(0, 0)

        self.ring = ring.draw(self.layout, self.cell, INNER, kind, "B")

    def place_device(self, x, y):
        self.cell.insert(db.CellInstArray(self.device.cell_index(), db.Trans(db.Vector(x, y))))

    def shapes(self, pair):
        return self.cell.shapes(geometry.layer(self.layout, pair))

    def remove(self, pair, box):
        """Cut a box out of every shape on one layer."""
        kept = db.Region(self.shapes(pair)) - db.Region(box)
        self.shapes(pair).clear()
        self.shapes(pair).insert(kept)

    def remove_cuts(self, pair, box):
        """Delete the cuts whose centre lies in box."""
        kept = [polygon for polygon in db.Region(self.shapes(pair)).each() if not box.contains(polygon.bbox().center())]
        self.shapes(pair).clear()
        for polygon in kept:
            self.shapes(pair).insert(polygon)

    def clear_labels(self):
        self.shapes(kit.LABEL[kit.MET1]).clear()

    def add(self, pair, box):
        self.shapes(pair).insert(box)

    def write(self, folder, name, shift=(0, 0)):
        """Write the GDS and its ring statement, with the stated boxes moved by shift in nm; return the statement's path."""
        return write_case(self.layout, self.cell, [self.ring], folder, name, shift=shift)


def clean(folder, kind):
    return Case(kind).write(folder, f"clean_{kind}")


def open_side(folder, kind):
    """The top side's tap, li and met1 left out between the corners, with its cuts left floating."""
    case = Case(kind)
    for pair in (kit.TAP, kit.LI, kit.MET1):
        case.remove(pair, db.Box(INNER.left, INNER.top, INNER.right, OUTER.top))
    return case.write(folder, f"open_{kind}")


def open_twice(folder, order):
    """Two breaks of unequal length, the longer on the top side ("first") or on the bottom side ("last")."""
    case = Case("p")
    top, bottom = (600, 200) if order == "first" else (200, 600)
    for pair in (kit.TAP, kit.LI, kit.MET1):
        case.remove(pair, db.Box(-top, INNER.top, top, OUTER.top))
        case.remove(pair, db.Box(-bottom, OUTER.bottom, bottom, INNER.bottom))
    return case.write(folder, f"open_twice_{order}")


def bare_side(folder, kind, cut):
    """The left side without one kind of cut, corners included."""
    case = Case(kind)
    case.remove_cuts(CUTS[cut][0], db.Box(OUTER.left, OUTER.bottom, INNER.left, OUTER.top))
    return case.write(folder, f"bare_{cut}_{kind}")


def fill(start, stop, pitch):
    """Stations after start up to stop, evenly spread on the grid and at least pitch apart."""
    count = max(1, (stop - start) // pitch)
    step = (stop - start) // count // kit.GRID * kit.GRID
    return [start + step * number for number in range(1, count)] + [stop]


def cut_run(folder, cut, run, order):
    """The bottom row of one cut redrawn with one long run and a shorter one beside it.

    order "first" puts the long run at the left corner cut, "last" at the right corner cut and
    "corner" drops the left corner cut, so the long run starts at the corner itself.
    """
    pair, size, pitch = CUTS[cut]
    span = RIGHT - LEFT
    stations = [0, run, run + OTHER_GAP] + fill(run + OTHER_GAP, span, pitch)
    if order == "last":
        stations = sorted(span - station for station in stations)
    if order == "corner":
        stations = stations[1:]

    case = Case("p")
    case.remove_cuts(pair, db.Box(OUTER.left, OUTER.bottom, OUTER.right, INNER.bottom))
    for station in stations:
        geometry.square(case.layout, case.cell, pair, LEFT + station, BOTTOM, size)
    return case.write(folder, f"run_{cut}_{run}_{order}")


def run_middle(run, order):
    """The place, in nm along the bottom centre line, where cut_run puts its long run's middle."""
    return RIGHT - run / 2 if order == "last" else LEFT + run / 2


def missing_cut(folder, statement, cut, side):
    """A copy of a built cell with the middle cut of one side's row deleted."""
    built = json.loads(Path(statement).read_text())
    declared = built["rings"][0]
    inner, outer = (db.Box(*(round(value * 1000) for value in declared[key])) for key in ("inner_um", "outer_um"))
    bars = {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": db.Box(inner.right, outer.bottom, outer.right, outer.top)}

    # read the layout from where the build wrote it, named from the statement's folder
    source = Path(statement).resolve().parent / built["layout"]
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.cell(built["cell"]).shapes(layout.layer(*CUTS[cut][0]))
    row = sorted((shape for shape in shapes.each() if bars[side].contains(shape.bbox().center())),
                 key=lambda shape: (shape.bbox().center().x, shape.bbox().center().y))
    middle = row[len(row) // 2].bbox().center()
    shapes.erase(row[len(row) // 2])

    name = f"{built['cell']}_no_{cut}_{side}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))
    path = folder / f"{name}.json"
    path.write_text(json.dumps(built | {"layout": f"{name}.gds"}, indent=1) + "\n")
    return path, middle


def moved_label(folder, kind):
    """B labelled on a met1 island outside the ring instead of on the ring."""
    case = Case(kind)
    case.clear_labels()
    geometry.box(case.layout, case.cell, kit.MET1, 3000, -250, 3500, 250)
    geometry.label(case.layout, case.cell, kit.MET1, "B", 3250, 0)
    return case.write(folder, f"moved_label_{kind}")


def no_label(folder, kind):
    case = Case(kind)
    case.clear_labels()
    return case.write(folder, f"no_label_{kind}")


def via_label(folder):
    """B labelled on met2 that reaches the ring's met1 through one via1."""
    case = Case("p")
    case.clear_labels()
    x = LEFT
    geometry.square(case.layout, case.cell, kit.VIA1, x, 0, kit.VIA1_SIZE)
    geometry.box(case.layout, case.cell, kit.MET2, x - 200, -200, x - 200 + 2000, 200)
    geometry.label(case.layout, case.cell, kit.MET2, "B", x + 1500, 0)
    return case.write(folder, "via_label")


def stray_device(folder, kind):
    """A second device placed outside the ring."""
    case = Case(kind)
    case.place_device(4000, 0)
    return case.write(folder, f"stray_device_{kind}")


# a block of two rings side by side, as a composed block draws its row groups
BLOCK_STEP = 8000
KINDS_OF_RING = ("p", "n")


class Block:
    """One cell with a p ring tied to GND and an n ring tied to VIN side by side, each around a device of its kind."""

    def __init__(self, name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.devices = {kind: draw_device(self.layout, f"device_in_{kind}", kind) for kind in KINDS_OF_RING}
        self.rings = []
        for number, (kind, port) in enumerate((("p", "GND"), ("n", "VIN"))):
            self.place(kind, number * BLOCK_STEP, 0)
            inner = INNER.moved(db.Vector(number * BLOCK_STEP, 0))
            self.rings.append(ring.draw(self.layout, self.cell, inner, kind, port))
            tap = self.rings[-1].outer
            geometry.label(self.layout, self.cell, kit.MET1, port, (tap.left + inner.left) // 2, 0)

    def place(self, ring_kind, x, y):
        self.cell.insert(db.CellInstArray(self.devices[ring_kind].cell_index(), db.Trans(db.Vector(x, y))))

    def write(self, folder, name, ports=None):
        return write_case(self.layout, self.cell, self.rings, folder, name, ports=ports)


def block(folder):
    """A clean block: an nfet in a p ring and a pfet in an n ring."""
    return Block().write(folder, "block")


def block_wrong_kind(folder, kind):
    """A block with a second transistor of the other kind inside the ring of the given kind, beside its own device."""
    case = Block()
    x = 0 if kind == "p" else BLOCK_STEP
    case.place(ringcheck.OPPOSITE[kind], x + 1000, 0)
    return case.write(folder, f"block_wrong_kind_{kind}")


def block_between(folder):
    """A block with a third nfet between its two rings, inside neither."""
    case = Block()
    case.place("p", BLOCK_STEP // 2, 0)
    return case.write(folder, "block_between")


def block_across(folder, kind):
    """A block with a strip of diffusion under no implant drawn from inside the ring of the given kind across its right side."""
    case = Block()
    x = KINDS_OF_RING.index(kind) * BLOCK_STEP
    geometry.box(case.layout, case.cell, kit.DIFF, x + INNER.right - 500, -200, x + OUTER.right + 500, 200)
    return case.write(folder, f"block_across_{kind}")


def block_same_ports(folder):
    """A block whose two rings both name GND, and the n ring's tap has no label GND."""
    return Block().write(folder, "block_same_ports", ports=["GND", "GND"])


def metal_gap(folder, kind, cut):
    """li or met1 removed across the top side in its middle, with the tap left whole."""
    case = Case(kind)
    case.remove({"li": kit.LI, "met1": kit.MET1}[cut], db.Box(-200, INNER.top, 200, OUTER.top))
    return case.write(folder, f"gap_{cut}_{kind}")


def narrow_li(folder, kind):
    """li pulled back 20 nm from the top side's outer edge, which leaves no break."""
    case = Case(kind)
    case.remove(kit.LI, db.Box(OUTER.left, OUTER.top - 20, OUTER.right, OUTER.top))
    return case.write(folder, f"narrow_li_{kind}")


def open_well(folder):
    """An n ring whose nwell is notched across its right side."""
    case = Case("n")
    case.remove(kit.NWELL, db.Box(INNER.right - 100, -400, OUTER.right + 400, 400))
    return case.write(folder, "open_well")


def opposite_implant(folder, kind, across):
    """The opposite implant over the top side's middle, through its outer 100 nm or across its whole width."""
    case = Case(kind)
    bottom = INNER.top - kit.IMPLANT_ENCLOSURE if across else OUTER.top - STEP
    case.add(OPPOSITE[kind], db.Box(-200, bottom, 200, OUTER.top + kit.IMPLANT_ENCLOSURE))
    return case.write(folder, f"opposite_implant_{kind}_{'across' if across else 'edge'}")


def well_frame(folder, joined):
    """An n ring on an nwell frame of its own, with the device in a second nwell, joined to the frame or apart."""
    case = Case("n")
    enclosure = kit.NWELL_TAP_ENCLOSURE
    case.shapes(kit.NWELL).clear()
    frame = db.Region(OUTER.enlarged(enclosure, enclosure)) - db.Region(INNER.enlarged(-enclosure, -enclosure))
    case.shapes(kit.NWELL).insert(frame)
    case.add(kit.NWELL, db.Box(-1000, -700, 1000, 700))
    if joined:
        case.add(kit.NWELL, db.Box(900, -200, INNER.right, 200))
    return case.write(folder, f"well_frame_{'joined' if joined else 'apart'}")


def tap_in_well(folder):
    """A p ring with nwell drawn over the middle of its right side."""
    case = Case("p")
    case.add(kit.NWELL, db.Box(INNER.right - 200, -300, OUTER.right + 200, 300))
    return case.write(folder, "tap_in_well")


def deep_well(folder, kind):
    """A ring drawn over deep nwell, whose wells the check does not follow."""
    case = Case(kind)
    case.add(ringcheck.DNWELL, OUTER.enlarged(1000, 1000))
    return case.write(folder, f"deep_well_{kind}")


def child_label(folder, also_top, conductor="met1"):
    """B labelled on li or met1 in a child cell placed on the ring's left side, with or without B on met1 in the top cell too.

    The check reads li labels before met1 labels, so the two conductors put the child's label before or after the top cell's.
    """
    case = Case("p")
    if not also_top:
        case.clear_labels()
    child = case.layout.create_cell("label_b")
    geometry.label(case.layout, child, {"li": kit.LI, "met1": kit.MET1}[conductor], "B", 0, 0)
    case.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(LEFT, -500))))
    return case.write(folder, f"child_label_{conductor}_{'and_top' if also_top else 'only'}")


def edge_change(folder, kind, change, edge, length=400):
    """A notch cut into the bottom side's tap, or a bump added to it, STEP deep on its outer or inner edge.

    The change starts at CHANGE_LEFT, which leaves room for one longer than half the side.
    """
    case = Case(kind)
    y = OUTER.bottom if edge == "outer" else INNER.bottom
    into_tap = 1 if edge == "outer" else -1
    low, high = sorted((y, y + (STEP if change == "notch" else -STEP) * into_tap))
    box = db.Box(CHANGE_LEFT, low, CHANGE_LEFT + length, high)
    if change == "bump":
        case.add(kit.TAP, box)
        case.add(IMPLANTS[kind], box.enlarged(kit.IMPLANT_ENCLOSURE, kit.IMPLANT_ENCLOSURE))
    else:
        case.remove(kit.TAP, box)
    return case.write(folder, f"{change}_{edge}_{kind}_{length}")


def misplaced(folder, shift):
    """A clean p ring whose statement is moved by shift, in nm."""
    return Case("p").write(folder, f"misplaced_{shift[0]}_{shift[1]}", shift=shift)


def diamond(folder):
    """A closed p ring drawn as a diamond, which has no side along x or y to follow."""
    case = Case("p")
    for pair in (kit.TAP, kit.LI, kit.MET1, kit.PSDM, kit.LICON, kit.MCON):
        case.shapes(pair).clear()
    corners = lambda size: [db.Point(0, -size), db.Point(-size, 0), db.Point(0, size), db.Point(size, 0)]
    loop = db.Polygon(corners(4000))
    loop.insert_hole(corners(3500))
    for pair in (kit.TAP, kit.LI, kit.MET1):
        case.shapes(pair).insert(loop)
    case.shapes(kit.PSDM).insert(db.Polygon(corners(4200)))
    geometry.label(case.layout, case.cell, kit.MET1, "B", -3750, 0)
    case.ring = ring.Ring("p", db.Box(-3500, -3500, 3500, 3500), db.Box(-4000, -4000, 4000, 4000), "B")
    return case.write(folder, "diamond")


def missing_layout(folder):
    path = Case("p").write(folder, "missing_layout")
    (Path(folder) / "missing_layout.gds").unlink()
    return path


def truncated_layout(folder):
    path = Case("p").write(folder, "truncated_layout")
    gds = Path(folder) / "truncated_layout.gds"
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    return path


def text_layout(folder):
    path = Case("p").write(folder, "text_layout")
    (Path(folder) / "text_layout.gds").write_text("this file holds no layout\n")
    return path


def missing_statement(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return Path(folder) / "absent.json"


def garbled_statement(folder):
    path = Case("p").write(folder, "garbled_statement")
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    return path


def unknown_kind(folder):
    path = Case("p").write(folder, "unknown_kind")
    statement = json.loads(path.read_text())
    statement["rings"][0]["kind"] = "q"
    path.write_text(json.dumps(statement))
    return path


def no_rings(folder):
    path = Case("p").write(folder, "no_rings")
    statement = json.loads(path.read_text())
    statement["rings"] = []
    path.write_text(json.dumps(statement))
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m tests.cases.rings FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])

    # write every case once
    written = []
    for kind in ("p", "n"):
        written += [clean(folder, kind), open_side(folder, kind), moved_label(folder, kind), no_label(folder, kind),
                    stray_device(folder, kind), narrow_li(folder, kind)]
        written += [bare_side(folder, kind, cut) for cut in CUTS]
        written += [metal_gap(folder, kind, cut) for cut in ("li", "met1")]
    for cut, (_, _, pitch) in CUTS.items():
        for order in ("first", "last", "corner"):
            written += [cut_run(folder, cut, 2 * pitch - 5, order), cut_run(folder, cut, 2 * pitch + 5, order)]
    written += [open_twice(folder, "first"), open_twice(folder, "last"), via_label(folder), open_well(folder), missing_layout(folder), truncated_layout(folder), text_layout(folder),
                garbled_statement(folder), unknown_kind(folder), no_rings(folder)]
    written += [block(folder), block_between(folder), block_same_ports(folder)]
    written += [case(folder, kind) for case in (block_wrong_kind, block_across) for kind in KINDS_OF_RING]

    # implant, well, label, outline and placement cases
    for kind in ("p", "n"):
        written += [opposite_implant(folder, kind, across) for across in (False, True)]
        written += [edge_change(folder, kind, change, edge) for change in ("notch", "bump") for edge in ("outer", "inner")]
        written += [deep_well(folder, kind)]
    for change in ("notch", "bump"):
        for edge, half in HALF.items():
            written += [edge_change(folder, "p", change, edge, half + step) for step in (-kit.GRID, 0, kit.GRID)]
    written += [well_frame(folder, joined) for joined in (False, True)]
    written += [child_label(folder, also_top, conductor) for also_top in (False, True) for conductor in ("li", "met1")]
    written += [misplaced(folder, shift) for shift in ((kit.GRID, 0), (300, 0), (0, -300), (6000, 0))]
    written += [tap_in_well(folder), diamond(folder)]
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
