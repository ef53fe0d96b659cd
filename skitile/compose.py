"""Blocks of library cells in rows"""

import dataclasses

import klayout.db as db

from . import cells, geometry, kit, matched, ring, switch

# wires: met2 risers go up from a row to the channel above it, met4 stubs down to the channel below, and each net has
# one met3 track in each channel that it uses
RISER = kit.VIA2_SIZE + 2 * kit.VIA2_MET2_ENCLOSURE
STUB = kit.VIA3_SIZE + 2 * kit.VIA3_MET4_ENCLOSURE
TRACK = kit.VIA2_SIZE + 2 * kit.VIA2_MET3_ENCLOSURE
LANE = TRACK + kit.MET3_SPACE
TRUNK_PITCH = STUB + kit.MET4_SPACE
OVERHANG = kit.VIA2_SIZE // 2 + kit.VIA2_MET2_END  # riser or stub past its via's centre
END = kit.VIA3_SIZE // 2 + kit.VIA3_MET3_END + 10  # track past its last via's centre
SHORTEST_TRACK = kit.snap(kit.MET3_AREA / TRACK) + kit.GRID
SHORTEST_STUB = kit.snap(kit.MET4_AREA / STUB) + kit.GRID

# via stack pads
MET1_PAD = (kit.VIA1_SIZE + 2 * kit.VIA1_ENCLOSURE, kit.VIA1_SIZE + 2 * kit.VIA1_END)
MET2_PAD = (RISER, kit.VIA2_SIZE + 2 * kit.VIA2_MET2_END)
MET3_PAD = 500  # square, for met3's least area

# spacing
CELL_GAP = 400  # between footprints in a row, and between rows with no track between them
MARGIN = kit.WIDE_METAL3_SPACE  # row to the nearest track, clear of a wide bus
BUS_INSET = 280  # a bus tap's centre from the bus end, so stubs from both buses and the gate stay a stub apart
SIDE_STEP = RISER + kit.MET2_SPACE  # gate riser to the riser of a lower bus that goes up
CLEARANCE = 500  # row to ring tap
# between the taps of two rings: an n ring's well clear of a p tap, or two rings' implants apart
RING_SPACE = max(kit.NWELL_TAP_ENCLOSURE + kit.NWELL_PTAP_SPACE, 2 * kit.IMPLANT_ENCLOSURE + kit.IMPLANT_SPACE)
TRUNK_GAP = 300  # outer ring or well to the first trunk

# Rows under one ring span at most this much, so that no diffusion lies as far as the latch-up limit from the ring.
RING_SPAN = 2 * kit.LATCHUP_TAP_DISTANCE - 2 * CLEARANCE - 1000

UP, DOWN = "up", "down"
FLIP = db.Trans(db.Trans.M0, 0, 0)


@dataclasses.dataclass(frozen=True)
class Instance:
    """One library cell, a cells.Switch or a cells.Mirror, with the net on each of its ports"""

    name: str
    cell: object
    nets: dict


@dataclasses.dataclass
class Tap:
    """Where one port leaves its cell: the pads to draw, and the point where its riser or stub starts"""

    shapes: list
    x: int
    y: int
    direction: str


@dataclasses.dataclass
class Placed:
    instance: Instance
    flipped: bool
    taps: dict
    footprint: db.Box
    x: int = 0
    y: int = 0


@dataclasses.dataclass
class Track:
    net: str
    channel: int
    left: int
    right: int
    lane: int = 0
    y: int = 0


def put(layout, cell, pair, box):
    geometry.box(layout, cell, pair, box.left, box.bottom, box.right, box.top)


def centred(pair, x, y, width, height):
    return pair, db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def ring_of(cell):
    """The kind of ring that a cell's device sits in: n in the well for a pfet, p in the substrate for an nfet."""
    if not isinstance(cell, (cells.Switch, cells.Mirror)):
        raise ValueError(f"{cell.name}: a block holds switches and mirrors, not {type(cell).__name__}")
    return cell.ring


def routed_ports(cell):
    return [port for port in cell.ports if port != "B"]


def entries(row):
    """A row's places, each a list of the instances side by side in it."""
    return [[] if place is None else [place] if isinstance(place, str) else list(place) for place in row]


