"""Multi-finger switch in its guard ring"""

import klayout.db as db

from . import geometry, kit, magic, ring

GATE_BAR = 260  # the met1 bar that joins the top and bottom gate straps
PLATE_GAP = 300  # between the source and drain plates on met2
CLEARANCE = 300  # from the device's drawn extent to the ring's tap


def fingers(device, layout):
    """The device's source and drain stripes and gate pads on met1, from its own drawing."""
    metal = geometry.region(layout, device, kit.MET1).merged()
    shapes = [polygon.bbox() for polygon in metal.each()]
    stripes = sorted((shape for shape in shapes if shape.height() > 3 * shape.width()), key=lambda shape: shape.center().x)
    pads = [shape for shape in shapes if shape not in stripes]
    if len(stripes) < 2 or not pads:
        raise ValueError(f"{device.name} has {len(stripes)} stripes and {len(pads)} gate pads on met1; a switch needs both")
    return stripes, pads


def via_column(layout, cell, stripe, bottom, top):
    """Vias from one stripe up to a plate, with the stripe widened where they land."""
    x = stripe.center().x
    half = kit.VIA1_SIZE // 2
    reach = half + kit.VIA1_END
    centres = geometry.spread(bottom + reach, top - reach, kit.VIA1_SIZE + kit.VIA1_SPACE)
    for y in centres:
        geometry.square(layout, cell, kit.VIA1, x, y, kit.VIA1_SIZE)
    pad = half + kit.VIA1_ENCLOSURE
    geometry.box(layout, cell, kit.MET1, x - pad, centres[0] - reach, x + pad, centres[-1] + reach)
    return x - pad, x + pad


def strap(layout, cell, pads, left):
    """One met1 strap over a row of gate pads, reaching left to the gate bar."""
    bottom = min(pad.bottom for pad in pads)
    top = max(pad.top for pad in pads)
    right = max(pad.right for pad in pads)
    return geometry.box(layout, cell, kit.MET1, left, bottom, right, top)


def build(cell_spec, layout=None):
    layout = layout or db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_spec.name)
    gds = magic.generate(cell_spec.kind, w=cell_spec.width, l=cell_spec.length, nf=cell_spec.fingers, guard=0)
    device = geometry.read_cell(layout, gds)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    stripes, pads = fingers(device, layout)

    # source and drain combs on met2
    low = min(stripe.bottom for stripe in stripes)
    high = max(stripe.top for stripe in stripes)
    edges = []
    for index, stripe in enumerate(stripes):
        if index % 2 == 0:
            edges += via_column(layout, top, stripe, stripe.bottom, -PLATE_GAP // 2)
        else:
            edges += via_column(layout, top, stripe, PLATE_GAP // 2, stripe.top)
    pitch = stripes[1].center().x - stripes[0].center().x
    if pitch - (edges[1] - edges[0]) // 2 - stripes[0].width() // 2 < kit.MET1_SPACE:
        raise ValueError(f"stripes {pitch} nm apart leave no met1 space beside the via pads")
    left, right = min(edges) - 2 * kit.VIA1_END, max(edges) + 2 * kit.VIA1_END
    source = geometry.box(layout, top, kit.MET2, left, low, right, -PLATE_GAP // 2)
    drain = geometry.box(layout, top, kit.MET2, left, PLATE_GAP // 2, right, high)

    # gate straps joined by a bar on the left
    bar_right = min(edges) - kit.MET1_SPACE - 20
    bar_left = bar_right - GATE_BAR
    straps = [strap(layout, top, group, bar_left) for group in ([pad for pad in pads if pad.center().y > 0],
                                                               [pad for pad in pads if pad.center().y < 0]) if group]
    geometry.box(layout, top, kit.MET1, bar_left, min(one.bottom for one in straps), bar_right, max(one.top for one in straps))

    # guard ring tied to B
    guard = ring.around(layout, top, CLEARANCE, cell_spec.ring, "B")

    geometry.label(layout, top, kit.MET2, "D", drain.center().x, drain.center().y)
    geometry.label(layout, top, kit.MET2, "S", source.center().x, source.center().y)
    geometry.label(layout, top, kit.MET1, "G", straps[0].center().x, straps[0].center().y)
    return layout, top, [guard]
