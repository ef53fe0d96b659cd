"""Common-centroid pair and mirror"""

import dataclasses

import klayout.db as db

from . import cells, geometry, kit, magic, ring
from .stripes import fingers, via_column

ZONE_GAP = 300  # space the three met2 plates
CLEARANCE = 300  # row to ring tap
RAIL_HEIGHT = kit.VIA1_SIZE + 2 * kit.VIA1_ENCLOSURE
LINK_OVERLAP = 100  # lap a dummy's gate link onto its stripe
TAB_WIDTH = 300
ACCESS = 600  # length of a port's end left free for a via stack to met4
STRAP_HEIGHT = kit.VIA2_SIZE + 2 * kit.VIA2_MET2_END  # a met2 strap or plate that holds via2


@dataclasses.dataclass(frozen=True)
class Role:
    """Nets and row sides of a unit's gate and drain"""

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
    """A generated device with its stripes and gate pads"""

    cell: db.Cell
    centre: db.Point
    stripes: list
    pads: list


@dataclasses.dataclass(frozen=True)
class RowDrawing:
    """A drawn row with its rings, and on each drain and source port a box where a via stack up to met4 fits

    rising names the port whose met2 can also leave the row straight upwards from its box.
    """

    cell: db.Cell
    rings: list
    access: dict
    rising: str


def read_device(layout, gds):
    cell = geometry.read_cell(layout, gds)
    centre = geometry.region(layout, cell, kit.DIFF).bbox().center()
    stripes, pads = fingers(cell, layout)
    return Drawing(cell, centre, stripes, pads)


def place(top, drawing, x, mirrored):
    """Centre a device's diffusion on (x, 0)"""
    centre = drawing.centre
    if mirrored:
        trans = db.Trans(db.Trans.M0, x - centre.x, centre.y)
    else:
        trans = db.Trans(db.Trans.R0, x - centre.x, -centre.y)
    top.insert(db.CellInstArray(drawing.cell.cell_index(), trans))
    return [shape.transformed(trans) for shape in drawing.pads]


def zones(low, high):
    """Split the stripes into thirds, less the plate gaps"""
    third = (high - low) / 3
    found = {
        "top": (kit.snap(low + 2 * third + ZONE_GAP / 2), high),
        "middle": (kit.snap(low + third + ZONE_GAP / 2), kit.snap(low + 2 * third - ZONE_GAP / 2)),
        "bottom": (low, kit.snap(low + third - ZONE_GAP / 2)),
    }

    # leave room for a via1 in each
    least = kit.VIA1_SIZE + 2 * kit.VIA1_END
    for name, (bottom, top) in found.items():
        if top - bottom < least:
            raise ValueError(f"the {name} third of a {(high - low) / 1000:g} um stripe has no room for a via1")
    return found


def fits_thirds(low, high):
    try:
        zones(low, high)
    except ValueError:
        return False
    return True


def close_npc(layout, top):
    """Fill NPC gaps between neighbouring units that are narrower than the kit's spacing"""
    shapes = sorted((polygon.bbox() for polygon in geometry.region(layout, top, kit.NPC).merged().each()),
                    key=lambda shape: (shape.bottom, shape.left))
    for one, other in zip(shapes, shapes[1:]):
        bottom, upper = max(one.bottom, other.bottom), min(one.top, other.top)
        if upper > bottom and 0 < other.left - one.right < kit.NPC_SPACE:
            geometry.box(layout, top, kit.NPC, one.right, bottom, other.left, upper)


def build(spec, layout=None):
    layout = layout or db.Layout()
    drawing = draw(spec, layout)
    return layout, drawing.cell, drawing.rings


