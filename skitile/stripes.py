"""Finger stripes and via columns"""

import klayout.db as db

from . import geometry, kit


def fingers(device, layout):
    """The device's met1 stripes and gate pads, from its own drawing.

    A stripe lies over the diffusion and a gate pad beyond it, at the top or bottom end of its gate.
    """
    diffusion = geometry.region(layout, device, kit.DIFF).bbox()
    metal = geometry.region(layout, device, kit.MET1).merged()
    shapes = [polygon.bbox() for polygon in metal.each()]
    stripes = sorted((shape for shape in shapes if shape.bottom < diffusion.center().y < shape.top), key=lambda shape: shape.center().x)
    pads = [shape for shape in shapes if shape not in stripes]
    if len(stripes) < 2 or not pads:
        raise ValueError(f"{device.name} has {len(stripes)} stripes and {len(pads)} gate pads on met1; a switch needs both")
    return stripes, pads


def li_stripes(device, layout):
    """Every source and drain stripe on li, left to right."""
    diffusion = geometry.region(layout, device, kit.DIFF).bbox()
    shapes = [polygon.bbox() for polygon in geometry.region(layout, device, kit.LI).merged().each()]
    return sorted((shape for shape in shapes if shape.bottom < diffusion.center().y < shape.top), key=lambda shape: shape.center().x)


def via_column(layout, cell, stripe, bottom, top):
    """Vias from one stripe up to met2 between bottom and top, with the stripe widened where they land.

    Returns the box of met2 that encloses the vias; the caller draws the met2.
    """
    x = stripe.center().x
    half = kit.VIA1_SIZE // 2
    reach = half + kit.VIA1_END
    centres = geometry.spread(bottom + reach, top - reach, kit.VIA1_SIZE + kit.VIA1_SPACE)
    for y in centres:
        geometry.square(layout, cell, kit.VIA1, x, y, kit.VIA1_SIZE)
    pad = half + kit.VIA1_ENCLOSURE
    geometry.box(layout, cell, kit.MET1, x - pad, centres[0] - reach, x + pad, centres[-1] + reach)
    return db.Box(kit.snap(x - pad), kit.snap(centres[0] - reach), kit.snap(x + pad), kit.snap(centres[-1] + reach))
