"""Matched rows: the common-centroid pair and the mirror"""

import dataclasses

import klayout.db as db

from . import cells, geometry, kit, magic, ring, switch

ZONE_GAP = 300  # between the three met2 plates over the row
CLEARANCE = 300  # from the row's drawn extent to the ring's tap
RAIL_HEIGHT = kit.VIA1_SIZE + 2 * kit.VIA1_ENCLOSURE
LINK_OVERLAP = 100  # met1 of a dummy's gate link down over its outer stripe
TAB_WIDTH = 300


@dataclasses.dataclass(frozen=True)
class Role:
    """What a unit's gate and drain join: the net, and the side of the row that takes it."""

    gate: str
    gate_side: str
    drain: str
    drain_side: str


def roles(spec):
    if isinstance(spec, cells.Pair):
        return {"A": Role("G1", "top", "D1", "top"), "B": Role("G2", "bottom", "D2", "bottom")}
    return {"R": Role("IN", "top", "IN", "top"), "O": Role("IN", "top", "OUT", "bottom")}


@dataclasses.dataclass
class Drawing:
    """A generated device cell, with its diffusion centre, source and drain stripes and gate pads."""

    cell: db.Cell
    centre: db.Point
    stripes: list
    pads: list


def read_device(layout, gds):
    cell = geometry.read_cell(layout, gds)
    centre = geometry.region(layout, cell, kit.DIFF).bbox().center()
    stripes, pads = switch.fingers(cell, layout)
    return Drawing(cell, centre, stripes, pads)


def place(top, drawing, x, mirrored):
    """Place a device with its diffusion centred on (x, 0), mirrored about the row's axis if asked."""
    centre = drawing.centre
    if mirrored:
        trans = db.Trans(db.Trans.M0, x - centre.x, centre.y)
    else:
        trans = db.Trans(db.Trans.R0, x - centre.x, -centre.y)
    top.insert(db.CellInstArray(drawing.cell.cell_index(), trans))
    return [shape.transformed(trans) for shape in drawing.pads]


def zones(low, high):
    """The top, middle and bottom thirds of the stripes, each less half the plate gap at its inner edges."""
    third = (high - low) / 3
    found = {
        "top": (kit.snap(low + 2 * third + ZONE_GAP / 2), high),
        "middle": (kit.snap(low + third + ZONE_GAP / 2), kit.snap(low + 2 * third - ZONE_GAP / 2)),
        "bottom": (low, kit.snap(low + third - ZONE_GAP / 2)),
    }
    least = kit.VIA1_SIZE + 2 * kit.VIA1_END
    for name, (bottom, top) in found.items():
        if top - bottom < least:
            raise ValueError(f"the {name} third of a {(high - low) / 1000:g} um stripe has no room for a via1")
    return found


def close_npc(layout, top):
    """Fill the gaps between nitride cuts of neighbouring units that are narrower than the kit's spacing."""
    shapes = sorted((polygon.bbox() for polygon in geometry.region(layout, top, kit.NPC).merged().each()),
                    key=lambda shape: (shape.bottom, shape.left))
    for one, other in zip(shapes, shapes[1:]):
        bottom, upper = max(one.bottom, other.bottom), min(one.top, other.top)
        if upper > bottom and 0 < other.left - one.right < kit.NPC_SPACE:
            geometry.box(layout, top, kit.NPC, one.right, bottom, other.left, upper)