def check(instances, rows, ports, well, substrate):
    """Refuse a body off its supply, a cell placed twice or never, and a net of one pin that is no port."""
    named = {one.name: one for one in instances}
    if len(named) != len(instances):
        raise ValueError("two instances share a name")
    for one in instances:
        missing = [port for port in one.cell.ports if port not in one.nets]
        if missing:
            raise ValueError(f"{one.name}: no net on {' '.join(missing)}")
        body = well if ring_of(one.cell) == "n" else substrate
        if one.nets["B"] != body:
            raise ValueError(f"{one.name}: the body of a {one.cell.kind} is on {one.nets['B']}, not {body}")
    placed = [name for row in rows for place in entries(row) for name in place]
    unknown = sorted(set(placed) - set(named))
    if unknown:
        raise ValueError(f"no instance {' '.join(unknown)}")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    never = sorted(set(named) - set(placed))
    if twice or never:
        raise ValueError(f"placed twice: {' '.join(twice) or 'none'}; never placed: {' '.join(never) or 'none'}")
    pins = {}
    for one in instances:
        for port in routed_ports(one.cell):
            pins.setdefault(one.nets[port], []).append((one.name, port))
    lonely = sorted(net for net, found in pins.items() if len(found) == 1 and net not in ports)
    if lonely:
        raise ValueError(f"nets with a single pin: {' '.join(lonely)}")
    unused = [port for port in ports if port not in pins]
    if unused:
        raise ValueError(f"ports with no pin: {' '.join(unused)}")
    return pins


def stack(pair, x, y):
    """Pads and cuts from a conductor up to met4 at (x, y), as (layer, box) pairs."""
    found = []
    if pair == kit.MET1:
        found += [centred(kit.MET1, x, y, *MET1_PAD), centred(kit.VIA1, x, y, kit.VIA1_SIZE, kit.VIA1_SIZE)]
    if pair in (kit.MET1, kit.MET2):
        found += [centred(kit.MET2, x, y, *MET2_PAD), centred(kit.VIA2, x, y, kit.VIA2_SIZE, kit.VIA2_SIZE)]
    return found + [centred(kit.MET3, x, y, MET3_PAD, MET3_PAD), centred(kit.VIA3, x, y, kit.VIA3_SIZE, kit.VIA3_SIZE),
                    centred(kit.MET4, x, y, STUB, STUB)]


def riser_foot(pair, x, y):
    """Pads and a cut from a conductor to the foot of a met2 riser at (x, y)."""
    if pair == kit.MET1:
        return [centred(kit.MET1, x, y, *MET1_PAD), centred(kit.MET2, x, y, *MET2_PAD),
                centred(kit.VIA1, x, y, kit.VIA1_SIZE, kit.VIA1_SIZE)]
    if pair == kit.MET3:
        return [centred(kit.MET2, x, y, *MET2_PAD), centred(kit.VIA2, x, y, kit.VIA2_SIZE, kit.VIA2_SIZE)]
    return []


def tap(pair, x, y, direction, extra=()):
    return Tap(list(extra) + (riser_foot(pair, x, y) if direction == UP else stack(pair, x, y)), x, y, direction)


def switch_taps(drawing, flipped, directions):
    """Taps of a switch, flipped about its axis or not: each bus in its own place, the gate at the bar's middle.

    A bus at the top of the cell and the gate can go either way. A bus at the bottom goes down, or up along a riser
    left of the gate's, which it reaches along its own metal.
    """
    turn = FLIP if flipped else db.Trans()
    bar = drawing.bar.transformed(turn)
    buses = {"D": (kit.MET2, drawing.drain.transformed(turn)), "S": (kit.MET3, drawing.source.transformed(turn))}
    upper = max(buses, key=lambda port: buses[port][1].center().y)
    gate_x, gate_y = bar.center().x, bar.center().y
    found = {"G": tap(kit.MET1, gate_x, gate_y, directions["G"])}
    for port, (pair, bus) in buses.items():
        if bus.width() < 2 * BUS_INSET + TRUNK_PITCH:
            raise ValueError(f"{drawing.cell.name}: a bus of {bus.width()} nm has no room for two stubs")
        if port == upper:
            found[port] = tap(pair, bus.right - BUS_INSET, bus.center().y, directions[port])
        elif directions[port] == DOWN:
            found[port] = tap(pair, bus.left + BUS_INSET, bus.center().y, DOWN)
        else:
            x = gate_x - SIDE_STEP
            reach = MET2_PAD[0] // 2 if pair == kit.MET3 else RISER // 2
            found[port] = tap(pair, x, bus.center().y, UP, [(pair, db.Box(x - reach, bus.bottom, bus.left + reach, bus.top))])
    return found


