"""MiM over MOS capacitor stack"""

import dataclasses

import klayout.db as db

from . import cells, geometry, kit, magic, ring

# space the MiM plates
GAP_X = 1900  # clear the bottom-plate contact
GAP_Y = 1300  # fit the gate heads of two stacks
GAP_Y_STACK = kit.nm(cells.ROW_GAP)  # within one stack
# Widen the gaps around the dummies, because their bottom plate is another net.
GAP_X_APART = 3100
GAP_Y_APART = 2000

TAP_HALF = ring.WIDTH // 2
DEVICE_OFFSET = TAP_HALF + kit.DIFF_TAP_SPACE
# Run each BOT band 160 nm past the diffusion, which still leaves 150 nm to the gate straps.
BAND_OVERLAP = 160
RING_GAP_Y = 800  # clear the gate heads

# size the met3 sheet and island
SHEET_MARGIN_Y = 500
ISLAND_HEIGHT = 800

# size the gate contact stacks
GATE_PAD_MET1 = 260  # enclose via1 by 55 nm
GATE_PAD_MET2 = 300  # enclose via2 by 50 nm
GATE_STACK_OFFSET = 320  # diffusion edge to strap centre
STACK_PITCH = 1000
BRIDGE_INSET = 1000  # keep met4 bridges inside plates


@dataclasses.dataclass
class Unit:
    row: int
    column: int
    dummy: bool
    capm: db.Box


class Cuts:
    """Square cuts on one layer, each drawn once"""

    def __init__(self, layout, cell, pair, size):
        self.layout, self.cell, self.pair, self.size = layout, cell, pair, size
        self.centres = set()

    def add(self, x, y):
        key = (kit.snap(x), kit.snap(y))
        if key not in self.centres:
            self.centres.add(key)
            geometry.square(self.layout, self.cell, self.pair, key[0], key[1], self.size)

    def row(self, y, left, right, pitch):
        for x in geometry.spread(left, right, pitch):
            self.add(x, y)

    def column(self, x, bottom, top, pitch):
        for y in geometry.spread(bottom, top, pitch):
            self.add(x, y)


def boxes(layout, cell, pair):
    return [polygon.bbox() for polygon in geometry.region(layout, cell, pair).merged().each()]


def gate_straps(device, layout):
    """Find the met1 straps over the gate heads"""
    metal = boxes(layout, device, kit.MET1)
    straps = [shape for shape in metal if shape.width() > 3 * shape.height()]
    if len(straps) != 2:
        raise ValueError(f"{device.name} has {len(straps)} gate straps on met1; a MOS capacitor needs one at each end")
    return sorted(straps, key=lambda shape: shape.center().y)


def column_gaps(spec):
    count = spec.grid_columns
    return [GAP_X_APART if spec.dummies and index in (0, count - 2) else GAP_X for index in range(count - 1)]


def row_gaps(spec):
    ends = {first + count - 1 for first, count in spec.stacks}
    count = spec.grid_rows
    return [GAP_Y_APART if spec.dummies and index in (0, count - 2) else GAP_Y if spec.mos and index in ends else GAP_Y_STACK
            for index in range(count - 1)]


def edges(size, after):
    starts = [0]
    for gap in after:
        starts.append(starts[-1] + size + gap)
    return starts


def grid(spec):
    size = kit.nm(spec.unit)
    lefts = edges(size, column_gaps(spec))
    bottoms = edges(size, row_gaps(spec))
    units = []
    for row, bottom in enumerate(bottoms):
        for column, left in enumerate(lefts):
            units.append(Unit(row, column, spec.is_dummy(row, column), db.Box(left, bottom, left + size, bottom + size)))
    return units, lefts, bottoms, size


def place(top, device, layout, anchor, target):
    """Centre the device's anchor box on target"""
    shift = target - anchor.center()
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(shift)))
    return shift