def draw(spec, layout):
    layout.dbu = 0.001
    top = layout.create_cell(spec.cell_name)

    # generate a unit and a dummy
    unit = read_device(layout, magic.generate(spec.kind, w=spec.width, l=spec.length, nf=2, guard=0, topc=1, botc=0))
    dummy = read_device(layout, magic.generate(spec.kind, w=spec.width, l=spec.length, nf=1, guard=0, topc=1, botc=1))

    # check the stripes line up
    if len(unit.stripes) != 3 or len(dummy.stripes) != 2:
        raise ValueError(f"{spec.name}: a unit needs 3 stripes and a dummy 2, not {len(unit.stripes)} and {len(dummy.stripes)}")
    pitch = unit.stripes[1].center().x - unit.stripes[0].center().x
    reach = dummy.stripes[1].center().x - dummy.centre.x
    low = unit.stripes[0].bottom - unit.centre.y
    high = unit.stripes[0].top - unit.centre.y
    if (dummy.stripes[0].bottom - dummy.centre.y, dummy.stripes[0].top - dummy.centre.y) != (low, high):
        raise ValueError(f"{spec.name}: the dummy's stripes do not line up with the units'")
    # A mirror's stripes that are too short for three plates are joined beside the row instead.
    beside = isinstance(spec, cells.Mirror) and not fits_thirds(low, high)
    third = None if beside else zones(low, high)
    role = roles(spec)

    # place the units and end dummies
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

    # fill the narrow NPC gaps
    close_npc(layout, top)

    # join each stripe to its plate
    half = unit.stripes[0].width() // 2
    if not beside:
        for x, _, zone in stripes:
            via_column(layout, top, db.Box(x - half, low, x + half, high), *third[zone])

        # draw three met2 plates
        margin = kit.VIA1_SIZE // 2 + kit.VIA1_ENCLOSURE + kit.VIA1_END
        left = min(x for x, _, _ in stripes) - margin
        right = max(x for x, _, _ in stripes) + margin
        plates = {zone: geometry.box(layout, top, kit.MET2, left, bottom, right, upper) for zone, (bottom, upper) in third.items()}

    # draw the gate rails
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

    # tie the dummy gates to S
    for x, found in zip(outer, dummy_pads):
        for pad in found:
            inner = pad.right if x < pad.left else pad.left
            geometry.box(layout, top, kit.MET1, min(x - half, inner), pad.bottom, max(x + half, inner), pad.top)
            if pad.bottom > 0:
                geometry.box(layout, top, kit.MET1, x - half, high - LINK_OVERLAP, x + half, pad.top)
            else:
                geometry.box(layout, top, kit.MET1, x - half, pad.bottom, x + half, low + LINK_OVERLAP)

    if beside:
        lower = [pad for found in dummy_pads for pad in found if pad.top < 0]
        found = join_beside(layout, top, stripes, half, low, high, rails["top"], lower)
        rings = [ring.around(layout, top, CLEARANCE, spec.ring, "B")] if spec.guarded else []
        access = {}
        for net, (pair, shape) in found.items():
            geometry.label(layout, top, pair, net, shape.center().x, shape.center().y)
            left = shape.right - ACCESS if net == "OUT" else shape.left
            access[net] = (pair, db.Box(left, shape.bottom, left + ACCESS, shape.top))
        return RowDrawing(top, rings, access, "IN")

    # diode-connect the mirror's reference
    if isinstance(spec, cells.Mirror):
        middle = last // 2
        via_y = rails["top"].center().y
        geometry.box(layout, top, kit.MET2, middle - TAB_WIDTH // 2, plates["top"].center().y, middle + TAB_WIDTH // 2,
                     via_y + kit.VIA1_SIZE // 2 + kit.VIA1_END)
        geometry.square(layout, top, kit.VIA1, middle, via_y, kit.VIA1_SIZE)

    # tie the guard ring to B
    rings = [ring.around(layout, top, CLEARANCE, spec.ring, "B")] if spec.guarded else []

    # label the ports
    nets = {"middle": "S"} | {one.drain_side: one.drain for one in role.values()}
    for zone, plate in plates.items():
        geometry.label(layout, top, kit.MET2, nets[zone], plate.center().x, plate.center().y)
    for side, rail in rails.items():
        net = next(one.gate for one in role.values() if one.gate_side == side)
        if net not in nets.values():
            geometry.label(layout, top, kit.MET1, net, rail.center().x, rail.center().y)

    # leave the top plate's port by its left end, S in the middle and the bottom plate's by its right end
    ends = {"top": (plates["top"].left, plates["top"].left + ACCESS),
            "middle": (plates["middle"].center().x - ACCESS // 2, plates["middle"].center().x + ACCESS // 2),
            "bottom": (plates["bottom"].right - ACCESS, plates["bottom"].right)}
    access = {nets[zone]: (kit.MET2, db.Box(ends[zone][0], plate.bottom, ends[zone][1], plate.top)) for zone, plate in plates.items()}
    return RowDrawing(top, rings, access, nets["top"])


def join_beside(layout, top, stripes, half, low, high, rail, dummy_pads):
    """Join a short row's stripes beside it; returns the IN strap, the S rail and the OUT plate with their layers.

    Each drain stripe has via1 along its length under a met2 riser. The reference drains rise to a met2 strap over the
    gate rail, which diode-connects them, and the output drains fall to the OUT plate below the row. Each source stripe
    runs down on met1 to the S rail, which lies between the row and the OUT plate and takes in the dummies' lower
    gate pads, so no source leg runs beside a pad.
    """
    columns = [(net, via_column(layout, top, db.Box(x - half, low, x + half, high), low, high)) for x, net, _ in stripes if net != "S"]
    sources = [x for x, net, _ in stripes if net == "S"]
    outputs = [column for net, column in columns if net == "OUT"]

    # run the S rail below the row, with room for a via stack beyond its left end
    rail_top = max([low - 2 * kit.MET1_SPACE] + [pad.top for pad in dummy_pads])
    rail_bottom = min([rail_top - RAIL_HEIGHT] + [pad.bottom for pad in dummy_pads])
    source = geometry.box(layout, top, kit.MET1, min(sources) - half - ACCESS, rail_bottom, max(sources) + half, rail_top)
    for x in sources:
        geometry.box(layout, top, kit.MET1, x - half, source.bottom, x + half, low + LINK_OVERLAP)

    # lay the IN strap over the gate rail
    middle = rail.center().y
    strap = geometry.box(layout, top, kit.MET2, rail.left, middle - STRAP_HEIGHT // 2, rail.right,
                         middle + STRAP_HEIGHT - STRAP_HEIGHT // 2)
    geometry.square(layout, top, kit.VIA1, rail.center().x, middle, kit.VIA1_SIZE)

    # lay the OUT plate below the S rail, with room for a via stack beyond its right end
    plate_top = source.bottom - ZONE_GAP
    plate = geometry.box(layout, top, kit.MET2, min(one.left for one in outputs), plate_top - STRAP_HEIGHT,
                         max(one.right for one in outputs) + ACCESS, plate_top)

    # join the drains to the strap and the plate
    for net, column in columns:
        if net == "OUT":
            geometry.box(layout, top, kit.MET2, column.left, plate.bottom, column.right, column.top)
        else:
            geometry.box(layout, top, kit.MET2, column.left, column.bottom, column.right, strap.top)
    return {"IN": (kit.MET2, strap), "S": (kit.MET1, source), "OUT": (kit.MET2, plate)}
