"""Guard rings"""

import dataclasses

import klayout.db as db

from . import geometry, kit

WIDTH = kit.LICON_SIZE + 2 * kit.TAP_LICON_ENCLOSURE


@dataclasses.dataclass(frozen=True)
class Ring:
    """A drawn ring: kind "p" (p+ tap in the substrate) or "n" (n+ tap in an n-well), and its tap's outer edge."""

    kind: str
    inner: db.Box
    outer: db.Box
    port: str


def sides(inner, width):
    """The four bars of a ring around inner, bottom and top first; they overlap at the corners."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, inner.left, outer.top),
        db.Box(inner.right, outer.bottom, outer.right, outer.top),
    ]


def contacts(layout, cell, pair, inner, width, size, space):
    """One row of cuts along the centre line of each side, clear of each other at the corners."""
    pitch = size + space
    low, high = inner.enlarged(width // 2, width // 2).p1, inner.enlarged(width // 2, width // 2).p2
    for y in (low.y, high.y):
        for x in geometry.spread(low.x, high.x, pitch):
            geometry.square(layout, cell, pair, x, y, size)
    for x in (low.x, high.x):
        for y in geometry.spread(low.y + pitch, high.y - pitch, pitch):
            geometry.square(layout, cell, pair, x, y, size)


def draw(layout, cell, inner, kind, port, width=WIDTH):
    """Draw a closed tap ring around inner, with li and met1 over it. inner is the tap's inner edge, in nm."""
    if kind not in ("p", "n"):
        raise ValueError(f"a ring is of kind p or n, not {kind!r}")
    if width < WIDTH:
        raise ValueError(f"a ring of {width} nm has no room for its contacts; it takes {WIDTH} nm or more")
    outer = inner.enlarged(width, width)
    implant = kit.PSDM if kind == "p" else kit.NSDM
    for bar in sides(inner, width):
        for pair in (kit.TAP, kit.LI, kit.MET1):
            cell.shapes(geometry.layer(layout, pair)).insert(bar)
        cell.shapes(geometry.layer(layout, implant)).insert(bar.enlarged(kit.IMPLANT_ENCLOSURE, kit.IMPLANT_ENCLOSURE))
    contacts(layout, cell, kit.LICON, inner, width, kit.LICON_SIZE, kit.LICON_SPACE)
    contacts(layout, cell, kit.MCON, inner, width, kit.MCON_SIZE, kit.MCON_SPACE)
    if kind == "n":
        cell.shapes(geometry.layer(layout, kit.NWELL)).insert(outer.enlarged(kit.NWELL_TAP_ENCLOSURE, kit.NWELL_TAP_ENCLOSURE))
    geometry.label(layout, cell, kit.MET1, port, (outer.left + inner.left) / 2, (outer.bottom + outer.top) / 2)
    return Ring(kind, inner, outer, port)


def around(layout, cell, clearance, kind, port):
    """Draw a ring whose tap keeps clearance from everything that the cell has drawn on the device layers."""
    drawn = db.Box()
    for pair in (kit.DIFF, kit.POLY, kit.LI, kit.MET1, kit.MET2, kit.MET3, kit.NSDM, kit.PSDM, kit.NPC):
        drawn += geometry.region(layout, cell, pair).bbox()
    return draw(layout, cell, drawn.enlarged(clearance, clearance), kind, port)