def draw_taps(layout, top, x, bottom, height_top, implant_reach, cuts):
    """Draw an n+ tap stripe and its contacts"""
    tap = geometry.box(layout, top, kit.TAP, x - TAP_HALF, bottom, x + TAP_HALF, height_top)
    geometry.box(layout, top, kit.NSDM, tap.left - kit.IMPLANT_ENCLOSURE, bottom - implant_reach,
                 tap.right + kit.IMPLANT_ENCLOSURE, height_top + implant_reach)
    geometry.box(layout, top, kit.LI, tap.left, tap.bottom, tap.right, tap.top)
    reach = kit.LICON_SIZE // 2 + kit.TAP_LICON_ENCLOSURE
    cuts["licon"].column(x, bottom + reach, height_top - reach, kit.LICON_SIZE + kit.LICON_SPACE)
    cuts["mcon"].column(x, bottom + reach, height_top - reach, kit.MCON_SIZE + kit.MCON_SPACE)


def draw_band(layout, top, box, via_bottom, via_top, cuts):
    """Draw a BOT band on met1 and met2 joined by via1"""
    geometry.box(layout, top, kit.MET1, box.left, box.bottom, box.right, box.top)
    geometry.box(layout, top, kit.MET2, box.left, box.bottom, box.right, box.top)
    cuts["via1"].column(box.center().x, via_bottom, via_top, STACK_PITCH)


