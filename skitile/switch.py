"""Multi-finger switch in its guard ring

The device is drawn with met1 over its drain stripes only; its source stripes stay on li. Current leaves every stripe
along its whole length:

- each drain stripe has via1 along its whole length, under a met2 tine that runs up to the drain bus (met2) above the
  device;
- each source stripe has a stack of mcon, via1 and via2 every STACK_PITCH along its length, under a met3 tine that
  runs down to the source bus (met3) below the device.

So the drain and source tines lie on different metals, and neither stripe's metal runs beside the other's along the
whole finger, which keeps the coupling from drain to source low. The gate pads are joined by a narrow met1 strap along
each end of the device and a bar on its left, clear of both buses.
"""

import dataclasses

import klayout.db as db

from . import cells, geometry, kit, magic, ring
from .stripes import fingers, li_stripes, via_column

GATE_WIRE = 140  # width of the met1 straps through the gate pads and of the bar that joins them
BUS_GAP = 400  # from the gate strap to the bus beyond it
CLEARANCE = 500  # from the device's drawn extent to the ring's tap
BUS_LEAST = 500  # the narrowest bus
DRAIN_TINE = kit.nm(cells.DRAIN_TINE_UM)  # wider than via1 needs, and within met2 space of the source stacks
STACK_PITCH = 1000  # between the via stacks along a source stripe

# a stack's pads: met1 over mcon and via1, met2 over via1 and via2, each with its end enclosure along the stripe
STACK_MET1 = (kit.VIA1_SIZE + 2 * kit.VIA1_ENCLOSURE, kit.VIA1_SIZE + 2 * kit.VIA1_END)
STACK_MET2 = (kit.VIA2_SIZE + 2 * kit.VIA2_MET2_ENCLOSURE, kit.VIA2_SIZE + 2 * kit.VIA2_MET2_END)
SOURCE_TINE = kit.VIA2_SIZE + 2 * kit.VIA2_MET3_ENCLOSURE


def centred(layout, cell, pair, x, y, width, height):
    return geometry.box(layout, cell, pair, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def stack_column(layout, cell, stripe):
    """Stacks of mcon, via1 and via2 along one li stripe, every STACK_PITCH or closer; returns their extent in met3."""
    x = stripe.center().x
    reach = STACK_MET2[1] // 2
    centres = geometry.spread(stripe.bottom + reach, stripe.top - reach, STACK_PITCH)
    for y in centres:
        geometry.square(layout, cell, kit.MCON, x, y, kit.MCON_SIZE)
        centred(layout, cell, kit.MET1, x, y, *STACK_MET1)
        geometry.square(layout, cell, kit.VIA1, x, y, kit.VIA1_SIZE)
        centred(layout, cell, kit.MET2, x, y, *STACK_MET2)
        geometry.square(layout, cell, kit.VIA2, x, y, kit.VIA2_SIZE)
    half = SOURCE_TINE // 2
    return db.Box(x - half, centres[0] - half, x + half, centres[-1] + half)


def strap(layout, cell, pads, left):
    """One met1 strap through a row of gate pads, reaching left to the gate bar."""
    middle = (min(pad.bottom for pad in pads) + max(pad.top for pad in pads)) // 2
    right = max(pad.right for pad in pads)
    return geometry.box(layout, cell, kit.MET1, left, middle - GATE_WIRE // 2, right, middle + GATE_WIRE // 2)


def bus_height(cell_spec):
    """The bus that carries the whole switch's peak current within the design density, in nm."""
    needed = cell_spec.total_width * cells.PEAK_CURRENT_MA_PER_UM / cells.DESIGN_DENSITY_MA_PER_UM
    return max(BUS_LEAST, kit.snap(needed * 1000 + kit.GRID / 2))


@dataclasses.dataclass(frozen=True)
class Drawing:
    """A drawn switch with its gate bar, drain bus and source bus, in the cell's own coordinates"""

    cell: db.Cell
    bar: db.Box
    drain: db.Box
    source: db.Box
    rings: list


def build(cell_spec, layout=None):
    layout = layout or db.Layout()
    drawing = draw(cell_spec, layout)
    return layout, drawing.cell, drawing.rings


def draw(cell_spec, layout):
    layout.dbu = 0.001
    top = layout.create_cell(cell_spec.cell_name)
    gds = magic.generate(cell_spec.kind, w=cell_spec.width, l=cell_spec.length, nf=cell_spec.fingers, guard=0, viasrc=0)
    device = geometry.read_cell(layout, gds)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    drains, pads = fingers(device, layout)
    stripes = li_stripes(device, layout)
    with_metal = {stripe.center().x for stripe in drains}
    if len(stripes) != cell_spec.fingers + 1 or len(with_metal) != cell_spec.fingers // 2 + 1:
        raise ValueError(f"{cell_spec.name}: Magic drew {len(stripes)} stripes, {len(with_metal)} with met1, for {cell_spec.fingers} fingers")
    pitch = stripes[1].center().x - stripes[0].center().x
    if pitch - DRAIN_TINE // 2 - STACK_MET2[0] // 2 < kit.MET2_SPACE:
        raise ValueError(f"stripes {pitch} nm apart leave no met2 space between a drain tine and a source stack")

    # drain columns and source stacks
    columns = [via_column(layout, top, stripe, stripe.bottom, stripe.top) for stripe in drains]
    stacks = [stack_column(layout, top, stripe) for stripe in stripes if stripe.center().x not in with_metal]
    left = min(stripes[0].center().x - DRAIN_TINE // 2, stripes[0].center().x - SOURCE_TINE // 2)
    right = max(stripes[-1].center().x + DRAIN_TINE // 2, stripes[-1].center().x + SOURCE_TINE // 2)

    # gate straps along both ends, joined by a bar on the left
    bar_right = left - 2 * kit.MET1_SPACE
    bar_left = bar_right - GATE_WIRE
    upper = [pad for pad in pads if pad.center().y > 0]
    lower = [pad for pad in pads if pad.center().y < 0]
    straps = [strap(layout, top, group, bar_left) for group in (upper, lower) if group]
    bar = geometry.box(layout, top, kit.MET1, bar_left, min(one.bottom for one in straps), bar_right, max(one.top for one in straps))

    # drain bus (met2) above the top strap and source bus (met3) below the bottom one, each as wide as the stripes
    height = bus_height(cell_spec)
    ceiling = max([pad.top for pad in upper] + [column.top for column in columns]) + BUS_GAP
    floor = min([pad.bottom for pad in lower] + [column.bottom for column in columns]) - BUS_GAP
    drain = geometry.box(layout, top, kit.MET2, left, ceiling, right, ceiling + height)
    source = geometry.box(layout, top, kit.MET3, left, floor - height, right, floor)
    for column in columns:
        x = column.center().x
        geometry.box(layout, top, kit.MET2, x - DRAIN_TINE // 2, column.bottom, x + DRAIN_TINE // 2, drain.bottom)
    for stack in stacks:
        geometry.box(layout, top, kit.MET3, stack.left, source.top, stack.right, stack.top)

    # guard ring tied to B
    rings = [ring.around(layout, top, CLEARANCE, cell_spec.ring, "B")] if cell_spec.guarded else []

    geometry.label(layout, top, kit.MET2, "D", drain.center().x, drain.center().y)
    geometry.label(layout, top, kit.MET3, "S", source.center().x, source.center().y)
    geometry.label(layout, top, kit.MET1, "G", straps[0].center().x, straps[0].center().y)
    return Drawing(top, bar, drain, source, rings)