def mirror_taps(drawing, directions):
    found = {}
    for port, direction in directions.items():
        pair, box = drawing.access[port]
        found[port] = tap(pair, box.center().x, box.center().y, direction)
    return found


class Library:
    """Each library cell drawn once, without its ring, in the block's layout"""

    def __init__(self, layout):
        self.layout = layout
        self.drawn = {}

    def __getitem__(self, cell):
        bare = dataclasses.replace(cell, guarded=False)
        if bare.cell_name not in self.drawn:
            drawer = switch if isinstance(cell, cells.Switch) else matched
            self.drawn[bare.cell_name] = drawer.draw(bare, self.layout)
        return self.drawn[bare.cell_name]


def assign(pins, options):
    """The channel of every pin: as few channels for each net as cover its pins, the lower one on a tie."""
    channel_of = {}
    for found in pins.values():
        left = list(found)
        while left:
            counts = {}
            for pin in left:
                for channel in options[pin]:
                    counts[channel] = counts.get(channel, 0) + 1
            best = max(counts, key=lambda channel: (counts[channel], channel))
            for pin in [pin for pin in left if best in options[pin]]:
                channel_of[pin] = best
                left.remove(pin)
    return channel_of


def pack(tracks, first, step):
    """Pack tracks into lanes first, first + step and so on, leftmost first; returns the count of lanes used."""
    ends = []
    for track in sorted(tracks, key=lambda one: (one.left, one.right, one.net)):
        for lane, end in enumerate(ends):
            if track.left >= end + kit.MET3_SPACE:
                ends[lane] = track.right
                break
        else:
            lane = len(ends)
            ends.append(track.right)
        track.lane = first + lane * step
    return len(ends)


def lanes(tracks, isolated):
    """Pack the tracks of one channel into lanes; returns the lane count.

    The tracks of isolated nets take every other lane at the top of the channel, so that no track runs beside them.
    """
    apart = pack([track for track in tracks if track.net in isolated], 0, 2)
    first = 2 * apart
    return first + pack([track for track in tracks if track.net not in isolated], first, 1)