def draw_gate_stack(layout, top, strap, cuts):
    """Join a gate strap to the met3 plate above"""
    y = strap.center().y
    left, right = strap.left + 200, strap.right - 200
    met1_reach = kit.VIA1_SIZE // 2 + kit.VIA1_END
    met2_reach = kit.VIA2_SIZE // 2 + kit.VIA1_END
    geometry.box(layout, top, kit.MET1, left - met1_reach, y - GATE_PAD_MET1 // 2, right + met1_reach, y + GATE_PAD_MET1 // 2)
    geometry.box(layout, top, kit.MET2, left - met2_reach, y - GATE_PAD_MET2 // 2, right + met2_reach, y + GATE_PAD_MET2 // 2)
    for x in geometry.spread(left, right, STACK_PITCH):
        cuts["via1"].add(x, y)
        cuts["via2"].add(x, y)


def build(spec, layout=None):
    layout = layout or db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec.name)

    # draw each cut once
    cuts = {name: Cuts(layout, top, pair, size) for name, pair, size in (
        ("licon", kit.LICON, kit.LICON_SIZE), ("mcon", kit.MCON, kit.MCON_SIZE), ("via1", kit.VIA1, kit.VIA1_SIZE),
        ("via2", kit.VIA2, kit.VIA2_SIZE), ("via3", kit.VIA3, kit.VIA3_SIZE))}

    # read the MiM unit's extents
    mim = geometry.read_cell(layout, magic.generate("cap_mim_m3_1", w=spec.unit, l=spec.unit))
    mim_capm = geometry.region(layout, mim, kit.CAPM).bbox()
    mim_met3 = geometry.region(layout, mim, kit.MET3).bbox()
    plates = sorted(boxes(layout, mim, kit.MET4), key=lambda shape: shape.left)
    if len(plates) != 2:
        raise ValueError(f"{mim.name} has {len(plates)} met4 shapes; a MiM unit has its plate and its contact strip")
    plate, strip = plates
    right_margin = mim_met3.right - mim_capm.right
    left_margin = mim_capm.left - mim_met3.left

    # place the MiM units
    units, lefts, bottoms, size = grid(spec)
    for unit in units:
        place(top, mim, layout, mim_capm, unit.capm.center())

    # place MOS capacitors under each column
    device_width = size // 2
    for first, count in spec.stacks if spec.mos else ():
        pfet = geometry.read_cell(layout, magic.generate("pfet_01v8", w=spec.mos_width(count), l=spec.mos_length, nf=1, guard=0))
        diff = geometry.region(layout, pfet, kit.DIFF).bbox()
        straps = gate_straps(pfet, layout)
        bottom, height_top = bottoms[first], bottoms[first + count - 1] + size
        # check Magic's drawing fits the rows
        if diff.height() != height_top - bottom or diff.width() != device_width:
            raise ValueError(f"{pfet.name} has diffusion {diff.width()} by {diff.height()} nm; rows {first} to {first + count - 1} "
                             f"take {device_width} by {height_top - bottom} nm")
        if straps[1].center().y - diff.top != GATE_STACK_OFFSET:
            raise ValueError(f"{pfet.name} has its gate strap {straps[1].center().y - diff.top} nm past the diffusion, not {GATE_STACK_OFFSET} nm")
        for left in lefts:
            middle = left + size // 2
            for side in (-1, 1):
                target = db.Point(middle + side * (DEVICE_OFFSET + device_width // 2), (bottom + height_top) // 2)
                shift = place(top, pfet, layout, diff, target)
                # join the gates to the met3 plate
                for strap in straps:
                    draw_gate_stack(layout, top, strap.moved(shift), cuts)

    # outline the units and ring
    first, last = units[0].capm, units[-1].capm
    array = db.Box(first.left, first.bottom, last.right, last.top)
    inner = db.Box(array.left - DEVICE_OFFSET - kit.DIFF_TAP_SPACE, array.bottom - RING_GAP_Y,
                   array.right + DEVICE_OFFSET + kit.DIFF_TAP_SPACE, array.top + RING_GAP_Y)

    # draw the n+ taps and BOT bands
    tap_bottom, tap_top = inner.bottom + kit.DIFF_TAP_SPACE, inner.top - kit.DIFF_TAP_SPACE
    via_bottom, via_top = inner.bottom + ring.WIDTH, inner.top - ring.WIDTH
    columns = []
    for index, left in enumerate(lefts):
        middle = left + size // 2
        columns.append((middle - DEVICE_OFFSET, middle + DEVICE_OFFSET, spec.mos))
        if index + 1 < len(lefts):
            columns.append((left + size + DEVICE_OFFSET, lefts[index + 1] - DEVICE_OFFSET, True))
    for left_diff, right_diff, wanted in columns:
        if not wanted:
            continue
        draw_taps(layout, top, (left_diff + right_diff) // 2, tap_bottom, tap_top, kit.DIFF_TAP_SPACE, cuts)
        draw_band(layout, top, db.Box(left_diff - BAND_OVERLAP, inner.bottom - ring.WIDTH, right_diff + BAND_OVERLAP, inner.top + ring.WIDTH),
                  via_bottom, via_top, cuts)

    # draw the n ring on BOT
    n_ring = ring.draw(layout, top, inner, "n", "BOT")
    outer = n_ring.outer

    # band out to the outer devices
    for band in (db.Box(outer.left, outer.bottom, inner.left + kit.DIFF_TAP_SPACE + BAND_OVERLAP, outer.top),
                 db.Box(inner.right - kit.DIFF_TAP_SPACE - BAND_OVERLAP, outer.bottom, outer.right, outer.top)):
        draw_band(layout, top, band, via_bottom, via_top, cuts)

    # cover the bottom and top bars with met2
    for bar in ring.sides(inner, ring.WIDTH)[:2]:
        geometry.box(layout, top, kit.MET2, bar.left, bar.bottom, bar.right, bar.top)
        cuts["via1"].row(bar.center().y, bar.left + ring.WIDTH, bar.right - ring.WIDTH, STACK_PITCH)

    # draw the TOP sheet on met3
    active = [unit.capm for unit in units if not unit.dummy]
    span = db.Box(min(box.left for box in active), min(box.bottom for box in active),
                  max(box.right for box in active), max(box.top for box in active))
    sheet = db.Box(span.left - left_margin, span.bottom - SHEET_MARGIN_Y, span.right + right_margin, span.top + SHEET_MARGIN_Y)
    geometry.box(layout, top, kit.MET3, sheet.left, sheet.bottom, sheet.right, sheet.top)

    # draw the dummies' plate around it
    if spec.dummies:
        whole = db.Box(array.left - left_margin, array.bottom - SHEET_MARGIN_Y, array.right + right_margin, array.top + SHEET_MARGIN_Y)
        hole = db.Box(span.left - kit.MIM_UNRELATED_METAL3, span.bottom - kit.MIM_UNRELATED_METAL3,
                      sheet.right + kit.WIDE_METAL3_SPACE, span.top + kit.MIM_UNRELATED_METAL3)
        top.shapes(geometry.layer(layout, kit.MET3)).insert(db.Region(whole) - db.Region(hole))

    # bridge down each column on met4
    for unit in units:
        capm = unit.capm
        own_plate = plate.moved(capm.center() - mim_capm.center())
        own_strip = strip.moved(capm.center() - mim_capm.center())
        # tie each dummy's strip to its plate
        if unit.dummy:
            geometry.box(layout, top, kit.MET4, own_plate.left, own_plate.bottom, own_strip.right, own_plate.top)
        if unit.row + 1 < len(bottoms):
            above = bottoms[unit.row + 1] + (own_plate.bottom - capm.bottom)
            geometry.box(layout, top, kit.MET4, capm.left + BRIDGE_INSET, own_plate.top - BRIDGE_INSET,
                         capm.right - BRIDGE_INSET, above + BRIDGE_INSET)

    # join the dummy rows on met4
    if spec.dummies:
        for row in (0, len(bottoms) - 1):
            row_units = [unit for unit in units if unit.row == row]
            inset = plate.bottom - mim_capm.bottom
            geometry.box(layout, top, kit.MET4, row_units[0].capm.left + inset, row_units[0].capm.bottom + inset,
                         row_units[-1].capm.right + (strip.right - mim_capm.right), row_units[0].capm.top - inset)

    # take BOT down to the n ring
    for side in (-1, 1):
        edge = array.bottom if side < 0 else array.top
        bar = ring.sides(inner, ring.WIDTH)[0 if side < 0 else 1]
        if spec.dummies:
            # Join the dummies' plate to the ring through the outer gate stacks, or through its own via2 row without them.
            y = edge + side * GATE_STACK_OFFSET
            low, high = sorted((edge + side * (GATE_STACK_OFFSET - GATE_PAD_MET2 // 2), bar.center().y))
            geometry.box(layout, top, kit.MET2, array.left, low, array.right, high)
            if not spec.mos:
                cuts["via2"].row(y, array.left + kit.VIA2_SIZE, array.right - kit.VIA2_SIZE, STACK_PITCH)
            continue
        # carry BOT from met4 to met2
        near = edge + side * kit.MIM_UNRELATED_METAL3
        far = near + side * ISLAND_HEIGHT
        low, high = sorted((near, far))
        geometry.box(layout, top, kit.MET3, sheet.left, low, sheet.right, high)
        bus_low, bus_high = sorted((far, edge + side * (SHEET_MARGIN_Y + kit.WIDE_METAL3_SPACE)))
        geometry.box(layout, top, kit.MET4, sheet.left, bus_low, sheet.right, bus_high)
        middle = (low + high) // 2
        cuts["via3"].row(middle, sheet.left + kit.VIA3_SIZE, sheet.right - kit.VIA3_SIZE, STACK_PITCH)
        cuts["via2"].row(middle, sheet.left + kit.VIA2_SIZE, sheet.right - kit.VIA2_SIZE, STACK_PITCH)
        met2_low, met2_high = sorted((far, bar.top if side < 0 else bar.bottom))
        geometry.box(layout, top, kit.MET2, sheet.left, met2_low, sheet.right, met2_high)
        # bridge the edge row to the bus
        row_units = [unit for unit in units if unit.row == (0 if side < 0 else len(bottoms) - 1)]
        for unit in row_units:
            capm = unit.capm
            own_plate = plate.moved(capm.center() - mim_capm.center())
            reach = own_plate.bottom + BRIDGE_INSET if side < 0 else own_plate.top - BRIDGE_INSET
            bridge_low, bridge_high = sorted((reach, (bus_low + bus_high) // 2))
            geometry.box(layout, top, kit.MET4, capm.left + BRIDGE_INSET, bridge_low, capm.right - BRIDGE_INSET, bridge_high)

    # draw the p ring on SUB
    well = outer.enlarged(kit.NWELL_TAP_ENCLOSURE, kit.NWELL_TAP_ENCLOSURE)
    p_ring = ring.draw(layout, top, well.enlarged(kit.NWELL_PTAP_SPACE, kit.NWELL_PTAP_SPACE), "p", "SUB")

    # label the TOP port
    geometry.label(layout, top, kit.MET3, "TOP", sheet.left + 500, sheet.center().y)
    return layout, top, [n_ring, p_ring]