def build(spec, layout=None):
    layout = layout or db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec.name)
    unit = read_device(layout, magic.generate(spec.kind, w=spec.width, l=spec.length, nf=2, guard=0, topc=1, botc=0))
    dummy = read_device(layout, magic.generate(spec.kind, w=spec.width, l=spec.length, nf=1, guard=0, topc=1, botc=1))
    if len(unit.stripes) != 3 or len(dummy.stripes) != 2:
        raise ValueError(f"{spec.name}: a unit needs 3 stripes and a dummy 2, not {len(unit.stripes)} and {len(dummy.stripes)}")
    pitch = unit.stripes[1].center().x - unit.stripes[0].center().x
    reach = dummy.stripes[1].center().x - dummy.centre.x
    low = unit.stripes[0].bottom - unit.centre.y
    high = unit.stripes[0].top - unit.centre.y
    if (dummy.stripes[0].bottom - dummy.centre.y, dummy.stripes[0].top - dummy.centre.y) != (low, high):
        raise ValueError(f"{spec.name}: the dummy's stripes do not line up with the units'")
    third = zones(low, high)
    role = roles(spec)

    # units, then a dummy at each end
    stripes = []  # (x, net, zone)
    pads = {"top": [], "bottom": []}
    for index, label in enumerate(spec.pattern):
        x = 2 * pitch * index
        mirrored = role[label].gate_side == "bottom"
        pads[role[label].gate_side] += place(top, unit, x, mirrored)
        stripes += [(x - pitch, "S", "middle"), (x, role[label].drain, role[label].drain_side)]
    last = 2 * pitch * (len(spec.pattern) - 1)
    stripes.append((last + pitch, "S", "middle"))
    ends = (-pitch - reach, last + pitch + reach)
    dummy_pads = [place(top, dummy, x, False) for x in ends]
    outer = (ends[0] - reach, ends[1] + reach)
    stripes += [(x, "S", "middle") for x in outer]
    close_npc(layout, top)

    # vias from each stripe to its plate
    half = unit.stripes[0].width() // 2
    for x, _, zone in stripes:
        switch.via_column(layout, top, db.Box(x - half, low, x + half, high), *third[zone])

    # three met2 plates over the row, each as long as the row
    margin = kit.VIA1_SIZE // 2 + kit.VIA1_ENCLOSURE + kit.VIA1_END
    left = min(x for x, _, _ in stripes) - margin
    right = max(x for x, _, _ in stripes) + margin
    plates = {zone: geometry.box(layout, top, kit.MET2, left, bottom, right, upper) for zone, (bottom, upper) in third.items()}

    # gate rails over the pad rows, as long as the unit row
    every = [pad for side in pads.values() for pad in side]
    rail_left, rail_right = min(pad.left for pad in every), max(pad.right for pad in every)
    rails = {}
    for side, found in pads.items():
        if not found:
            continue
        if side == "top":
            bottom = min(pad.bottom for pad in found)
            upper = max(max(pad.top for pad in found), bottom + RAIL_HEIGHT)
        else:
            upper = max(pad.top for pad in found)
            bottom = min(min(pad.bottom for pad in found), upper - RAIL_HEIGHT)
        rails[side] = geometry.box(layout, top, kit.MET1, rail_left, bottom, rail_right, upper)

    # dummy gates onto their outer stripes, which are on S
    for x, found in zip(outer, dummy_pads):
        for pad in found:
            inner = pad.right if x < pad.left else pad.left
            geometry.box(layout, top, kit.MET1, min(x - half, inner), pad.bottom, max(x + half, inner), pad.top)
            if pad.bottom > 0:
                geometry.box(layout, top, kit.MET1, x - half, high - LINK_OVERLAP, x + half, pad.top)
            else:
                geometry.box(layout, top, kit.MET1, x - half, pad.bottom, x + half, low + LINK_OVERLAP)

    # the mirror's diode: the reference drains' plate up over the gate rail in the middle of the row
    if isinstance(spec, cells.Mirror):
        middle = last // 2
        via_y = rails["top"].center().y
        geometry.box(layout, top, kit.MET2, middle - TAB_WIDTH // 2, plates["top"].center().y, middle + TAB_WIDTH // 2,
                     via_y + kit.VIA1_SIZE // 2 + kit.VIA1_END)
        geometry.square(layout, top, kit.VIA1, middle, via_y, kit.VIA1_SIZE)

    # guard ring tied to B
    guard = ring.around(layout, top, CLEARANCE, spec.ring, "B")

    # ports
    nets = {"middle": "S"} | {one.drain_side: one.drain for one in role.values()}
    for zone, plate in plates.items():
        geometry.label(layout, top, kit.MET2, nets[zone], plate.center().x, plate.center().y)
    for side, rail in rails.items():
        net = next(one.gate for one in role.values() if one.gate_side == side)
        if net not in nets.values():
            geometry.label(layout, top, kit.MET1, net, rail.center().x, rail.center().y)
    return layout, top, [guard]
