"""klayout.db helpers"""

import klayout.db as db

from . import kit


def layer(layout, pair):
    return layout.layer(*pair)


def box(layout, cell, pair, left, bottom, right, top):
    shape = db.Box(kit.snap(left), kit.snap(bottom), kit.snap(right), kit.snap(top))
    cell.shapes(layer(layout, pair)).insert(shape)
    return shape


def square(layout, cell, pair, x, y, size):
    half = size // 2
    return box(layout, cell, pair, x - half, y - half, x + size - half, y + size - half)


def spread(start, stop, pitch):
    """Centres from start to stop, evenly spaced on the grid, at least pitch apart."""
    span = stop - start
    count = span // pitch + 1
    if count < 2:
        return [kit.snap((start + stop) / 2)]
    step = span // (count - 1) // kit.GRID * kit.GRID
    while step < pitch:
        count -= 1
        step = span // (count - 1) // kit.GRID * kit.GRID if count > 1 else pitch
    first = kit.snap(start + (span - step * (count - 1)) / 2)
    return [first + n * step for n in range(count)]


def label(layout, cell, pair, text, x, y):
    cell.shapes(layer(layout, kit.LABEL[pair])).insert(db.Text(text, db.Trans(db.Point(kit.snap(x), kit.snap(y)))))


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(layout, pair)))


def read_cell(layout, path):
    """Copy the top cell of a GDS file into layout, as a cell of its own."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cell()
    if layout.has_cell(top.name):
        return layout.cell(top.name)
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise ValueError(f"{path} has a database unit of {source.dbu}, not {layout.dbu}")
    target = layout.create_cell(top.name)
    target.copy_tree(top)
    return target