def free_column(blocked, low, high, ideal):
    """The grid point from low to high nearest ideal that lies in none of the blocked spans, or None."""
    spans, start = [], low
    for first, last in blocked:
        if first > start:
            spans.append((start, min(first, high)))
        start = max(start, last)
    if start < high:
        spans.append((start, high))
    best = None
    for first, last in spans:
        first, last = -(-first // kit.GRID) * kit.GRID, last // kit.GRID * kit.GRID
        if first > last:
            continue
        x = min(max(kit.snap(ideal), first), last)
        if best is None or abs(x - ideal) < abs(best - ideal):
            best = x
    return best


def runs(kinds, breaks):
    """Runs of rows of one kind, [kind, first, last], split before every row in breaks."""
    groups = []
    for number, kind in enumerate(kinds):
        if groups and groups[-1][0] == kind and number not in breaks:
            groups[-1][2] = number
        else:
            groups.append([kind, number, number])
    return groups


class Block:
    """A block being composed; build() places, rings and routes it."""

    def __init__(self, name, instances, bands, ports, well, substrate, labels, equal, layout):
        self.rows = [entries(row) for band in bands for row in band]
        self.pins = check(instances, [row for band in bands for row in band], ports, well, substrate)
        self.bands = [[entries(row) for row in band] for band in bands]
        self.named = {one.name: one for one in instances}
        self.ports, self.well, self.substrate, self.labels, self.equal = ports, well, substrate, labels, equal
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.library = Library(self.layout)
        self.top = self.layout.create_cell(name)

    def build(self):
        self.kinds = self.row_kinds()
        self.row_of = {name: number for number, row in enumerate(self.rows) for place in row for name in place}
        self.channel_of = assign(self.pins, self.options())
        self.placed = {one.name: self.orient(one) for one in self.named.values()}
        self.place_columns()
        self.extents = self.row_extents()
        self.trunk_x = self.trunks()
        self.tracks = self.make_tracks()
        isolated = {net for group in self.equal for net in group}
        self.counts = [lanes([track for track in self.tracks.values() if track.channel == channel], isolated)
                       for channel in range(len(self.rows) + 1)]
        self.groups, self.heights = self.split()
        self.stack_rows()
        self.draw()
        return self.layout, self.top, self.rings

    def row_kinds(self):
        kinds = []
        for number, row in enumerate(self.rows):
            found = {ring_of(self.named[name].cell) for place in row for name in place}
            if len(found) != 1:
                raise ValueError(f"row {number} holds devices of {len(found)} kinds; a row holds one kind")
            kinds.append(found.pop())
        return kinds

    def options(self):
        """The channels that each routed port can reach: the one above its row and the one below, or only that one."""
        found = {}
        for one in self.named.values():
            row = self.row_of[one.name]
            drawing = self.library[one.cell]
            for port in routed_ports(one.cell):
                both = isinstance(one.cell, cells.Switch) or port == drawing.rising
                found[(one.name, port)] = (row, row + 1) if both else (row + 1,)
        return found

    def orient(self, one):
        """Flip a switch whose source goes up, so its source bus is on top, and lay out every port's tap."""
        drawing = self.library[one.cell]
        row = self.row_of[one.name]
        directions = {port: UP if self.channel_of[(one.name, port)] == row else DOWN for port in routed_ports(one.cell)}
        if isinstance(one.cell, cells.Switch):
            flipped = directions["S"] == UP
            taps = switch_taps(drawing, flipped, directions)
        else:
            flipped = False
            taps = mirror_taps(drawing, directions)
        footprint = drawing.cell.bbox().transformed(FLIP if flipped else db.Trans())
        for found in taps.values():
            for _, shape in found.shapes:
                footprint += shape
        return Placed(one, flipped, taps, footprint)

    def place_columns(self):
        """Line up the places of each band in columns as wide as their widest place."""
        for band in self.bands:
            widths = {}
            for row in band:
                for column, place in enumerate(row):
                    size = sum(self.placed[name].footprint.width() for name in place) + CELL_GAP * (len(place) - 1)
                    widths[column] = max(widths.get(column, 0), size)
            left = 0
            for column in range(len(widths)):
                for row in band:
                    x = left
                    for name in row[column] if column < len(row) else []:
                        one = self.placed[name]
                        one.x = x - one.footprint.left
                        x += one.footprint.width() + CELL_GAP
                left += widths[column] + CELL_GAP

    def row_extents(self):
        extents = []
        for row in self.rows:
            boxes = [self.placed[name].footprint.moved(self.placed[name].x, 0) for place in row for name in place]
            extents.append(db.Box(min(box.left for box in boxes), min(box.bottom for box in boxes),
                                  max(box.right for box in boxes), max(box.top for box in boxes)))
        return extents

    def pin_x(self, instance, port):
        one = self.placed[instance]
        return one.x + one.taps[port].x

    def trunks(self):
        """A met4 trunk for each net on several channels, and for each supply, which also reaches its rings.

        A signal's trunk runs down the nearest column to its pins that no other met4 crosses between its channels. The
        supplies' trunks, and any trunk that finds no such column, run beyond the rings.
        """
        channels = {}
        for (instance, port), channel in self.channel_of.items():
            channels.setdefault(self.named[instance].nets[port], set()).add(channel)

        # map the met4 stubs by slot, where channel c is slot 2c and row r slot 2r + 1
        taken = {}
        for (instance, port), channel in self.channel_of.items():
            if self.placed[instance].taps[port].direction == DOWN:
                for slot in (2 * channel - 1, 2 * channel):
                    taken.setdefault(slot, []).append(self.pin_x(instance, port))
        left = min(box.left for box in self.extents)
        right = max(box.right for box in self.extents)

        found = {}
        signals = [net for net, reach in channels.items() if len(reach) > 1 and net not in (self.well, self.substrate)]
        for net in sorted(signals, key=lambda net: (min(channels[net]) - max(channels[net]), net)):
            slots = range(2 * min(channels[net]), 2 * max(channels[net]) + 1)
            blocked = sorted((x - TRUNK_PITCH, x + TRUNK_PITCH) for slot in slots for x in taken.get(slot, []))
            xs = sorted(self.pin_x(*pin) for pin in self.pins[net])
            x = free_column(blocked, left + STUB, right - STUB, xs[len(xs) // 2])
            if x is not None:
                found[net] = x
                for slot in slots:
                    taken.setdefault(slot, []).append(x)

        # put the rest beyond the rings, on the side nearer their pins
        beyond = CLEARANCE + ring.WIDTH + kit.NWELL_TAP_ENCLOSURE + TRUNK_GAP
        outer = {"left": left - beyond, "right": right + beyond}
        sides = {"left": [], "right": []}
        for net in sorted(channels):
            if net in found or (net not in (self.well, self.substrate) and len(channels[net]) == 1):
                continue
            xs = [self.pin_x(*pin) for pin in self.pins[net]]
            west = net == self.well or (net != self.substrate and sum(xs) / len(xs) < (left + right) / 2)
            sides["left" if west else "right"].append(net)
        for index, net in enumerate(sorted(sides["left"], key=lambda net: net != self.well)):
            found[net] = outer["left"] - STUB // 2 - index * TRUNK_PITCH
        for index, net in enumerate(sorted(sides["right"], key=lambda net: net != self.substrate)):
            found[net] = outer["right"] + STUB // 2 + index * TRUNK_PITCH
        return found

    def make_tracks(self):
        """One track for each net in each of its channels, from its leftmost pin or trunk to its rightmost."""
        spans = {}
        for (instance, port), channel in self.channel_of.items():
            spans.setdefault((self.named[instance].nets[port], channel), []).append(self.pin_x(instance, port))
        tracks = {}
        for (net, channel), xs in spans.items():
            xs = xs + ([self.trunk_x[net]] if net in self.trunk_x else [])
            left, right = min(xs) - END, max(xs) + END
            tracks[(net, channel)] = Track(net, channel, left, max(right, left + SHORTEST_TRACK))
        for group in self.equal:
            for channel in range(len(self.rows) + 1):
                found = [tracks[(net, channel)] for net in group if (net, channel) in tracks]
                longest = max((track.right - track.left for track in found), default=0)
                for track in found:
                    track.right = track.left + longest
        return tracks

    def channel_heights(self, groups):
        """Each channel as high as its tracks need, or as the rings that it holds."""
        group_of = {number: index for index, (_, first, last) in enumerate(groups) for number in range(first, last + 1)}
        heights = []
        for channel, count in enumerate(self.counts):
            needed = 2 * MARGIN + count * LANE - kit.MET3_SPACE if count else CELL_GAP
            if channel in (0, len(self.rows)):
                needed = max(needed, CLEARANCE + ring.WIDTH + kit.NWELL_TAP_ENCLOSURE)
            elif group_of[channel - 1] != group_of[channel]:
                needed = max(needed, 2 * (CLEARANCE + ring.WIDTH) + RING_SPACE)
            heights.append(kit.snap(needed))
        return heights

    def split(self):
        """Split any run of rows too tall for one ring, before the row that would overflow it."""
        breaks = set()
        while True:
            groups = runs(self.kinds, breaks)
            heights = self.channel_heights(groups)
            for _, first, last in groups:
                span = 0
                for number in range(first, last + 1):
                    span += self.extents[number].height() + (heights[number] if number > first else 0)
                    if span > RING_SPAN:
                        if number == first:
                            raise ValueError(f"row {number} alone is {span} nm high, more than one ring can guard")
                        breaks.add(number)
                        break
                else:
                    continue
                break
            else:
                return groups, heights

    def stack_rows(self):
        """Put the rows and channels down the block from its top, and each channel's tracks in its middle."""
        cursor = 0
        self.spans = []
        for channel, height in enumerate(self.heights):
            self.spans.append((cursor - height, cursor))
            cursor -= height
            if channel < len(self.rows):
                axis = cursor - self.extents[channel].top
                for place in self.rows[channel]:
                    for name in place:
                        self.placed[name].y = axis
                self.extents[channel] = self.extents[channel].moved(0, axis)
                cursor = self.extents[channel].bottom
        for track in self.tracks.values():
            bottom, upper = self.spans[track.channel]
            first = (bottom + upper) // 2 + (self.counts[track.channel] - 1) * LANE // 2
            track.y = kit.snap(first - track.lane * LANE)

    def draw(self):
        layout, top = self.layout, self.top

        # draw the cells and their taps
        for one in self.placed.values():
            drawing = self.library[one.instance.cell]
            turn = db.Trans.M0 if one.flipped else db.Trans.R0
            top.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans(turn, one.x, one.y)))
            for found in one.taps.values():
                for pair, shape in found.shapes:
                    put(layout, top, pair, shape.moved(one.x, one.y))

        # draw the risers, stubs and tracks
        for (instance, port), channel in self.channel_of.items():
            one = self.placed[instance]
            found = one.taps[port]
            x, y = one.x + found.x, one.y + found.y
            track = self.tracks[(one.instance.nets[port], channel)]
            if found.direction == UP:
                geometry.box(layout, top, kit.MET2, x - RISER // 2, y, x + RISER // 2, track.y + OVERHANG)
                geometry.square(layout, top, kit.VIA2, x, track.y, kit.VIA2_SIZE)
            else:
                bottom = min(track.y - OVERHANG, y + STUB // 2 - SHORTEST_STUB)
                geometry.box(layout, top, kit.MET4, x - STUB // 2, bottom, x + STUB // 2, y)
                geometry.square(layout, top, kit.VIA3, x, track.y, kit.VIA3_SIZE)
        for track in self.tracks.values():
            geometry.box(layout, top, kit.MET3, track.left, track.y - TRACK // 2, track.right, track.y + TRACK - TRACK // 2)

        # ring each run of rows, and tie the ring to its supply's trunk beside its first row
        self.rings = []
        reach = {}
        for kind, first, last in self.groups:
            inner = db.Box(min(box.left for box in self.extents[first:last + 1]) - CLEARANCE, self.extents[last].bottom - CLEARANCE,
                           max(box.right for box in self.extents[first:last + 1]) + CLEARANCE, self.extents[first].top + CLEARANCE)
            net = self.well if kind == "n" else self.substrate
            drawn = ring.draw(layout, top, inner, kind, net)
            self.rings.append(drawn)
            x = self.trunk_x[net]
            y = kit.snap(self.extents[first].center().y)
            bar = drawn.outer.left + ring.WIDTH // 2 if x < drawn.outer.left else drawn.outer.right - ring.WIDTH // 2
            for pair, shape in stack(kit.MET1, bar, y)[:4]:
                put(layout, top, pair, shape)
            geometry.box(layout, top, kit.MET3, min(bar, x) - END, y - TRACK // 2, max(bar, x) + END, y + TRACK - TRACK // 2)
            reach.setdefault(net, []).append(y)

        # draw the trunks
        for net, x in self.trunk_x.items():
            ys = [track.y for track in self.tracks.values() if track.net == net] + reach.get(net, [])
            for y in ys:
                geometry.square(layout, top, kit.VIA3, x, y, kit.VIA3_SIZE)
            low, high = min(ys) - OVERHANG, max(ys) + OVERHANG
            geometry.box(layout, top, kit.MET4, x - STUB // 2, low, x + STUB // 2, max(high, low + SHORTEST_STUB))

        # label each port and named net on its longest track
        for net in [*self.ports, *self.labels]:
            found = [track for track in self.tracks.values() if track.net == net]
            if not found:
                raise ValueError(f"{net} has no track to label")
            longest = max(found, key=lambda track: (track.right - track.left, -track.channel))
            geometry.label(layout, top, kit.MET3, net, (longest.left + longest.right) // 2, longest.y)


def build(name, instances, bands, ports, well, substrate, labels=(), equal=(), layout=None):
    """Place, ring and route a block of library cells; returns the layout, the top cell and the rings.

    bands is a list of bands, each a list of rows whose places line up in columns within the band. A place holds an
    instance name, a list of names side by side, or None. Rows follow each other down the block, and each run of rows
    of one kind shares a guard ring, split where it would grow too tall for one. labels names the nets besides the
    ports that are labelled on metal, and equal holds groups of nets whose tracks are drawn equally long, each with no
    track beside it.
    """
    return Block(name, instances, bands, ports, well, substrate, labels, equal, layout).build()
